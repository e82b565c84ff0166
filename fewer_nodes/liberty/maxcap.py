"""Maximum capacitance of each output by a secant search on the slowest transition."""

from dataclasses import dataclass, field

from ..spice.ngspice import run_all
from .errors import LibertyError
from .grid import MAX_TRANSITION, SLEW_LAST, rounded
from .measure import Point, collect, deck_kind, plan

# the slowest input ramp of the index gives the slowest output, so no table entry passes MAX_TRANSITION
SEARCH_SLEW = SLEW_LAST
FIRST_LOADS = (10e-15, 40e-15)
ROUNDS = 8
TOLERANCE = 0.005


@dataclass
class Search:
    pin: str
    loads: list = field(default_factory=list)
    transitions: list = field(default_factory=list)
    slowest: list = field(default_factory=list)
    max_capacitance: float | None = None

    def add(self, load, transition, slowest):
        self.loads.append(load)
        self.transitions.append(transition)
        self.slowest.append(slowest)
        if abs(transition - MAX_TRANSITION) <= TOLERANCE * MAX_TRANSITION:
            self.max_capacitance = load

    def next_load(self, where):
        (low, low_transition), (high, high_transition) = sorted(zip(self.loads[-2:], self.transitions[-2:]))
        if high_transition <= low_transition:
            raise LibertyError(f"{where} {self.pin}: slowest transition does not grow with load "
                               f"({low_transition:.4e} s at {low:.4e} F, {high_transition:.4e} s at {high:.4e} F)")
        slope = (high_transition - low_transition) / (high - low)
        last = self.loads[-1]
        guess = last + (MAX_TRANSITION - self.transitions[-1]) / slope
        return min(max(guess, last / 4), last * 4)


def secant(pins, evaluate, where, unit, log=print):
    """Searches of every pin; evaluate maps {pin: loads} to {pin: [(transition, slowest case)]}."""
    searches = {pin: Search(pin) for pin in pins}
    trial = {pin: list(FIRST_LOADS) for pin in pins}
    for round_number in range(1, ROUNDS + 1):
        pending = [pin for pin in pins if searches[pin].max_capacitance is None]
        if not pending:
            break
        loads = {pin: tuple(rounded(load, unit) for load in trial[pin]) for pin in pending}
        results = evaluate(round_number, loads)
        for pin in pending:
            for load, (transition, slowest) in zip(loads[pin], results[pin]):
                searches[pin].add(load, transition, slowest)
                log(f"{where} {pin} max capacitance round {round_number}: {load * 1e15:.3f} fF gives "
                    f"{transition * 1e9:.4f} ns ({slowest})")
            if searches[pin].max_capacitance is None:
                trial[pin] = [searches[pin].next_load(where)]
    missing = [searches[pin] for pin in pins if searches[pin].max_capacitance is None]
    if missing:
        raise LibertyError(f"{where} {missing[0].pin}: max capacitance search did not come within "
                           f"{TOLERANCE:.1%} of {MAX_TRANSITION * 1e9:.2f} ns in {ROUNDS} rounds "
                           f"(last {missing[0].loads[-1] * 1e15:.3f} fF, "
                           f"{missing[0].transitions[-1] * 1e9:.4f} ns)")
    return searches


def search(setup, cases, work, log=print):
    """Per output, the load at which the slowest case reaches MAX_TRANSITION, with the runs it took."""
    count = {"transients": 0, "processes": 0}

    def evaluate(round_number, loads):
        chosen = [case for case in cases if case.pin in loads and deck_kind(case) == "delay"]
        points = [Point(case, SEARCH_SLEW, load, (0, column))
                  for case in chosen for column, load in enumerate(loads[case.pin])]
        # windows are sized for the least trial load, which overestimates the transition
        references = {pin: min(values) for pin, values in loads.items()}
        runs = plan(f"maxcap{round_number}", setup, points, work, 1, references)
        sweeps = collect(setup, runs, run_all(runs, 1), (SEARCH_SLEW,), loads, chosen)
        count["transients"] += len(points)
        count["processes"] += len(runs)
        found = {}
        for pin, values in loads.items():
            own = [sweep for sweep in sweeps if sweep.case.pin == pin]
            found[pin] = []
            for column in range(len(values)):
                worst = max(own, key=lambda sweep: sweep.transition[0, column])
                found[pin].append((float(worst.transition[0, column]), worst.case.label()))
        return found

    pins = [output.name for output in setup.cell.outputs]
    searches = secant(pins, evaluate, setup.where(), setup.header.capacitance_scale, log)
    return searches, count["transients"], count["processes"]


def crossing(loads, transitions, limit=MAX_TRANSITION):
    """Least load at which a transition row reaches limit, linear between loads, or the last load where it
    never does."""
    loads, transitions = list(loads), list(transitions)
    if len(loads) != len(transitions) or not loads or any(b <= a for a, b in zip(loads, loads[1:])):
        raise LibertyError(f"a row of {len(transitions)} transitions over {len(loads)} increasing loads is needed")
    for index, (load, transition) in enumerate(zip(loads, transitions)):
        if transition >= limit:
            if index == 0:
                return load
            low, before = loads[index - 1], transitions[index - 1]
            return low + (load - low) * (limit - before) / (transition - before)
    return loads[-1]


def table_limits(rows, limit=MAX_TRANSITION):
    """Per output, the least crossing over its (loads, transitions) rows at the last slew."""
    found = {}
    for pin, entries in rows.items():
        if not entries:
            raise LibertyError(f"output {pin} has no transition row to take its max_capacitance from")
        found[pin] = min(crossing(loads, transitions, limit) for loads, transitions in entries)
    return found
