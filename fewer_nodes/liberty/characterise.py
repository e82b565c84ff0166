"""Characterisation of one cell at one corner into a Liberty cell group."""

import time
from pathlib import Path

from ..extraction.kit import kit as find_kit
from ..spice.ngspice import run_all
from .arcs import cases as arc_cases
from .arcs import timing_arcs
from .capacitance import capacitance_points, collect_capacitance, output_points, plan_capacitance
from .cells import area as lef_area
from .decks import make_setup
from .errors import LibertyError
from .flops import characterise_flop
from .grid import LOAD_COUNT, MAX_TRANSITION, TYPICAL_CORNER, load_index, slew_index
from .maxcap import FIRST_LOADS, ROUNDS, search
from .measure import reference_loads, run_points
from .record import (capacitance_record, grid_runs, group_timings, max_capacitance_record, models_label,
                     netlist_label, output_limits, rounded, screen_record, typical_max_capacitance, write_states)
from .refine import CHECK_ROUNDS, MAX_ADDED_POINTS, MISS_SHARE, Group, refine, screening_nodes
from .writer import GENERATOR, cell_group, write_group

RUN_KINDS = ("max_capacitance", "delay", "refinement", "capacitance")


def own_capacitance(cell, capacitances):
    """Each output's capacitance as its net's load counts it: a three-state output's with the driver off, the
    mean of both edges, and none for an output that always drives."""
    found = {}
    for output in cell.outputs:
        if not output.three_state:
            found[output.name] = 0.0
        elif set(capacitances.get(output.name, {})) != {"rise", "fall"}:
            raise LibertyError(f"{cell.name}: no rise and fall capacitance for three-state output {output.name}")
        else:
            found[output.name] = (capacitances[output.name]["rise"] + capacitances[output.name]["fall"]) / 2
    return found


