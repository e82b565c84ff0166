"""Input sequences of a flip-flop: clock-to-output and clear delays from a prior state that the cell's own pins
store, and constraints and pulse widths by bisection on the outcome of each probe."""

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

from ..spice.ngspice import Run, run_all
from .decks import TEMPLATES, fill, word
from .errors import LibertyError
from .function import Function
from .grid import full_ramp, window
from .measure import NUMBER, deck_count

# the prior state is stored by a clock pulse with the data pins at that state, and the data pins then move to
# the state of the measured edge, which starts at EVENT
PRE_RAMP = 20e-12
CAPTURE = (0.05e-9, 0.65e-9)
DATA_AT = 0.8e-9
CLOCK_HIGH_AT = 1.0e-9
EVENT = 2.0e-9
# the load is charged to the stored state through a switch that opens this long before the event, since the
# cell alone would take many transitions of the largest load to settle it
HOLD_RELEASE = (0.4e-9, 0.35e-9)
# a probe judged by its outcome: the output at the end lies within this share of the swing of its rail, and
# a captured value's clock-to-output is at most PUSH_OUT over the settled one
RAIL_SHARE = 0.1
PUSH_OUT = 0.1
# a search ends where its interval is this narrow, and may take at most STEPS steps in a bracket: twice the
# bisection's count over the widest range, because Brent's method bisects at least every other step
RESOLUTION = 0.5e-12
STEPS = 2 * 13
# a constraint is searched first this far either side of its committed bound
BRACKET = 16e-12
PROBE_SETTLE = 1.5e-9
PROBE_FIELDS = ("q_end", "q_low", "q_high", "q_mid", "q_lower", "q_upper")
OPTIONAL = ("q_mid", "q_lower", "q_upper")


@dataclass
class Sequence:
    """One transient: every input's breakpoints, the output watched from event, and the related crossing."""

    label: str
    waves: dict
    event: float
    output_edge: str
    related_cross: float
    load: float
    slew: float
    reference_load: float
    stored: int


class Waves:
    """Breakpoints of every input, built edge by edge in time order."""

    def __init__(self, inputs, levels, vdd):
        self.vdd = vdd
        self.points = {pin: [(0.0, vdd * levels[pin])] for pin in inputs}

    def level(self, pin):
        return self.points[pin][-1][1]

    def edge(self, pin, start, length, level):
        """A straight ramp of pin to level; a pin already there is left alone."""
        target = self.vdd * level
        if self.level(pin) == target:
            return
        self.add(pin, [(start, self.level(pin)), (start + length, target)])

    def add(self, pin, points):
        last = self.points[pin][-1][0]
        if points[0][0] <= last:
            raise LibertyError(f"an edge of {pin} at {points[0][0] * 1e9:.4f} ns starts before the one at "
                               f"{last * 1e9:.4f} ns has ended")
        self.points[pin] += points


def cross_time(start, length, share, rising):
    """Time at which a ramp crosses share of the swing."""
    return start + length * (share if rising else 1.0 - share)


def start_for_cross(cross, length, share, rising):
    return cross - length * (share if rising else 1.0 - share)


def pulse(start, rise, fall, width, share_rise, share_fall, vdd, positive=True):
    """A pulse whose threshold crossings lie width apart; where the second edge starts before the first ends,
    the two ramps meet at a peak below the rail."""
    if width < 0:
        raise LibertyError(f"a pulse of {width * 1e12:.3f} ps never crosses its threshold")
    low, high = (0.0, vdd) if positive else (vdd, 0.0)
    first_cross = cross_time(start, rise, share_rise if positive else share_fall, positive)
    second_start = start_for_cross(first_cross + width, fall, share_fall if positive else share_rise, not positive)
    if second_start >= start + rise:
        return [(start, low), (start + rise, high), (second_start, high), (second_start + fall, low)]
    # where the first edge's line meets the second's, which leaves high at second_start
    slope_up, slope_down = (high - low) / rise, (high - low) / fall
    meet = (high - low + slope_up * start + slope_down * second_start) / (slope_up + slope_down)
    if meet <= start:
        raise LibertyError(f"a pulse of {width * 1e12:.3f} ps never leaves its rail")
    return [(start, low), (meet, low + slope_up * (meet - start)), (second_start + fall, low)]


