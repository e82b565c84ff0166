import argparse
import csv
import json
import math
import re
import shutil
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .coupling import SUBSTRATE, resistive_nets
from .kit import KitError, library_section, parse_corner
from .kit import kit as find_kit
from .liberty.arcs import timing_arcs
from .liberty.cells import Cell, Output
from .liberty.cells import cell as find_cell
from .liberty.characterise import characterise
from .liberty.decks import Setup, make_setup, model_lines, subckt_ports
from .liberty.errors import LibertyError
from .liberty.header import kit_header
from .liberty.library import merge
from .liberty.measure import plan_measurement
from .liberty.ngspice import END_OF_POINTS, Run, run_all
from .netlist import NetlistError, parse_value, read_netlist, write_subckt

CORNER = "tt_025C_1v80"
CORNERS = ("tt_025C_1v80", "ss_n40C_1v60", "ff_n40C_1v95")
CELLS = ("sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__inv_1")
BUILD = Path("build/agreement")
FRESH_GROUPS = Path("build/cells") / CORNER
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
EDGES = {"cell_rise": ("rise", "delay"), "rise_transition": ("rise", "transition"),
         "cell_fall": ("fall", "delay"), "fall_transition": ("fall", "transition")}
MEDIAN = "kit median"
CONSTRAINTS = "constraints"
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
FIGURES = (MEDIAN,) + KINDS
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
DEVICE_PARAMETERS = ("w", "l", "ad", "as", "pd", "ps")
STRESS_PARAMETERS = ("sa", "sb")
KEPT_CAPACITORS = {"none": "no capacitor", "grounded": "capacitors to the substrate kept",
                   "all": "every capacitor kept"}
SIGNOFF_CONFIG = "signoff/cells.toml"


class AgreementError(Exception):
    pass


@dataclass(frozen=True)
class Rung:
    name: str
    label: str
    source: str
    stress: bool = True
    capacitors: str = "all"


RUNGS = (
    Rung("schematic", "schematic", "kit"),
    Rung("diffusion", "+ ad, as, pd, ps", "collapsed", stress=False, capacitors="none"),
    Rung("stress", "+ sa, sb", "collapsed", capacitors="none"),
    Rung("grounded", "+ grounded capacitance", "collapsed", capacitors="grounded"),
    Rung("coupling", "+ coupling", "collapsed", capacitors="all"),
    Rung("resistance", "+ resistance", "extracted"),
    Rung("reduced", "reduced", "reduced"),
)


def rung(name):
    for each in RUNGS:
        if each.name == name:
            return each
    raise AgreementError(f"no rung {name} (rungs: {', '.join(each.name for each in RUNGS)})")


# rung netlists

def collapse(netlist, stress=True, capacitors="all", substrate=SUBSTRATE):
    """Every resistive net on one node, with no resistor; capacitors "none", "grounded" (to substrate) or "all"."""
    if capacitors not in KEPT_CAPACITORS:
        raise AgreementError(f"capacitors must be none, grounded or all, not {capacitors!r}")
    nets = resistive_nets(netlist)
    names = {}
    for port in netlist.ports:
        if nets[port] in names:
            raise AgreementError(f"{netlist.name}: pins {names[nets[port]]} and {port} are joined by resistors")
        names[nets[port]] = port

    def node(name):
        return names.get(nets[name], nets[name])

    if substrate not in nets:
        raise AgreementError(f"{netlist.name}: no substrate node {substrate}")
    ground = node(substrate)

    kept = DEVICE_PARAMETERS + (STRESS_PARAMETERS if stress else ())
    devices = []
    for device in netlist.devices:
        missing = [key for key in kept if key not in device.params]
        if missing:
            raise AgreementError(f"{netlist.name} {device.name}: has no {', '.join(missing)}")
        params = {key: value for key, value in device.params.items() if key in kept}
        devices.append(replace(device, nodes=tuple(node(name) for name in device.nodes), params=params))

    elements = []
    for item in netlist.elements:
        if item.kind == "R":
            continue
        if item.kind != "C":
            raise AgreementError(f"{netlist.name}: {item.name} is neither a resistor nor a capacitor")
        ends = tuple(node(name) for name in item.nodes)
        if ends[0] == ends[1] or capacitors == "none":
            continue
        if capacitors == "grounded" and ground not in ends:
            continue
        elements.append(replace(item, nodes=ends))
    return replace(netlist, devices=devices, elements=elements)


