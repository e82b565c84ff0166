"""The kit's schematics of the study cells with its continuous and its binned models at the kit's own index
points of each corner, and each corner's delays over the typical corner's."""

import json
import math
import re
import time
from pathlib import Path

import numpy as np

from ..extraction.kit import KitError, library_section, parse_corner
from ..extraction.kit import kit as find_kit
from ..liberty.arcs import timing_arcs
from ..liberty.cells import cell as find_cell
from ..liberty.decks import make_setup
from ..liberty.measure import plan_measurement
from ..spice.netlist import parse_value, read_netlist
from ..spice.ngspice import END_OF_POINTS, Run, run_all
from .ladder import rung, write_rung_netlist
from .medians import CELLS, CORNER, CORNERS, EDGES, KINDS, MEDIAN, AgreementError, kit_arc, percent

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
