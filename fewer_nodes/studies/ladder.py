"""The ladder of netlists from the kit's schematic to the reduced netlist, each rung characterised on one load
index and judged by the sign-off's reference check."""

import json
import shutil
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

from ..extraction.coupling import SUBSTRATE, resistive_nets
from ..extraction.kit import kit as find_kit
from ..liberty.characterise import characterise
from ..liberty.library import merge
from ..spice.netlist import read_netlist, write_subckt
from .medians import (CELLS, CORNER, CORNERS, FIGURES, FRESH_GROUPS, KINDS, MEDIAN, SIGNOFF_CONFIG, AgreementError,
                      cell_figures, largest_move, percent, read_reference)

DEVICE_PARAMETERS = ("w", "l", "ad", "as", "pd", "ps")
STRESS_PARAMETERS = ("sa", "sb")
KEPT_CAPACITORS = {"none": "no capacitor", "grounded": "capacitors to the substrate kept",
                   "all": "every capacitor kept"}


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
