"""On-resistance of a device's path through an extracted cell, against a hand sum.

The path is simulated from the cell's pins at a small drain-source voltage with
the gate held on. The hand sum is the same device's channel alone, with nrd=0
and nrs=0, plus the effective resistance of the extraction's resistors between
each of the device's terminals and its pin.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..extraction.kit import kit as find_kit
from ..extraction.kit import library_section, parse_corner
from ..spice import ngspice
from ..spice.errors import SimulationError
from ..spice.netlist import read_netlist

ACROSS = 0.01
LIMIT = 0.02


class ResistanceError(Exception):
    pass


@dataclass(frozen=True)
class OnPath:
    device: str
    drain_pin: str
    source_pin: str
    simulated: float
    channel: float
    series: float

    @property
    def hand_sum(self):
        return self.channel + self.series

    @property
    def difference(self):
        return (self.simulated - self.hand_sum) / self.hand_sum


def resistor_net(netlist, node):
    """The resistors of the net that holds node."""
    resistors = [item for item in netlist.elements if item.kind == "R"]
    members, pending = {node}, [node]
    while pending:
        current = pending.pop()
        for item in resistors:
            if current in item.nodes:
                for other in item.nodes:
                    if other not in members:
                        members.add(other)
                        pending.append(other)
    return sorted(members), [item for item in resistors if item.nodes[0] in members]


def effective_resistance(netlist, first, second):
    """Resistance between two nodes through the netlist's resistors; 0 where they are one node."""
    if first == second:
        return 0.0
    members, resistors = resistor_net(netlist, second)
    if first not in members:
        raise ResistanceError(f"{netlist.name}: {first} and {second} are not joined by resistors")
    index = {node: number for number, node in enumerate(members)}
    matrix = np.zeros((len(members), len(members)))
    for item in resistors:
        a, b = (index[node] for node in item.nodes)
        matrix[a, a] += 1.0 / item.value
        matrix[b, b] += 1.0 / item.value
        matrix[a, b] -= 1.0 / item.value
        matrix[b, a] -= 1.0 / item.value

    # ground the second node and drive a unit current into the first
    keep = [number for number in range(len(members)) if number != index[second]]
    current = np.zeros(len(keep))
    current[keep.index(index[first])] = 1.0
    voltages = np.linalg.solve(matrix[np.ix_(keep, keep)], current)
    return float(voltages[keep.index(index[first])])


def pin_of(node, pins):
    """The pin whose net holds a terminal node, from Magic's NET.tN naming."""
    net = node.split(".", 1)[0]
    if net not in pins:
        raise ResistanceError(f"terminal {node} is not on a pin's net")
    return net


def bias(kind, vdd, drain_pin, gate_pin):
    """Pin voltages with the device on and ACROSS volts from its drain pin to its source pin.

    The other device of the inverter sees no voltage across it, so it draws no current.
    """
    if kind == "n":
        return {gate_pin: vdd, drain_pin: ACROSS, "VGND": 0.0, "VNB": 0.0, "VPB": vdd, "VPWR": ACROSS}
    return {gate_pin: 0.0, drain_pin: vdd - ACROSS, "VPWR": vdd, "VPB": vdd, "VNB": 0.0, "VGND": vdd - ACROSS}


def deck(models, lines, sources, probe):
    text = ["* on-resistance", models, *lines]
    text += [f"v{name.lower()} {name} 0 {value:.9g}" for name, value in sources.items()]
    text += [".control", "op", f"let current = -i(v{probe.lower()})", "print current",
             f'echo "{ngspice.END_OF_POINTS}"', ".endc", ".end", ""]
    return "\n".join(text)


def read_current(text, where):
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] == "current":
            try:
                value = float(words[1])
            except ValueError:
                break
            if value == 0 or not np.isfinite(value):
                break
            return value
    raise ResistanceError(f"{where}: no current in the ngspice output")


def measure(netlist_path, device_name, corner_name, work, kit_name="sky130A"):
    netlist_path = Path(netlist_path)
    netlist = read_netlist(netlist_path)
    corner = parse_corner(corner_name)
    models = "\n".join(library_section(find_kit(kit_name).models, corner.process) + [f".temp {corner.temperature:g}"])
    devices = {device.name: device for device in netlist.devices}
    if device_name not in devices:
        raise ResistanceError(f"{netlist.name}: no device {device_name}")
    device = devices[device_name]
    drain, gate, source, bulk = device.nodes
    kind = "n" if "nfet" in device.model else "p"
    pins = set(netlist.ports)
    drain_pin, gate_pin, source_pin = (pin_of(node, pins) for node in (drain, gate, source))
    # the output pin is the drain side
    if drain_pin in ("VGND", "VPWR"):
        drain, source, drain_pin, source_pin = source, drain, source_pin, drain_pin
    voltages = bias(kind, corner.voltage, drain_pin, gate_pin)
    where = f"{netlist.name} {device_name} at {corner.name}"
    undriven = [pin for pin in netlist.ports if pin not in voltages]
    if undriven:
        raise ResistanceError(f"{where}: the bias serves an inverter, and {', '.join(undriven)} would float")
    work = Path(work)

    cell = [f'.include "{netlist_path.resolve()}"', f"x1 {' '.join(netlist.ports)} {netlist.name}"]
    simulated = run(deck(models, cell, voltages, drain_pin), work / "cell", where)

    alone = {key: value for key, value in device.params.items() if key not in ("nrd", "nrs")}
    params = " ".join(f"{key}={value}" for key, value in {**alone, "nrd": "0", "nrs": "0"}.items())
    bare = [f"x1 d g s b {device.model} {params}"]
    terminals = {"d": voltages[drain_pin], "g": voltages[gate_pin], "s": voltages[source_pin],
                 "b": 0.0 if kind == "n" else corner.voltage}
    channel = run(deck(models, bare, terminals, "d"), work / "channel", where)

    series = effective_resistance(netlist, drain_pin, drain) + effective_resistance(netlist, source, source_pin)
    return OnPath(device_name, drain_pin, source_pin, ACROSS / abs(simulated), ACROSS / abs(channel), series)


def run(text, folder, where):
    try:
        output = ngspice.run(ngspice.Run(f"on-resistance of {where} in {folder.name}", folder, text))
    except SimulationError as error:
        raise ResistanceError(str(error)) from None
    return read_current(output, where)


def agrees(path, limit=LIMIT):
    return abs(path.difference) <= limit