class Flop:
    """Sequences of one flop cell at one corner."""

    def __init__(self, setup):
        self.setup = setup
        self.cell = setup.cell
        self.flop = setup.cell.flop
        if self.flop is None:
            raise LibertyError(f"{self.cell.name} is not a flip-flop")
        self.header = setup.header
        self.vdd = setup.vdd
        self.output = self.cell.outputs[0].name
        self.clock = self.flop.clocked_on
        self.clear = self.flop.clear_pin()
        self.inactive = 1 - self.flop.clear_level()

    def share(self, edge):
        return self.header.input_threshold[edge] / 100.0

    def ramp(self, slew, edge):
        return full_ramp(slew, self.header, edge)

    def data_pins(self):
        function = Function(self.flop.next_state)
        return [pin for pin in self.cell.inputs if pin in function.support()]

    def data_state(self, value):
        """The first assignment of the data pins whose next state is value."""
        function = Function(self.flop.next_state)
        choice = next((state for state in assignments(self.data_pins()) if function(state) == value), None)
        if choice is None:
            raise LibertyError(f"{self.cell.name}: no data state stores {value}")
        return choice

    def captured(self, pin, level, side):
        """The next state with pin at level and the other data pins as side gives them."""
        return Function(self.flop.next_state)(dict(side) | {pin: level})

    def sides(self, pin):
        """The states of the other data pins in which pin sets the next state, and the condition they share.

        A pin whose every such state captures its own level (a data pin behind a select) is searched in the
        first of them, under the condition; a pin that captures either level there (the select itself) is
        searched in the first state for each level it captures, and has no condition.
        """
        others = [other for other in self.data_pins() if other != pin]
        found = [tuple(state.items()) for state in assignments(others)
                 if self.captured(pin, 0, state.items()) != self.captured(pin, 1, state.items())]
        if not found:
            raise LibertyError(f"{self.cell.name}: {pin} never sets the next state")
        shared = [(other, level) for other, level in found[0]
                  if all(dict(state)[other] == level for state in found)]
        when = "&".join(other if level else f"!{other}" for other, level in shared) or None
        chosen = {}
        for state in found:
            chosen.setdefault(self.captured(pin, 1, state), state)
        if len(chosen) == 1:
            return [found[0]], when
        return list(chosen.values()), None

    def stored(self, value, data=None):
        """Waves that store value with a clock pulse, then move the data pins to data (pin to level)."""
        levels = {pin: 0 for pin in self.cell.inputs} | self.data_state(value) | {self.clock: 0,
                                                                                  self.clear: self.inactive}
        waves = Waves(self.cell.inputs, levels, self.vdd)
        waves.edge(self.clock, CAPTURE[0], PRE_RAMP, 1)
        waves.edge(self.clock, CAPTURE[1], PRE_RAMP, 0)
        for pin, level in (data or {}).items():
            waves.edge(pin, DATA_AT, PRE_RAMP, level)
        return waves

    def delay_sequence(self, case, slew, load, reference_load):
        """The measured edge of a clock or clear arc's case from the opposite state."""
        state = dict(case.state)
        if case.timing_type == "rising_edge":
            waves = self.stored(0 if case.output_edge == "rise" else 1,
                                {pin: level for pin, level in state.items() if pin != self.clear})
        elif case.timing_type == "clear":
            waves = self.stored(1)
            if state.get(self.clock):
                waves.edge(self.clock, CLOCK_HIGH_AT, PRE_RAMP, 1)
        else:
            raise LibertyError(f"{case.label()}: not a flop arc")
        length = self.ramp(slew, case.input_edge)
        rising = case.input_edge == "rise"
        waves.edge(case.related_pin, EVENT, length, 1 if rising else 0)
        return Sequence(case.label(), waves.points, EVENT, case.output_edge,
                        cross_time(EVENT, length, self.share(case.input_edge), rising), load, slew, reference_load,
                        0 if case.output_edge == "rise" else 1)

    def rows(self, sequences, kind):
        """One row of the deck's lists for each sequence, every input's breakpoints padded to one length."""
        counts = {pin: max(len(sequence.waves[pin]) for sequence in sequences) for pin in self.cell.inputs}
        rows = []
        for sequence in sequences:
            length = full_ramp(sequence.slew, self.header, sequence.output_edge)
            step, stop = window(length, sequence.load, sequence.reference_load)
            stop += sequence.event
            if kind == "probe":
                step = PROBE_STEP
                stop = max(time for points in sequence.waves.values() for time, _ in points) + PROBE_SETTLE
            row = {"step": step, "stop": stop, "final": stop - step, "event": sequence.event,
                   "pin": self.output.lower(), "output_edge": sequence.output_edge,
                   f"load_{self.output.lower()}": sequence.load, "hold_level": self.vdd * sequence.stored,
                   "release_start": sequence.event - HOLD_RELEASE[0], "release_end": sequence.event - HOLD_RELEASE[1]}
            edge = sequence.output_edge
            lower, upper = self.header.slew_lower[edge], self.header.slew_upper[edge]
            row.update({"output_mid": self.vdd * self.header.output_threshold[edge] / 100.0,
                        "output_lower": self.vdd * lower / 100.0, "output_upper": self.vdd * upper / 100.0,
                        "finish_compare": "gt" if edge == "rise" else "lt",
                        "finish": self.vdd * ((upper + 100.0) / 2 if edge == "rise" else lower / 2) / 100.0})
            for pin in self.cell.inputs:
                points = list(sequence.waves[pin])
                while len(points) < counts[pin]:
                    points.append((max(stop, points[-1][0]) + 1e-12, points[-1][1]))
                for index, (time, value) in enumerate(points):
                    row[f"w_{pin.lower()}_{2 * index}"] = time
                    row[f"w_{pin.lower()}_{2 * index + 1}"] = value
            rows.append(row)
        return rows, counts

    def deck(self, kind, sequences):
        rows, counts = self.rows(sequences, kind)
        names = list(rows[0])
        lists = [f"set {name} = ( {' '.join(word(row[name]) for row in rows)} )" for name in names]
        cell = self.cell
        alters = [f"  alter @v{pin}[pwl] = [ "
                  + " ".join(f"$w_{pin.lower()}_{index}[$point]" for index in range(2 * counts[pin])) + " ]"
                  for pin in cell.inputs]
        template = (TEMPLATES / f"flop_{kind}.sp").read_text()
        return fill(template, {
            "cell": self.setup.subckt, "corner": self.setup.corner.name, "models": self.setup.models,
            "netlist": self.setup.netlist,
            "supplies": "\n".join(f"v{pin} {pin} 0 {cell.supply(pin, self.vdd):g}" for pin, _ in cell.power_pins),
            "inputs": "\n".join(f"v{pin} {pin} 0 pwl(0 0)" for pin in cell.inputs),
            "ports": " ".join(self.setup.ports), "subckt": self.setup.subckt,
            "loads": f"c{self.output} {self.output} 0 1f",
            "lists": "\n".join(lists), "points": " ".join(str(index + 1) for index in range(len(rows))),
            "input_alters": "\n".join(alters), "load_alters": f"  alter c{self.output} = $load_{self.output.lower()}[$point]",
            "hold": "\n".join([f"shold {self.output} hold hold_on 0 hold_switch", "vhold hold 0 pwl(0 0)",
                               "vhold_on hold_on 0 pwl(0 1)",
                               ".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15"]),
            "hold_alters": "\n".join(["  alter @vhold[pwl] = [ 0 $hold_level[$point] 1 $hold_level[$point] ]",
                                      "  alter @vhold_on[pwl] = [ 0 1 $release_start[$point] 1 "
                                      "$release_end[$point] 0 ]"]),
        })

    def runs(self, kind, label, sequences, work, jobs):
        count = deck_count(sequences, jobs)
        found = []
        for index in range(count):
            share = sequences[index::count]
            name = f"{self.cell.name} {self.setup.corner.name} {label} deck {index + 1} of {count}"
            found.append(Run(name, Path(work) / f"{label}-{index + 1}", self.deck(kind, share), share))
        return found

    def simulate(self, kind, label, sequences, work, jobs):
        """Each sequence's result in order: a dict of the deck's fields, optional ones None where they failed."""
        runs = self.runs(kind, label, sequences, work, jobs)
        fields = PROBE_FIELDS if kind == "probe" else ("q_mid", "q_lower", "q_upper")
        results = {}
        for run, stdout in zip(runs, run_all(runs, jobs)):
            for sequence, values in zip(run.points, read_results(run, stdout, fields, kind == "probe")):
                results[id(sequence)] = values
        return [results[id(sequence)] for sequence in sequences]

    def delays(self, sequences, results):
        """(delay, transition) of each delay sequence; the output must have crossed all three thresholds."""
        found = []
        for sequence, values in zip(sequences, results):
            if any(values[name] is None for name in ("q_mid", "q_lower", "q_upper")):
                raise LibertyError(f"{self.cell.name} {sequence.label}, corner {self.setup.corner.name}, slew "
                                   f"{sequence.slew * 1e9:.4f} ns load {sequence.load * 1e15:.4f} fF: the output "
                                   "did not switch")
            span = values["q_upper"] - values["q_lower"]
            if sequence.output_edge == "fall":
                span = -span
            if span <= 0:
                raise LibertyError(f"{self.cell.name} {sequence.label}: output crossed its slew thresholds in the "
                                   "wrong order")
            found.append((values["q_mid"] - sequence.related_cross, span / self.header.slew_derate))
        return found


