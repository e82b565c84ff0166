"""Characterisation of one cell at one corner into a Liberty cell group."""

import json
import time
from pathlib import Path

import numpy as np

from ..kit import kit as find_kit
from .arcs import cases as arc_cases
from .arcs import timing_arcs
from .cells import area as lef_area
from .capacitance import capacitance_points, collect_capacitance, output_points, plan_capacitance
from .decks import make_setup
from .errors import LibertyError
from .grid import LOAD_COUNT, MAX_TRANSITION, TYPICAL_CORNER, load_index, slew_index
from .library import read_group
from .maxcap import FIRST_LOADS, ROUNDS, SEARCH_SLEW, search, table_limits
from .measure import plan_measurement, reference_loads, run_points
from .ngspice import run_all
from .refine import CHECK_ROUNDS, MAX_ADDED_POINTS, MISS_SHARE, Group, refine, worst_ratio
from .writer import GENERATOR, TABLES, Timing, cell_group, write_group

RUN_KINDS = ("max_capacitance", "delay", "refinement", "capacitance")


def netlist_label(netlist):
    netlist = Path(netlist).resolve()
    try:
        return str(netlist.relative_to(Path.cwd().resolve()))
    except ValueError:
        return netlist.name


def typical_max_capacitance(setup, group_path):
    """The external load limit of each output in the typical group: its max_capacitance, less a three-state
    output's own capacitance, which its index and limit hold."""
    group = read_group(group_path)
    if group.name != setup.subckt:
        raise LibertyError(f"{group_path}: holds {group.name}, not {setup.subckt}")
    if group.corner != TYPICAL_CORNER:
        raise LibertyError(f"{group_path}: is for corner {group.corner}, not the typical {TYPICAL_CORNER}")
    found = {}
    for output in setup.cell.outputs:
        if output.name not in group.max_capacitance:
            raise LibertyError(f"{group_path}: pin {output.name} has no max_capacitance")
        own = 0.0
        if output.three_state:
            if output.name not in group.three_state_capacitance:
                raise LibertyError(f"{group_path}: three-state pin {output.name} has no capacitance")
            own = group.three_state_capacitance[output.name]
        found[output.name] = (group.max_capacitance[output.name] - own) * setup.header.capacitance_scale
    return found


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
                 kit_name="sky130A", log=print):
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

    planned = plan_measurement(setup, slews, loads, work=work, jobs=jobs, max_capacitance=max_capacitance,
                               cases=cases)
    capacitance = capacitance_points(setup, arcs, slews, loads) + output_points(setup, arcs, slews)
    capacitance_run = plan_capacitance(setup, capacitance, work, max_capacitance)
    runs = {
        "max_capacitance_limit": search_limit,
        "max_capacitance": search_runs,
        "delay": {"transients": len(planned.points), "processes": len(planned.runs)},
        "capacitance": {"transients": len(capacitance), "processes": 1},
    }
    log(f"{setup.where()}: planned {len(planned.points)} delay transients in {len(planned.runs)} ngspice "
        f"processes and {len(capacitance)} capacitance transients in 1, on {jobs} workers")

    outputs = run_all(planned.runs + [capacitance_run], jobs)
    measurement = planned.measurement(outputs[:-1])
    capacitances = collect_capacitance(setup, capacitance_run, outputs[-1])
    own = own_capacitance(setup.cell, capacitances)

    groups = grid_groups(setup, arcs, measurement)
    refinement = {"transients": 0, "processes": 0}
    references = reference_loads(planned.loads, max_capacitance)

    def evaluate(label, keys):
        found, processes = run_points(setup, label, keys, work, jobs, references)
        refinement["transients"] += len(keys)
        refinement["processes"] += processes
        return found

    rounds = refine(groups, evaluate, log=lambda line: log(f"{setup.where()}: {line}"))
    runs["refinement"] = dict(refinement, rounds=rounds)

    timings = []
    arcs_record = []
    for group in groups:
        arc = group.arc
        if group.left_out:
            arcs_record.append(refinement_record(group, header))
            continue
        tables = {}
        for name, edge, kind in TABLES:
            if kind not in arc.kinds():
                continue
            delay, transition, _ = group.tables(edge)
            tables[name] = delay if kind == "delay" else transition
        for edge in ("rise", "fall"):
            arcs_record.append(arc_record(group, edge, header, own[arc.pin]))
        # a three-state output's index holds its own capacitance, as OpenSTA counts it in the net's load
        timings.append(Timing(arc.related_pin, arc.pin, arc.sense, arc.when, tuple(group.slews),
                              tuple(load + own[arc.pin] for load in group.loads), tables, arc.timing_type))
    left_out = [(group.key(), group.left_out) for group in groups if group.left_out]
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
        "runs": runs,
        "seconds": round(elapsed, 1),
        "jobs": jobs,
    }
    group = write_group(out, setup.subckt, text, record)
    write_states(out, setup.subckt, corner, groups, header, own)
    log(f"{setup.where()}: wrote {group} in {elapsed:.1f} s "
        f"({sum(runs[kind]['processes'] for kind in RUN_KINDS)} ngspice processes, "
        f"{sum(runs[kind]['transients'] for kind in RUN_KINDS)} transients)")
    return group


