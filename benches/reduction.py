"""Reduction bench: delay and slew of the reduced netlist against the full extraction at the
geometric midpoints of the characterisation grid, for the slowest side state of every arc and edge.

The slowest state is the one of largest delay when every sensitising state of the full
extraction is run at the centre midpoint; both netlists then run that state at every midpoint.
Every point compared is kept in CELL.reduction.CORNER.json under --record.
"""

import json
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fewer_nodes.extraction.kit import KitError  # noqa: E402
from fewer_nodes.liberty.arcs import timing_arcs  # noqa: E402
from fewer_nodes.liberty.bench import cell_bench_parser, checked  # noqa: E402
from fewer_nodes.liberty.cells import cell as described_cell  # noqa: E402
from fewer_nodes.liberty.characterise import typical_max_capacitance  # noqa: E402
from fewer_nodes.liberty.decks import make_setup  # noqa: E402
from fewer_nodes.liberty.errors import LibertyError  # noqa: E402
from fewer_nodes.liberty.flops import check_place, constraint_slews, evaluator  # noqa: E402
from fewer_nodes.liberty.grid import TYPICAL_CORNER, load_index, slew_index  # noqa: E402
from fewer_nodes.liberty.measure import measure  # noqa: E402
from fewer_nodes.liberty.record import committed_searches  # noqa: E402
from fewer_nodes.liberty.refine import CI_MIDPOINTS, bound_ratio  # noqa: E402
from fewer_nodes.liberty.sequential import Flop, committed_brackets, constraints, search_constraints  # noqa: E402
from fewer_nodes.liberty.tables import read_table  # noqa: E402
from fewer_nodes.spice.errors import SimulationError  # noqa: E402
from fewer_nodes.spice.ngspice import cost  # noqa: E402

# the middle of the CI midpoints, where every side state is screened
CENTRE = 1
EDGES = ("rise", "fall")
UNITS = {"slew": "s", "load": "F", "reduced": "s", "full": "s", "error_percent": "percent"}


def midpoints(values):
    values = np.asarray(values, dtype=float)
    return np.sqrt(values[:-1] * values[1:])


def slowest_states(centre, arcs):
    """(arc, output edge, case) of the largest delay of every arc and edge at the one point of centre."""
    chosen = []
    for arc in arcs:
        for edge in EDGES:
            sweeps = centre.select(arc.related_pin, arc.pin, edge, arc.states, arc.timing_type)
            delays = [float(np.asarray(sweep.delay).ravel()[0]) for sweep in sweeps]
            if not all(np.isfinite(delays)):
                raise LibertyError(f"{arc.related_pin} to {arc.pin} {edge}: a side state has no delay")
            chosen.append((arc, edge, sweeps[int(np.argmax(delays))].case))
    return chosen


def arc_kind(arc):
    return arc.sense if arc.timing_type == "combinational" else arc.timing_type


def compared(reduced, full, chosen):
    """Every point of every chosen arc, output edge and state, delay and slew, reduced against full."""
    points = []
    for arc, edge, case in chosen:
        ours = reduced.slowest(arc.related_pin, arc.pin, edge, (case.state,), arc.timing_type)
        theirs = full.slowest(arc.related_pin, arc.pin, edge, (case.state,), arc.timing_type)
        described = {"related_pin": arc.related_pin, "pin": arc.pin, "timing": arc_kind(arc), "edge": edge,
                     "state": case.state_text()}
        # a disable arc has a delay alone
        for kind, mine, other in (("delay", ours.delay, theirs.delay),
                                  ("slew", ours.transition, theirs.transition))[:len(arc.kinds())]:
            ratio = bound_ratio(mine, other)
            for position in np.ndindex(ratio.shape):
                points.append({"arc": described, "kind": kind, "position": list(position),
                               "slew": float(reduced.slews[position[0]]),
                               "load": float(reduced.loads[arc.pin][position[1]]),
                               "reduced": float(mine[position]), "full": float(other[position]),
                               "error_percent": float(100 * (mine[position] - other[position]) / other[position]),
                               "ratio": float(ratio[position])})
    return points


def worst(points):
    """The worst ratio of the points, and where it was found."""
    if not points:
        raise LibertyError("no point was compared")
    point = max(points, key=lambda each: each["ratio"])
    arc = point["arc"]
    where = (f"{arc['related_pin']} to {arc['pin']} {arc['edge']} {arc['timing']} {point['kind']} at slew "
             f"{point['position'][0]} load {point['position'][1]}: {point['reduced'] * 1e12:.2f} ps against "
             f"{point['full'] * 1e12:.2f} ps ({point['error_percent']:+.2f} percent)")
    return point["ratio"], where


