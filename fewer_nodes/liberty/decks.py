"""Deck setup and rendering from the templates in decks/."""

import re
from dataclasses import dataclass
from pathlib import Path

from ..extraction.kit import kit as find_kit
from ..extraction.kit import library_section
from ..extraction.kit import parse_corner
from .cells import cell as find_cell
from .errors import LibertyError
from .header import kit_header

TEMPLATES = Path(__file__).parent / "decks"
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


@dataclass(frozen=True)
class Setup:
    cell: object
    subckt: str
    netlist: Path
    ports: tuple[str, ...]
    corner: object
    header: object
    models: str

    @property
    def vdd(self):
        return self.corner.voltage

    def where(self):
        return f"{self.cell.name} at {self.corner.name}"


INCLUDE_DEPTH = 4


def subckt_ports(netlist, subckt, depth=0):
    """Ports of subckt in netlist, following .include lines as ngspice would."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LibertyError(f"no netlist at {netlist}")
    lines = netlist.read_text().splitlines()
    included = []
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include":
            included.append(netlist.parent / line.split(None, 1)[1].strip().strip("'\""))
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == subckt:
            ports = words[2:]
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return tuple(port for port in ports if "=" not in port)
    if depth < INCLUDE_DEPTH:
        for path in included:
            try:
                return subckt_ports(path, subckt, depth + 1)
            except LibertyError:
                continue
    raise LibertyError(f"{netlist.name} holds no .subckt {subckt}")


def model_lines(kit, corner, spice_header=None):
    if spice_header is not None:
        spice_header = Path(spice_header)
        if not spice_header.is_file():
            raise LibertyError(f"no SPICE header at {spice_header}")
        return f'.include "{spice_header.resolve()}"'
    return "\n".join(library_section(kit.models, corner.process) + [f".temp {corner.temperature:g}"])


def make_setup(cell_name, netlist, corner_name, kit_name="sky130A", spice_header=None):
    kit = find_kit(kit_name)
    corner = parse_corner(corner_name)
    header = kit_header(kit, corner)
    described = find_cell(cell_name)
    subckt = described.full_name(kit)
    ports = subckt_ports(netlist, subckt)
    if set(ports) != described.pins() or len(ports) != len(set(ports)):
        raise LibertyError(f"{Path(netlist).name}: {subckt} ports {' '.join(ports)} are not the pins "
                           f"{' '.join(sorted(described.pins()))}")
    return Setup(described, subckt, Path(netlist).resolve(), ports, corner, header,
                 model_lines(kit, corner, spice_header))


def fill(template, values):
    def value(match):
        if match.group(1) not in values:
            raise LibertyError(f"deck template has no value for {match.group(1)}")
        return str(values[match.group(1)])

    return PLACEHOLDER.sub(value, template)


def word(value):
    if isinstance(value, str):
        return value.lower()
    return f"{value:.9e}"


def render(kind, setup, rows):
    """A deck of the given kind whose control loop runs once for each row."""
    if not rows:
        raise LibertyError(f"{setup.where()}: {kind} deck with no points")
    names = list(rows[0])
    lists = [f"set {name} = ( {' '.join(word(row[name]) for row in rows)} )" for name in names]
    cell = setup.cell
    inputs = [f"v{pin} {pin} 0 pwl(0 0)" for pin in cell.inputs]
    supplies = [f"v{pin} {pin} 0 {cell.supply(pin, setup.vdd):g}" for pin, _ in cell.power_pins]
    loads = [f"c{output.name} {output.name} 0 1f" for output in cell.outputs]
    input_alters = [
        f"  alter @v{pin}[pwl] = [ 0 $from_{pin.lower()}[$point] $ramp_start[$point] $from_{pin.lower()}[$point] "
        f"$ramp_end[$point] $to_{pin.lower()}[$point] ]"
        for pin in cell.inputs
    ]
    load_alters = [f"  alter c{output.name} = $load_{output.name.lower()}[$point]" for output in cell.outputs]
    three_state, three_state_alters = three_state_lines(cell)
    template = (TEMPLATES / f"{kind}.sp").read_text()
    return fill(template, {
        "cell": setup.subckt,
        "corner": setup.corner.name,
        "models": setup.models,
        "netlist": setup.netlist,
        "supplies": "\n".join(supplies),
        "inputs": "\n".join(inputs),
        "ports": " ".join(setup.ports),
        "subckt": setup.subckt,
        "loads": "\n".join(loads),
        "lists": "\n".join(lists),
        "points": " ".join(str(index + 1) for index in range(len(rows))),
        "input_alters": "\n".join(input_alters),
        "load_alters": "\n".join(load_alters),
        "three_state": three_state,
        "three_state_alters": three_state_alters,
    })


def three_state_lines(cell):
    """A switched hold and a pull resistor on each three-state output, off unless a point's row sets them."""
    elements, alters = [], []
    for output in cell.outputs:
        if not output.three_state:
            continue
        pin, name = output.name, output.name.lower()
        elements += [f"shold_{name} {pin} hold_{name} hold_{name}_on 0 hold_switch",
                     f"vhold_{name} hold_{name} 0 pwl(0 0)",
                     f"vhold_{name}_on hold_{name}_on 0 pwl(0 0)",
                     f"rpull_{name} {pin} pull_{name} 1e15",
                     f"vpull_{name} pull_{name} 0 pwl(0 0)"]
        alters += [f"  alter @vhold_{name}[pwl] = [ 0 $hold_{name}_from[$point] $ramp_start[$point] "
                   f"$hold_{name}_from[$point] $ramp_end[$point] $hold_{name}_to[$point] ]",
                   f"  alter @vhold_{name}_on[pwl] = [ 0 $hold_{name}_on[$point] $release_start[$point] "
                   f"$hold_{name}_on[$point] $release_end[$point] $hold_{name}_after[$point] ]",
                   f"  alter rpull_{name} = $pull_{name}_r[$point]",
                   f"  alter @vpull_{name}[pwl] = [ 0 $pull_{name}[$point] 1 $pull_{name}[$point] ]"]
    if elements:
        elements.append(".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15")
    return "\n".join(elements), "\n".join(alters)
