"""SPICE netlist reader and subcircuit writer for extracted parasitic networks."""

import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)$", re.IGNORECASE)
NODE = re.compile(r"^[A-Za-z0-9_#.\[\]<>/:$!|~-]+$")
LENGTHS = {"w": 1e6, "l": 1e6, "pd": 1e6, "ps": 1e6, "sa": 1e6, "sb": 1e6, "sd": 1e6}
AREAS = {"ad": 1e12, "as": 1e12}
NETWORK_KINDS = "RCLK"
DEVICE_KINDS = "XM"


class NetlistError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: tuple
    value: float
    line: int = 0

    @property
    def kind(self):
        return self.name[0].upper()


@dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    params: dict
    line: int = 0

    def text(self):
        params = " ".join(f"{key}={value}" for key, value in self.params.items())
        return " ".join([self.name, *self.nodes, self.model, params]).rstrip()


@dataclass
class Netlist:
    name: str
    ports: list
    elements: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    title: str = ""
    source: str = ""

    def nodes(self):
        seen = dict.fromkeys(self.ports)
        for item in self.elements:
            if item.kind != "K":
                seen.update(dict.fromkeys(item.nodes))
        for device in self.devices:
            seen.update(dict.fromkeys(device.nodes))
        return list(seen)

    def counts(self):
        counts = {kind: 0 for kind in NETWORK_KINDS}
        for item in self.elements:
            counts[item.kind] += 1
        counts["devices"] = len(self.devices)
        counts["nodes"] = len(self.nodes())
        counts["elements"] = sum(counts[kind] for kind in NETWORK_KINDS)
        return counts


def parse_value(text, where=""):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    number, suffix, _unit = match.groups()
    scale = SUFFIXES[suffix.lower()] if suffix else 1.0
    return float(number) * scale


def kit_scale(key, text, where=""):
    """Rewrite an SI device length or area to the kit's micrometre scale.

    A value with a scale suffix, or a bare number too small to be micrometres,
    is taken as metres, because Magic writes SI lengths while the kit's combined
    models set scale=1e-6.
    """
    key = key.lower()
    factor = LENGTHS.get(key) or AREAS.get(key)
    if factor is None:
        return text
    value = parse_value(text, where)
    match = NUMBER.match(text)
    smallest = 1e-3 if key in LENGTHS else 1e-6
    if match.group(2) or 0 < abs(value) < smallest:
        value *= factor
    return f"{value:.6g}"


def logical_lines(text):
    current, start = None, 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$ ")[0].rstrip() if "$ " in raw else raw.rstrip()
        stripped = line.strip()
        if stripped.startswith("+"):
            if current is None:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            current += " " + stripped[1:]
            continue
        if current is not None:
            yield start, current
        if not stripped or stripped.startswith("*"):
            current = None
            continue
        current, start = stripped, number
    if current is not None:
        yield start, current


def check_node(node, where):
    if not NODE.match(node):
        raise NetlistError(f"{where}: cannot parse the node name {node!r}")
    return node


def read_netlist(path, subckt=None, passive=True):
    """One subcircuit; passive=False also reads negative R and L, as a fitted model may have."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error.strerror})") from None
    title = text.splitlines()[0] if text else ""
    netlist, inside = None, False
    for number, line in logical_lines(text):
        where = f"{path}:{number}"
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            if inside:
                raise NetlistError(f"{where}: nested .subckt")
            if subckt and tokens[1] != subckt:
                inside = "other"
                continue
            if netlist is not None:
                raise NetlistError(f"{where}: a second .subckt {tokens[1]}; name the one to read")
            ports = [check_node(port, where) for port in tokens[2:] if "=" not in port]
            netlist = Netlist(tokens[1], ports, title=title, source=str(path))
            inside = True
            continue
        if head == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends without .subckt")
            inside = False
            continue
        if head.startswith("."):
            if head in (".end", ".title"):
                continue
            raise NetlistError(f"{where}: the control line {tokens[0]} is not part of a parasitic netlist")
        if inside == "other":
            continue
        if not inside:
            raise NetlistError(f"{where}: element {tokens[0]} outside a .subckt")
        read_card(netlist, tokens, number, where, passive)
    if inside:
        raise NetlistError(f"{path}: .subckt {netlist.name if netlist else subckt} has no .ends")
    if netlist is None:
        raise NetlistError(f"{path}: no .subckt{' ' + subckt if subckt else ''} found")
    return netlist


def read_card(netlist, tokens, number, where, passive=True):
    name = tokens[0]
    kind = name[0].upper()
    if kind in "RCL":
        if len(tokens) < 4:
            raise NetlistError(f"{where}: {name} needs two nodes and a value")
        nodes = (check_node(tokens[1], where), check_node(tokens[2], where))
        value = parse_value(tokens[3], where)
        if kind != "C" and (value == 0 or passive and value < 0):
            raise NetlistError(f"{where}: {name} has the value {tokens[3]}, which no passive network has")
        if kind == "C" and value == 0:
            return
        netlist.elements.append(Element(name, nodes, value, number))
    elif kind == "K":
        if len(tokens) < 4:
            raise NetlistError(f"{where}: {name} needs two inductors and a coupling factor")
        value = parse_value(tokens[3], where)
        if not -1 < value < 1:
            raise NetlistError(f"{where}: {name} has the coupling factor {value}, outside (-1, 1)")
        netlist.elements.append(Element(name, (tokens[1], tokens[2]), value, number))
    elif kind in DEVICE_KINDS:
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) < 2:
            raise NetlistError(f"{where}: {name} has no terminals and model")
        params = {}
        for token in tokens[1:]:
            if "=" in token:
                key, _, value = token.partition("=")
                params[key] = kit_scale(key, value, where)
        nodes = tuple(check_node(node, where) for node in positional[:-1])
        netlist.devices.append(Device(name, nodes, positional[-1], params, number))
    else:
        raise NetlistError(f"{where}: unknown element {name}")


def write_subckt(path, netlist, header=()):
    lines = [netlist.title or f"* {netlist.name}"]
    lines += [f"* {text}" for text in header]
    lines.append("")
    lines.append(f".subckt {netlist.name} {' '.join(netlist.ports)}")
    lines += [device.text() for device in netlist.devices]
    for item in netlist.elements:
        value = item.value if item.kind == "K" else f"{item.value:.17g}"
        lines.append(f"{item.name} {item.nodes[0]} {item.nodes[1]} {value}")
    lines.append(".ends")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