def models_label(spice_header, kit_name, corner):
    if spice_header:
        return f"SPICE header {Path(spice_header).name}"
    return f"kit {kit_name} {corner.process}"


def rounded(values):
    return np.round(np.asarray(values, dtype=float), 7).tolist()


def grid_groups(setup, arcs, measurement):
    """A group for each timing arc, holding every side state's figures on the first grid."""
    units = (setup.header.time_scale, setup.header.capacitance_scale)
    groups = []
    for arc in arcs:
        cases = tuple(arc_cases([arc]))
        group = Group(arc, cases, list(measurement.slews), list(measurement.loads[arc.pin]), units)
        for sweep in measurement.sweeps:
            if sweep.case not in cases:
                continue
            for row, slew in enumerate(group.slews):
                for column, load in enumerate(group.loads):
                    group.values[(sweep.case, slew, load)] = (float(sweep.delay[row, column]),
                                                              float(sweep.transition[row, column]))
        groups.append(group)
    return groups


def refinement_record(group, header):
    time, capacitance = header.time_scale, header.capacitance_scale
    return {
        "related_pin": group.arc.related_pin,
        "pin": group.arc.pin,
        "sense": group.arc.sense,
        "when": group.arc.when,
        "left_out": group.left_out,
        "added": [dict(point, value=round(point["value"] / (time if point["index"] == "slew" else capacitance), 7))
                  for point in group.added],
        "checks": [check_record(check, time, capacitance) for check in group.checks],
        "worst_ratio": {when: {name: round(worst_ratio(group, name, when), 4) for name, _, kind in TABLES
                               if kind in group.arc.kinds()}
                        for when in ("ratios", "final")} if group.checks and group.left_out is None else None,
    }


def check_record(check, time, capacitance):
    """A checked point with each table's ratio to the bound and its reading and ngspice value in ns, as first
    checked and on the written tables."""
    record = {"slew_ns": round(check["slew"] / time, 7), "load_pf": round(check["load"] / capacitance, 7),
              "round": check["round"]}
    for when in ("ratios", "final"):
        if when in check:
            record[when] = {name: round(value, 4) for name, value in check[when].items()}
    for when, key in (("values", "read_ns_ngspice_ns"), ("final_values", "final_read_ns_ngspice_ns")):
        if when in check:
            record[key] = {name: [round(read / time, 7), round(truth / time, 7)]
                           for name, (read, truth) in check[when].items()}
    return record


