"""Sensitising side states and timing arcs, from each output's function."""

import itertools
from dataclasses import dataclass

from .errors import LibertyError
from .function import Function

EDGES = ("rise", "fall")
COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
RISING_EDGE = "rising_edge"
CLEAR = "clear"
TABLES = (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "transition"),
          ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "transition"))
# a disable arc has no transition of its own, since the output is left to whatever else drives the net
TABLE_KINDS = {COMBINATIONAL: ("delay", "transition"), ENABLE: ("delay", "transition"), DISABLE: ("delay",),
               RISING_EDGE: ("delay", "transition"), CLEAR: ("delay", "transition")}


@dataclass(frozen=True)
class Case:
    related_pin: str
    pin: str
    input_edge: str
    output_edge: str
    state: tuple[tuple[str, int], ...]
    timing_type: str = COMBINATIONAL

    def state_text(self):
        return " ".join(f"{name}={value}" for name, value in self.state) or "none"

    def label(self):
        kind = "" if self.timing_type == COMBINATIONAL else f" {self.timing_type}"
        return (f"arc {self.related_pin} {self.input_edge} to {self.pin} {self.output_edge}{kind}, "
                f"side state {self.state_text()}")


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    sense: str
    states: tuple[tuple[tuple[str, int], ...], ...]
    when: str | None = None
    timing_type: str = COMBINATIONAL
    # the output edge of each state of an arc whose input switches one way only
    edges: tuple[str, ...] = ()
    related_edge: str | None = None

    def output_edge(self, input_edge):
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"

    def kinds(self):
        return TABLE_KINDS[self.timing_type]

    def input_edge(self):
        """The one edge of the input of a three-state or sequential arc."""
        if self.related_edge:
            return self.related_edge
        return "rise" if self.sense == "positive_unate" else "fall"

    def output_edges(self):
        return sorted({case.output_edge for case in self.cases()}, key=EDGES.index)

    def tables(self):
        """(name, output edge, kind) of every table the arc's timing group holds."""
        edges = self.output_edges()
        return [table for table in TABLES if table[2] in self.kinds() and table[1] in edges]

    def cases(self):
        if self.timing_type == COMBINATIONAL:
            return [Case(self.related_pin, self.pin, edge, self.output_edge(edge), state)
                    for state in self.states for edge in EDGES]
        return [Case(self.related_pin, self.pin, self.input_edge(), edge, state, self.timing_type)
                for state, edge in zip(self.states, self.edges)]


def sensitising_states(function, pin, inputs):
    """Every assignment of the other inputs under which a change of pin changes the output."""
    if isinstance(function, str):
        function = Function(function)
    others = [name for name in inputs if name != pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        state = tuple(zip(others, values))
        low = function({**dict(state), pin: 0})
        high = function({**dict(state), pin: 1})
        if low != high:
            states.append((state, "positive_unate" if high else "negative_unate"))
    return states


def condition(states):
    terms = ["&".join(name if value else f"!{name}" for name, value in state) for state in states]
    return " | ".join(f"({term})" for term in terms)


def support(cell, output, text):
    function = Function(text)
    unknown = set(function.support()) - set(cell.inputs)
    if unknown:
        raise LibertyError(f"{cell.name}: {text!r} of {output.name} uses {', '.join(sorted(unknown))}, "
                           "which are not inputs")
    return function, [name for name in cell.inputs if name in function.support()]


def enabling_states(cell, output):
    """Assignments of the three-state pins under which output drives, or one empty state."""
    if not output.three_state:
        return [()]
    three_state, pins = support(cell, output, output.three_state)
    found = [tuple(zip(pins, values)) for values in itertools.product((0, 1), repeat=len(pins))
             if not three_state(dict(zip(pins, values)))]
    if not found:
        raise LibertyError(f"{cell.name}: {output.name} is never driven")
    return found


def three_state_arcs(cell, output, function, side):
    """Enable and disable arcs of each three-state pin, one state for each level the output takes."""
    three_state, pins = support(cell, output, output.three_state)
    if set(pins) & set(side):
        raise LibertyError(f"{cell.name}: {output.name} has pins both in its function and its three_state")
    arcs = []
    for pin in pins:
        others = [name for name in pins if name != pin] + side
        states, edges, senses = [], [], set()
        for values in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, values))
            low, high = three_state({**state, pin: 0}), three_state({**state, pin: 1})
            if low == high:
                continue
            states.append(tuple(sorted(state.items(), key=lambda item: cell.inputs.index(item[0]))))
            edges.append("rise" if function(state) else "fall")
            # the output leaves high impedance on the edge that clears three_state
            senses.add("negative_unate" if high else "positive_unate")
        if not states:
            raise LibertyError(f"{cell.name}: {pin} never turns {output.name} on or off")
        if len(senses) != 1:
            raise LibertyError(f"{cell.name}: {pin} turns {output.name} on with either edge")
        enable = senses.pop()
        disable = "positive_unate" if enable == "negative_unate" else "negative_unate"
        # a disable leaves the output from the level it held, so its edge is the opposite one
        arcs.append(Arc(pin, output.name, enable, tuple(states), None, ENABLE, tuple(edges)))
        arcs.append(Arc(pin, output.name, disable, tuple(states), None, DISABLE,
                        tuple("fall" if edge == "rise" else "rise" for edge in edges)))
    return arcs