def write_record(folder, record):
    path = Path(folder) / f"{record['cell']}.reduction.{record['corner']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def grid(cell, reduced, corner, group, header, every):
    setup = make_setup(cell, reduced, corner, "sky130A", header)
    max_capacitance = typical_max_capacitance(setup, group)
    chosen = slice(None) if every else list(CI_MIDPOINTS)
    slews = midpoints(slew_index(setup.header))[chosen]
    loads = {pin: midpoints(load_index(value, setup.header))[chosen] for pin, value in max_capacitance.items()}
    return setup, slews, loads, max_capacitance


def run(cell, reduced, full, corner, group, header, work, jobs, every=False):
    """The slowest side state of every arc and edge, from every state of the full extraction at the centre
    midpoint, then both netlists in that state at the midpoints."""
    setup, slews, loads, max_capacitance = grid(cell, reduced, corner, group, header, every)
    common = dict(jobs=jobs, spice_header=header, max_capacitance=max_capacitance)
    centre = CENTRE if not every else len(slews) // 2
    arcs = timing_arcs(setup.cell)
    screen = measure(cell, full, corner, [slews[centre]], {pin: [values[centre]] for pin, values in loads.items()},
                     work=Path(work) / "screen", **common)
    chosen = slowest_states(screen, arcs)
    cases = [case for _, _, case in chosen]
    ours = measure(cell, reduced, corner, slews, loads, work=Path(work) / "reduced", cases=cases, **common)
    theirs = measure(cell, full, corner, slews, loads, work=Path(work) / "full", cases=cases, **common)
    transients = screen.transients + ours.transients + theirs.transients
    return compared(ours, theirs, chosen), transients, len(screen.sweeps)


# a table entry is written to 6 decimals of the library's time unit, and a record's bound to 7
TABLE_ROUNDING = 1e-6


def flop_delays(flop, keys, work, jobs, reference_loads):
    counts = {"transients": 0, "processes": 0}
    return evaluator(flop, work, jobs, reference_loads, counts)("delay", keys), counts["transients"]


def committed_bound(group, flop, constraint, header):
    """The committed table's entry of constraint at its slews, which must be a grid point."""
    pin, related, timing_type, _, name = check_place(flop, constraint)
    table = read_table(group, pin, related, name, timing_type=timing_type)
    slew = constraint.related_slew / header.time_scale
    if timing_type == "min_pulse_width":
        return table.read(slew) * header.time_scale
    return table.read(slew, constraint.constrained_slew / header.time_scale) * header.time_scale


