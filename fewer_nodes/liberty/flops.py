"""Characterisation of a flip-flop at one corner: clock and clear arcs on refined grids from a stored state,
constraints and pulse widths by Brent's method on each probe's margin, and pin capacitance."""

import time
from pathlib import Path

from ..spice.ngspice import run_all
from .arcs import Case, timing_arcs
from .arcs import cases as arc_cases
from .capacitance import collect_capacitance, plan_capacitance
from .errors import LibertyError
from .grid import LOAD_COUNT, SLEW_FIRST, SLEW_LAST, geometric, load_index, slew_index
from .maxcap import FIRST_LOADS, ROUNDS, SEARCH_SLEW, secant
from .measure import Point, deck_count
from .record import (capacitance_record, committed_searches, constraint_bounds, grid_runs, group_timings,
                     max_capacitance_record, netlist_label, output_limits, rounded, screen_record,
                     typical_max_capacitance, write_states)
from .refine import CHECK_ROUNDS, MAX_ADDED_POINTS, MISS_SHARE, Group, refine, screening_nodes
from .sequential import RESOLUTION, Flop, constraints, search_constraints
from .writer import GENERATOR, Check, cell_group, write_group

CONSTRAINT_SLEWS = 3
# the pin whose group holds each constraint kind, by its role in the flop, and the group's timing_type
CHECKS = {
    "setup": ("data", "setup_rising"),
    "hold": ("data", "hold_rising"),
    "recovery": ("clear", "recovery_rising"),
    "removal": ("clear", "removal_rising"),
    "clock_high": ("clock", "min_pulse_width"),
    "clock_low": ("clock", "min_pulse_width"),
    "clear_low": ("clear", "min_pulse_width"),
}


def constraint_slews(header):
    return geometric(SLEW_FIRST, SLEW_LAST, CONSTRAINT_SLEWS, header.time_scale)


def check_place(flop, constraint):
    """(pin, related pin, timing_type, when, table name) of the group and table that hold a constraint; a data
    pin's setup and hold hold under the condition its side states share, if any."""
    role, timing_type = CHECKS[constraint.kind]
    when = None
    if role == "data":
        pin = constraint.pin
        if pin not in flop.data_pins():
            raise LibertyError(f"{flop.cell.name}: {constraint.label()} names no data pin")
        when = flop.sides(pin)[1]
    else:
        pin = flop.clock if role == "clock" else flop.clear
    related = pin if timing_type == "min_pulse_width" else flop.clock
    return pin, related, timing_type, when, "rise_constraint" if constraint.edge == "rise" else "fall_constraint"


def evaluator(flop, work, jobs, reference_loads, counts, steps=None):
    """evaluate(label, [(case, slew, load)]) for refinement, each key run from its stored state; counts tallies
    the transients and ngspice processes, and steps, where given, those of each label."""

    def evaluate(label, keys):
        sequences = [flop.delay_sequence(case, slew, load, reference_loads[case.pin]) for case, slew, load in keys]
        results = flop.simulate("delay", label, sequences, Path(work) / label, jobs)
        processes = deck_count(sequences, jobs) if sequences else 0
        counts["transients"] += len(sequences)
        counts["processes"] += processes
        if steps is not None:
            steps[label] = {"transients": len(sequences), "processes": processes}
        return dict(zip(keys, flop.delays(sequences, results)))

    return evaluate


def max_capacitance_search(flop, cases, work, log):
    """The load at which the slowest case's transition at the last slew reaches the limit."""
    counts = {"transients": 0, "processes": 0}

    def evaluate(round_number, loads):
        found = {}
        for pin, values in loads.items():
            keys = [(case, SEARCH_SLEW, load) for load in values for case in cases if case.pin == pin]
            sequences = [flop.delay_sequence(case, slew, load, min(values)) for case, slew, load in keys]
            label = f"maxcap{round_number}"
            results = flop.delays(sequences, flop.simulate("delay", label, sequences, Path(work) / label, 1))
            counts["transients"] += len(sequences)
            counts["processes"] += 1
            found[pin] = []
            for load in values:
                worst = max(((transition, case.label()) for (case, _, each), (_, transition) in zip(keys, results)
                             if each == load), key=lambda item: item[0])
                found[pin].append(worst)
        return found

    pins = sorted({case.pin for case in cases})
    searches = secant(pins, evaluate, flop.setup.where(), flop.header.capacitance_scale, log)
    return searches, counts


