"""Delay and transition of every arc, edge and side state over slews and loads."""

import math
import re
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..spice.ngspice import Run, run_all
from .arcs import COMBINATIONAL, DISABLE, ENABLE
from .arcs import cases as arc_cases
from .arcs import timing_arcs
from .decks import make_setup, render
from .errors import LibertyError
from .grid import RAMP_START, full_ramp, window

# ngspice drops a control command of more than about 1000 words, and each point is one word
# of every list, so a deck holds at most this many points
MAX_POINTS_PER_DECK = 900
DELAY_FIELDS = ("output_mid", "output_lower", "output_upper")
DISABLE_FIELDS = ("output_start", "output_moved")
DECK_FIELDS = {"delay": DELAY_FIELDS, "disable": DISABLE_FIELDS}
# a disabled output is pulled to the other rail through this resistor, and its delay runs until it has moved
# this share of the supply from where the driver held it
PULL_RESISTANCE = 10e3
DISABLE_MOVE = 0.1
OPEN_RESISTANCE = 1e15
# an enabled output is held at the other rail until this time, half of the ramp's start
HOLD_RELEASE = (RAMP_START / 2, RAMP_START * 3 / 4)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


@dataclass(frozen=True)
class Point:
    case: object
    slew: float
    load: float
    position: tuple[int, int]


@dataclass
class Sweep:
    case: object
    delay: np.ndarray
    transition: np.ndarray


@dataclass
class Slowest:
    delay: np.ndarray
    transition: np.ndarray
    state: np.ndarray
    states: tuple


def slowest(delays, transitions):
    """Largest delay over side states at each point, with the transition of that same state."""
    delays = np.asarray(delays, dtype=float)
    transitions = np.asarray(transitions, dtype=float)
    if delays.ndim != 3 or delays.shape != transitions.shape or delays.shape[0] == 0:
        raise LibertyError(f"side-state arrays of shapes {delays.shape} and {transitions.shape} do not match")
    state = np.argmax(delays, axis=0)
    pick = state[np.newaxis]
    return (np.take_along_axis(delays, pick, axis=0)[0], np.take_along_axis(transitions, pick, axis=0)[0], state)


@dataclass
class Measurement:
    cell: str
    corner: str
    slews: tuple
    loads: dict
    sweeps: list
    transients: int
    processes: int

    def select(self, related_pin, pin, output_edge, states=None, timing_type=COMBINATIONAL):
        found = [sweep for sweep in self.sweeps
                 if (sweep.case.related_pin, sweep.case.pin, sweep.case.output_edge, sweep.case.timing_type)
                 == (related_pin, pin, output_edge, timing_type)
                 and (states is None or sweep.case.state in states)]
        if not found:
            raise LibertyError(f"{self.cell} at {self.corner}: no sweep of {related_pin} to {pin} {output_edge} "
                               f"{timing_type}")
        return found

    def slowest(self, related_pin, pin, output_edge, states=None, timing_type=COMBINATIONAL):
        found = self.select(related_pin, pin, output_edge, states, timing_type)
        delay, transition, state = slowest([sweep.delay for sweep in found], [sweep.transition for sweep in found])
        return Slowest(delay, transition, state, tuple(sweep.case.state for sweep in found))


def loads_by_output(cell, loads):
    if isinstance(loads, Mapping):
        missing = [output.name for output in cell.outputs if output.name not in loads]
        if missing:
            raise LibertyError(f"{cell.name}: no loads for {', '.join(missing)}")
        return {name: tuple(float(load) for load in loads[name]) for name in loads}
    return {output.name: tuple(float(load) for load in loads) for output in cell.outputs}


def describe(setup, point):
    return (f"{setup.cell.name} {point.case.label()}, corner {setup.corner.name}, "
            f"slew {point.slew * 1e9:.4f} ns load {point.load * 1e15:.4f} fF")


def level(setup, percent):
    return setup.vdd * percent / 100.0


def deck_kind(case):
    return "disable" if case.timing_type == DISABLE else "delay"


