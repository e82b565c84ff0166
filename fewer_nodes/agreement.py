import argparse
import csv
import json
import math
import re
import shutil
import statistics
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .coupling import SUBSTRATE, resistive_nets
from .kit import KitError, parse_corner
from .kit import kit as find_kit
from .liberty.arcs import timing_arcs
from .liberty.cells import Cell, Output
from .liberty.characterise import characterise
from .liberty.decks import Setup, model_lines, subckt_ports
from .liberty.errors import LibertyError
from .liberty.header import kit_header
from .liberty.library import merge
from .liberty.measure import plan_measurement
from .liberty.ngspice import run_all
from .netlist import NetlistError, read_netlist, write_subckt

CORNER = "tt_025C_1v80"
CORNERS = ("tt_025C_1v80", "ss_n40C_1v60", "ff_n40C_1v95")
CELLS = ("sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__inv_1")
BUILD = Path("build/agreement")
FRESH_GROUPS = Path("build/cells") / CORNER
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
EDGES = {"cell_rise": ("rise", "delay"), "rise_transition": ("rise", "transition"),
         "cell_fall": ("fall", "delay"), "fall_transition": ("fall", "transition")}
MEDIAN = "kit median"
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
    """Median of |own - kit| / kit over the cell's entries, and the signed median of each table kind."""
    found = [entry for entry in entries if entry.cell == cell]
    if not found:
        raise AgreementError(f"no row of {cell}")
    figures = {MEDIAN: statistics.median(abs(entry.error) for entry in found)}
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
    lines = ["| table | cell | entries | kit median | " + " | ".join(KINDS) + " |", "|---" * (len(KINDS) + 4) + "|"]
    for path in paths:
        entries = read_reference(path)
        for cell in sorted({entry.cell for entry in entries}):
            values = cell_figures(entries, cell)
            count = sum(1 for entry in entries if entry.cell == cell)
            lines.append(f"| {path} | {cell.split('__')[-1]} | {count} | {values[MEDIAN] * 100:.2f} % | "
                         + " | ".join(percent(values[kind]) for kind in KINDS) + " |")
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


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fewer_nodes.agreement",
                                     description="kit agreement ladder and the ebufn_8 sa, sb study")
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
        else:
            print(ebufn_study(arguments.out, arguments.jobs), end="")
    except (AgreementError, NetlistError, LibertyError, KitError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
