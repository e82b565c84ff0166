"""Records of a characterisation: the load limits, the nodes and checks of every group, and the states."""

import json
from pathlib import Path

import numpy as np

from .errors import LibertyError
from .grid import TYPICAL_CORNER
from .library import read_group
from .maxcap import SEARCH_SLEW, table_limits
from .refine import slowest_at, worst_ratio
from .writer import GENERATOR, Timing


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


def models_label(spice_header, kit_name, corner):
    if spice_header:
        return f"SPICE header {Path(spice_header).name}"
    return f"kit {kit_name} {corner.process}"


def rounded(values):
    return np.round(np.asarray(values, dtype=float), 7).tolist()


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
        "worst_ratio": {when: {name: round(worst_ratio(group, name, when), 4) for name, _, _ in group.arc.tables()}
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
    """The arc's figures at its nodes, of every state that the screen carried; loads_pf are the external loads
    simulated, and the written index_2 adds own, the output's own capacitance."""
    delays, transitions = group.stack(output_edge)
    cases = group.table_cases(output_edge)
    state, _, _ = slowest_at(delays, transitions)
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
        "screened_states": [case.state_text() for case in group.edge_cases(output_edge) if case in group.screened],
        "missed_by_screen": [{"slew_ns": round(miss["slew"] / header.time_scale, 7),
                              "load_pf": round(miss["load"] / header.capacitance_scale, 7), "states": miss["states"]}
                             for miss in group.missed_by_screen],
    })
    return record


FIRST_GRID = ("screen", "grid", "unscreened grid")


def grid_runs(rounds, steps):
    """The delay and refinement runs of a characterisation: the screen and the first grid (again, where a group
    gave up its screen) as "delay", the checked rounds and the nodes they left as "refinement", each with its
    transients and ngspice processes; steps are those of each label that refine passed to evaluate."""

    def label(step):
        # "round 1" ran as round1, "unscreened round 1" as unscreened-round1
        return step.replace("unscreened ", "unscreened-").replace(" ", "")

    found = {"delay": {"transients": 0, "processes": 0}, "refinement": {"transients": 0, "processes": 0}}
    for step, count in rounds.items():
        kind = "delay" if step in FIRST_GRID else "refinement"
        if count and label(step) not in steps:
            raise LibertyError(f"the {count} transients of step {step} have no ngspice runs")
        found[kind]["transients"] += count
        found[kind]["processes"] += steps[label(step)]["processes"] if count else 0
    found["refinement"]["rounds"] = dict(rounds)
    return found


def screen_record(groups, rounds, first_grid):
    """How many side states the screen carried and left out, the groups that gave it up, and the first-grid
    transients that it saved against running every state at every node."""
    states = sum(len(group.cases) for group in groups)
    screened = sum(len(group.screened) for group in groups)
    run = sum(rounds.get(step, 0) for step in FIRST_GRID)
    return {"states": states, "carried": states - screened, "screened": screened,
            "groups_run_again": [group.label() for group in groups if group.missed_by_screen],
            "first_grid_transients": run, "saved": first_grid - run}


def output_limits(groups, max_capacitance, searched):
    """max_capacitance of each output: the searched load at the typical corner, elsewhere the least load at
    which any group's transition at the last slew reaches MAX_TRANSITION, never past the last load."""
    if searched:
        return dict(max_capacitance)
    rows = {}
    for group in groups:
        if "transition" not in group.arc.kinds():
            continue
        for edge in group.arc.output_edges():
            _, transition, _ = group.tables(edge)
            if group.slews[-1] != max(group.slews):
                raise LibertyError(f"{group.label()}: slews are not in order")
            rows.setdefault(group.arc.pin, []).append((group.loads, transition[-1]))
    return table_limits(rows)


