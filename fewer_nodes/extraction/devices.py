"""Device parameters that the kit's models take from the netlist and Magic does not write.

Every device gets nrd=0 and nrs=0, because Magic's extraction already holds the
diffusion and contact resistance between each terminal and its net, and the
models would otherwise add their default 0.14/w squares on top. Every device
also gets sa and sb, the BSIM4 length-of-diffusion distances, measured on the
kit's layout: the gate is cut into strips at every diffusion vertex across its
width, each strip is measured from the gate edge along the channel to the end
of its diffusion (across other gates of the same diffusion), and the strips are
combined by the BSIM4 rule for irregular diffusion,

    1 / (SA + L/2) = sum over strips of (w_i / W) / (sa_i + L/2).

SA lies on the side of the smaller coordinate along the channel. sa and sb are
written in micrometres, the unit of w and l under the kit's scale=1e-6.
"""

import argparse
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from ..spice.netlist import NetlistError, read_netlist, write_subckt

# sky130A layouts are stored with magscale 1 2, so one unit is 5 nm
UNIT_UM = {("sky130A", 1, 2): 0.005}
ACTIVE = {
    "n": {"ndiff", "ndiffusion", "ndiffc", "ndcontact"},
    "p": {"pdiff", "pdiffusion", "pdiffc", "pdcontact"},
}
GATES = {
    "n": {"nmos", "scnmos", "nmoslvt", "nshort", "nlowvt"},
    "p": {"pmos", "scpmos", "pmoshvt", "scpmoshvt", "pmoslvt", "phighvt", "plowvt"},
}
MODEL_POLARITY = re.compile(r"(?:^|_)([np])fet_")
DEVICE_LINE = re.compile(r"^device\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\b(.*)$")
QUOTED = re.compile(r'"([^"]*)"')
SIZE_TOLERANCE = 0.5


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def contains(self, x, y):
        return self.x0 <= x < self.x1 and self.y0 <= y < self.y1

    def touches(self, other):
        overlap_x = min(self.x1, other.x1) - max(self.x0, other.x0)
        overlap_y = min(self.y1, other.y1) - max(self.y0, other.y0)
        return overlap_x >= 0 and overlap_y >= 0 and (overlap_x > 0 or overlap_y > 0)

    @property
    def area(self):
        return (self.x1 - self.x0) * (self.y1 - self.y0)


@dataclass
class Layout:
    name: str
    unit: float
    layers: dict

    def rects(self, types):
        return [rect for layer in types for rect in self.layers.get(layer, [])]


@dataclass(frozen=True)
class Placement:
    model: str
    corner: tuple
    terminals: frozenset


@dataclass(frozen=True)
class Stress:
    sa: float
    sb: float
    width: float
    length: float
    strips: tuple
    gate: Rect