def assignments(pins):
    return [dict(zip(pins, values)) for values in itertools.product((0, 1), repeat=len(pins))]


def read_results(run, stdout, fields, optional_allowed):
    """The fields of every point of a run; a field of OPTIONAL that ngspice could not measure is None."""
    found = {}
    for line in stdout.splitlines():
        words = line.split()
        if words[:1] != ["point"]:
            continue
        if len(words) < 2 or not words[1].isdigit() or not 1 <= int(words[1]) <= len(run.points):
            raise LibertyError(f"{run.name}: garbled result line {line!r}")
        index = int(words[1]) - 1
        if index in found:
            raise LibertyError(f"{run.name}: two result lines of point {index + 1}")
        # a measurement that failed echoes as nothing, so each value is the word after its label, if any
        rest = words[2:]
        labels = [word for word in rest if word in fields]
        if labels != list(fields) or len(rest) > 2 * len(fields):
            raise LibertyError(f"{run.name}: garbled result line {line!r}")
        values = {}
        for name in fields:
            position = rest.index(name) + 1
            value = rest[position] if position < len(rest) and rest[position] not in fields else ""
            if NUMBER.match(value) and math.isfinite(float(value)):
                values[name] = float(value)
            elif name in OPTIONAL and optional_allowed:
                values[name] = None
            else:
                raise LibertyError(f"{run.name}: point {index + 1}: measurement {name} failed ({value!r})")
        found[index] = values
    missing = [index + 1 for index in range(len(run.points)) if index not in found]
    if missing:
        raise LibertyError(f"{run.name}: no result line of point {missing[0]}")
    return [found[index] for index in range(len(run.points))]


