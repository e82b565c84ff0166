"""Index points where a timing group's slowest side state changes between nodes, or where its tables
read bilinearly between nodes miss ngspice there."""

import math
from dataclasses import dataclass, field

import numpy as np

from .errors import LibertyError
from .grid import rounded
from .tables import bilinear

BOUND_PERCENT = 5.0
BOUND_SECONDS = 2e-12
# two states within this share of the bound in delay and slew at both nodes are one state
TIE_SHARE = 0.1
# a checked midpoint past this share of the bound gets a point in its interval
MISS_SHARE = 0.5
MAX_ADDED_POINTS = 12
CHECK_ROUNDS = 3
CI_MIDPOINTS = (1, 3, 5)
# rows and columns of the first grid at which every side state runs before the screen decides which to carry
SCREEN_NODES = (0, 3, 6)
AXES = ("slew", "load")


def bound(value):
    return np.maximum(BOUND_PERCENT / 100.0 * np.abs(value), BOUND_SECONDS)


def bound_ratio(read, truth):
    """|read - truth| over max(5 percent of truth, 2 ps), element by element."""
    read, truth = np.asarray(read, dtype=float), np.asarray(truth, dtype=float)
    if read.shape != truth.shape or not np.all(np.isfinite(read)) or not np.all(np.isfinite(truth)):
        raise LibertyError(f"cannot compare arrays of shapes {read.shape} and {truth.shape}")
    return np.abs(read - truth) / bound(truth)


def table_name(edge, kind):
    return f"cell_{edge}" if kind == "delay" else f"{edge}_transition"


def slowest_at(delays, transitions):
    """Index of the slowest state by delay at each node, with its delay and transition; a group without
    transitions (a disable arc) holds NaN in every one."""
    delays, transitions = np.asarray(delays, dtype=float), np.asarray(transitions, dtype=float)
    if delays.ndim < 1 or delays.shape != transitions.shape or delays.shape[0] == 0:
        raise LibertyError(f"side-state arrays of shapes {delays.shape} and {transitions.shape} do not match")
    if not np.all(np.isfinite(delays)) or not (np.all(np.isfinite(transitions)) or np.all(np.isnan(transitions))):
        raise LibertyError("a side state's delay or transition is not a finite number")
    state = np.argmax(delays, axis=0)
    pick = state[np.newaxis]
    return state, np.take_along_axis(delays, pick, axis=0)[0], np.take_along_axis(transitions, pick, axis=0)[0]


def tied(delays, transitions, first, second, nodes):
    """Whether two states lie within a tenth of the bound of the table's value, in delay and in slew, at
    every one of nodes."""
    _, delay, transition = slowest_at(delays, transitions)
    for node in nodes:
        for values, table in ((delays, delay), (transitions, transition)):
            if abs(values[(first,) + node] - values[(second,) + node]) > TIE_SHARE * bound(table[node]):
                return False
    return True


def switches(delays, transitions):
    """(axis, lower index, other index) of every interval between two nodes whose slowest states differ
    and do not tie; arrays are [state, slew, load]."""
    state, _, _ = slowest_at(delays, transitions)
    if state.ndim != 2:
        raise LibertyError(f"side-state arrays of shape {np.shape(delays)} are not [state, slew, load]")
    found = []
    for row in range(state.shape[0]):
        for column in range(state.shape[1]):
            for axis, neighbour in ((0, (row + 1, column)), (1, (row, column + 1))):
                if neighbour[axis] >= state.shape[axis]:
                    continue
                first, second = state[row, column], state[neighbour]
                if first != second and not tied(delays, transitions, first, second, ((row, column), neighbour)):
                    found.append((axis, (row, column)[axis], (row, column)[1 - axis]))
    return found


def midpoint(low, high, unit):
    return rounded(math.sqrt(low * high), unit)