def write_states(out, subckt, corner, groups, header, own, bounds=None):
    """The slowest side state at every node of each delay table, for benches that tie side inputs to it; loads
    are the written index_2, which holds a three-state output's own capacitance. A flop's file also holds the
    bound of every constraint search (bounds, from constraint_bounds)."""
    tables = []
    for group in groups:
        if group.left_out:
            continue
        for edge in group.arc.output_edges():
            _, _, state = group.tables(edge)
            cases = group.edge_cases(edge)
            tables.append({"related_pin": group.arc.related_pin, "pin": group.arc.pin, "sense": group.arc.sense,
                           "when": group.arc.when, "timing_type": group.arc.timing_type, "table": f"cell_{edge}",
                           "input_edge": cases[0].input_edge,
                           "slews_ns": rounded([slew / header.time_scale for slew in group.slews]),
                           "loads_pf": rounded([(load + own[group.arc.pin]) / header.capacitance_scale
                                                for load in group.loads]),
                           "states": [dict(case.state) for case in cases], "slowest": state.tolist()})
    found = {"generator": GENERATOR, "cell": subckt, "corner": corner, "tables": tables}
    if bounds is not None:
        found["constraints"] = bounds
    path = Path(out) / f"{subckt}.states.json"
    path.write_text(json.dumps(found, indent=1, sort_keys=True) + "\n")
    return path


def constraint_bounds(searches):
    """The search, bound and failing end of each constraint search of a characterisation record's
    "constraints" list."""
    try:
        return [{"search": entry["search"], "bound_ns": float(entry["bound_ns"]),
                 "failed_at_ns": float(entry["failed_at_ns"])} for entry in searches]
    except (KeyError, TypeError, ValueError):
        raise LibertyError("a constraint search of the record has no search label, bound or failing end") from None


def committed_searches(states, time_scale):
    """(failing end, bound) in seconds of each search label in a states file's constraints; a file written
    before failing ends were kept gives None for them."""
    states = Path(states)
    try:
        entries = json.loads(states.read_text())["constraints"]
        found = {}
        for entry in entries:
            failed = entry.get("failed_at_ns")
            found[entry["search"]] = (None if failed is None else float(failed) * time_scale,
                                      float(entry["bound_ns"]) * time_scale)
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise LibertyError(f"{states}: no constraint bounds to search from ({type(error).__name__}: {error})") from None
    if not all(np.isfinite(bound) and (failed is None or np.isfinite(failed)) for failed, bound in found.values()):
        raise LibertyError(f"{states}: a constraint bound is not a finite number")
    return found


def add_bounds(record_path, out):
    """Add the constraint bounds of a flop's characterisation record to the states file of its group in out,
    which must be of the same cell and corner; returns the states file."""
    record = json.loads(Path(record_path).read_text())
    path = Path(out) / f"{record.get('cell')}.states.json"
    if not path.exists():
        raise LibertyError(f"{record_path}: no states file {path} of its cell")
    states = json.loads(path.read_text())
    if (states.get("cell"), states.get("corner")) != (record.get("cell"), record.get("corner")):
        raise LibertyError(f"{record_path}: {path} is of {states.get('cell')} at {states.get('corner')}, not of "
                           f"{record.get('cell')} at {record.get('corner')}")
    if not record.get("constraints"):
        raise LibertyError(f"{record_path}: the record holds no constraint searches")
    states["constraints"] = constraint_bounds(record["constraints"])
    path.write_text(json.dumps(states, indent=1, sort_keys=True) + "\n")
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


def group_timings(groups, header, own):
    """The timing groups to write, the record of every arc, and the groups left out with their reasons; a
    three-state output's index holds its own capacitance, own, as OpenSTA counts it in the net's load."""
    timings, arcs_record = [], []
    for group in groups:
        arc = group.arc
        if group.left_out:
            arcs_record.append(refinement_record(group, header))
            continue
        tables = {}
        for name, edge, kind in arc.tables():
            delay, transition, _ = group.tables(edge)
            tables[name] = delay if kind == "delay" else transition
        for edge in arc.output_edges():
            arcs_record.append(arc_record(group, edge, header, own[arc.pin]))
        timings.append(Timing(arc.related_pin, arc.pin, arc.sense, arc.when, tuple(group.slews),
                              tuple(load + own[arc.pin] for load in group.loads), tables, arc.timing_type))
    left_out = [(group.key(), group.left_out) for group in groups if group.left_out]
    return timings, arcs_record, left_out