@dataclass
class Search:
    """A search for the bound of one constraint: the brackets it tries in turn, each a value whose probe should
    fail (low) and one whose probe should pass (high), and Brent's method inside the first that does, on a
    margin that is positive where a probe fails and infinite where the flop does not capture at all."""

    key: object
    brackets: list
    # a value that surely passes, probed first for the settled delay
    generous: float
    resolution: float = RESOLUTION
    low: float | None = None
    high: float | None = None
    settled: float | None = None
    history: list = field(default_factory=list)
    # the probed values with their (passed, margin), and the bracket in use
    outcomes: dict = field(default_factory=dict)
    bracket: int = 0
    steps: int = 0
    # the width of the interval before each step, and the interval's last end to be replaced
    widths: list = field(default_factory=list)
    replaced: tuple | None = None
    unbracketed: str | None = None
    # the farthest value that any probe may take, which places every probe's edges
    reach: float = 0.0

    def __post_init__(self):
        self.reach = max([abs(self.generous)] + [abs(value) for bracket in self.brackets for value in bracket])

    def done(self):
        return self.unbracketed is not None or (self.low is not None and self.high - self.low <= self.resolution)

    def wanted(self):
        """The values this search probes in the next round."""
        if self.done():
            return []
        if self.low is None:
            values = [self.generous] + list(reversed(self.brackets[self.bracket]))
            return [value for value in dict.fromkeys(values) if value not in self.outcomes]
        return [self.propose()]

    def record(self, value, passed, figure=None, margin=math.inf):
        self.outcomes[value] = (passed, margin)
        self.history.append({"value": value, "passed": passed, "figure": figure})

    def advance(self, lenient=False):
        """Take the next bracket, or move the interval to the last probe; a search that no bracket serves is an
        error, or where lenient is marked unbracketed."""
        if self.low is not None:
            value = self.history[-1]["value"]
            passed, _ = self.outcomes[value]
            self.steps += 1
            if passed:
                self.replaced, self.high = (self.high, self.outcomes[self.high][1]), value
            else:
                self.replaced, self.low = (self.low, self.outcomes[self.low][1]), value
            return
        low, high = self.brackets[self.bracket]
        if not self.outcomes[self.generous][0]:
            self.stop(f"{self.key}: the generous probe at {self.generous * 1e12:.2f} ps fails", lenient)
        elif self.outcomes[high][0] and not self.outcomes[low][0]:
            self.low, self.high = low, high
        elif self.bracket + 1 < len(self.brackets):
            self.bracket += 1
        else:
            agree = self.outcomes[high][0] == self.outcomes[low][0]
            self.stop(f"{self.key}: " + (f"both ends of the search give the same outcome "
                                         f"({'pass' if self.outcomes[high][0] else 'fail'} at {low * 1e12:.2f} "
                                         f"and {high * 1e12:.2f} ps)" if agree else
                                         f"the end {high * 1e12:.2f} ps fails and {low * 1e12:.2f} ps passes"),
                      lenient)

    def stop(self, reason, lenient):
        if not lenient:
            raise LibertyError(reason)
        self.unbracketed = reason

    def propose(self):
        """Brent's method: inverse quadratic interpolation of the margin through both ends and the end replaced
        last, or the secant through both ends, where that lands well inside the interval and the interval
        halved in the last two steps; otherwise the middle. A value is kept half the resolution inside either
        end, so that every step narrows the interval and the last one closes it."""
        low, high = self.low, self.high
        margin_low, margin_high = self.outcomes[low][1], self.outcomes[high][1]
        middle = (low + high) / 2
        self.widths.append(high - low)
        value = middle
        if math.isfinite(margin_low) and margin_low != margin_high:
            value = high - margin_high * (high - low) / (margin_high - margin_low)
            if self.replaced is not None and math.isfinite(self.replaced[1]):
                points = ((low, margin_low), (high, margin_high), self.replaced)
                if len({margin for _, margin in points}) == 3:
                    value = sum(at * math.prod(other / (other - margin) for _, other in points if other != margin)
                                for at, margin in points)
        halved = len(self.widths) < 3 or self.widths[-1] <= self.widths[-3] / 2
        if not (low < value < high) or not halved:
            value = middle
        edge = self.resolution / 2
        return min(max(value, low + edge), high - edge)