@dataclass
class Group:
    """One timing group's shared indices and every side state's figures at its nodes and checks."""

    arc: object
    cases: tuple
    slews: list
    loads: list
    units: tuple
    values: dict = field(default_factory=dict)
    added: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    pending: set = field(default_factory=set)
    left_out: str | None = None
    # the side states that the screen left out of the tables, and the checked points where one was slowest;
    # those of a screen that was then given up stay in missed_by_screen
    screened: tuple = ()
    screen_misses: list = field(default_factory=list)
    missed_by_screen: list = field(default_factory=list)

    def kind(self):
        return self.arc.sense if self.arc.timing_type == "combinational" else self.arc.timing_type

    def key(self):
        # a sequential arc split by its when keeps it in the key, where two senses tell combinational ones apart
        split = f"-{self.arc.when}" if self.arc.when and self.arc.timing_type != "combinational" else ""
        return f"{self.arc.related_pin}-{self.arc.pin}-{self.kind()}{split}"

    def label(self):
        return f"{self.arc.related_pin} to {self.arc.pin} {self.kind()}" + (
            f" when {self.arc.when}" if self.arc.when else "")

    def edge_cases(self, edge):
        found = [case for case in self.cases if case.output_edge == edge]
        if not found:
            raise LibertyError(f"{self.label()}: no side state with a {edge} output")
        return found

    def indices(self):
        return (self.slews, self.loads)

    def figures(self, case, slew, load):
        key = (case, slew, load)
        if key not in self.values:
            raise LibertyError(f"{self.label()}: no record of side state {case.state_text()} "
                               f"{case.input_edge} input at slew {slew:.4e} s load {load:.4e} F")
        return self.values[key]

    def table_cases(self, edge):
        """The states of edge that the tables take their slowest from: those the screen carried."""
        return [case for case in self.edge_cases(edge) if case not in self.screened]

    def stack(self, edge, slews=None, loads=None, every=False):
        """Delays and transitions of the carried states of edge, or of every one, [state, slew, load]."""
        slews, loads = slews or self.slews, loads or self.loads
        cases = self.edge_cases(edge) if every else self.table_cases(edge)
        shape = (len(cases), len(slews), len(loads))
        delays, transitions = np.empty(shape), np.empty(shape)
        for state, case in enumerate(cases):
            for row, slew in enumerate(slews):
                for column, load in enumerate(loads):
                    delays[state, row, column], transitions[state, row, column] = self.figures(case, slew, load)
        return delays, transitions

    def tables(self, edge):
        """Delay and transition tables from the slowest carried state at each node, and that state's place among
        every state of edge."""
        delays, transitions = self.stack(edge)
        state, delay, transition = slowest_at(delays, transitions)
        places = np.array([self.edge_cases(edge).index(case) for case in self.table_cases(edge)])
        return delay, transition, places[state]

    def missing(self):
        """Every carried state at the index nodes, and every state at the points queued for a check."""
        nodes = [(slew, load, False) for slew in self.slews for load in self.loads]
        nodes += [(slew, load, True) for slew, load in sorted(self.pending)]
        wanted = [(case, slew, load) for slew, load, every in nodes for case in self.cases
                  if every or case not in self.screened]
        return [key for key in dict.fromkeys(wanted) if key not in self.values]

    def restart(self, slews, loads):
        """Back to the first grid with every state at every node, keeping every figure measured so far."""
        self.missed_by_screen = [{"slew": record["slew"], "load": record["load"], "states": record["screen_miss"]}
                                 for record in self.screen_misses]
        self.slews, self.loads = list(slews), list(loads)
        self.added, self.checks, self.pending = [], [], set()
        self.left_out, self.screened, self.screen_misses = None, (), []

    def add(self, axis, value, reason):
        index = self.indices()[axis]
        if value in index:
            return False
        index.append(value)
        index.sort()
        self.added.append({"index": AXES[axis], "value": value, "reason": reason})
        return True

    def split(self, axis, low, high, reason):
        """The midpoint added in the interval, and the midpoints of its two halves."""
        value = midpoint(low, high, self.units[axis])
        self.add(axis, value, reason)
        return [midpoint(low, value, self.units[axis]), midpoint(value, high, self.units[axis])]

    def queue(self, slews, loads):
        for slew in slews:
            for load in loads:
                self.pending.add((slew, load))


def neighbours(index, node):
    """The intervals on either side of a node."""
    return [(index[lower], index[lower + 1]) for lower in (node - 1, node) if 0 <= lower < len(index) - 1]


