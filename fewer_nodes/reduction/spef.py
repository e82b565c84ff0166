"""SPEF for the RC networks of the interconnect cases, as OpenSTA reads it."""

import re
from pathlib import Path

from .. import __version__
from .network import DATUMS

DIRECTIONS = ("I", "O")
FEMTO = 1e15
D_NET = re.compile(r"^\*D_NET\s+(\S+)\s")
MAPPED = re.compile(r"^(\*\d+)\s+(\S+)$")


class SpefError(Exception):
    pass


# case header

def read_header(path):
    """Nets and pins of a case's `* net` and `* pin` comment lines, up to its .subckt line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpefError(f"{path}: cannot read the case header ({error.strerror})") from None

    nets, pins, owners, mentioned = {}, {}, {}, {}
    subckt_ports, end = [], path
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            subckt_ports, end = [(port, number) for port in tokens[2:] if "=" not in port], where
            break
        if len(tokens) < 2 or tokens[0] != "*" or tokens[1] not in ("net", "pin"):
            continue

        if tokens[1] == "net":
            if len(tokens) < 4:
                raise SpefError(f"{where}: a net line needs a net name and at least one port: {line.strip()!r}")
            net, ports = tokens[2], tokens[3:]
            if net in nets:
                raise SpefError(f"{where}: net {net} has a second net line")
            for port in ports:
                if port in owners:
                    raise SpefError(f"{where}: port {port} is on net {owners[port]} and on net {net}")
                owners[port] = net
                mentioned.setdefault(port, number)
            nets[net] = ports
            continue

        if len(tokens) != 5 or tokens[4] not in DIRECTIONS:
            raise SpefError(f"{where}: a pin line reads '* pin PORT INSTANCE/PIN I|O', not {line.strip()!r}")
        port, spec, direction = tokens[2:]
        if port in pins:
            raise SpefError(f"{where}: port {port} has a second pin line")
        instance, _, pin = spec.rpartition("/")
        if not pin or spec.startswith("/"):
            raise SpefError(f"{where}: cannot read the instance pin {spec!r} of port {port}")
        pins[port] = (instance, pin, direction)
        mentioned.setdefault(port, number)

    if not nets:
        raise SpefError(f"{end}: no '* net' line comes before the .subckt")
    for port, number in [*mentioned.items(), *subckt_ports]:
        if port not in owners:
            raise SpefError(f"{path}:{number}: port {port} is on no net")
        if port not in pins:
            raise SpefError(f"{path}:{number}: port {port} of net {owners[port]} has no pin line")
    return {"nets": nets, "pins": pins}


# nets of the network

def check_pure_rc(netlist):
    name = netlist.name
    if netlist.devices:
        raise SpefError(f"Netlist {name} holds the device {netlist.devices[0].name}; "
                        f"SPEF is written only for pure RC networks.")
    for item in netlist.elements:
        if item.kind in "LK":
            what = "inductor" if item.kind == "L" else "inductive coupling"
            raise SpefError(f"Netlist {name} holds the {what} {item.name}; SPEF is written only for pure RC networks.")
        if item.kind == "R" and item.value <= 0:
            raise SpefError(f"Netlist {name} has the resistor {item.name} of {item.value:g} ohm; "
                            f"SPEF is written only for positive resistors.")
        if item.kind == "C" and item.value < 0:
            raise SpefError(f"Netlist {name} has the capacitor {item.name} of {item.value:g} F; "
                            f"SPEF is written only for non-negative capacitors.")
        if item.kind == "R" and any(node in DATUMS for node in item.nodes):
            raise SpefError(f"Netlist {name} has the resistor {item.name} to the datum, which SPEF cannot hold.")


def resistive_groups(netlist):
    """Each node's representative, joining the two ends of every resistor."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for node in netlist.nodes():
        if node not in DATUMS:
            find(node)
    for item in netlist.elements:
        if item.kind == "R":
            first, second = find(item.nodes[0]), find(item.nodes[1])
            if first != second:
                parent[first] = second
    return {node: find(node) for node in parent}


def net_of_nodes(netlist, header):
    name = netlist.name
    nets, pins = header["nets"], header["pins"]
    for port in netlist.ports:
        if not any(port in ports for ports in nets.values()):
            raise SpefError(f"Port {port} of netlist {name} is on no net of the header.")
    for net, ports in nets.items():
        for port in ports:
            if port not in netlist.ports:
                raise SpefError(f"Port {port} of net {net} in the header is not a port of netlist {name}.")
            if port not in pins:
                raise SpefError(f"Port {port} of net {net} has no pin in the header of netlist {name}.")

    groups = resistive_groups(netlist)
    group_net = {}
    for net, ports in nets.items():
        first = ports[0]
        for port in ports:
            if groups[port] != groups[first]:
                raise SpefError(f"Ports {first} and {port} of net {net} in netlist {name} "
                                f"are not joined by resistors.")
            other = group_net.setdefault(groups[port], net)
            if other != net:
                raise SpefError(f"Nets {other} and {net} of netlist {name} are joined by resistors.")

    owner = {}
    for node, group in groups.items():
        if group not in group_net:
            raise SpefError(f"Node {node} of netlist {name} has no resistor path to a port, "
                            f"so it is on no net.")
        owner[node] = group_net[group]
    return owner