def other_rail(setup, output_edge):
    """The rail an output leaves on its way to output_edge."""
    return 0.0 if output_edge == "rise" else setup.vdd


def three_state_fields(setup, case, held=None):
    """Hold and pull of every three-state output: an enabled output starts held at the other rail and a
    disabled one is pulled there; held = (from, to) drives the output through its hold for the whole run."""
    if not any(output.three_state for output in setup.cell.outputs):
        return {}
    row = {"release_start": HOLD_RELEASE[0], "release_end": HOLD_RELEASE[1]}
    for output in setup.cell.outputs:
        if not output.three_state:
            continue
        name = output.name.lower()
        row.update({f"hold_{name}_from": 0.0, f"hold_{name}_to": 0.0, f"hold_{name}_on": 0, f"hold_{name}_after": 0,
                    f"pull_{name}": 0.0, f"pull_{name}_r": OPEN_RESISTANCE})
        if output.name != case.pin:
            continue
        if held is not None:
            row.update({f"hold_{name}_from": held[0], f"hold_{name}_to": held[1], f"hold_{name}_on": 1,
                        f"hold_{name}_after": 1})
        elif case.timing_type == ENABLE:
            rail = other_rail(setup, case.output_edge)
            row.update({f"hold_{name}_from": rail, f"hold_{name}_to": rail, f"hold_{name}_on": 1})
        elif case.timing_type == DISABLE:
            row.update({f"pull_{name}": other_rail(setup, "fall" if case.output_edge == "rise" else "rise"),
                        f"pull_{name}_r": PULL_RESISTANCE})
    return row


def base_row(setup, point, reference_load):
    case = point.case
    ramp = full_ramp(point.slew, setup.header, case.input_edge)
    step, stop = window(ramp, point.load, reference_load)
    row = {
        "step": step,
        "stop": stop,
        "ramp_start": RAMP_START,
        "ramp_end": RAMP_START + ramp,
    }
    # inputs outside the output's function are held low
    state = dict(case.state)
    for pin in setup.cell.inputs:
        if pin == case.related_pin:
            start, end = (0.0, setup.vdd) if case.input_edge == "rise" else (setup.vdd, 0.0)
        else:
            start = end = setup.vdd * state.get(pin, 0)
        row[f"from_{pin.lower()}"] = start
        row[f"to_{pin.lower()}"] = end
    # other outputs are left unloaded
    for output in setup.cell.outputs:
        row[f"load_{output.name.lower()}"] = point.load if output.name == case.pin else 0.0
    return row | three_state_fields(setup, case)


def disable_row(setup, point, reference_load):
    row = base_row(setup, point, reference_load)
    edge = point.case.output_edge
    # the pull takes the output on past half the supply long after the measured move
    row.update({
        "pin": point.case.pin,
        "output_edge": edge,
        "moved": setup.vdd * DISABLE_MOVE * (1 if edge == "rise" else -1),
        "finish_compare": "gt" if edge == "rise" else "lt",
        "finish": setup.vdd / 2,
    })
    return row


def delay_row(setup, point, reference_load):
    if deck_kind(point.case) == "disable":
        return disable_row(setup, point, reference_load)
    row = base_row(setup, point, reference_load)
    edge = point.case.output_edge
    lower, upper = setup.header.slew_lower[edge], setup.header.slew_upper[edge]
    # the transient stops once the output is halfway from its far slew threshold to the rail
    finish = (upper + 100.0) / 2 if edge == "rise" else lower / 2
    row.update({
        "pin": point.case.pin,
        "output_edge": edge,
        "output_mid": level(setup, setup.header.output_threshold[edge]),
        "output_lower": level(setup, lower),
        "output_upper": level(setup, upper),
        "finish_compare": "gt" if edge == "rise" else "lt",
        "finish": level(setup, finish),
    })
    return row


def grid_points(cases, slews, loads):
    return [Point(case, slew, load, (row, column))
            for case in cases
            for row, slew in enumerate(slews)
            for column, load in enumerate(loads[case.pin])]