def characterise(cell_name, netlist, corner, out, *, jobs=1, work=None, spice_header=None, max_cap_from=None,
                 kit_name="sky130A", constraints_from=None, log=print):
    started = time.monotonic()
    setup = make_setup(cell_name, netlist, corner, kit_name, spice_header)
    header = setup.header
    work = Path(work) if work else Path("build") / "work" / "liberty" / corner / setup.cell.name
    arcs = timing_arcs(setup.cell)
    cases = arc_cases(arcs)
    slews = slew_index(header)
    if max_cap_from is None and corner != TYPICAL_CORNER:
        raise LibertyError(f"{setup.where()}: the load index comes from the typical corner's group, "
                           "so give --max-cap-from")
    if setup.cell.flop:
        return characterise_flop(setup, out, jobs=jobs, work=work, max_cap_from=max_cap_from,
                                 area=lef_area(find_kit(kit_name), setup.cell),
                                 models=models_label(spice_header, kit_name, setup.corner),
                                 constraints_from=constraints_from, log=log)

    log(f"{setup.where()}: {len(arcs)} timing groups with {sum(len(arc.states) for arc in arcs)} sensitising "
        f"side states from the function, {len(cases)} cases with both input edges, "
        f"{len(slews)} slews by {LOAD_COUNT} loads")
    searched = {}
    search_runs = {"transients": 0, "processes": 0}
    search_limit = {"transients": 0, "processes": 0}
    if max_cap_from is not None:
        max_capacitance = typical_max_capacitance(setup, max_cap_from)
        source = netlist_label(max_cap_from)
    else:
        log(f"{setup.where()}: planned max capacitance search, at most {ROUNDS} rounds of one ngspice process "
            f"and {len(cases)} transients ({len(cases) * len(FIRST_LOADS)} in the first)")
        search_limit = {"transients": len(cases) * (ROUNDS + len(FIRST_LOADS) - 1), "processes": ROUNDS}
        searched, search_runs["transients"], search_runs["processes"] = search(setup, cases, work / "maxcap", log)
        max_capacitance = {pin: found.max_capacitance for pin, found in searched.items()}
        source = "search"
    loads = {pin: load_index(value, header) for pin, value in max_capacitance.items()}

    capacitance = capacitance_points(setup, arcs, slews, loads) + output_points(setup, arcs, slews)
    capacitance_run = plan_capacitance(setup, capacitance, work, max_capacitance)
    screen_slews, screen_loads = screening_nodes(slews, next(iter(loads.values())))
    planned = {"first grid": len(cases) * len(slews) * len(next(iter(loads.values()))),
               "screen": len(cases) * len(screen_slews) * len(screen_loads), "capacitance": len(capacitance)}
    log(f"{setup.where()}: planned {planned['screen']} screening transients of every side state, then the carried "
        f"states at the other nodes of the first grid ({planned['first grid']} transients with every state), "
        f"at most {CHECK_ROUNDS} rounds of checked midpoints, and {len(capacitance)} capacitance transients in 1 "
        f"ngspice process, on {jobs} workers")
    capacitances = collect_capacitance(setup, capacitance_run, run_all([capacitance_run], jobs)[0])
    own = own_capacitance(setup.cell, capacitances)

    groups = [Group(arc, tuple(arc_cases([arc])), list(slews), list(loads[arc.pin]),
                    (header.time_scale, header.capacitance_scale)) for arc in arcs]
    steps = {}
    references = reference_loads(loads, max_capacitance)

    def evaluate(label, keys):
        found, processes = run_points(setup, label, keys, work, jobs, references)
        steps[label] = {"transients": len(keys), "processes": processes}
        return found

    rounds = refine(groups, evaluate, log=lambda line: log(f"{setup.where()}: {line}"))
    runs = {"max_capacitance_limit": search_limit, "max_capacitance": search_runs,
            "capacitance": {"transients": len(capacitance), "processes": 1}} | grid_runs(rounds, steps)

    timings, arcs_record, left_out = group_timings(groups, header, own)
    external = output_limits(groups, max_capacitance, searched)
    limits = {pin: value + own[pin] for pin, value in external.items()}

    label = netlist_label(netlist)
    area = lef_area(find_kit(kit_name), setup.cell)
    text = cell_group(setup.subckt, setup.cell, area, capacitances, limits, timings, header, label, corner,
                      left_out, MAX_TRANSITION)
    elapsed = time.monotonic() - started
    record = {
        "generator": GENERATOR,
        "cell": setup.subckt,
        "corner": corner,
        "netlist": label,
        "models": models_label(spice_header, kit_name, setup.corner),
        "thresholds_source": header.source,
        "slews_ns": rounded([slew / header.time_scale for slew in slews]),
        "loads_pf": {pin: rounded([load / header.capacitance_scale for load in values])
                     for pin, values in loads.items()},
        "max_capacitance": {pin: max_capacitance_record(value, limits[pin], searched.get(pin), source, header)
                            for pin, value in max_capacitance.items()},
        "own_capacitance_in_index_pf": {pin: round(value / header.capacitance_scale, 7)
                                        for pin, value in own.items() if value},
        "max_transition_ns": round(MAX_TRANSITION / header.time_scale, 7),
        "pin_capacitance": capacitance_record(capacitance, capacitances, header),
        "arcs": arcs_record,
        "refinement_limits": {"added_points": MAX_ADDED_POINTS, "check_rounds": CHECK_ROUNDS,
                              "miss_share": MISS_SHARE},
        "left_out": [{"arc": label, "reason": reason} for label, reason in left_out],
        "screen": screen_record(groups, rounds, planned["first grid"]),
        "runs": runs,
        "planned": planned,
        "seconds": round(elapsed, 1),
        "jobs": jobs,
    }
    group = write_group(out, setup.subckt, text, record)
    write_states(out, setup.subckt, corner, groups, header, own)
    log(f"{setup.where()}: wrote {group} in {elapsed:.1f} s "
        f"({sum(runs[kind]['processes'] for kind in RUN_KINDS)} ngspice processes, "
        f"{sum(runs[kind]['transients'] for kind in RUN_KINDS)} transients)")
    return group