def run_searches(searches, probe, judge, limit, lenient=False):
    """Every search in rounds that run the probes each wants at once; probe(pairs) gives each (search, value)
    its outcome and judge(search, value, outcome) returns (passed, figure, margin). The generous probe and a
    bracket's ends come first, then Brent's steps. A search that takes more than limit steps inside its
    bracket is an error. Returns the number of probes run."""
    count = 0
    while True:
        pairs = [(search, value) for search in searches for value in search.wanted()]
        if not pairs:
            return count
        # the generous probe is judged first, since it sets the settled delay that the others are judged by
        pairs.sort(key=lambda pair: pair[1] != pair[0].generous)
        for (search, value), outcome in zip(pairs, probe(pairs)):
            search.record(value, *judge(search, value, outcome))
        count += len(pairs)
        for search in {id(search): search for search, _ in pairs}.values():
            search.advance(lenient)
            if search.steps > limit:
                raise LibertyError(f"{search.key}: the search did not close within {limit} steps, at "
                                   f"{search.low * 1e12:.3f} to {search.high * 1e12:.3f} ps")


# constraints: each kind's search range, low end failing and high end passing, in seconds
EARLIEST = DATA_AT + PRE_RAMP + 0.2e-9
RANGES = {"setup": (-1.5e-9, 2.5e-9), "hold": (-1.5e-9, 2.5e-9), "recovery": (-1.5e-9, 2.5e-9),
          "removal": (-2.0e-9, 2.5e-9), "clock_high": (0.0, 2.5e-9), "clock_low": (0.0, 2.5e-9),
          "clear_low": (0.0, 2.5e-9)}
