"""ebufn_8's A-to-Z arcs with the layout's sa and sb and with the CDL's uniform ones, at the kit's own index
points."""

import json
import re
import shutil
from pathlib import Path

import numpy as np

from ..extraction.kit import kit as find_kit
from ..extraction.kit import parse_corner
from ..liberty.arcs import timing_arcs
from ..liberty.cells import Cell, Output
from ..liberty.decks import Setup, model_lines, subckt_ports
from ..liberty.header import kit_header
from ..liberty.measure import plan_measurement
from ..spice.netlist import read_netlist
from ..spice.ngspice import run_all
from .ladder import STRESS_PARAMETERS
from .medians import CORNER, EDGES, KINDS, MEDIAN, AgreementError, kit_arc, percent

EBUFN = "sky130_fd_sc_hd__ebufn_8"
EBUFN_CELL = Cell("ebufn_8", ("A", "TE_B"), (Output("Z", "(A)"),))
KIT_STRESS = "0.265"
STRESS_VALUE = re.compile(r"(?<=\s)(sa|sb)=\S+")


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
