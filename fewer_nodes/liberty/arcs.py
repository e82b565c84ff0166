"""Sensitising side states and timing arcs, from each output's function."""

import itertools
from dataclasses import dataclass

from .errors import LibertyError
from .function import Function

EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Case:
    related_pin: str
    pin: str
    input_edge: str
    output_edge: str
    state: tuple[tuple[str, int], ...]

    def state_text(self):
        return " ".join(f"{name}={value}" for name, value in self.state) or "none"

    def label(self):
        return (f"arc {self.related_pin} {self.input_edge} to {self.pin} {self.output_edge}, "
                f"side state {self.state_text()}")


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    sense: str
    states: tuple[tuple[tuple[str, int], ...], ...]
    when: str | None = None

    def output_edge(self, input_edge):
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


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


def timing_arcs(cell):
    """One arc for each input and output; a non-unate pair becomes one arc per sense, each with a when."""
    arcs = []
    for output in cell.outputs:
        if output.three_state:
            raise LibertyError(f"{cell.name}: three-state output {output.name} is not characterised yet")
        function = Function(output.function)
        unknown = set(function.support()) - set(cell.inputs)
        if unknown:
            raise LibertyError(f"{cell.name}: function of {output.name} uses {', '.join(sorted(unknown))}, "
                               "which are not inputs")
        side = [name for name in cell.inputs if name in function.support()]
        for pin in side:
            found = sensitising_states(function, pin, side)
            if not found:
                raise LibertyError(f"{cell.name}: {pin} never changes {output.name}")
            senses = sorted({sense for _, sense in found}, reverse=True)
            for sense in senses:
                states = tuple(state for state, each in found if each == sense)
                when = condition(states) if len(senses) > 1 else None
                arcs.append(Arc(pin, output.name, sense, states, when))
    return arcs


def cases(arcs):
    found = []
    for arc in arcs:
        for state in arc.states:
            for edge in EDGES:
                found.append(Case(arc.related_pin, arc.pin, edge, arc.output_edge(edge), state))
    return found