def switch_splits(group):
    """(axis, interval, checks across) of every interval where the slowest state changes on the first grid."""
    found = set()
    for edge in group.arc.output_edges():
        delays, transitions = group.stack(edge)
        found.update(switches(delays, transitions))
    splits = {}
    for axis, lower, other in sorted(found):
        interval = tuple(group.indices()[axis][lower:lower + 2])
        across = [midpoint(a, b, group.units[1 - axis]) for a, b in neighbours(group.indices()[1 - axis], other)]
        splits.setdefault((axis, interval), []).extend(across)
    return splits


def apply_switch_splits(group, splits):
    for (axis, (low, high)), across in splits.items():
        scale, unit = ((1e12, "ps"), (1e15, "fF"))[axis]
        halves = group.split(axis, low, high, f"slowest side state changes between {AXES[axis]} "
                                              f"{low * scale:.4g} and {high * scale:.4g} {unit}")
        group.queue(*((halves, across) if axis == 0 else (across, halves)))


def ci_midpoints(index, unit):
    """Midpoints 1, 3 and 5 of the first grid, or every midpoint of a grid too small to have them."""
    chosen = [lower for lower in CI_MIDPOINTS if lower < len(index) - 1] or range(len(index) - 1)
    return [midpoint(index[lower], index[lower + 1], unit) for lower in chosen]


def queue_ci_midpoints(group, slews, loads):
    group.queue(ci_midpoints(slews, group.units[0]), ci_midpoints(loads, group.units[1]))


def containing(index, value):
    """The interval that holds value strictly inside it, or None where value is a node."""
    if value in index:
        return None
    lower = int(np.searchsorted(index, value)) - 1
    if not 0 <= lower < len(index) - 1:
        raise LibertyError(f"check point {value!r} lies outside the index {index[0]!r} to {index[-1]!r}")
    return index[lower], index[lower + 1]


def readings(group, slew, load):
    """Each table's bilinear reading at one point and the slowest of every state run there, in seconds."""
    found = {}
    for edge in group.arc.output_edges():
        delays, transitions = group.stack(edge, [slew], [load], every=True)
        _, delay, transition = slowest_at(delays[:, 0, 0], transitions[:, 0, 0])
        table_delay, table_transition, _ = group.tables(edge)
        for kind, truth, table in (("delay", delay, table_delay), ("transition", transition, table_transition)):
            if kind not in group.arc.kinds():
                continue
            found[table_name(edge, kind)] = (bilinear(group.slews, group.loads, table, slew, load), float(truth))
    return found


def ratios(found):
    return {name: float(bound_ratio(read, truth)) for name, (read, truth) in found.items()}


def slowest_screened(group, slew, load):
    """The screened states that are slowest at a point, where the screen left the slowest out."""
    found = []
    for edge in group.arc.output_edges():
        delays, transitions = group.stack(edge, [slew], [load], every=True)
        state, _, _ = slowest_at(delays[:, 0, 0], transitions[:, 0, 0])
        case = group.edge_cases(edge)[int(state)]
        if case in group.screened:
            found.append(case)
    return found


def check(group, slew, load, round_number):
    found = readings(group, slew, load)
    record = {"slew": slew, "load": load, "round": round_number, "values": found, "ratios": ratios(found)}
    record["worst"] = max(record["ratios"].values())
    missed = slowest_screened(group, slew, load)
    if missed:
        record["screen_miss"] = [case.state_text() for case in missed]
        group.screen_misses.append(record)
    group.checks.append(record)
    return record


def interpolation_error(index, values, lower, value):
    """Largest departure at value of a parabola through three neighbouring nodes from the straight line
    between nodes lower and lower + 1."""
    line = values[lower] + (values[lower + 1] - values[lower]) * (value - index[lower]) / (
        index[lower + 1] - index[lower])
    errors = [0.0]
    for first in (lower - 1, lower):
        if first < 0 or first + 2 >= len(index):
            continue
        nodes = range(first, first + 3)
        parabola = sum(values[node] * math.prod((value - index[other]) / (index[node] - index[other])
                                                 for other in nodes if other != node) for node in nodes)
        errors.append(abs(parabola - line))
    return max(errors)