def read_layout(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DeviceError(f"{path}: cannot read the layout ({error.strerror})") from None
    tech, scale, layer, layers = None, (1, 1), None, {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "tech" and len(words) == 2:
            tech = words[1]
        elif words[0] == "magscale" and len(words) == 3:
            scale = (int(words[1]), int(words[2]))
        elif words[0] == "<<" and words[-1] == ">>":
            layer = words[1]
        elif words[0] == "use":
            raise DeviceError(f"{path}:{number}: the layout has subcells, which are not read")
        elif words[0] == "tri":
            raise DeviceError(f"{path}:{number}: a non-Manhattan shape on {layer} is not read")
        elif words[0] == "rect":
            if len(words) != 5:
                raise DeviceError(f"{path}:{number}: garbled rect line")
            try:
                x0, y0, x1, y1 = (int(word) for word in words[1:])
            except ValueError:
                raise DeviceError(f"{path}:{number}: garbled rect line") from None
            if layer is None or x1 <= x0 or y1 <= y0:
                raise DeviceError(f"{path}:{number}: rect outside a layer or with no area")
            layers.setdefault(layer, []).append(Rect(x0, y0, x1, y1))
    if (tech, *scale) not in UNIT_UM:
        raise DeviceError(f"{path}: tech {tech} with magscale {scale[0]} {scale[1]} has no known unit")
    known = set().union(*ACTIVE.values(), *GATES.values())
    unknown = [name for name in layers if "mos" in name and name not in known]
    if unknown:
        raise DeviceError(f"{path}: transistor layers {', '.join(unknown)} are not known")
    return Layout(path.stem, UNIT_UM[(tech, *scale)], layers)


def read_placements(path):
    """Device lines of Magic's .res.ext: the model, the gate corner and the written terminal names."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DeviceError(f"{path}: cannot read Magic's resistance file ({error.strerror})") from None
    placements = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("device"):
            continue
        match = DEVICE_LINE.match(line)
        if not match:
            raise DeviceError(f"{path}:{number}: garbled device line")
        model, x0, y0, _, _, rest = match.groups()
        terminals = frozenset(QUOTED.findall(rest))
        if len(terminals) < 3:
            raise DeviceError(f"{path}:{number}: device line names fewer than three terminals")
        placements.append(Placement(model, (int(x0), int(y0)), terminals))
    if not placements:
        raise DeviceError(f"{path}: no device lines")
    return placements


def polarity(model, where):
    match = MODEL_POLARITY.search(model)
    if not match:
        raise DeviceError(f"{where}: {model} is not an nfet or pfet")
    return match.group(1)


def connected(rects, seed):
    found, pending = [seed], [seed]
    rest = [rect for rect in rects if rect != seed]
    while pending:
        current = pending.pop()
        touching = [rect for rect in rest if rect.touches(current)]
        rest = [rect for rect in rest if rect not in touching]
        found += touching
        pending += touching
    return found


def bounds(rects):
    return Rect(min(rect.x0 for rect in rects), min(rect.y0 for rect in rects),
                max(rect.x1 for rect in rects), max(rect.y1 for rect in rects))


def gate_of(layout, kind, corner, where):
    gates = layout.rects(GATES[kind])
    holding = [rect for rect in gates if rect.contains(*corner)]
    if len(holding) != 1:
        raise DeviceError(f"{where}: the gate corner ({corner[0]}, {corner[1]}) lies in {len(holding)} "
                          f"gate shapes of the layout, not 1")
    region = connected(gates, holding[0])
    gate = bounds(region)
    if sum(rect.area for rect in region) != gate.area:
        raise DeviceError(f"{where}: the gate at ({corner[0]}, {corner[1]}) is not a rectangle")
    return gate


def flipped(rect):
    return Rect(rect.y0, rect.x0, rect.y1, rect.x1)


def shared_length(gate, rects, side):
    """Length of one side of the gate that diffusion abuts."""
    total = 0
    for rect in rects:
        if side == "left" and rect.x1 == gate.x0 or side == "right" and rect.x0 == gate.x1:
            total += max(0, min(rect.y1, gate.y1) - max(rect.y0, gate.y0))
        elif side == "bottom" and rect.y1 == gate.y0 or side == "top" and rect.y0 == gate.y1:
            total += max(0, min(rect.x1, gate.x1) - max(rect.x0, gate.x0))
    return total


def march(rects, start, level, step):
    """How far the diffusion runs from start along x at height level, step -1 for left and +1 for right."""
    current = start
    while True:
        if step < 0:
            ahead = [rect.x0 for rect in rects if rect.x0 < current <= rect.x1 and rect.y0 < level < rect.y1]
        else:
            ahead = [rect.x1 for rect in rects if rect.x0 <= current < rect.x1 and rect.y0 < level < rect.y1]
        if not ahead:
            return abs(current - start)
        current = min(ahead) if step < 0 else max(ahead)


def combine(strips, width, length):
    """BSIM4's effective distance over strips of (width, distance), all in one unit."""
    inverse = sum(strip_width / width / (distance + length / 2) for strip_width, distance in strips)
    return 1.0 / inverse - length / 2


def stress(layout, kind, corner, where):
    """SA and SB in micrometres of the gate whose lower-left corner is given, in layout units."""
    found = gate = gate_of(layout, kind, corner, where)
    active = connected(layout.rects(ACTIVE[kind] | GATES[kind]), gate)
    diffusion = [rect for rect in active if rect not in layout.rects(GATES[kind])]
    along_x = shared_length(gate, diffusion, "left") + shared_length(gate, diffusion, "right")
    along_y = shared_length(gate, diffusion, "bottom") + shared_length(gate, diffusion, "top")
    if along_x == along_y == 0:
        raise DeviceError(f"{where}: the gate at ({corner[0]}, {corner[1]}) touches no diffusion")

    # a channel along y is measured as one along x on the mirrored layout
    if along_y > along_x:
        gate, active = flipped(gate), [flipped(rect) for rect in active]
    cuts = sorted({gate.y0, gate.y1} | {edge for rect in active for edge in (rect.y0, rect.y1)
                                         if gate.y0 < edge < gate.y1})
    strips = []
    for low, high in zip(cuts, cuts[1:]):
        level = (low + high) / 2
        strips.append((high - low, march(active, gate.x0, level, -1), march(active, gate.x1, level, +1)))

    width, length = gate.y1 - gate.y0, gate.x1 - gate.x0
    sa = combine([(strip, left) for strip, left, _ in strips], width, length) * layout.unit
    sb = combine([(strip, right) for strip, _, right in strips], width, length) * layout.unit
    extent = bounds(active)
    check_extent(sa, sb, (gate.x0 - extent.x0) * layout.unit, (extent.x1 - gate.x1) * layout.unit, where)
    strips = tuple((strip * layout.unit, left * layout.unit, right * layout.unit) for strip, left, right in strips)
    return Stress(sa, sb, width * layout.unit, length * layout.unit, strips, found)


def check_extent(sa, sb, before, after, where):
    """sa and sb can never reach past the diffusion that holds the gate."""
    if not 0 < sa <= before + 1e-9 or not 0 < sb <= after + 1e-9:
        raise DeviceError(f"{where}: sa {sa:.4f} um and sb {sb:.4f} um do not fit the diffusion, which runs "
                          f"{before:.4f} um and {after:.4f} um from the gate")


def size_check(device, measured, layout, where):
    """The matched gate must have the device's own width and length."""
    try:
        w, l = float(device.params["w"]), float(device.params["l"])
    except (KeyError, ValueError):
        raise DeviceError(f"{where}: no w and l") from None
    tolerance = SIZE_TOLERANCE * layout.unit
    if abs(measured.width - w) > tolerance or abs(measured.length - l) > tolerance:
        raise DeviceError(f"{where}: the matched gate is {measured.width:.3f} um wide and {measured.length:.3f} um "
                          f"long, not w={w} l={l}")


def layout_parameters(netlist, layout, placements):
    """sa and sb of every device of the netlist, matched to its gate through the placements."""
    found = {}
    for device in netlist.devices:
        where = f"{netlist.name} {device.name}"
        matches = [placement for placement in placements if placement.terminals == frozenset(device.nodes)]
        if len(matches) != 1:
            raise DeviceError(f"{where} ({' '.join(device.nodes)}) matches {len(matches)} device lines of "
                              f"Magic's resistance file, not 1")
        placement = matches[0]
        if placement.model != device.model:
            raise DeviceError(f"{where}: is {device.model}, but its device line is {placement.model}")
        measured = stress(layout, polarity(device.model, where), placement.corner, where)
        size_check(device, measured, layout, where)
        found[device.name] = measured
    used = [found[name].gate for name in found]
    if len(set(used)) != len(used):
        raise DeviceError(f"{netlist.name}: two devices matched the same gate")
    return found


def micrometres(value):
    return f"{value:.6g}"


def with_layout_parameters(netlist, found):
    devices = []
    for device in netlist.devices:
        params = dict(device.params)
        params.update(nrd="0", nrs="0", sa=micrometres(found[device.name].sa), sb=micrometres(found[device.name].sb))
        devices.append(replace(device, params=params))
    return replace(netlist, devices=devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write nrd=0 nrs=0 and the layout's sa and sb on every device")
    parser.add_argument("netlist", help="extracted netlist")
    parser.add_argument("layout", help="the cell's .mag file")
    parser.add_argument("placements", help="Magic's .res.ext file of the same extraction")
    parser.add_argument("out", help="netlist to write")
    arguments = parser.parse_args(argv)
    try:
        netlist = read_netlist(arguments.netlist)
        found = layout_parameters(netlist, read_layout(arguments.layout), read_placements(arguments.placements))
    except (NetlistError, DeviceError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    lines = Path(arguments.netlist).read_text().splitlines()
    header = []
    for line in lines[1:]:
        if not line.startswith("*"):
            break
        header.append(line[1:].strip())
    header.append(f"nrd=0 nrs=0 and sa, sb from {Path(arguments.layout).name} on {len(found)} devices "
                  f"by fewer_nodes.devices")
    write_subckt(arguments.out, with_layout_parameters(netlist, found), header=header)
    return 0


if __name__ == "__main__":
    sys.exit(main())
