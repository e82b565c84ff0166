"""Tables of a cell group and their bilinear reading between index points, as OpenSTA reads them."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .errors import LibertyError


@dataclass
class Table:
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    def read(self, first, second=None):
        if self.index_2 is None:
            return linear(self.index_1, self.values, first)
        return bilinear(self.index_1, self.index_2, self.values, first, second)


def checked_index(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise LibertyError(f"{name} is not an increasing list of two or more finite values: {values.tolist()}")
    return values


def interval(index, value, name):
    """Lower end of the interval that holds value; the last interval holds its own upper end."""
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{name} {value!r} lies outside the table's {index[0]!r} to {index[-1]!r}")
    return min(int(np.searchsorted(index, value, side="right")) - 1, len(index) - 2)


def linear(index_1, values, first):
    """Value of a one-index table at first, linear between its two neighbouring points."""
    index_1 = checked_index(index_1, "index_1")
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1),) or not np.all(np.isfinite(values)):
        raise LibertyError(f"table of shape {values.shape} is not {len(index_1)} finite values")
    row = interval(index_1, first, "index_1 value")
    across = (first - index_1[row]) / (index_1[row + 1] - index_1[row])
    return float(values[row] * (1 - across) + values[row + 1] * across)


def bilinear(index_1, index_2, values, first, second):
    """Value at (first, second), linear in each index between its two neighbouring points.

    A point outside the table is refused, because extrapolation is not what the check reads.
    """
    index_1, index_2 = checked_index(index_1, "index_1"), checked_index(index_2, "index_2")
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)) or not np.all(np.isfinite(values)):
        raise LibertyError(f"table of shape {values.shape} is not {len(index_1)} x {len(index_2)} finite values")
    row, column = interval(index_1, first, "index_1 value"), interval(index_2, second, "index_2 value")
    across = (first - index_1[row]) / (index_1[row + 1] - index_1[row])
    down = (second - index_2[column]) / (index_2[column + 1] - index_2[column])
    low = values[row, column] * (1 - down) + values[row, column + 1] * down
    high = values[row + 1, column] * (1 - down) + values[row + 1, column + 1] * down
    return float(low * (1 - across) + high * across)


def unquote(value):
    return str(value).strip('"')


def read_table(path, pin, related_pin, name, when=None, timing_type=None):
    """One table of a cell group or library, in the library's units; timing_type picks one of a three-state
    pin's groups."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty at {path}")
    text = path.read_text()
    if not text.lstrip().startswith("library"):
        text = f"library (group) {{\n{text}\n}}\n"
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: does not parse ({error})") from error
    found = []
    for cell in library.get_groups("cell"):
        for each in cell.get_groups("pin"):
            if unquote(each.args[0]) != pin:
                continue
            for timing in each.get_groups("timing"):
                if unquote(timing["related_pin"]) != related_pin:
                    continue
                if when is not None and unquote(timing.get("when")) != when:
                    continue
                if timing_type is not None and unquote(timing.get("timing_type")) != timing_type:
                    continue
                found += [table for table in timing.get_groups(name)]
    where = f"{path.name}: {related_pin} to {pin} {name}" + (f" when {when}" if when else "") + (
        f" of {timing_type}" if timing_type else "")
    if len(found) != 1:
        raise LibertyError(f"{where}: {len(found)} tables, not 1")
    table = found[0]
    try:
        index_1 = np.array(table.get_array("index_1")[0], dtype=float)
        index_2 = np.array(table.get_array("index_2")[0], dtype=float) if table.get("index_2") is not None else None
        values = np.array(table.get_array("values"), dtype=float)
    except (TypeError, ValueError, IndexError) as error:
        raise LibertyError(f"{where}: garbled index or values ({error})") from error
    if index_2 is None:
        # a one-index table, such as a pulse width over the pin's slew
        if values.shape != (1, len(index_1)):
            raise LibertyError(f"{where}: values are {values.shape}, not one row of {len(index_1)}")
        return Table(index_1, None, values[0])
    if values.shape != (len(index_1), len(index_2)):
        raise LibertyError(f"{where}: values are {values.shape}, not {len(index_1)} x {len(index_2)}")
    return Table(index_1, index_2, values)