def axes_to_split(group, record):
    """The index whose nodes show more than twice the other's interpolation error at the missed point in
    its worst table, else both."""
    table = max(record["ratios"], key=record["ratios"].get)
    delay, transition, _ = group.tables("rise" if "rise" in table else "fall")
    values = delay if table.startswith("cell_") else transition
    slews, loads = group.indices()
    intervals = [containing(slews, record["slew"]), containing(loads, record["load"])]
    if intervals[0] is None or intervals[1] is None:
        return [axis for axis in (0, 1) if intervals[axis] is not None]
    row, column = slews.index(intervals[0][0]), loads.index(intervals[1][0])
    along_slew = max(interpolation_error(slews, values[:, each], row, record["slew"])
                     for each in (column, column + 1))
    along_load = max(interpolation_error(loads, values[each, :], column, record["load"])
                     for each in (row, row + 1))
    if along_slew > 2 * along_load:
        return [0]
    if along_load > 2 * along_slew:
        return [1]
    return [0, 1]


def planned_splits(group, record):
    """The intervals of a missed midpoint to be split, on the grid it was checked on."""
    split = axes_to_split(group, record)
    point = (record["slew"], record["load"])
    return [containing(group.indices()[axis], point[axis]) if axis in split else None for axis in (0, 1)]


def refine_checked(group, record, intervals, round_number):
    """A point in each planned interval of a missed midpoint, and checks at the midpoints of the halves."""
    halves = []
    for axis, (value, interval) in enumerate(zip((record["slew"], record["load"]), intervals)):
        if interval is None:
            halves.append([value])
        else:
            halves.append(group.split(axis, *interval, f"midpoint of round {round_number} at "
                                                       f"{place(record['slew'], record['load'])} missed "
                                                       f"{record['worst']:.3f} of the bound"))
    group.queue(*halves)


def measure_missing(groups, evaluate, label, keys=None):
    """Measure each group's missing figures, or those that keys(group) lists; returns the transients run."""
    wanted = [(group, key) for group in groups for key in (keys(group) if keys else group.missing())
              if key not in group.values]
    if not wanted:
        return 0
    found = evaluate(label, [key for _, key in wanted])
    for group, key in wanted:
        if key not in found:
            raise LibertyError(f"{group.label()}: {label} returned no record of side state {key[0].state_text()} "
                               f"at slew {key[1]:.4e} s load {key[2]:.4e} F")
        figures = tuple(float(value) for value in found[key])
        kept = figures[:len(group.arc.kinds())]
        if len(figures) != 2 or not all(math.isfinite(value) for value in kept):
            raise LibertyError(f"{group.label()}: {label} gave a garbled record {found[key]!r} of side state "
                               f"{key[0].state_text()} at slew {key[1]:.4e} s load {key[2]:.4e} F")
        group.values[key] = figures
    return len(wanted)


def place(slew, load):
    return f"slew {slew * 1e12:.2f} ps, load {load * 1e15:.3f} fF"


def worst_text(records):
    worst = max(records, key=lambda record: record["worst"])
    table = max(worst["ratios"], key=worst["ratios"].get)
    return f"{table} at {place(worst['slew'], worst['load'])} is {worst['worst']:.3f} of the bound"


def needs(group, count):
    """Whether count more points would take the group past the limit, which then leaves it out."""
    total = len(group.added) + count
    if total <= MAX_ADDED_POINTS:
        return False
    group.left_out = f"needs {total} added index points, more than the {MAX_ADDED_POINTS} allowed"
    return True


def screening_nodes(slews, loads):
    """The slews and loads of rows and columns 0, 3 and 6 of a first grid, as far as it reaches."""
    return ([slews[index] for index in SCREEN_NODES if index < len(slews)],
            [loads[index] for index in SCREEN_NODES if index < len(loads)])


def screen(groups, evaluate):
    """Every side state of each group at its screening nodes. A state is carried to the other nodes where, at
    one or more screening nodes, its delay or its slew lies within the bound of the slowest state's; the
    others are screened out of the tables. Returns the transients run."""
    nodes = {id(group): screening_nodes(group.slews, group.loads) for group in groups}

    def keys(group):
        slews, loads = nodes[id(group)]
        return [(case, slew, load) for slew in slews for load in loads for case in group.cases]

    count = measure_missing(groups, evaluate, "screen", keys)
    for group in groups:
        carried = set()
        for edge in group.arc.output_edges():
            delays, transitions = group.stack(edge, *nodes[id(group)], every=True)
            _, delay, transition = slowest_at(delays, transitions)
            near = np.abs(delays - delay) <= bound(delay)
            if "transition" in group.arc.kinds():
                near |= np.abs(transitions - transition) <= bound(transition)
            carried.update(case for case, close in zip(group.edge_cases(edge), near) if close.any())
        group.screened = tuple(case for case in group.cases if case not in carried)
    return count