def kit_subckt(path, subckt):
    """The lines of one .subckt of the kit's SPICE netlist, as they stand."""
    lines = Path(path).read_text().splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == subckt:
            for end in range(start + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    return lines[start:end + 1]
            raise AgreementError(f"{path}: .subckt {subckt} has no .ends")
    raise AgreementError(f"{path}: no .subckt {subckt}")


def kit_spice(kit):
    return kit.ref / "spice" / f"{kit.library}.spice"


def write_rung_netlist(each, cell, out, build="build", kit=None):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    extracted = Path(build) / "extracted" / f"{cell}.spice"
    if each.source == "kit":
        kit = kit or find_kit()
        source = kit_spice(kit)
        lines = [f"* {cell} from the kit's SPICE netlist {source.name}, as it stands", ""]
        out.write_text("\n".join(lines + kit_subckt(source, cell)) + "\n")
    elif each.source == "collapsed":
        netlist = collapse(read_netlist(extracted), each.stress, each.capacitors)
        header = [f"rung {each.name} of {extracted}: resistive nets collapsed, no nrd or nrs, "
                  f"{'sa and sb kept' if each.stress else 'no sa or sb'}, {KEPT_CAPACITORS[each.capacitors]}"]
        write_subckt(out, replace(netlist, title=f"* {cell} rung {each.name}"), header=header)
    else:
        source = extracted if each.source == "extracted" else Path(build) / "reduced" / f"{cell}.spice"
        if not source.is_file():
            raise AgreementError(f"no netlist at {source}; run make extract reduce")
        shutil.copyfile(source, out)
    return out


# figures from the sign-off's reference table

@dataclass(frozen=True)
class Entry:
    cell: str
    table: str
    own: float
    kit: float

    @property
    def error(self):
        # a kit delay can be negative at a slow input and a light load, so the sense is kept by |kit|
        return (self.own - self.kit) / abs(self.kit)


def read_reference(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise AgreementError(f"{path}: cannot read the reference table ({error.strerror})") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or any(column not in reader.fieldnames for column in COLUMNS):
        raise AgreementError(f"{path}: does not have the columns {','.join(COLUMNS)}")
    entries = []
    for number, row in enumerate(reader, 2):
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
        except (TypeError, ValueError):
            raise AgreementError(f"{path}:{number}: garbled row") from None
        if not row["cell"] or not row["table"] or not math.isfinite(own) or not math.isfinite(kit) or kit == 0:
            raise AgreementError(f"{path}:{number}: garbled row")
        entries.append(Entry(row["cell"], row["table"], own, kit))
    if not entries:
        raise AgreementError(f"{path}: no rows")
    return entries


def cell_figures(entries, cell):
    """Median of |own - kit| / kit over the cell's delay and slew entries, the signed median of each table kind,
    and the median of |own - kit| / |kit| over its constraint entries (None without any), which the sign-off
    prints and does not bound."""
    everything = [entry for entry in entries if entry.cell == cell]
    unknown = {entry.table for entry in everything} - set(KINDS) - set(CONSTRAINT_TABLES)
    if unknown:
        raise AgreementError(f"{cell} has rows of the unknown tables {', '.join(sorted(unknown))}")
    found = [entry for entry in everything if entry.table in KINDS]
    if not found:
        raise AgreementError(f"no delay or slew row of {cell}")
    figures = {MEDIAN: statistics.median(abs(entry.error) for entry in found)}
    constraints = [abs(entry.error) for entry in everything if entry.table in CONSTRAINT_TABLES]
    figures[CONSTRAINTS] = statistics.median(constraints) if constraints else None
    for kind in KINDS:
        errors = [entry.error for entry in found if entry.table == kind]
        if not errors:
            raise AgreementError(f"{cell} has no {kind} row")
        figures[kind] = statistics.median(errors)
    return figures


def largest_move(values):
    """The rung, of (rung, value) pairs in ladder order, whose value moves most from the rung above, and the move."""
    if len(values) < 2:
        raise AgreementError("a move needs two rungs")
    moves = [(name, value - above) for (_, above), (name, value) in zip(values, values[1:])]
    return max(moves, key=lambda move: abs(move[1]))


def figure_table(paths):
    """Markdown of every cell's figures in each reference table given."""
    lines = ["| table | cell | entries | kit median | " + " | ".join(KINDS) + " | constraints |",
             "|---" * (len(KINDS) + 5) + "|"]
    for path in paths:
        entries = read_reference(path)
        for cell in sorted({entry.cell for entry in entries}):
            values = cell_figures(entries, cell)
            count = sum(1 for entry in entries if entry.cell == cell and entry.table in KINDS)
            constraints = "-" if values[CONSTRAINTS] is None else f"{values[CONSTRAINTS] * 100:.2f} %"
            lines.append(f"| {path} | {cell.split('__')[-1]} | {count} | {values[MEDIAN] * 100:.2f} % | "
                         + " | ".join(percent(values[kind]) for kind in KINDS) + f" | {constraints} |")
    return "\n".join(lines) + "\n"


# the ladder

def percent(value):
    return f"{value * 100:+.1f} %"


def ladder_tables(figures, cells=CELLS, rungs=RUNGS):
    """Markdown of figures[rung name][cell]: one table per cell, then the rung that moves each figure most."""
    lines = []
    for cell in cells:
        lines += [f"### {cell}", "", "| rung | " + " | ".join(FIGURES) + " |", "|---" * (len(FIGURES) + 1) + "|"]
        for each in rungs:
            values = figures[each.name][cell]
            row = [f"{values[MEDIAN] * 100:.1f} %"] + [percent(values[kind]) for kind in KINDS]
            lines.append(f"| {each.label} | " + " | ".join(row) + " |")
        lines.append("")
    lines += ["### Largest move", "", "| cell | figure | rung | move |", "|---|---|---|---|"]
    for cell in cells:
        for figure in FIGURES:
            name, move = largest_move([(each.name, figures[each.name][cell][figure]) for each in rungs])
            lines.append(f"| {cell.split('__')[-1]} | {figure} | {rung(name).label} | {percent(move)} |")
    return "\n".join(lines) + "\n"


def max_cap_group(folder, cell):
    """The typical corner's group that sets the loads, copied once from the fresh groups and kept."""
    group = Path(folder) / f"{cell}.lib"
    if not group.is_file():
        fresh = FRESH_GROUPS / f"{cell}.lib"
        if not fresh.is_file():
            raise AgreementError(f"no group at {group} or {fresh}")
        group.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(fresh, group)
        print(f"copied {fresh} to {group}")
    return group


def run_signoff(library_folder, out, corner=CORNER):
    """The sign-off's reference check of one library; its table is copied to out."""
    report = Path(library_folder) / "signoff"
    command = ["signoff", "run", SIGNOFF_CONFIG, "--only", "reference", "-D", f"libdir={library_folder}",
               "--out", str(report)]
    result = subprocess.run(command, capture_output=True, text=True)
    (Path(library_folder) / "signoff.log").write_text(result.stdout + result.stderr)
    table = report / "models" / f"reference.{corner}.csv"

    # the run fails whenever the library misses its bar or another corner has no library, so the item
    # of this corner is what tells whether the comparison was made
    try:
        items = json.loads((report / "report.json").read_text())["checks"]["reference"]["items"]
    except (OSError, ValueError, KeyError):
        items = []
    judged = [item for item in items if item.get("name") == f"{corner}/extracted" and item.get("status") in
              ("pass", "fail")]
    if result.returncode not in (0, 1) or not judged or not table.is_file():
        raise AgreementError(f"{' '.join(command)} exited with {result.returncode} and judged no {corner} "
                             f"library, see {Path(library_folder) / 'signoff.log'}")
    shutil.copyfile(table, out)
    return judged[0]["text"]


def run_rung(each, cells, out, jobs, reuse, max_cap_folder, corner=CORNER):
    folder = Path(out) / each.name
    groups = []
    for cell in cells:
        netlist = write_rung_netlist(each, cell, folder / f"{cell}.spice")
        group = folder / f"{cell}.lib"
        if reuse and group.is_file():
            print(f"{each.name}: taking {group}")
        else:
            characterise(cell, netlist, corner, folder, jobs=jobs, work=Path(out) / "work" / each.name / cell,
                         max_cap_from=max_cap_group(max_cap_folder, cell))
        groups.append(group)
    merge(corner, groups, folder / "lib" / f"fewer_nodes__{corner}.lib")
    # the sign-off reads a library at every corner of its configuration, so the others get one without cells
    for other in CORNERS:
        if other != corner:
            merge(other, [], folder / "lib" / f"fewer_nodes__{other}.lib")
    verdict = run_signoff(folder / "lib", folder / "reference.csv", corner)
    print(f"{each.name}: wrote {folder / 'reference.csv'}, sign-off {verdict}")


def ladder_figures(out, cells=CELLS, rungs=RUNGS):
    figures = {}
    for each in rungs:
        entries = read_reference(Path(out) / each.name / "reference.csv")
        figures[each.name] = {cell: cell_figures(entries, cell) for cell in cells}
    return figures


def write_tables(out, cells=CELLS):
    figures = ladder_figures(out, cells)
    text = ladder_tables(figures, cells)
    (Path(out) / "ladder.md").write_text(text)
    (Path(out) / "ladder.json").write_text(json.dumps(figures, indent=1) + "\n")
    return text


# ebufn_8, A to Z with the driver on

EBUFN = "sky130_fd_sc_hd__ebufn_8"
EBUFN_CELL = Cell("ebufn_8", ("A", "TE_B"), (Output("Z", "(A)"),))
KIT_STRESS = "0.265"
STRESS_VALUE = re.compile(r"(?<=\s)(sa|sb)=\S+")


def cell_text(path, cell):
    """The text of one cell group of a Liberty file, found by its braces."""
    opening = re.compile(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{')
    lines, depth = [], 0
    with open(path) as stream:
        for line in stream:
            if not lines and not opening.match(line):
                continue
            lines.append(line)
            depth += line.count("{") - line.count("}")
            if depth == 0:
                return "".join(lines)
    raise AgreementError(f"{path}: no complete cell group {cell}")


def unquote(value):
    return str(value).strip('"') if value is not None else None


def kit_arc(path, cell, pin, related_pin):
    """Sense, timing type, when and the four tables of the kit's arc; index in the Liberty's units."""
    library = parse_liberty(f"library (kit) {{\n{cell_text(path, cell)}\n}}\n")
    pins = [group for group in library.get_groups("cell")[0].get_groups("pin") if unquote(group.args[0]) == pin]
    if len(pins) != 1:
        raise AgreementError(f"{path}: {cell} has {len(pins)} pins {pin}")
    timings = [group for group in pins[0].get_groups("timing") if unquote(group["related_pin"]) == related_pin]
    if len(timings) != 1:
        raise AgreementError(f"{path}: {cell} has {len(timings)} arcs from {related_pin} to {pin}, not 1")
    timing = timings[0]
    tables, index = {}, None
    for kind in KINDS:
        groups = timing.get_groups(kind)
        if len(groups) != 1:
            raise AgreementError(f"{path}: {cell} {related_pin} to {pin} has {len(groups)} {kind} tables")
        found = (tuple(groups[0].get_array("index_1")[0]), tuple(groups[0].get_array("index_2")[0]))
        if index not in (None, found):
            raise AgreementError(f"{path}: {cell} {related_pin} to {pin} tables differ in their index")
        index = found
        tables[kind] = np.asarray(groups[0].get_array("values"), dtype=float)
    capacitance = pins[0].get("capacitance")
    return {"sense": unquote(timing["timing_sense"]), "type": unquote(timing["timing_type"]),
            "when": unquote(timing.get("when")), "index_1": index[0], "index_2": index[1], "tables": tables,
            "pin_capacitance": float(capacitance) if capacitance is not None else 0.0}


def uniform_stress(text, value=KIT_STRESS):
    """The netlist text with sa and sb of every device set to value, every other character as it was."""
    lines = []
    for line in text.splitlines():
        if line[:1].upper() in ("X", "M"):
            line, count = STRESS_VALUE.subn(lambda match: f"{match.group(1)}={value}", line)
            if count != 2:
                raise AgreementError(f"device line {line.split()[0]} has {count} of sa and sb, not 2")
        lines.append(line)
    return "\n".join(lines) + "\n"


def ebufn_setup(netlist, corner_name=CORNER, kit_name="sky130A"):
    kit = find_kit(kit_name)
    corner = parse_corner(corner_name)
    subckt = EBUFN_CELL.full_name(kit)
    ports = subckt_ports(netlist, subckt)
    if set(ports) != EBUFN_CELL.pins():
        raise AgreementError(f"{netlist}: {subckt} ports {' '.join(ports)} are not the pins "
                             f"{' '.join(sorted(EBUFN_CELL.pins()))}")
    return Setup(EBUFN_CELL, subckt, Path(netlist).resolve(), ports, corner, kit_header(kit, corner),
                 model_lines(kit, corner))


def compare(own, kit):
    """Figures of own against kit tables, both by kind in the same unit."""
    errors = {kind: ((own[kind] - kit[kind]) / kit[kind]).ravel() for kind in KINDS}
    figures = {MEDIAN: float(np.median(np.abs(np.concatenate(list(errors.values())))))}
    for kind in KINDS:
        figures[f"{kind} median"] = float(np.median(np.abs(errors[kind])))
        figures[kind] = float(np.median(errors[kind]))
    return figures


def measure_ebufn(netlist, arc, loads, work, jobs):
    setup = ebufn_setup(netlist)
    header = setup.header
    arcs = timing_arcs(setup.cell)
    if [(each.related_pin, each.pin, each.sense, each.when) for each in arcs] != [("A", "Z", arc["sense"], None)]:
        raise AgreementError(f"the measured arcs {arcs} are not the kit's A to Z {arc['sense']}")
    slews = [value * header.time_scale for value in arc["index_1"]]
    loads = {"Z": [value * header.capacitance_scale for value in loads]}
    planned = plan_measurement(setup, slews, loads, work=work, jobs=jobs)
    measurement = planned.measurement(run_all(planned.runs, jobs))
    own = {}
    for kind in KINDS:
        edge, quantity = EDGES[kind]
        slowest = measurement.slowest("A", "Z", edge)
        own[kind] = (slowest.delay if quantity == "delay" else slowest.transition) / header.time_scale
    return own


def ebufn_study(out, jobs, build="build"):
    kit = find_kit()
    folder = Path(out) / "ebufn_8"
    folder.mkdir(parents=True, exist_ok=True)
    liberty = kit.liberty(CORNER)
    arc = kit_arc(liberty, EBUFN, "Z", "A")
    if arc["type"] != "combinational" or arc["when"] is not None:
        raise AgreementError(f"{liberty.name}: {EBUFN} A to Z is {arc['type']} with when {arc['when']}, "
                             "not a combinational arc without when")
    pin_capacitance = arc["pin_capacitance"]

    extracted = Path(build) / "extracted" / f"{EBUFN}.spice"
    layout = folder / "layout.spice"
    shutil.copyfile(extracted, layout)
    uniform = folder / "uniform.spice"
    uniform.write_text(uniform_stress(extracted.read_text()))
    if any(device.params.get(key) != KIT_STRESS for device in read_netlist(uniform).devices
           for key in STRESS_PARAMETERS):
        raise AgreementError(f"{uniform}: a device kept its own sa or sb")

    # the kit's three-state tables count Z's own pin capacitance in index_2, so each netlist is also
    # run with that much less load
    less = tuple(load - pin_capacitance for load in arc["index_2"])
    variants = (
        ("layout", "layout sa, sb", layout, "index_2", arc["index_2"]),
        ("uniform", f"sa = sb = {KIT_STRESS} um", uniform, "index_2", arc["index_2"]),
        ("layout-less-pin", "layout sa, sb", layout, "index_2 less Z's capacitance", less),
        ("uniform-less-pin", f"sa = sb = {KIT_STRESS} um", uniform, "index_2 less Z's capacitance", less),
    )
    record = {"kit": liberty.name, "sense": arc["sense"], "when": arc["when"], "index_1": arc["index_1"],
              "index_2": arc["index_2"], "pin_capacitance": pin_capacitance, "variants": {}}
    for name, label, netlist, loads_label, loads in variants:
        own = measure_ebufn(netlist, arc, loads, folder / "work" / name, jobs)
        record["variants"][name] = {"label": label, "netlist": str(netlist), "loads_label": loads_label,
                                    "loads": list(loads),
                                    "figures": compare(own, arc["tables"]),
                                    "own": {kind: own[kind].tolist() for kind in KINDS}}
        print(f"ebufn_8 {name}: kit median {record['variants'][name]['figures'][MEDIAN] * 100:.1f} %")
    (folder / "ebufn_8.json").write_text(json.dumps(record, indent=1) + "\n")
    text = ebufn_table(record)
    (folder / "ebufn_8.md").write_text(text)
    return text


def ebufn_table(record):
    names = [f"{kind} median" for kind in KINDS]
    lines = ["| netlist | loads | kit median | " + " | ".join(f"{kind} median, signed" for kind in KINDS) + " |",
             "|---" * (len(KINDS) + 3) + "|"]
    for variant in record["variants"].values():
        figures = variant["figures"]
        cells = [f"{figures[MEDIAN] * 100:.1f} %"]
        cells += [f"{figures[name] * 100:.1f} %, {percent(figures[kind])}" for name, kind in zip(names, KINDS)]
        lines.append(f"| {variant['label']} | {variant['loads_label']} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# model sets

MODEL_SETS = ("continuous", "binned")
RATIO_CORNERS = ("ss_n40C_1v60", "ff_n40C_1v95")
DELAYS = ("cell_rise", "cell_fall")
KIT_SCALE = 1e-6
OPTION = re.compile(r"^\.options?\s", re.IGNORECASE)
SCALE = re.compile(r"(?<![\w.])scale\s*=\s*(\S+)", re.IGNORECASE)
INCLUDE = re.compile(r"^\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)
POLARITIES = ("nfet", "pfet")
DRIVE_DECK = """* saturation current of each device at {corner}
.include "{header}"
vnd ndrain 0 {vdd:g}
vng ngate 0 {vdd:g}
xn ndrain ngate 0 0 {nfet}
vpd pdrain 0 0
vps psource 0 {vdd:g}
xp pdrain 0 psource psource {pfet}
.control
op
let nfet = -i(vnd)
let pfet = i(vpd)
echo "current nfet $&nfet pfet $&pfet"
echo "{end}"
.endc
.end
"""


def model_library(kit, name):
    if name == "continuous":
        return kit.models
    if name == "binned":
        return kit.tech / "ngspice" / kit.models.name
    raise AgreementError(f"no model set {name} (model sets: {', '.join(MODEL_SETS)})")


def model_sections(path):
    """Names of the sections that a model library defines with .lib NAME."""
    sections = []
    for line in Path(path).read_text().splitlines():
        words = line.lower().split()
        if len(words) == 2 and words[0] == ".lib":
            sections.append(words[1])
    return sections


def section_files(path, section):
    """The lines of a model section and of every file it includes, as (file, lines) in include order."""
    found, seen = [], set()

    def walk(source, lines):
        found.append((source, lines))
        for line in lines:
            include = INCLUDE.match(line.strip())
            if not include:
                continue
            target = (source.parent / include.group(1).strip("'\"")).resolve()
            if target in seen:
                continue
            seen.add(target)
            if not target.is_file():
                raise AgreementError(f"{source}: includes {target}, which is not there")
            walk(target, target.read_text(errors="replace").splitlines())

    try:
        lines = library_section(path, section)
    except KitError as error:
        raise AgreementError(str(error)) from None
    walk(Path(path).resolve(), lines)
    return found


def scale_options(files):
    """Every .option line that sets scale, as (file, line)."""
    return [(source, line.strip()) for source, lines in files for line in lines
            if OPTION.match(line.strip()) and SCALE.search(line)]


def definitions(files, subckt):
    """The files that define subckt, once for each definition."""
    return [source for source, lines in files for line in lines
            if line.lower().split()[:2] == [".subckt", subckt.lower()]]


def check_model_set(kit, name, devices, corners=CORNERS):
    """The set's library, its sections for the corners, the scale each sets and where each device is defined.

    The kit's netlists give w and l in micrometres, so every section must set scale to 1u, and each
    device must be defined once, so that no other model of the same name shadows it.
    """
    library = model_library(kit, name)
    if not library.is_file():
        raise AgreementError(f"kit {kit.name} has no {name} models at {library}")
    processes = sorted({parse_corner(corner).process for corner in corners})
    missing = [process for process in processes if process not in model_sections(library)]
    if missing:
        raise AgreementError(f"{library}: no section {', '.join(missing)}")

    record = {"library": str(library), "sections": {}}
    for process in processes:
        files = section_files(library, process)
        options = scale_options(files)
        if not options:
            raise AgreementError(f"{library} section {process}: sets no scale, and the kit's netlists give w and l "
                                 "in micrometres")
        for source, line in options:
            value = parse_value(SCALE.search(line).group(1), f"{source}: {line}")
            if not math.isclose(value, KIT_SCALE, rel_tol=1e-9):
                raise AgreementError(f"{source}: {line} sets scale {value:g}, not {KIT_SCALE:g}")
        defined = {}
        for device in sorted(devices):
            sources = definitions(files, device)
            if len(sources) != 1:
                raise AgreementError(f"{library} section {process}: {device} is defined {len(sources)} times, "
                                     "not once")
            defined[device] = str(sources[0].relative_to(kit.root))
        record["sections"][process] = {
            "files": len(files),
            "scale": [f"{source.relative_to(kit.root)}: {line}" for source, line in options],
            "devices": defined,
        }
    return record


def device_sizes(netlists):
    """The model, w and l of the cells' one nfet and one pfet, as the kit's netlists write them."""
    # the words are taken as they stand, because the netlist reader rewrites w and l from SI units
    sizes = {}
    for netlist in netlists:
        for line in Path(netlist).read_text().splitlines():
            words = line.split()
            if not words or words[0][0].upper() not in "XM":
                continue
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = positional[-1]
            polarity = next((each for each in POLARITIES if each in model), None)
            if polarity is None or set(params) != {"w", "l"}:
                raise AgreementError(f"{netlist}: {words[0]} is not an nfet or pfet with w and l alone")
            sizes.setdefault(polarity, set()).add((model, params["w"], params["l"]))
    for polarity in POLARITIES:
        if len(sizes.get(polarity, ())) != 1:
            raise AgreementError(f"the cells have {len(sizes.get(polarity, ()))} sizes of {polarity}, not 1")
    return {polarity: next(iter(sizes[polarity])) for polarity in POLARITIES}


def read_currents(name, stdout):
    """Drain currents in amperes from the one result line of a drive deck."""
    lines = [line.split() for line in stdout.splitlines() if line.split()[:1] == ["current"]]
    if len(lines) != 1 or len(lines[0]) != 1 + 2 * len(POLARITIES) or lines[0][1::2] != list(POLARITIES):
        raise AgreementError(f"{name}: no single result line of the form current nfet I pfet I")
    currents = {}
    for polarity, value in zip(POLARITIES, lines[0][2::2]):
        try:
            currents[polarity] = float(value)
        except ValueError:
            raise AgreementError(f"{name}: {polarity} current {value!r} is not a number") from None
        if not math.isfinite(currents[polarity]) or currents[polarity] <= 0:
            raise AgreementError(f"{name}: {polarity} current {value} is not a positive number")
    return currents


def write_model_header(path, library, corner):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(library_section(library, corner.process) + [f".temp {corner.temperature:g}", ""]))
    return path


def kit_tables(kit, cell, corner):
    """The kit's tables of every arc of the cell at corner, stacked in arc order, with their one index."""
    liberty = kit.liberty(corner)
    described = find_cell(cell)
    subckt = described.full_name(kit)
    tables = {kind: [] for kind in KINDS}
    index = None
    for arc in timing_arcs(described):
        found = kit_arc(liberty, subckt, arc.pin, arc.related_pin)
        if (found["type"], found["sense"], found["when"]) != ("combinational", arc.sense, arc.when):
            raise AgreementError(f"{liberty.name}: {subckt} {arc.related_pin} to {arc.pin} is {found['type']} "
                                 f"{found['sense']} with when {found['when']}, not the characteriser's arc")
        each = ([float(value) for value in found["index_1"]], [float(value) for value in found["index_2"]])
        if index not in (None, each):
            raise AgreementError(f"{liberty.name}: the arcs of {subckt} differ in their index")
        index = each
        for kind in KINDS:
            tables[kind].append(found["tables"][kind])
    return {kind: np.stack(values) for kind, values in tables.items()}, {"index_1": index[0], "index_2": index[1]}


def own_tables(measurement, cell, header):
    """Slowest side state of every arc, stacked in arc order as kit_tables, in the Liberty's time unit."""
    tables = {kind: [] for kind in KINDS}
    for arc in timing_arcs(find_cell(cell)):
        for kind in KINDS:
            edge, quantity = EDGES[kind]
            slowest = measurement.slowest(arc.related_pin, arc.pin, edge, arc.states)
            tables[kind].append((slowest.delay if quantity == "delay" else slowest.transition) / header.time_scale)
    return {kind: np.stack(values) for kind, values in tables.items()}


def paired_tables(own, kit):
    """own and kit arrays of each table kind; every kind must be there, finite and of one shape in both."""
    for label, tables in (("own", own), ("kit", kit)):
        missing = [kind for kind in KINDS if kind not in tables]
        if missing:
            raise AgreementError(f"the {label} tables have no {', '.join(missing)}")
    pairs = {}
    for kind in KINDS:
        mine, theirs = np.asarray(own[kind], dtype=float), np.asarray(kit[kind], dtype=float)
        if mine.shape != theirs.shape or mine.size == 0:
            raise AgreementError(f"{kind}: own tables of shape {mine.shape} against kit tables of shape "
                                 f"{theirs.shape}")
        if not (np.isfinite(mine).all() and np.isfinite(theirs).all()):
            raise AgreementError(f"{kind}: an entry is not a number")
        if (theirs == 0).any():
            raise AgreementError(f"{kind}: a kit entry is zero")
        pairs[kind] = (mine, theirs)
    return pairs


def kit_figures(own, kit):
    """Median of |own - kit| / |kit| over every entry, and the signed median of (own - kit) / |kit| of each kind."""
    pairs = paired_tables(own, kit)
    errors = {kind: ((mine - theirs) / np.abs(theirs)).ravel() for kind, (mine, theirs) in pairs.items()}
    figures = {MEDIAN: float(np.median(np.abs(np.concatenate(list(errors.values())))))}
    figures.update({kind: float(np.median(errors[kind])) for kind in KINDS})
    return figures


def corner_ratios(own, kit, corner, typical=CORNER):
    """Each entry's own[corner] / own[typical] against kit[corner] / kit[typical], by table kind.

    own and kit map corner names to tables by kind. A ratio means nothing where a delay is negative
    or zero, so an entry is kept only where all four values are positive, and the rest are counted.
    """
    if corner == typical:
        raise AgreementError(f"a ratio needs two corners, not {corner} twice")
    for label, tables in (("own", own), ("kit", kit)):
        for each in (corner, typical):
            if each not in tables:
                raise AgreementError(f"the {label} tables have no corner {each}")
    at_corner, at_typical = paired_tables(own[corner], kit[corner]), paired_tables(own[typical], kit[typical])
    figures = {"own": {}, "kit": {}, "signed": {}, "entries": 0, "left out": 0}
    ratios = {}
    for kind in KINDS:
        (own_corner, kit_corner), (own_typical, kit_typical) = at_corner[kind], at_typical[kind]
        if own_corner.shape != own_typical.shape:
            raise AgreementError(f"{kind}: tables of shape {own_corner.shape} at {corner} against "
                                 f"{own_typical.shape} at {typical}")
        kept = (own_corner > 0) & (own_typical > 0) & (kit_corner > 0) & (kit_typical > 0)
        if not kept.any():
            raise AgreementError(f"{kind}: no entry is positive at both {corner} and {typical}")
        ratios[kind] = (own_corner[kept] / own_typical[kept], kit_corner[kept] / kit_typical[kept])
        figures["entries"] += int(kept.sum())
        figures["left out"] += int((~kept).sum())
    for kind, (mine, theirs) in ratios.items():
        figures["own"][kind] = float(np.median(mine))
        figures["kit"][kind] = float(np.median(theirs))
        figures["signed"][kind] = float(np.median(mine / theirs - 1))
    figures["all"] = float(np.median(np.concatenate([mine / theirs - 1 for mine, theirs in ratios.values()])))
    figures["own delay"] = float(np.median(np.concatenate([ratios[kind][0] for kind in DELAYS])))
    figures["kit delay"] = float(np.median(np.concatenate([ratios[kind][1] for kind in DELAYS])))
    return figures


def first_point_ratio(tables, corner, typical=CORNER):
    """Median over arcs and both delay kinds of tables[corner] / tables[typical] at the first slew and load."""
    for each in (corner, typical):
        if each not in tables or any(kind not in tables[each] for kind in DELAYS):
            raise AgreementError(f"no {' and '.join(DELAYS)} tables at {each}")
    ratios = []
    for kind in DELAYS:
        at_corner = np.asarray(tables[corner][kind], dtype=float)[..., 0, 0]
        at_typical = np.asarray(tables[typical][kind], dtype=float)[..., 0, 0]
        if at_corner.shape != at_typical.shape:
            raise AgreementError(f"{kind}: {at_corner.size} arcs at {corner} against {at_typical.size} at {typical}")
        if not ((at_corner > 0).all() and (at_typical > 0).all()):
            raise AgreementError(f"{kind}: a delay at the first slew and load is not positive")
        ratios.append(np.ravel(at_corner / at_typical))
    return float(np.median(np.concatenate(ratios)))


def model_figures(own, kit, sets=MODEL_SETS, cells=CELLS):
    """Figures of own[set][cell][corner] against kit[cell][corner]."""
    figures = {}
    for name in sets:
        for cell in cells:
            ratios = {corner: corner_ratios(own[name][cell], kit[cell], corner) for corner in RATIO_CORNERS}
            for corner in RATIO_CORNERS:
                ratios[corner]["own first"] = first_point_ratio(own[name][cell], corner)
                ratios[corner]["kit first"] = first_point_ratio(kit[cell], corner)
            figures.setdefault(name, {})[cell] = {
                "kit": {corner: kit_figures(own[name][cell][corner], kit[cell][corner]) for corner in CORNERS},
                "ratios": ratios,
            }
    return figures


def index_table(indexes, cells=CELLS):
    lines = ["| cell | corner | index_1 (ns) | index_2 (pF) |", "|---|---|---|---|"]
    for cell in cells:
        typical = indexes[cell][CORNER]
        for corner in CORNERS:
            index = indexes[cell][corner]
            row = []
            for key in ("index_1", "index_2"):
                values = f"{index[key][0]:g} to {index[key][-1]:g}"
                row.append(values if corner == CORNER or index[key] != typical[key] else f"{values}, as at tt")
            lines.append(f"| {cell.split('__')[-1]} | {corner} | " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"


def model_tables(figures, cells=CELLS):
    """Markdown of the kit figures, the corner ratios and the delay ratios of every model set and cell."""
    names = list(figures)
    lines = ["| model set | cell | corner | kit median | " + " | ".join(KINDS) + " |",
             "|---" * (len(KINDS) + 4) + "|"]
    for cell in cells:
        for corner in CORNERS:
            for name in names:
                values = figures[name][cell]["kit"][corner]
                lines.append(f"| {name} | {cell.split('__')[-1]} | {corner} | {values[MEDIAN] * 100:.1f} % | "
                             + " | ".join(percent(values[kind]) for kind in KINDS) + " |")
    lines += ["", "| model set | cell | corner | entries | all kinds | " + " | ".join(KINDS) + " |",
              "|---" * (len(KINDS) + 5) + "|"]
    for cell in cells:
        for corner in RATIO_CORNERS:
            for name in names:
                values = figures[name][cell]["ratios"][corner]
                kinds = [f"{values['own'][kind]:.3f} / {values['kit'][kind]:.3f}, {percent(values['signed'][kind])}"
                         for kind in KINDS]
                lines.append(f"| {name} | {cell.split('__')[-1]} | {corner} | {values['entries']} | "
                             f"{percent(values['all'])} | " + " | ".join(kinds) + " |")
    lines += ["", "| cell | corner | entries | " + " | ".join(names) + " | kit |", "|---" * (len(names) + 4) + "|"]
    for cell in cells:
        for corner in RATIO_CORNERS:
            found = [figures[name][cell]["ratios"][corner] for name in names]
            kit_values = sorted({f"{values['kit delay']:.3f}" for values in found})
            short = cell.split("__")[-1]
            lines.append(f"| {short} | {corner} | all | "
                         + " | ".join(f"{values['own delay']:.3f}" for values in found)
                         + f" | {' or '.join(kit_values)} |")
            lines.append(f"| {short} | {corner} | first | "
                         + " | ".join(f"{values['own first']:.3f}" for values in found)
                         + f" | {found[0]['kit first']:.3f} |")
    return "\n".join(lines) + "\n"


def drive_table(currents, sizes):
    """Markdown of each device's current at the typical corner and its ratio at the other corners."""
    lines = ["| device | w / l (um) | model set | " + CORNER + " (uA) | "
             + " | ".join(f"{corner} / tt" for corner in RATIO_CORNERS) + " |",
             "|---" * (len(RATIO_CORNERS) + 4) + "|"]
    for polarity in POLARITIES:
        model, width, length = sizes[polarity]
        # the kit's netlists write w and l with a u that the models' scale of 1u turns into micrometres
        size = f"{parse_value(width):g} / {parse_value(length):g}"
        for name, by_corner in currents.items():
            typical = by_corner[CORNER][polarity]
            ratios = [f"{by_corner[corner][polarity] / typical:.3f}" for corner in RATIO_CORNERS]
            lines.append(f"| {model} | {size} | {name} | {typical * 1e6:.1f} | " + " | ".join(ratios) + " |")
    return "\n".join(lines) + "\n"


def measure_models(kit, netlists, indexes, folder, jobs, sets=MODEL_SETS):
    """Own tables [set][cell][corner] of each netlist at the kit's index of each corner, and the saturation
    currents [set][corner] of the cells' nfet and pfet with gate and drain at the corner's supply."""
    sizes = device_sizes(netlists.values())
    devices = {polarity: f"{model} w={width} l={length}" for polarity, (model, width, length) in sizes.items()}

    # every deck of every set, corner and cell goes on one pool, so the slow loads of the binned
    # library overlap with the other runs
    planned, drives = [], []
    for name in sets:
        library = model_library(kit, name)
        for corner in CORNERS:
            header = write_model_header(folder / "headers" / f"{name}.{corner}.spice", library, parse_corner(corner))
            deck = DRIVE_DECK.format(corner=corner, header=header.resolve(), vdd=parse_corner(corner).voltage,
                                     end=END_OF_POINTS, **devices)
            drives.append(((name, corner), Run(f"{name} {corner} drive", folder / "work" / name / corner / "drive",
                                              deck)))
            for cell, netlist in netlists.items():
                setup = make_setup(cell, netlist, corner, spice_header=header)
                index = indexes[cell][corner]
                slews = [value * setup.header.time_scale for value in index["index_1"]]
                loads = [value * setup.header.capacitance_scale for value in index["index_2"]]
                planned.append(((name, cell, corner), setup.header,
                                plan_measurement(setup, slews, loads, work=folder / "work" / name / corner / cell)))
    runs = [run for _, _, each in planned for run in each.runs] + [run for _, run in drives]
    print(f"models: {sum(len(each.points) for _, _, each in planned)} transients and {len(drives)} operating points "
          f"in {len(runs)} ngspice processes on {jobs} workers")
    outputs = run_all(runs, jobs)

    own = {}
    for (name, cell, corner), header, each in planned:
        taken, outputs = outputs[:len(each.runs)], outputs[len(each.runs):]
        own.setdefault(name, {}).setdefault(cell, {})[corner] = own_tables(each.measurement(taken), cell, header)
    currents = {}
    for ((name, corner), run), stdout in zip(drives, outputs):
        currents.setdefault(name, {})[corner] = read_currents(run.name, stdout)
    return own, currents


def kept_tables(path, indexes, sets=MODEL_SETS):
    """Own tables of an earlier run's record, which must have been measured at the same index."""
    try:
        kept = json.loads(Path(path).read_text())
        own, currents, seconds = kept["own"], kept["currents"], kept["seconds"]
    except (OSError, ValueError, KeyError):
        raise AgreementError(f"{path}: no record of an earlier run to reuse") from None
    if kept.get("index") != indexes or any(name not in own or name not in currents for name in sets):
        raise AgreementError(f"{path}: was measured at another index or with other model sets")
    tables = {name: {cell: {corner: {kind: np.asarray(values, dtype=float) for kind, values in by_kind.items()}
                            for corner, by_kind in by_corner.items()}
                     for cell, by_corner in own[name].items()}
              for name in sets}
    return tables, {name: currents[name] for name in sets}, seconds


def models_study(out, jobs, reuse=False, sets=MODEL_SETS, cells=CELLS):
    started = time.monotonic()
    kit = find_kit()
    folder = Path(out) / "models"
    netlists = {cell: write_rung_netlist(rung("schematic"), cell, folder / "netlists" / f"{cell}.spice", kit=kit)
                for cell in cells}
    devices = {device.model for netlist in netlists.values() for device in read_netlist(netlist).devices}
    record = {"sets": {name: check_model_set(kit, name, devices) for name in sets}, "index": {}}

    kit_values = {}
    for cell in cells:
        for corner in CORNERS:
            tables, index = kit_tables(kit, cell, corner)
            kit_values.setdefault(cell, {})[corner] = tables
            record["index"].setdefault(cell, {})[corner] = index
        firsts = {(index["index_1"][0], index["index_2"][0]) for index in record["index"][cell].values()}
        if len(firsts) != 1:
            raise AgreementError(f"{cell}: the kit's first slew and load differ between corners, so its first "
                                 "entries are not one point")

    if reuse:
        own, currents, seconds = kept_tables(folder / "models.json", record["index"], sets)
        print(f"models: taking the own tables and currents of {folder / 'models.json'}")
    else:
        own, currents = measure_models(kit, netlists, record["index"], folder, jobs, sets)
        seconds = round(time.monotonic() - started, 1)
    record["own"] = {name: {cell: {corner: {kind: values.tolist() for kind, values in by_kind.items()}
                                   for corner, by_kind in own[name][cell].items()}
                            for cell in cells}
                     for name in sets}
    record["currents"] = currents
    record["seconds"] = seconds
    figures = model_figures(own, kit_values, sets, cells)
    record["figures"] = figures
    (folder / "models.json").write_text(json.dumps(record, indent=1) + "\n")
    text = (index_table(record["index"], cells) + "\n" + model_tables(figures, cells) + "\n"
            + drive_table(currents, device_sizes(netlists.values())))
    (folder / "models.md").write_text(text)
    print(f"models: wrote {folder / 'models.md'} and {folder / 'models.json'}, measured in {seconds:.0f} s")
    return text


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fewer_nodes.agreement",
                                     description="kit agreement ladder, the ebufn_8 sa, sb study and the model sets")
    commands = parser.add_subparsers(dest="command", required=True)
    ladder = commands.add_parser("ladder", help="rung netlists, groups, libraries, reference tables and the figures")
    ladder.add_argument("--rungs", help="rungs to run, with commas (default: every rung, then the tables)")
    ladder.add_argument("--jobs", type=int, default=4, help="parallel ngspice processes")
    ladder.add_argument("--reuse", action="store_true", help="take groups already characterised in each rung")
    ladder.add_argument("--max-cap-from", default=str(BUILD / "max-cap"),
                        help=f"folder of typical groups that set the loads (copied from {FRESH_GROUPS} if missing)")
    ladder.add_argument("--out", default=str(BUILD))
    ladder.add_argument("--corner", default=CORNER, help="corner of the runs; the loads stay the typical corner's")
    netlists = commands.add_parser("netlists", help="write the rung netlists only")
    netlists.add_argument("--out", default=str(BUILD))
    tables = commands.add_parser("tables", help="figures from the reference tables already kept")
    tables.add_argument("--out", default=str(BUILD))
    figures = commands.add_parser("figures", help="each cell's kit median and signed medians from reference tables")
    figures.add_argument("tables", nargs="+", help="the sign-off's models/reference.CORNER.csv files")
    ebufn = commands.add_parser("ebufn_8", help="ebufn_8 A to Z with layout and with uniform sa, sb")
    ebufn.add_argument("--jobs", type=int, default=4)
    ebufn.add_argument("--out", default=str(BUILD))
    models = commands.add_parser("models", help="the kit's schematics with the continuous and the binned models "
                                               "at the kit's index of every corner")
    models.add_argument("--jobs", type=int, default=3)
    models.add_argument("--reuse", action="store_true", help="take the own tables of the last run's models.json")
    models.add_argument("--out", default=str(BUILD))
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "netlists":
            for each in RUNGS:
                for cell in CELLS:
                    print(write_rung_netlist(each, cell, Path(arguments.out) / each.name / f"{cell}.spice"))
        elif arguments.command == "ladder":
            chosen = [rung(name) for name in arguments.rungs.split(",")] if arguments.rungs else RUNGS
            for each in chosen:
                run_rung(each, CELLS, arguments.out, arguments.jobs, arguments.reuse, arguments.max_cap_from,
                         arguments.corner)
            if not arguments.rungs:
                print(write_tables(arguments.out), end="")
        elif arguments.command == "tables":
            print(write_tables(arguments.out), end="")
        elif arguments.command == "figures":
            print(figure_table(arguments.tables), end="")
        elif arguments.command == "models":
            print(models_study(arguments.out, arguments.jobs, arguments.reuse), end="")
        else:
            print(ebufn_study(arguments.out, arguments.jobs), end="")
    except (AgreementError, NetlistError, LibertyError, KitError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