def flop_arcs(cell):
    """Clock to output for each assignment of the next state's inputs, whose value sets the output edge, and
    clear to output in each state of the clock and those inputs; the clear pin is inactive in the first."""
    flop = cell.flop
    output = next((output for output in cell.outputs if output.function == flop.state[0]), None)
    if output is None or len(cell.outputs) != 1:
        raise LibertyError(f"{cell.name}: one output with the function {flop.state[0]} is needed")
    next_state, pins = support(cell, output, flop.next_state)
    if {flop.clocked_on, flop.clear_pin()} & set(pins) or flop.clear_pin() not in cell.inputs:
        raise LibertyError(f"{cell.name}: next state {flop.next_state!r}, clock and clear are not separate inputs")
    inactive = ((flop.clear_pin(), 1 - flop.clear_level()),)
    states, edges = [], []
    for values in itertools.product((0, 1), repeat=len(pins)):
        states.append(tuple(zip(pins, values)) + inactive)
        edges.append("rise" if next_state(dict(zip(pins, values))) else "fall")
    clocked = Arc(flop.clocked_on, output.name, "non_unate", tuple(states), None, RISING_EDGE, tuple(edges), "rise")
    # the clear brings the output to 0 from 1 with the clock low or high, one group each with its when, since
    # their slews differ where their delays cross; the data pins keep the state that stored the 1, because a
    # clock that rises again would store whatever they hold
    clear_edge = "fall" if flop.clear_level() == 0 else "rise"
    sense = "positive_unate" if flop.clear_level() == 0 else "negative_unate"
    clears = [Arc(flop.clear_pin(), output.name, sense, (((flop.clocked_on, level),),),
                  flop.clocked_on if level else f"!{flop.clocked_on}", CLEAR, ("fall",), clear_edge)
              for level in (0, 1)]
    return [clocked] + clears


def timing_arcs(cell):
    """One arc for each input and output; a non-unate pair becomes one arc per sense, each with a when.
    A three-state output's arcs hold its enabling state, and its three-state pins get enable and disable
    arcs. A flop has its clock and clear arcs."""
    if cell.flop:
        return flop_arcs(cell)
    arcs = []
    for output in cell.outputs:
        function, side = support(cell, output, output.function)
        enabling = enabling_states(cell, output)
        if len(enabling) != 1:
            raise LibertyError(f"{cell.name}: {output.name} is driven in {len(enabling)} states of its "
                               "three-state pins, and only one is characterised")
        for pin in side:
            found = sensitising_states(function, pin, side)
            if not found:
                raise LibertyError(f"{cell.name}: {pin} never changes {output.name}")
            senses = sorted({sense for _, sense in found}, reverse=True)
            for sense in senses:
                states = tuple(state for state, each in found if each == sense)
                when = condition(states) if len(senses) > 1 else None
                arcs.append(Arc(pin, output.name, sense, tuple(state + enabling[0] for state in states), when))
        if output.three_state:
            arcs += three_state_arcs(cell, output, function, side)
    return arcs


def cases(arcs):
    return [case for arc in arcs for case in arc.cases()]