def refine(groups, evaluate, log=print, screened=True):
    """Refine every group's indices in place; evaluate(label, [(case, slew, load)]) maps each to
    (delay, transition) in seconds. Returns the transients run in each step.

    Where screened, every state runs at the screening nodes first and only the carried ones at the other
    nodes; a group in which a screened state is the slowest at a checked point is characterised again with
    every state at every node."""
    first = {id(group): [list(index) for index in group.indices()] for group in groups}
    runs = {}
    if screened:
        runs["screen"] = screen(groups, evaluate)
    refine_grids(groups, evaluate, log, runs)
    missed = [group for group in groups if group.screen_misses]
    for group in missed:
        log(f"{group.label()}: a screened side state is the slowest at {len(group.screen_misses)} checked "
            "points, so every state runs at every node")
        group.restart(*first[id(group)])
    if missed:
        refine_grids(missed, evaluate, log, runs, "unscreened ")
    return runs


def refine_grids(groups, evaluate, log, runs, prefix=""):
    """The grid of every group, then rounds of checked midpoints; a group whose check finds a screened state
    slowest stops there."""
    label = prefix.strip().replace(" ", "-")
    runs[f"{prefix}grid"] = measure_missing(groups, evaluate, f"{label}-grid" if label else "grid")
    for group in groups:
        base = [list(index) for index in group.indices()]
        splits = switch_splits(group)
        if not needs(group, len(splits)):
            apply_switch_splits(group, splits)
        queue_ci_midpoints(group, *base)

    for round_number in range(1, CHECK_ROUNDS + 1):
        active = [group for group in groups if group.pending]
        if not active:
            break
        runs[f"{prefix}round {round_number}"] = measure_missing(
            active, evaluate, f"{label}-round{round_number}" if label else f"round{round_number}")
        for group in active:
            points, group.pending = sorted(group.pending), set()
            records = [check(group, slew, load, round_number) for slew, load in points]
            if group.screen_misses:
                continue
            missed = [record for record in records if record["worst"] > MISS_SHARE]
            if group.left_out:
                group.left_out += f"; on that grid {worst_text(records)}"
                continue
            if not missed:
                continue
            if round_number == CHECK_ROUNDS:
                group.left_out = f"{worst_text(missed)} after {CHECK_ROUNDS} rounds of midpoints"
                continue
            plans = [(record, planned_splits(group, record)) for record in missed]
            intervals = {(axis, interval) for _, planned in plans for axis, interval in enumerate(planned) if interval}
            if needs(group, len(intervals)):
                group.left_out += f"; {worst_text(missed)} in round {round_number}"
                continue
            for record, planned in plans:
                refine_checked(group, record, planned, round_number)
    # nodes that no round ran, where there are no rounds of checks
    finished = [group for group in groups if not group.screen_misses]
    kept = [group for group in finished if group.left_out is None]
    for group in kept:
        group.pending = set()
    if any(group.missing() for group in kept):
        runs[f"{prefix}nodes"] = measure_missing(kept, evaluate, f"{label}-nodes" if label else "nodes")
    for group in finished:
        if group.left_out is None:
            for record in group.checks:
                record["final_values"] = readings(group, record["slew"], record["load"])
                record["final"] = ratios(record["final_values"])
        if group.left_out:
            log(f"left out {group.label()}: {group.left_out}")
        elif group.added and group.checks:
            log(f"{group.label()}: {len(group.added)} index points added, {len(group.slews)} slews by "
                f"{len(group.loads)} loads, worst checked point {worst_ratio(group, when='ratios'):.3f} of the "
                f"bound when first checked and {worst_ratio(group):.3f} on the final tables")
        elif group.added:
            log(f"{group.label()}: {len(group.added)} index points added, {len(group.slews)} slews by "
                f"{len(group.loads)} loads, no point checked")


def worst_ratio(group, table=None, when="final"):
    """Worst bound ratio over the checked points, as first checked or read again on the final tables."""
    ratios = [max(record[when].values()) if table is None else record[when][table]
              for record in group.checks if when in record]
    return max(ratios) if ratios else None
