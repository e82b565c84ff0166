"""RC interconnect cases on sky130 met1 and li1, each a parasitic netlist with a structural Verilog top."""

import argparse
import re
from functools import partial
from pathlib import Path
from typing import NamedTuple

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as sla

# met1 at minimum width and spacing, in SI units
SHEET_RESISTANCE = 0.125
WIDTH = 0.14e-6
GROUND_CAPACITANCE = 0.15e-9
COUPLING_CAPACITANCE = 0.05e-9

# li1 at minimum width, for a wire whose own delay is a large share of its driver's
LI1_SHEET_RESISTANCE = 12.8
LI1_WIDTH = 0.17e-6
LI1_CAPACITANCE = 0.09e-9
LI1_SEGMENTS = 50
LI1_SEGMENT = 2e-6

DRIVER_EDGE = 20e-12
TREE_SEGMENT = 4e-6
# segments per edge, root level first; each level halves the edge as an H-tree does
BALANCED_SEGMENTS = (16, 8, 4, 2)
UNBALANCED_SEED = 2
UNBALANCED_POINTS = 20
UNBALANCED_SEGMENTS = (2, 12)
UNBALANCED_LENGTHS = (1e-6, 5e-6)
MANUFACTURING_GRID = 5e-9
MESH_PITCH = 5e-6
WIRE_SEGMENTS = 100
WIRE_SEGMENT = 2e-6

# the scaling tree: random branching to its sinks, each segment random in resistance and capacitance
LARGE_TREE_SEED = 23
LARGE_TREE_SEGMENTS = 20000
LARGE_TREE_SINKS = 16
SEGMENT_RESISTANCE = (0.5, 20.0)
SEGMENT_CAPACITANCE = (0.05e-15, 0.5e-15)

# benchmark transient of the scaling cases
SUPPLY = 1.8
BENCHMARK_STEP = 1e-12
SETTLED = 0.01
SETTLE_STEPS = 25

TREE_NODES = (50, 500)
TREE_SINKS = (4, 16)
INVERTER = "sky130_fd_sc_hd__inv_1"
AOI = "sky130_fd_sc_hd__a221oi_1"
AOI_INPUTS = ("A1", "A2", "B1", "B2", "C1")
WRITER = "tests/cases/interconnect.py"
WRITERS = (WRITER, "tests/cases/paths.py")
HERE = Path(__file__).resolve().parent


class CaseError(Exception):
    pass


