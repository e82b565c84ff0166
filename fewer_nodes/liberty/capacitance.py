"""Input pin capacitance as charge over swing."""

from pathlib import Path

from ..spice.ngspice import Run
from .arcs import DISABLE, EDGES, Case
from .decks import render
from .errors import LibertyError
from .measure import Point, base_row, describe, input_crossing, read_points, three_state_fields

CAPACITANCE_FIELDS = ("input_mid", "charge")


def capacitance_points(setup, arcs, slews, loads):
    """Both edges of every input, each in the first sensitising side state of the input's first arc.

    The output switches there, so the charge includes the Miller share that a driver sees during
    its edge. The slew is the middle of the index and the load the least of that output's index.
    The charge is taken over the input ramp alone, since from one settled state to the other it
    would be the same for both edges.
    """
    points = []
    for pin in setup.cell.inputs:
        arc = next((arc for arc in arcs if arc.related_pin == pin), None)
        if arc is None:
            raise LibertyError(f"{setup.cell.name}: input {pin} has no arc")
        for edge in EDGES:
            case = Case(pin, arc.pin, edge, arc.output_edge(edge), arc.states[0])
            points.append(Point(case, slews[len(slews) // 2], min(loads[arc.pin]), (0, 0)))
    return points


def output_points(setup, arcs, slews):
    """Both edges of each three-state output, driven through its hold with no load while the first state of
    its disable arc keeps the driver off."""
    points = []
    for output in setup.cell.outputs:
        if not output.three_state:
            continue
        arc = next((arc for arc in arcs if arc.pin == output.name and arc.timing_type == DISABLE), None)
        if arc is None:
            raise LibertyError(f"{setup.cell.name}: three-state output {output.name} has no disable arc")
        off = arc.states[0] + ((arc.related_pin, 1 if arc.input_edge() == "rise" else 0),)
        for edge in EDGES:
            case = Case(output.name, output.name, edge, edge, off, "capacitance")
            points.append(Point(case, slews[len(slews) // 2], 0.0, (0, 0)))
    return points


def capacitance_row(setup, point, reference_load):
    row = base_row(setup, point, reference_load)
    row.update({
        "related": point.case.related_pin,
        "input_edge": point.case.input_edge,
        "input_mid": setup.vdd * setup.header.input_threshold[point.case.input_edge] / 100.0,
        "source": f"v{point.case.related_pin}",
    })
    if point.case.timing_type == "capacitance":
        swing = (0.0, setup.vdd) if point.case.input_edge == "rise" else (setup.vdd, 0.0)
        row.update(three_state_fields(setup, point.case, held=swing))
        row["source"] = f"vhold_{point.case.pin.lower()}"
    row["stop"] = row["ramp_end"] + row["step"]
    return row


def plan_capacitance(setup, points, work, reference_loads):
    rows = [capacitance_row(setup, point, reference_loads[point.case.pin]) for point in points]
    name = f"{setup.cell.name} {setup.corner.name} capacitance deck"
    return Run(name, Path(work) / "capacitance-1", render("capacitance", setup, rows), points)


def collect_capacitance(setup, run, stdout):
    """Rise and fall capacitance of each input, in farads."""
    found = {}
    for point, values in zip(run.points, read_points(setup, run, stdout, CAPACITANCE_FIELDS)):
        expected = input_crossing(setup, point)
        if abs(values["input_mid"] - expected) > 1e-3 * (point.slew + 1e-12):
            raise LibertyError(f"{describe(setup, point)}: input crossed its threshold at "
                               f"{values['input_mid']:.6e} s, not at {expected:.6e} s")
        # ngspice counts source current into the positive node, so a rising input draws negative charge
        charge_in = -values["charge"]
        capacitance = charge_in / setup.vdd if point.case.input_edge == "rise" else -charge_in / setup.vdd
        if capacitance <= 0:
            raise LibertyError(f"{describe(setup, point)}: input charge {charge_in:.4e} C has the wrong sign")
        found.setdefault(point.case.related_pin, {})[point.case.input_edge] = capacitance
    return found