def input_capacitance(flop, slews, loads, work):
    """Both edges of every input, the others held at a clock low, data low and the clear inactive."""
    setup = flop.setup
    held = {pin: 0 for pin in setup.cell.inputs} | {flop.clear: flop.inactive}
    points = []
    for pin in setup.cell.inputs:
        state = tuple((other, level) for other, level in held.items() if other != pin)
        for edge in ("rise", "fall"):
            case = Case(pin, flop.output, edge, edge, state, "capacitance_input")
            points.append(Point(case, slews[len(slews) // 2], min(loads[flop.output]), (0, 0)))
    run = plan_capacitance(setup, points, work, {flop.output: max(loads[flop.output])})
    return points, collect_capacitance(setup, run, run_all([run], 1)[0])


def check_tables(flop, found, slews):
    """Check groups from the searches: a constraint table holds the largest bound over the side states of each
    related and constrained slew, and a pulse width the largest bound over the captured levels or clock
    states."""
    groups = {}
    for constraint, search in found.items():
        pin, related, timing_type, when, name = check_place(flop, constraint)
        entry = groups.setdefault((pin, related, timing_type, when), {}).setdefault(name, {})
        key = ((constraint.related_slew,) if timing_type == "min_pulse_width"
               else (constraint.related_slew, constraint.constrained_slew))
        entry[key] = max(entry.get(key, float("-inf")), search.high)
    checks = []
    for (pin, related, timing_type, when), tables in groups.items():
        written = {}
        for name, entry in tables.items():
            if timing_type == "min_pulse_width":
                written[name] = (list(slews), None, [entry[(slew,)] for slew in slews])
            else:
                written[name] = (list(slews), list(slews), [[entry[(first, second)] for second in slews]
                                                            for first in slews])
        checks.append(Check(pin, related, timing_type, written, when))
    order = ["setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width"]
    return sorted(checks, key=lambda check: (check.pin, order.index(check.timing_type)))


def search_record(found, header):
    scale = header.time_scale
    return [{"search": constraint.label(), "kind": constraint.kind, "edge": constraint.edge,
             "target": constraint.target, "pin": constraint.pin, "side": dict(constraint.side),
             "related_slew_ns": round(constraint.related_slew / scale, 7),
             "constrained_slew_ns": round(constraint.constrained_slew / scale, 7),
             "bound_ns": round(search.high / scale, 7), "failed_at_ns": round(search.low / scale, 7),
             "settled_ns": None if search.settled is None else round(search.settled / scale, 7),
             "bracket": [round(value / scale, 7) for value in search.brackets[search.bracket]],
             "steps": search.steps,
             "probes": [{"value_ns": round(entry["value"] / scale, 7), "passed": entry["passed"]}
                        for entry in search.history]}
            for constraint, search in found.items()]


def characterise_flop(setup, out, *, jobs, work, max_cap_from, area, models, constraints_from=None, log=print):
    """The cell group and record of a flop; the same steps as a combinational cell where they apply."""
    started = time.monotonic()
    header = setup.header
    flop = Flop(setup)
    arcs = timing_arcs(setup.cell)
    cases = arc_cases(arcs)
    slews = slew_index(header)
    log(f"{setup.where()}: {len(arcs)} delay groups with {len(cases)} cases from a stored state, "
        f"{len(slews)} slews by {LOAD_COUNT} loads")
    runs = {}
    searched = {}
    planned = {"capacitance": 2 * len(setup.cell.inputs)}
    if max_cap_from is None:
        planned["max_capacitance"] = len(cases) * (ROUNDS + len(FIRST_LOADS) - 1)
        log(f"{setup.where()}: planned max capacitance search, at most {ROUNDS} rounds of one ngspice process "
            f"and {planned['max_capacitance']} transients")
        searched, runs["max_capacitance"] = max_capacitance_search(flop, cases, Path(work) / "maxcap", log)
        max_capacitance = {pin: found.max_capacitance for pin, found in searched.items()}
        source = "search"
    else:
        max_capacitance = typical_max_capacitance(setup, max_cap_from)
        runs["max_capacitance"] = {"transients": 0, "processes": 0}
        source = netlist_label(max_cap_from)
    loads = {pin: load_index(value, header) for pin, value in max_capacitance.items()}

    units = (header.time_scale, header.capacitance_scale)
    groups = [Group(arc, tuple(arc.cases()), list(slews), list(loads[arc.pin]), units) for arc in arcs]
    screen_slews, screen_loads = screening_nodes(slews, next(iter(loads.values())))
    planned["first grid"] = len(cases) * len(slews) * len(next(iter(loads.values())))
    planned["screen"] = len(cases) * len(screen_slews) * len(screen_loads)
    log(f"{setup.where()}: planned {planned['screen']} screening transients of every side state, each from its "
        f"stored state, then the carried states at the other nodes of the first grid ({planned['first grid']} "
        f"transients with every state), and at most {CHECK_ROUNDS} rounds of checked midpoints, on {jobs} workers")
    counts, steps = {"transients": 0, "processes": 0}, {}
    rounds = refine(groups, evaluator(flop, work, jobs, max_capacitance, counts, steps),
                    log=lambda line: log(f"{setup.where()}: {line}"))
    # the screen and first grid, and the refinement, counted apart as for a combinational cell
    runs |= grid_runs(rounds, steps)

    chosen = constraints(flop, constraint_slews(header))
    constraint_load = min(loads[flop.output])
    committed = committed_searches(constraints_from, header.time_scale) if constraints_from else {}
    committed = {constraint: committed[constraint.label()] for constraint in chosen if constraint.label() in committed}
    intervals = sum(1 for failed, _ in committed.values() if failed is not None)
    planned["constraints"] = {"searches": len(chosen), "from committed intervals": intervals,
                              "from committed bounds": len(committed) - intervals}
    log(f"{setup.where()}: planned {len(chosen)} constraint searches by Brent's method to "
        f"{RESOLUTION * 1e12:g} ps, {intervals} from the last interval of their committed search and "
        f"{len(committed) - intervals} from 16 ps about their committed bound, at {constraint_load * 1e15:.3f} fF")
    found, probes, probe_rounds = search_constraints(flop, chosen, constraint_load, Path(work) / "constraints",
                                                     jobs, log, committed=committed)
    runs["constraints"] = {"transients": probes, "rounds": probe_rounds}
    checks = check_tables(flop, found, constraint_slews(header))

    points, capacitances = input_capacitance(flop, slews, loads, work)
    runs["capacitance"] = {"transients": len(points), "processes": 1}

    timings, arcs_record, left_out = group_timings(groups, header, {flop.output: 0.0})
    limits = output_limits(groups, max_capacitance, searched)
    text = cell_group(setup.subckt, setup.cell, area, capacitances, limits, timings, header,
                      netlist_label(setup.netlist), setup.corner.name, left_out, SLEW_LAST, checks)
    elapsed = time.monotonic() - started
    record = {
        "generator": GENERATOR, "cell": setup.subckt, "corner": setup.corner.name,
        "netlist": netlist_label(setup.netlist), "models": models, "thresholds_source": header.source,
        "slews_ns": rounded([slew / header.time_scale for slew in slews]),
        "loads_pf": {pin: rounded([load / header.capacitance_scale for load in values]) for pin, values in loads.items()},
        "max_capacitance": {pin: max_capacitance_record(value, limits[pin], searched.get(pin), source, header)
                            for pin, value in max_capacitance.items()},
        "max_transition_ns": round(SLEW_LAST / header.time_scale, 7),
        "pin_capacitance": capacitance_record(points, capacitances, header),
        "arcs": arcs_record,
        "constraints": search_record(found, header),
        "constraint_load_pf": round(constraint_load / header.capacitance_scale, 7),
        "refinement_limits": {"added_points": MAX_ADDED_POINTS, "check_rounds": CHECK_ROUNDS, "miss_share": MISS_SHARE},
        "left_out": [{"arc": label, "reason": reason} for label, reason in left_out],
        "screen": screen_record(groups, rounds, planned["first grid"]),
        "runs": runs, "planned": planned, "seconds": round(elapsed, 1), "jobs": jobs,
    }
    group_path = write_group(out, setup.subckt, text, record)
    write_states(out, setup.subckt, setup.corner.name, groups, header, {flop.output: 0.0},
                 constraint_bounds(record["constraints"]))
    log(f"{setup.where()}: wrote {group_path} in {elapsed:.1f} s ({counts['transients']} delay transients, "
        f"{probes} constraint probes)")
    return group_path