def deck_count(points, jobs):
    count = math.ceil(len(points) / MAX_POINTS_PER_DECK)
    count = math.ceil(count / jobs) * jobs
    return max(1, min(count, len(points)))


def plan(label, setup, points, work, jobs, reference_loads):
    """Delay decks of each kind, the points dealt round so that every deck gets a similar mix."""
    runs = []
    for kind in DECK_FIELDS:
        chosen = [point for point in points if deck_kind(point.case) == kind]
        if not chosen:
            continue
        count = deck_count(chosen, jobs)
        prefix = label if kind == "delay" else f"{label}-{kind}"
        for index in range(count):
            share = chosen[index::count]
            rows = [delay_row(setup, point, reference_loads[point.case.pin]) for point in share]
            name = f"{setup.cell.name} {setup.corner.name} {prefix} deck {index + 1} of {count}"
            runs.append(Run(name, Path(work) / f"{prefix}-{index + 1}", render(kind, setup, rows), share))
    return runs


def run_fields(run):
    kinds = {deck_kind(point.case) for point in run.points}
    if len(kinds) != 1:
        raise LibertyError(f"{run.name}: points of {len(kinds)} deck kinds in one deck")
    return DECK_FIELDS[kinds.pop()]


def read_points(setup, run, stdout, fields):
    """The named values of each point of a run; every value must be there and be a number."""
    found = {}
    for line in stdout.splitlines():
        if line.split()[:1] != ["point"]:
            continue
        words = line.split()
        if len(words) < 2 or not words[1].isdigit() or not 1 <= int(words[1]) <= len(run.points):
            raise LibertyError(f"{run.name}: garbled result line {line!r}")
        index = int(words[1]) - 1
        point = run.points[index]
        if index in found:
            raise LibertyError(f"{describe(setup, point)}: two result lines")
        rest = words[2:]
        values = {}
        for position, name in enumerate(fields):
            label = rest[2 * position] if 2 * position < len(rest) else None
            value = rest[2 * position + 1] if 2 * position + 1 < len(rest) else None
            if label != name:
                raise LibertyError(f"{describe(setup, point)}: garbled result line {line!r}")
            if value is None or value in fields:
                raise LibertyError(f"{describe(setup, point)}: measurement {name} failed")
            if not NUMBER.match(value) or not math.isfinite(float(value)):
                raise LibertyError(f"{describe(setup, point)}: garbled {name} value {value!r}")
            values[name] = float(value)
        if len(rest) != 2 * len(fields):
            raise LibertyError(f"{describe(setup, point)}: garbled result line {line!r}")
        found[index] = values
    for index, point in enumerate(run.points):
        if index not in found:
            raise LibertyError(f"{describe(setup, point)}: no result line from {run.name}")
    return [found[index] for index in range(len(run.points))]


def input_crossing(setup, point):
    """Time at which the ideal input ramp crosses its delay threshold.

    It is computed rather than measured because the transient stops once the output has
    switched, which can come before the input's own threshold on a slow ramp.
    """
    case = point.case
    ramp = full_ramp(point.slew, setup.header, case.input_edge)
    share = setup.header.input_threshold[case.input_edge] / 100.0
    return RAMP_START + ramp * (share if case.input_edge == "rise" else 1.0 - share)


def disable_delay(setup, point, values):
    """Delay to the point where a disabled output has moved DISABLE_MOVE of the supply; it has no transition."""
    start = values["output_start"]
    rising = point.case.output_edge == "rise"
    if (start >= setup.vdd / 2) if rising else (start <= setup.vdd / 2):
        raise LibertyError(f"{describe(setup, point)}: output held at {start:.4f} V before the edge, on the "
                           "wrong side of half the supply")
    if values["output_moved"] < RAMP_START:
        raise LibertyError(f"{describe(setup, point)}: output_moved crossed before the input moved")
    return values["output_moved"] - input_crossing(setup, point), math.nan


