"""Figures of the kit agreement study: the sign-off's table of own and kit entries, each cell's kit median and
signed medians, and the kit's own tables of an arc."""

import csv
import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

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
SIGNOFF_CONFIG = "signoff/cells.toml"


class AgreementError(Exception):
    pass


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


def percent(value):
    return f"{value * 100:+.1f} %"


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