# a probe's step: the outcome and a push-out of a tenth need no finer one
PROBE_STEP = 5e-12


@dataclass(frozen=True)
class Constraint:
    """One search: its kind, the constrained pin's edge (or the pulse's), the captured level or the clock's
    state, and the related and constrained slews."""

    kind: str
    edge: str
    target: int
    related_slew: float
    constrained_slew: float
    # the constrained data pin of a setup or hold, and the levels its other data pins hold
    pin: str | None = None
    side: tuple = ()

    def label(self):
        where = ""
        if self.side:
            where = f" of {self.pin} with " + " ".join(f"{pin}={level}" for pin, level in self.side)
        return (f"{self.kind} {self.edge} to {self.target}{where}, related slew {self.related_slew * 1e12:.2f} ps, "
                f"constrained slew {self.constrained_slew * 1e12:.2f} ps")


def constraints(flop, slews):
    """Every search of a flop: setup and hold of each edge of each data pin in its side states, recovery and
    removal of the clear's release, and pulse widths of the clock (high and low, for either captured level)
    and of the clear (with the clock low or high), over the given slews."""
    data = [(pin, side) for pin in flop.data_pins() for side in flop.sides(pin)[0]]
    found = []
    for related in slews:
        for constrained in slews:
            for pin, side in data:
                for edge in ("rise", "fall"):
                    new, old = (1, 0) if edge == "rise" else (0, 1)
                    found.append(Constraint("setup", edge, flop.captured(pin, new, side), related, constrained,
                                            pin, side))
                    found.append(Constraint("hold", edge, flop.captured(pin, old, side), related, constrained,
                                            pin, side))
            found.append(Constraint("recovery", "rise", 1, related, constrained))
            found.append(Constraint("removal", "rise", 0, related, constrained))
    for slew in slews:
        for target in (1, 0):
            found.append(Constraint("clock_high", "rise", target, slew, slew))
            found.append(Constraint("clock_low", "fall", target, slew, slew))
        for clock in (0, 1):
            found.append(Constraint("clear_low", "fall", clock, slew, slew))
    return found