# writer

def number(value):
    return f"{value:.6g}"


def design_direction(direction):
    """A top-level port that drives its net is an input of the design, one that loads it an output."""
    return "I" if direction == "O" else "O"


def write_spef(netlist, header, design, path=None):
    check_pure_rc(netlist)
    owner = net_of_nodes(netlist, header)
    nets, pins = header["nets"], header["pins"]
    index = {net: position for position, net in enumerate(nets, 1)}

    # node names
    names = {}
    for port, (instance, pin, _direction) in pins.items():
        names[port] = f"{instance}:{pin}" if instance else pin
    counters = dict.fromkeys(nets, 0)
    for node in netlist.nodes():
        if node in DATUMS or node in names:
            continue
        net = owner[node]
        counters[net] += 1
        names[node] = f"*{index[net]}:{counters[net]}"

    # capacitors and resistors by net
    caps = {net: [] for net in nets}
    resistors = {net: [] for net in nets}
    totals = dict.fromkeys(nets, 0.0)
    for item in netlist.elements:
        first, second = item.nodes
        if item.kind == "R":
            resistors[owner[first]].append(f"{names[first]} {names[second]} {number(item.value)}")
            continue
        if item.value == 0:
            continue
        value = item.value * FEMTO
        ends = [node for node in (first, second) if node not in DATUMS]
        if len(ends) == 1:
            net = owner[ends[0]]
            caps[net].append(f"{names[ends[0]]} {number(value)}")
            totals[net] += value
        elif len(ends) == 2 and owner[first] == owner[second]:
            net = owner[first]
            caps[net].append(f"{names[first]} {names[second]} {number(value)}")
            totals[net] += value
        elif len(ends) == 2:
            for here, there in ((first, second), (second, first)):
                caps[owner[here]].append(f"{names[here]} {names[there]} {number(value)}")
                totals[owner[here]] += value

    source = Path(netlist.source).name if netlist.source else netlist.name
    lines = ['*SPEF "IEEE 1481-1998"',
             f'*DESIGN "{design}"',
             f'*DATE "{source}"',
             '*VENDOR "fewer-nodes"',
             '*PROGRAM "fewer_nodes.spef"',
             f'*VERSION "{__version__}"',
             '*DESIGN_FLOW "PIN_CAP NONE"',
             "*DIVIDER /",
             "*DELIMITER :",
             "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 PS",
             "*C_UNIT 1 FF",
             "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY",
             "",
             "*NAME_MAP"]
    lines += [f"*{index[net]} {net}" for net in nets]

    top_ports = [pins[port] for port in pins if not pins[port][0]]
    if top_ports:
        lines += ["", "*PORTS"]
        lines += [f"{pin} {design_direction(direction)}" for _instance, pin, direction in top_ports]

    for net, ports in nets.items():
        lines += ["", f"*D_NET *{index[net]} {number(totals[net])}", "*CONN"]
        for port in ports:
            instance, pin, direction = pins[port]
            if instance:
                lines.append(f"*I {names[port]} {direction}")
            else:
                lines.append(f"*P {names[port]} {design_direction(direction)}")
        if caps[net]:
            lines.append("*CAP")
            lines += [f"{position} {entry}" for position, entry in enumerate(caps[net], 1)]
        if resistors[net]:
            lines.append("*RES")
            lines += [f"{position} {entry}" for position, entry in enumerate(resistors[net], 1)]
        lines.append("*END")

    text = "\n".join(lines) + "\n"
    if path is not None:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return text


def spef_nets(path):
    """Net names of a SPEF's *D_NET sections, through its name map."""
    mapping, names, inside_map = {}, [], False
    for line in Path(path).read_text().splitlines():
        stripped = line.strip()
        if stripped == "*NAME_MAP":
            inside_map = True
            continue
        mapped = MAPPED.match(stripped)
        if inside_map and mapped:
            mapping[mapped.group(1)] = mapped.group(2)
            continue
        if stripped:
            inside_map = False
        found = D_NET.match(stripped)
        if found:
            names.append(mapping.get(found.group(1), found.group(1)))
    return names