def centre_constraints(flop, group):
    """Every constraint search at the middle related and constrained slew, with its committed failing end and
    bound, which the states file beside the group holds. A table holds the largest bound of its searches (a
    pulse width over its levels or clock states, the select over its side states), and the bounds must give the
    committed table's entry."""
    slews = constraint_slews(flop.header)
    chosen = constraints(flop, [slews[len(slews) // 2]])
    states = Path(group).with_suffix(".states.json")
    committed = committed_searches(states, flop.header.time_scale)
    largest = {}
    found = {}
    for constraint in chosen:
        if constraint.label() not in committed:
            raise LibertyError(f"{states}: no bound of the search {constraint.label()}")
        found[constraint] = committed[constraint.label()]
        place = check_place(flop, constraint)
        largest[place] = max(largest.get(place, float("-inf")), found[constraint][1])
    for constraint in chosen:
        place = check_place(flop, constraint)
        entry = committed_bound(group, flop, constraint, flop.header)
        if abs(largest[place] - entry) > TABLE_ROUNDING * flop.header.time_scale:
            raise LibertyError(f"{states}: the largest bound of {constraint.label()}'s table is "
                               f"{largest[place] * 1e12:.3f} ps, where {group} holds {entry * 1e12:.3f} ps")
    return chosen, found


def search_both(flops, chosen, committed, load, work, jobs):
    """The bound of every chosen constraint on each netlist, by the characteriser's search. The reduced netlist
    starts from the last interval of the committed search, then 16 ps either side of its bound, then the kind's
    whole range; the full extraction starts from the reduced netlist's final interval, where a bound that lies
    in it is the same bound after three probes, then from the same wider brackets. Returns each netlist's
    searches and probe count."""
    reduced, probes, _ = search_constraints(flops[0], chosen, load, Path(work) / "reduced-constraints", jobs,
                                            log=lambda line: None, committed=committed)
    brackets = {constraint: [(reduced[constraint].low, reduced[constraint].high)]
                + committed_brackets(constraint, committed[constraint])[-2:] for constraint in chosen}
    full, checked, _ = search_constraints(flops[1], chosen, load, Path(work) / "full-constraints", jobs,
                                          log=lambda line: None, brackets=brackets)
    return [(reduced, probes), (full, checked)]


def flop_run(cell, reduced, full, corner, group, header, work, jobs, every=False,
             constraints_group="lib/{corner}/{cell}.lib"):
    """Clock and clear arcs as for any cell, each from its stored state, and every constraint at its centre
    point, searched on both netlists about the committed bound."""
    setup, slews, loads, max_capacitance = grid(cell, reduced, corner, group, header, every)
    flops = (Flop(setup), Flop(make_setup(cell, full, corner, "sky130A", header)))
    centre = CENTRE if not every else len(slews) // 2
    arcs = timing_arcs(setup.cell)
    screen_keys = [(case, slews[centre], loads[case.pin][centre]) for arc in arcs for case in arc.cases()]
    screen, transients = flop_delays(flops[1], screen_keys, Path(work) / "screen", jobs, max_capacitance)
    chosen = []
    for arc in arcs:
        for edge in arc.output_edges():
            keys = [key for key in screen_keys if key[0] in arc.cases() and key[0].output_edge == edge]
            chosen.append((arc, edge, max(keys, key=lambda key: screen[key][0])[0]))
    keys = [(case, slew, load) for _, _, case in chosen for slew in slews for load in loads[case.pin]]
    values = []
    for label, flop in zip(("reduced", "full"), flops):
        found, count = flop_delays(flop, keys, Path(work) / label, jobs, max_capacitance)
        values.append(found)
        transients += count
    points = []
    for arc, edge, case in chosen:
        described = {"related_pin": arc.related_pin, "pin": arc.pin, "timing": arc_kind(arc), "edge": edge,
                     "state": case.state_text()}
        for row, slew in enumerate(slews):
            for column, load in enumerate(loads[case.pin]):
                key = (case, slew, load)
                for position, kind in enumerate(("delay", "slew")):
                    mine, other = values[0][key][position], values[1][key][position]
                    points.append({"arc": described, "kind": kind, "position": [row, column], "slew": float(slew),
                                   "load": float(load), "reduced": mine, "full": other,
                                   "error_percent": 100 * (mine - other) / other,
                                   "ratio": float(bound_ratio([mine], [other])[0])})

    constraints_path = constraints_group.format(corner=corner, cell=setup.subckt)
    searched, committed = centre_constraints(flops[0], constraints_path)
    both = search_both(flops, searched, committed, min(load_index(max_capacitance[flops[0].output], setup.header)),
                       work, jobs)
    compared_constraints = []
    for constraint in searched:
        mine, other = both[0][0][constraint].high, both[1][0][constraint].high
        compared_constraints.append({"constraint": constraint.label(), "reduced": mine, "full": other,
                                     "ratio": float(bound_ratio([mine], [other])[0])})
    transients += both[0][1] + both[1][1]
    return points, compared_constraints, transients, len(screen_keys)


def main(argv=None):
    parser = cell_bench_parser(__doc__)
    parser.add_argument("--reduced", default="build/reduced/{cell}.spice")
    parser.add_argument("--group", default=f"lib/{TYPICAL_CORNER}/{{cell}}.lib")
    parser.add_argument("--all", action="store_true", help="every midpoint, not the 9 that CI runs")
    parser.add_argument("--record", default="build/reports", help="folder for CELL.reduction.CORNER.json")
    parser.add_argument("--constraints", default="lib/{corner}/{cell}.lib",
                        help="a flop's group at the corner, whose constraints are searched about")
    arguments = checked(parser, argv)
    cell = arguments.cell
    work = Path(arguments.work or tempfile.mkdtemp(prefix="reduction-")) / cell
    reduced = arguments.reduced.format(cell=cell)
    constraints = []
    try:
        if described_cell(cell).flop:
            points, constraints, transients, states = flop_run(
                cell, reduced, arguments.full, arguments.corner, arguments.group.format(cell=cell), arguments.header,
                work, arguments.jobs, arguments.all, arguments.constraints)
        else:
            points, transients, states = run(cell, reduced, arguments.full, arguments.corner,
                                             arguments.group.format(cell=cell), arguments.header, work,
                                             arguments.jobs, arguments.all)
        ratio, where = worst(points)
    except (LibertyError, SimulationError, KitError) as error:
        print(f"reduction: {cell} at {arguments.corner}: {error}", file=sys.stderr)
        return 1
    command = " ".join(["benches/reduction.py", *(sys.argv[1:] if argv is None else argv)])
    record = write_record(arguments.record, {
        "generator": "benches/reduction.py", "command": command, "cell": cell, "corner": arguments.corner,
        "reduced_netlist": reduced, "full_netlist": arguments.full, "header": arguments.header,
        "worst_ratio": ratio, "units": UNITS, "points": points} | ({"constraints": constraints} if constraints else {}))
    # a flop's constraints, searched at the centre point, count in the figure beside its delays and slews
    for entry in constraints:
        if entry["ratio"] > ratio:
            ratio = entry["ratio"]
            where = (f"{entry['constraint']}: {entry['reduced'] * 1e12:.2f} ps against {entry['full'] * 1e12:.2f} ps "
                     "at the centre point")
    name = cell.split("__", 1)[-1]
    print(f"# {cell} at {arguments.corner}: {states} side states and input edges screened at the centre "
          f"midpoint, {transients} transients; worst {where}")
    print(f"# records in {record}")
    print(cost(f"{cell} at {arguments.corner}"))
    print(f"reduction_ratio_{name} = {ratio:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