def probe_sequence(flop, constraint, value, load, reach):
    """The probe of constraint at value: the related clock edge (or the pulse) starts at an event late enough for
    every value within reach of zero."""
    kind = constraint.kind
    clock, clear, vdd = flop.clock, flop.clear, flop.vdd
    related = flop.ramp(constraint.related_slew, "rise")
    other = flop.ramp(constraint.constrained_slew, constraint.edge)
    event = max(EVENT, EARLIEST + reach + related + other + 0.1e-9)
    clock_cross = cross_time(event, related, flop.share("rise"), True)
    if kind in ("setup", "hold"):
        # the prior state is the opposite of the captured one; the data pins then hold the constrained pin's
        # level before its edge and the side state, and the constrained pin moves alone
        captured, pin, rising = constraint.target, constraint.pin, constraint.edge == "rise"
        stored = 1 - captured
        before = dict(constraint.side) | {pin: 0 if rising else 1}
        level = 1 - before[pin] if kind == "setup" else before[pin]
        if (flop.captured(pin, level, constraint.side) != captured
                or flop.captured(pin, 1 - level, constraint.side) == captured):
            raise LibertyError(f"{constraint.label()}: the side state does not let {pin} set the next state")
        waves = flop.stored(stored, before)
        cross = clock_cross - value if kind == "setup" else clock_cross + value
        waves.edge(pin, start_for_cross(cross, other, flop.share(constraint.edge), rising), other, 1 if rising else 0)
        waves.edge(clock, event, related, 1)
        return Sequence(constraint.label(), waves.points, event, "rise" if captured else "fall", clock_cross, load,
                        constraint.related_slew, load, stored)
    if kind in ("recovery", "removal"):
        # the clear holds the output low from the start, and the data pins would store a 1
        levels = {pin: 0 for pin in flop.cell.inputs} | flop.data_state(1) | {clear: flop.flop.clear_level()}
        waves = Waves(flop.cell.inputs, levels, vdd)
        released = clock_cross - value if kind == "recovery" else clock_cross + value
        waves.edge(clear, start_for_cross(released, other, flop.share("rise"), True), other, flop.inactive)
        waves.edge(clock, event, related, 1)
        return Sequence(constraint.label(), waves.points, event, "rise", clock_cross, load,
                        constraint.related_slew, load, 0)
    if kind == "clock_high":
        captured = constraint.target
        waves = flop.stored(1 - captured, flop.data_state(captured))
        waves.add(clock, pulse(event, related, flop.ramp(constraint.related_slew, "fall"), value, flop.share("rise"),
                               flop.share("fall"), vdd))
        return Sequence(constraint.label(), waves.points, event, "rise" if captured else "fall", clock_cross, load,
                        constraint.related_slew, load, 1 - captured)
    if kind == "clock_low":
        # the clock stays high after storing the prior state, and a low pulse ends in the capturing edge at event
        captured = constraint.target
        waves = flop.stored(1 - captured)
        waves.edge(clock, CLOCK_HIGH_AT, PRE_RAMP, 1)
        for pin, level in flop.data_state(captured).items():
            waves.edge(pin, CLOCK_HIGH_AT + 0.2e-9, PRE_RAMP, level)
        falling = flop.ramp(constraint.related_slew, "fall")
        low_start = start_for_cross(clock_cross - value, falling, flop.share("fall"), False)
        waves.add(clock, pulse(low_start, falling, related, value, flop.share("rise"), flop.share("fall"), vdd,
                               positive=False))
        return Sequence(constraint.label(), waves.points, event, "rise" if captured else "fall", clock_cross, load,
                        constraint.related_slew, load, 1 - captured)
    if kind == "clear_low":
        waves = flop.stored(1)
        if constraint.target:
            waves.edge(clock, CLOCK_HIGH_AT, PRE_RAMP, 1)
        falling = flop.ramp(constraint.related_slew, "fall")
        rising = flop.ramp(constraint.related_slew, "rise")
        waves.add(clear, pulse(event, falling, rising, value, flop.share("rise"), flop.share("fall"), vdd,
                               positive=False))
        cross = cross_time(event, falling, flop.share("fall"), False)
        return Sequence(constraint.label(), waves.points, event, "fall", cross, load, constraint.related_slew,
                        load, 1)
    raise LibertyError(f"no constraint kind {kind}")