def delay_and_transition(setup, point, values):
    if deck_kind(point.case) == "disable":
        return disable_delay(setup, point, values)
    for name in DELAY_FIELDS:
        if values[name] < RAMP_START:
            raise LibertyError(f"{describe(setup, point)}: {name} crossed before the input moved")
    span = values["output_upper"] - values["output_lower"]
    if point.case.output_edge == "fall":
        span = -span
    if span <= 0:
        raise LibertyError(f"{describe(setup, point)}: output crossed its slew thresholds in the wrong order")
    return values["output_mid"] - input_crossing(setup, point), span / setup.header.slew_derate


def collect(setup, runs, outputs, slews, loads, cases):
    shape = {case: (len(slews), len(loads[case.pin])) for case in cases}
    delay = {case: np.full(shape[case], np.nan) for case in cases}
    transition = {case: np.full(shape[case], np.nan) for case in cases}
    for run, stdout in zip(runs, outputs):
        for point, values in zip(run.points, read_points(setup, run, stdout, run_fields(run))):
            delay[point.case][point.position], transition[point.case][point.position] = \
                delay_and_transition(setup, point, values)
    for case in cases:
        if np.isnan(delay[case]).any() or (deck_kind(case) == "delay" and np.isnan(transition[case]).any()):
            raise LibertyError(f"{setup.cell.name} {case.label()}, corner {setup.corner.name}: points were not run")
    return [Sweep(case, delay[case], transition[case]) for case in cases]


def run_points(setup, label, keys, work, jobs, reference_loads):
    """(delay, transition) of each (case, slew, load), and the number of ngspice processes run."""
    points = [Point(case, slew, load, None) for case, slew, load in keys]
    runs = plan(label, setup, points, work, jobs, reference_loads)
    found = {}
    for run, stdout in zip(runs, run_all(runs, jobs)):
        for point, values in zip(run.points, read_points(setup, run, stdout, run_fields(run))):
            found[(point.case, point.slew, point.load)] = delay_and_transition(setup, point, values)
    return found, len(runs)


def reference_loads(loads, max_capacitance):
    if max_capacitance is None:
        return {pin: max(values) for pin, values in loads.items()}
    if isinstance(max_capacitance, Mapping):
        return {pin: float(max_capacitance[pin]) for pin in loads}
    return {pin: float(max_capacitance) for pin in loads}


@dataclass
class Planned:
    setup: object
    slews: tuple
    loads: dict
    cases: list
    points: list
    runs: list

    def measurement(self, outputs):
        sweeps = collect(self.setup, self.runs, outputs, self.slews, self.loads, self.cases)
        return Measurement(self.setup.cell.name, self.setup.corner.name, self.slews, self.loads, sweeps,
                           len(self.points), len(self.runs))


def plan_measurement(setup, slews, loads, *, work, jobs=1, max_capacitance=None, cases=None):
    loads = loads_by_output(setup.cell, loads)
    slews = tuple(float(slew) for slew in slews)
    cases = cases if cases is not None else arc_cases(timing_arcs(setup.cell))
    points = grid_points(cases, slews, loads)
    runs = plan("delay", setup, points, work, jobs, reference_loads(loads, max_capacitance))
    return Planned(setup, slews, loads, cases, points, runs)


def measure(cell, netlist, corner, slews, loads, *, work, jobs=1, spice_header=None, kit_name="sky130A",
            max_capacitance=None, cases=None):
    """Delay and transition of every arc, input edge and sensitising side state of cell.

    slews are table slews in seconds and loads are in farads (a list for every output, or a
    mapping from output pin to its list); every slew is run with every load. The models come from
    the kit at corner, or from spice_header, which must then hold the models and temperature of
    that corner. Thresholds are always the kit Liberty's of corner. max_capacitance (farads, one
    value or one for each output) only sizes the transient windows, and defaults to the largest
    load. cases, where given, are the only ones run. The result holds one Sweep for each case, with
    arrays indexed [slew, load] in seconds.
    """
    setup = make_setup(cell, netlist, corner, kit_name, spice_header)
    planned = plan_measurement(setup, slews, loads, work=work, jobs=jobs, max_capacitance=max_capacitance,
                               cases=cases)
    return planned.measurement(run_all(planned.runs, jobs))
