"""Reduction bench: delay and slew of the reduced netlist against the full extraction at the
geometric midpoints of the characterisation grid, for the slowest side state of every arc and edge.

The slowest state is the one of largest delay when every sensitising state of the full
extraction is run at the centre midpoint; both netlists then run that state at every midpoint.
Every point compared is kept in CELL.reduction.CORNER.json under --record.
"""

import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fewer_nodes.kit import KitError  # noqa: E402
from fewer_nodes.liberty.arcs import timing_arcs  # noqa: E402
from fewer_nodes.liberty.characterise import typical_max_capacitance  # noqa: E402
from fewer_nodes.liberty.decks import make_setup  # noqa: E402
from fewer_nodes.liberty.errors import LibertyError  # noqa: E402
from fewer_nodes.liberty.grid import TYPICAL_CORNER, load_index, slew_index  # noqa: E402
from fewer_nodes.liberty.measure import measure  # noqa: E402
from fewer_nodes.liberty.refine import CI_MIDPOINTS, bound_ratio  # noqa: E402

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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--full", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--reduced", default="build/reduced/{cell}.spice")
    parser.add_argument("--group", default=f"lib/{TYPICAL_CORNER}/{{cell}}.lib")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "2")))
    parser.add_argument("--all", action="store_true", help="every midpoint, not the 9 that CI runs")
    parser.add_argument("--record", default="build/reports", help="folder for CELL.reduction.CORNER.json")
    arguments = parser.parse_args(argv)
    if not arguments.corner or not arguments.full:
        parser.error("the corner and the full netlist come from --corner and --full or from signoff")
    cell = arguments.cell
    work = Path(arguments.work or tempfile.mkdtemp(prefix="reduction-")) / cell
    reduced = arguments.reduced.format(cell=cell)
    try:
        points, transients, states = run(cell, reduced, arguments.full, arguments.corner,
                                         arguments.group.format(cell=cell), arguments.header, work, arguments.jobs,
                                         arguments.all)
        ratio, where = worst(points)
    except (LibertyError, KitError) as error:
        print(f"reduction: {cell} at {arguments.corner}: {error}", file=sys.stderr)
        return 1
    command = " ".join(["benches/reduction.py", *(sys.argv[1:] if argv is None else argv)])
    record = write_record(arguments.record, {
        "generator": "benches/reduction.py", "command": command, "cell": cell, "corner": arguments.corner,
        "reduced_netlist": reduced, "full_netlist": arguments.full, "header": arguments.header,
        "worst_ratio": ratio, "units": UNITS, "points": points})
    name = cell.split("__", 1)[-1]
    print(f"# {cell} at {arguments.corner}: {states} side states and input edges screened at the centre "
          f"midpoint, {transients} transients; worst {where}")
    print(f"# records in {record}")
    print(f"reduction_ratio_{name} = {ratio:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