def judge(flop, search, value, outcome):
    """(passed, clock-to-output or None, margin) of one probe, from its sequence and result. The margin is the
    push-out of clock-to-output over the settled one less PUSH_OUT for a captured value, or Q's excursion from
    its reset rail less RAIL_SHARE of the swing for removal and the clear's pulse, and passes at zero or below;
    a probe that does not capture has an infinite margin."""
    sequence, result = outcome
    constraint = search.key
    vdd = flop.vdd
    if constraint.kind == "removal":
        margin = result["q_high"] / vdd - RAIL_SHARE
        return margin <= 0, None, margin
    if constraint.kind == "clear_low":
        margin = result["q_end"] / vdd - RAIL_SHARE
        return margin <= 0, None, margin
    target = constraint.target
    at_rail = result["q_end"] >= (1 - RAIL_SHARE) * vdd if target else result["q_end"] <= RAIL_SHARE * vdd
    if not at_rail or result["q_mid"] is None:
        return False, None, math.inf
    delay = result["q_mid"] - sequence.related_cross
    if search.settled is None:
        search.settled = delay
    margin = delay / search.settled - 1 - PUSH_OUT
    return delay <= (1 + PUSH_OUT) * search.settled, delay, margin


def committed_brackets(constraint, committed):
    """The brackets a search tries in turn: the last interval of the committed search (its failing end and
    bound), BRACKET either side of the committed bound, and the kind's whole range; committed is None or a
    (failing end, bound) pair, whose failing end may be None."""
    whole = RANGES[constraint.kind]
    if committed is None:
        return [whole]
    failed, bound = committed
    found = [(failed, bound)] if failed is not None and failed < bound else []
    return found + [(bound - BRACKET, bound + BRACKET), whole]


def search_constraints(flop, chosen, load, work, jobs, log=print, committed=None, brackets=None, lenient=False):
    """The bound of every constraint in chosen, with its searches; every round runs its probes in one set of
    ngspice processes. committed maps a constraint to its committed (failing end, bound), and brackets maps one
    to its own list of brackets to try in turn; a constraint with neither is searched over its kind's whole
    range. Where lenient, a search that no bracket serves is returned marked unbracketed instead of stopping
    every search."""
    committed, brackets = committed or {}, brackets or {}
    searches = [Search(constraint, brackets.get(constraint) or committed_brackets(constraint,
                                                                                 committed.get(constraint)),
                       RANGES[constraint.kind][1]) for constraint in chosen]
    rounds = []

    def probe(pairs):
        sequences = [probe_sequence(flop, search.key, value, load, search.reach) for search, value in pairs]
        label = f"probe{len(rounds) + 1}"
        results = flop.simulate("probe", label, sequences, Path(work) / label, jobs)
        rounds.append(len(sequences))
        return list(zip(sequences, results))

    count = run_searches(searches, probe, lambda search, value, outcome: judge(flop, search, value, outcome), STEPS,
                         lenient)
    log(f"{flop.setup.where()}: {len(searches)} constraint searches in {len(rounds)} rounds, {count} probes")
    return {search.key: search for search in searches}, count, len(rounds)