class Case:
    def __init__(self, name, title, mixed_loads=False, benchmark=False):
        self.name = name
        self.title = title
        self.mixed_loads = mixed_loads
        self.benchmark = benchmark
        self.nets = {}
        self.pins = {}
        self.resistors = []
        self.grounded = {}
        self.coupling = {}
        self.count = 0

    def fresh(self):
        self.count += 1
        return f"n{self.count}"

    def net(self, name, driver, sinks, suffix=""):
        """Ports of one net: the driver port and (port, number) for each sink, number naming its load."""
        self.nets[name] = [driver] + [port for port, _ in sinks]
        self.pins[driver] = (f"u_drv{suffix}", "Y", "O")
        for port, number in sinks:
            pin = "A"
            if self.mixed_loads and number % 3 == 0:
                pin = AOI_INPUTS[(number // 3 - 1) % len(AOI_INPUTS)]
            self.pins[port] = (f"u_sink{number}", pin, "I")

    def resistor(self, first, second, value):
        self.resistors.append((first, second, value))

    def ground(self, node, value):
        self.grounded[node] = self.grounded.get(node, 0.0) + value

    def segment(self, first, second, length, sheet=SHEET_RESISTANCE, width=WIDTH, capacitance=GROUND_CAPACITANCE):
        self.resistor(first, second, sheet * length / width)
        self.ground(first, capacitance * length / 2)
        self.ground(second, capacitance * length / 2)

    def route(self, start, end, lengths):
        nodes = [start] + [self.fresh() for _ in lengths[1:]] + [end]
        for first, second, length in zip(nodes, nodes[1:], lengths):
            self.segment(first, second, length)

    def couple(self, first, second, value):
        self.coupling[first, second] = self.coupling.get((first, second), 0.0) + value

    def node_count(self):
        nodes = dict.fromkeys(port for ports in self.nets.values() for port in ports)
        for first, second, _ in self.resistors:
            nodes.update(dict.fromkeys((first, second)))
        return len(nodes)


# cases

def ladder(name):
    case = Case(name, "three-section RC ladder from P to Q, 100, 200 and 300 ohm with 1, 2 and 3 fF")
    case.net("ladder", "P", [("Q", 1)])
    for first, second, value in (("P", "n1", 100.0), ("n1", "n2", 200.0), ("n2", "Q", 300.0)):
        case.resistor(first, second, value)
    for node, value in (("n1", 1e-15), ("n2", 2e-15), ("Q", 3e-15)):
        case.ground(node, value)
    return case


def balanced_tree(name):
    leaves = 2 ** len(BALANCED_SEGMENTS)
    case = Case(name, f"balanced binary met1 tree, {len(BALANCED_SEGMENTS)} levels to {leaves} sinks, "
                      f"{TREE_SEGMENT * 1e6:g} um segments", mixed_loads=True)
    case.net("tree", "drive", [(f"sink{number}", number) for number in range(1, leaves + 1)])
    sinks = iter(case.nets["tree"][1:])

    def grow(start, level):
        for _ in range(2):
            end = next(sinks) if level == len(BALANCED_SEGMENTS) - 1 else case.fresh()
            case.route(start, end, [TREE_SEGMENT] * BALANCED_SEGMENTS[level])
            if level < len(BALANCED_SEGMENTS) - 1:
                grow(end, level + 1)

    grow("drive", 0)
    return check_tree(case)


def unbalanced_tree(name):
    rng = np.random.default_rng(UNBALANCED_SEED)
    parents = [None] + [int(rng.integers(0, point)) for point in range(1, UNBALANCED_POINTS)]
    edges = []
    for _ in range(1, UNBALANCED_POINTS):
        count = int(rng.integers(UNBALANCED_SEGMENTS[0], UNBALANCED_SEGMENTS[1] + 1))
        lengths = np.round(rng.uniform(*UNBALANCED_LENGTHS, count) / MANUFACTURING_GRID) * MANUFACTURING_GRID
        edges.append([float(length) for length in lengths])

    leaves = [point for point in range(1, UNBALANCED_POINTS) if point not in parents]
    case = Case(name, f"random met1 tree of {UNBALANCED_POINTS} branch points, seed {UNBALANCED_SEED}, "
                      f"{len(leaves)} sinks at its leaves", mixed_loads=True)
    case.net("tree", "drive", [(f"sink{number}", number) for number in range(1, len(leaves) + 1)])
    names = {0: "drive"}
    names.update((point, f"sink{number}") for number, point in enumerate(leaves, 1))
    for point in range(1, UNBALANCED_POINTS):
        if point not in names:
            names[point] = case.fresh()
        case.route(names[parents[point]], names[point], edges[point - 1])
    return check_tree(case)


def large_tree(name):
    rng = np.random.default_rng(LARGE_TREE_SEED)
    case = Case(name, f"random tree of {LARGE_TREE_SEGMENTS} segments to {LARGE_TREE_SINKS} sinks, seed "
                      f"{LARGE_TREE_SEED}, {SEGMENT_RESISTANCE[0]:g} to {SEGMENT_RESISTANCE[1]:g} ohm and "
                      f"{SEGMENT_CAPACITANCE[0] * 1e15:g} to {SEGMENT_CAPACITANCE[1] * 1e15:g} fF a segment",
                mixed_loads=True, benchmark=True)
    case.net("tree", "drive", [(f"sink{number}", number) for number in range(1, LARGE_TREE_SINKS + 1)])

    # each new sink branches off a random edge of the tree so far, so every leaf is a sink
    edges = [("drive", "sink1")]
    for number in range(2, LARGE_TREE_SINKS + 1):
        start, end = edges.pop(int(rng.integers(len(edges))))
        branch = f"b{number - 1}"
        edges += [(start, branch), (branch, end), (branch, f"sink{number}")]
    cuts = np.sort(rng.choice(np.arange(1, LARGE_TREE_SEGMENTS), len(edges) - 1, replace=False))
    counts = np.diff(np.concatenate([[0], cuts, [LARGE_TREE_SEGMENTS]]))

    for (start, end), count in zip(edges, counts):
        nodes = [start] + [case.fresh() for _ in range(count - 1)] + [end]
        resistances = rng.uniform(*SEGMENT_RESISTANCE, count)
        capacitances = rng.uniform(*SEGMENT_CAPACITANCE, count)
        for first, second, resistance, capacitance in zip(nodes, nodes[1:], resistances, capacitances):
            case.resistor(first, second, float(resistance))
            case.ground(first, float(capacitance) / 2)
            case.ground(second, float(capacitance) / 2)
    return case


def check_tree(case):
    nodes, sinks = case.node_count(), len(case.pins) - 1
    if not TREE_NODES[0] <= nodes <= TREE_NODES[1] or not TREE_SINKS[0] <= sinks <= TREE_SINKS[1]:
        raise CaseError(f"{case.name}: {nodes} nodes and {sinks} sinks, outside {TREE_NODES} and {TREE_SINKS}")
    return case


def mesh(name, size, benchmark=False):
    case = Case(name, f"{size} x {size} met1 grid at {MESH_PITCH * 1e6:g} um pitch, "
                      "driven at a corner, sinks at the other corners and the centre", benchmark=benchmark)
    nodes = {(row, column): f"g{row}_{column}" for row in range(size) for column in range(size)}
    ports = {(0, 0): "drive", (0, size - 1): "sink1", (size - 1, 0): "sink2",
             (size - 1, size - 1): "sink3", (size // 2, size // 2): "sink4"}
    nodes.update(ports)
    case.net("grid", "drive", [(f"sink{number}", number) for number in range(1, 5)])

    for row in range(size):
        for column in range(size - 1):
            case.segment(nodes[row, column], nodes[row, column + 1], MESH_PITCH)
    for row in range(size - 1):
        for column in range(size):
            case.segment(nodes[row, column], nodes[row + 1, column], MESH_PITCH)
    return case


def coupled_wires(name, count):
    case = Case(name, f"{count} parallel met1 wires at minimum spacing, {WIRE_SEGMENTS} segments of "
                      f"{WIRE_SEGMENT * 1e6:g} um each, all driven from the same end")
    tracks = []
    for track in range(1, count + 1):
        nodes = [f"t{track}_{position}" for position in range(WIRE_SEGMENTS + 1)]
        nodes[0], nodes[-1] = f"drive{track}", f"sink{track}"
        case.net(f"track{track}", nodes[0], [(nodes[-1], track)], suffix=str(track))
        for first, second in zip(nodes, nodes[1:]):
            case.segment(first, second, WIRE_SEGMENT)
        tracks.append(nodes)

    share = COUPLING_CAPACITANCE * WIRE_SEGMENT / 2
    for near, far in zip(tracks, tracks[1:]):
        for position in range(WIRE_SEGMENTS):
            case.couple(near[position], far[position], share)
            case.couple(near[position + 1], far[position + 1], share)
    return case


def li1_wire(name):
    length = LI1_SEGMENTS * LI1_SEGMENT
    case = Case(name, f"{length * 1e6:g} um li1 wire at minimum width, {LI1_SEGMENTS} segments, driven at one end "
                      "with its sink at the other")
    nodes = ["drive"] + [case.fresh() for _ in range(LI1_SEGMENTS - 1)] + ["sink1"]
    case.net("line", "drive", [("sink1", 1)])
    for first, second in zip(nodes, nodes[1:]):
        case.segment(first, second, LI1_SEGMENT, LI1_SHEET_RESISTANCE, LI1_WIDTH, LI1_CAPACITANCE)
    return case


CASES = {
    "rc_ladder": ladder,
    "rc_tree_balanced": balanced_tree,
    "rc_tree_unbalanced": unbalanced_tree,
    "rc_mesh_10x10": partial(mesh, size=10),
    "rc_mesh_100x100": partial(mesh, size=100, benchmark=True),
    "coupled_wires_2": partial(coupled_wires, count=2),
    "coupled_wires_3": partial(coupled_wires, count=3),
    "rc_wire_li1": li1_wire,
    "rc_tree_20k": large_tree,
}
# cases for scaling, left out of CI
LARGE = ("rc_mesh_100x100", "rc_tree_20k")


# benchmark transient

def ramp_time(edge):
    return edge / 0.6


def settling_time(case, edge):
    """The time at which every sink of a one-net case has settled within SETTLED of the rail after a ramp of
    the driver, and the sink that settles last.

    Backward Euler, whose step doubles every SETTLE_STEPS steps, errs on the slow side for every decaying mode.
    """
    if case.coupling:
        raise CaseError(f"{case.name}: the benchmark's settling time is found for grounded capacitance only")
    (driver, *sinks), = case.nets.values()
    nodes = list(dict.fromkeys([driver] + [node for first, second, _ in case.resistors for node in (first, second)]))
    index = {node: number for number, node in enumerate(nodes)}
    rows, columns, values = [], [], []
    for first, second, value in case.resistors:
        first, second = index[first], index[second]
        rows += [first, second, first, second]
        columns += [first, second, second, first]
        values += [1 / value, 1 / value, -1 / value, -1 / value]
    conductance = sp.csr_matrix((values, (rows, columns)), shape=(len(nodes),) * 2)
    capacitance = sp.diags([case.grounded.get(node, 0.0) for node in nodes]).tocsr()

    free = slice(1, None)
    g_free, g_drive = conductance[free, free], conductance[free, 0].toarray().ravel()
    c_free = capacitance[free, free]
    watched = [index[sink] - 1 for sink in sinks]
    ramp = ramp_time(edge)
    voltages, time, step = np.zeros(len(nodes) - 1), 0.0, ramp / SETTLE_STEPS
    outside, settled = set(sinks), {}
    while True:
        solve = sla.factorized((c_free / step + g_free).tocsc())
        for _ in range(SETTLE_STEPS):
            time += step
            voltages = solve(c_free @ voltages / step - g_drive * min(time / ramp, 1.0))
            for sink, number in zip(sinks, watched):
                if abs(voltages[number] - 1.0) > SETTLED:
                    outside.add(sink)
                elif sink in outside:
                    outside.discard(sink)
                    settled[sink] = time
        if time > ramp and not outside and time > 2 * max(settled.values()):
            break
        step *= 2
    slowest = max(settled, key=settled.get)
    return slowest, settled[slowest]


def round_up(value):
    """Round up to two significant figures."""
    scale = 10.0 ** (np.floor(np.log10(value)) - 1)
    return float(np.ceil(value / scale - 1e-9) * scale)


def duration(value):
    for unit, scale in (("ps", 1e-12), ("ns", 1e-9), ("us", 1e-6)):
        if value < 1000 * scale or unit == "us":
            return f"{value / scale:.4g} {unit}"


def benchmark_lines(case, edge, f_max):
    slowest, settled = settling_time(case, edge)
    (driver, *_), = case.nets.values()
    return [
        f"* benchmark stimulus: {driver} ramps from 0 to {SUPPLY:g} V in {duration(ramp_time(edge))}, "
        "the driver edge from 0 to 100 percent, with every sink open",
        f"* benchmark step: {duration(BENCHMARK_STEP)}, largest step {duration(0.1 / f_max)}, a tenth of the "
        "period at f_max",
        f"* benchmark stop: {duration(round_up(settled))}, after {slowest}, the last sink to settle, has come "
        f"within {SETTLED * 100:g} percent of the rail at {duration(settled)}",
    ]


# netlist

def knee_frequency(edge):
    return 0.5 / ramp_time(edge)


def short(value):
    mantissa, exponent = f"{value:.3e}".split("e")
    return f"{float(mantissa):g}e{int(exponent)}"


def netlist_lines(case, writer=WRITER):
    ports = [port for ports in case.nets.values() for port in ports]
    lines = [
        f"* {case.name}: {case.title}",
        f"* f_max = {short(knee_frequency(DRIVER_EDGE))} Hz",
        "* f_max reason: f_max is the knee frequency 0.5 / t_10-90 of the driver edge below, "
        "whose 10 to 90 percent time is its 20 to 80 percent time over 0.6.",
        f"* driver edge: {DRIVER_EDGE * 1e12:g} ps, 20 to 80 percent",
    ]
    lines += [f"* net {net} {' '.join(members)}" for net, members in case.nets.items()]
    lines += [f"* pin {port} {f'{instance}/' if instance else ''}{pin} {direction}"
              for port, (instance, pin, direction) in case.pins.items()]
    if case.benchmark:
        lines += benchmark_lines(case, DRIVER_EDGE, knee_frequency(DRIVER_EDGE))
    lines += [f"* written by {writer}, not edited by hand", "", f".subckt {case.name} {' '.join(ports)}"]

    lines += [f"R{number} {first} {second} {value:.6g}"
              for number, (first, second, value) in enumerate(case.resistors, 1)]
    lines += [f"C{number} {node} 0 {value:.6g}" for number, (node, value) in enumerate(case.grounded.items(), 1)]
    lines += [f"CC{number} {first} {second} {value:.6g}"
              for number, ((first, second), value) in enumerate(case.coupling.items(), 1)]
    lines.append(".ends")
    return lines


# verilog

def verilog_lines(case):
    inputs, outputs, instances, tied = [], [], [], set()
    for net, members in case.nets.items():
        for port in members:
            instance, pin, _ = case.pins[port]
            if pin == "Y":
                inputs.append("a" + instance.removeprefix("u_drv"))
                instances.append((INVERTER, instance, [("A", inputs[-1]), ("Y", net)]))
                continue
            outputs.append("y" + instance.removeprefix("u_sink"))
            if pin == "A":
                instances.append((INVERTER, instance, [("A", net), ("Y", outputs[-1])]))
                continue
            connections = [(other, net if other == pin else f"tie_{other.lower()}") for other in AOI_INPUTS]
            tied.update(other for other in AOI_INPUTS if other != pin)
            instances.append((AOI, instance, connections + [("Y", outputs[-1])]))
    inputs += [f"tie_{pin.lower()}" for pin in AOI_INPUTS if pin in tied]

    lines = [f"module {case.name}_top (", f"  {', '.join(inputs)},", f"  {', '.join(outputs)}", ");"]
    lines += [f"  input {name};" for name in inputs]
    lines += [f"  output {name};" for name in outputs]
    lines += [f"  wire {net};" for net in case.nets]
    lines.append("")
    for cell, instance, connections in instances:
        pins = ", ".join(f".{pin}({signal})" for pin, signal in connections)
        lines.append(f"  {cell} {instance} ({pins});")
    lines.append("endmodule")
    return lines


def write_case(name, folder=HERE):
    case = CASES[name](name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, verilog = folder / f"{name}.spice", folder / f"{name}.v"
    netlist.write_text("\n".join(netlist_lines(case)) + "\n")
    verilog.write_text("\n".join(verilog_lines(case)) + "\n")
    return netlist, verilog


# header reader

class CaseHeader(NamedTuple):
    f_max: float
    edge: float
    nets: dict
    pins: dict


HEADER_FORMS = {
    "f_max": re.compile(r"^\* f_max = (\S+) Hz$"),
    "f_max reason": re.compile(r"^\* f_max reason: \S.*$"),
    "driver edge": re.compile(r"^\* driver edge: (\S+) ps, 20 to 80 percent$"),
    "net": re.compile(r"^\* net (\S+)((?: \S+)+)$"),
    "pin": re.compile(r"^\* pin (\S+) (?:(\S+)/)?(\S+) ([IO])$"),
    "written by": re.compile(rf"^\* written by ({'|'.join(map(re.escape, WRITERS))}), not edited by hand$"),
}
HEADER_KEY = re.compile(r"^\*\s*(f_max\s*reason|f_max|driver\s+edge|net|pin|written\s+by)\b")


def header_key(line):
    match = HEADER_KEY.match(line)
    if not match:
        return None
    key = match.group(1)
    return "f_max reason" if key.endswith("reason") else " ".join(key.split())


def positive(text, where, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: cannot read the {what} {text!r}") from None
    if not value > 0:
        raise ValueError(f"{where}: the {what} {text} is not positive")
    return value


def read_case_header(path):
    """f_max in Hz, the 20 to 80 percent driver edge in seconds, nets and pins of a case netlist's header."""
    path = Path(path)
    found = {key: [] for key in HEADER_FORMS}
    ports = None
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines, 1):
        if line.lower().startswith(".subckt"):
            ports = line.split()[2:]
            for more in lines[number:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            break
        if number == 1 or not line.startswith("*"):
            continue
        key = header_key(line)
        if key is None:
            continue
        match = HEADER_FORMS[key].match(line)
        if not match:
            raise ValueError(f"{path}:{number}: cannot read the {key} line {line!r}")
        found[key].append((f"{path}:{number}", match.groups()))

    if ports is None:
        raise ValueError(f"{path}: no .subckt line")
    for key in ("f_max", "f_max reason", "driver edge", "written by"):
        if len(found[key]) != 1:
            raise ValueError(f"{path}: {len(found[key])} '* {key}' lines, where one belongs")
    where, (text,) = found["f_max"][0]
    f_max = positive(text, where, "f_max")
    where, (text,) = found["driver edge"][0]
    edge = positive(text, where, "driver edge") * 1e-12

    # nets
    nets, owner = {}, {}
    for where, (net, members) in found["net"]:
        if net in nets:
            raise ValueError(f"{where}: the net {net} is listed twice")
        nets[net] = members.split()
        for port in nets[net]:
            if port in owner:
                raise ValueError(f"{where}: the port {port} is already on the net {owner[port]}")
            owner[port] = net

    # pins
    pins = {}
    for where, (port, instance, pin, direction) in found["pin"]:
        instance = instance or ""
        if port in pins:
            raise ValueError(f"{where}: the port {port} has a second pin line")
        if (instance, pin) in {(first, second) for first, second, _ in pins.values()}:
            raise ValueError(f"{where}: the pin {instance}/{pin} is on two ports")
        pins[port] = (instance, pin, direction)

    # against the subcircuit's ports
    for listing, what in ((owner, "net"), (pins, "pin")):
        missing = [port for port in ports if port not in listing]
        extra = [port for port in listing if port not in ports]
        if missing or extra:
            raise ValueError(f"{path}: ports without a {what} line {missing}, {what} lines for no port {extra}")
    for net, members in nets.items():
        drivers = [port for port in members if pins[port][2] == "O"]
        if len(drivers) != 1:
            raise ValueError(f"{path}: the net {net} has {len(drivers)} driver pins, where one belongs")
    return CaseHeader(f_max, edge, nets, pins)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the RC interconnect case netlists and Verilog tops.")
    parser.add_argument("--out", default=str(HERE), help="folder for the .spice and .v files")
    arguments = parser.parse_args(argv)
    try:
        for name in CASES:
            for path in write_case(name, arguments.out):
                print(path)
    except CaseError as error:
        raise SystemExit(f"interconnect: {error}") from None


if __name__ == "__main__":
    main()