def arc_record(group, output_edge, header, own=0.0):
    """The arc's figures at its nodes; loads_pf are the external loads simulated, and the written index_2 adds
    own, the output's own capacitance."""
    delays, transitions = group.stack(output_edge)
    _, _, state = group.tables(output_edge)
    cases = group.edge_cases(output_edge)
    record = refinement_record(group, header)
    record.update({
        "timing_type": group.arc.timing_type,
        "input_edge": cases[0].input_edge,
        "output_edge": output_edge,
        "slews_ns": rounded([slew / header.time_scale for slew in group.slews]),
        "loads_pf": rounded([load / header.capacitance_scale for load in group.loads]),
        "index_2_pf": rounded([(load + own) / header.capacitance_scale for load in group.loads]),
        "slowest_state": state.tolist(),
        "states": [{"state": case.state_text(),
                    "delay_ns": rounded(delays[index] / header.time_scale)}
                   | ({"transition_ns": rounded(transitions[index] / header.time_scale)}
                      if "transition" in group.arc.kinds() else {})
                   for index, case in enumerate(cases)],
    })
    return record


def output_limits(groups, max_capacitance, searched):
    """max_capacitance of each output: the searched load at the typical corner, elsewhere the least load at
    which any group's transition at the last slew reaches MAX_TRANSITION, never past the last load."""
    if searched:
        return dict(max_capacitance)
    rows = {}
    for group in groups:
        if "transition" not in group.arc.kinds():
            continue
        for edge in ("rise", "fall"):
            _, transition, _ = group.tables(edge)
            if group.slews[-1] != max(group.slews):
                raise LibertyError(f"{group.label()}: slews are not in order")
            rows.setdefault(group.arc.pin, []).append((group.loads, transition[-1]))
    return table_limits(rows)


def write_states(out, subckt, corner, groups, header, own):
    """The slowest side state at every node of each delay table, for benches that tie side inputs to it; loads
    are the written index_2, which holds a three-state output's own capacitance."""
    tables = []
    for group in groups:
        if group.left_out:
            continue
        for edge in ("rise", "fall"):
            _, _, state = group.tables(edge)
            cases = group.edge_cases(edge)
            tables.append({"related_pin": group.arc.related_pin, "pin": group.arc.pin, "sense": group.arc.sense,
                           "when": group.arc.when, "timing_type": group.arc.timing_type, "table": f"cell_{edge}",
                           "input_edge": cases[0].input_edge,
                           "slews_ns": rounded([slew / header.time_scale for slew in group.slews]),
                           "loads_pf": rounded([(load + own[group.arc.pin]) / header.capacitance_scale
                                                for load in group.loads]),
                           "states": [dict(case.state) for case in cases], "slowest": state.tolist()})
    path = Path(out) / f"{subckt}.states.json"
    path.write_text(json.dumps({"generator": GENERATOR, "cell": subckt, "corner": corner, "tables": tables},
                               indent=1, sort_keys=True) + "\n")
    return path


def max_capacitance_record(value, limit, searched, source, header):
    record = {"pf": round(value / header.capacitance_scale, 7), "from": source,
              "limit_pf": round(limit / header.capacitance_scale, 7)}
    if searched is not None:
        record["search_slew_ns"] = SEARCH_SLEW / header.time_scale
        record["rounds"] = [{"load_pf": round(load / header.capacitance_scale, 7),
                             "transition_ns": round(transition / header.time_scale, 7),
                             "slowest": slowest}
                            for load, transition, slowest
                            in zip(searched.loads, searched.transitions, searched.slowest)]
    return record


def capacitance_record(points, capacitances, header):
    record = {}
    for point in points:
        pin, edge = point.case.related_pin, point.case.input_edge
        record.setdefault(pin, {})[edge] = {
            "pf": round(capacitances[pin][edge] / header.capacitance_scale, 7),
            "case": point.case.label(),
            "slew_ns": round(point.slew / header.time_scale, 7),
            "load_pf": round(point.load / header.capacitance_scale, 7),
        }
    return record
