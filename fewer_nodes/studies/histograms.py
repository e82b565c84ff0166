"""Histograms of the signed delay and slew errors of a reduced cell against its full extraction, from the
records that benches/reduction.py writes at each corner."""

import json
import math
import re
from pathlib import Path

from ..liberty.errors import LibertyError
from ..liberty.refine import BOUND_PERCENT, BOUND_SECONDS

TITLE = "Delay and slew errors, reduced against full"
KINDS = ("delay", "slew")
ARC_FIELDS = ("related_pin", "pin", "timing", "edge", "state")
NUMBERS = ("slew", "load", "reduced", "full", "error_percent", "ratio")
# a power of two, so value / WIDTH is exact and a value on an edge always falls in the bin above it
WIDTH = 0.5
HEADING = re.compile(r"#+ ")


def record_path(folder, cell, corner):
    return Path(folder) / f"{cell}.reduction.{corner}.json"


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where} is not a finite number: {value!r}")
    return value


def field(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise LibertyError(f"{where} has no {key}")
    return mapping[key]


def read_record(path, cell):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise LibertyError(f"{path}: cannot read the reduction record: {error}") from error
    corner = field(record, "corner", path)
    if field(record, "cell", path) != cell or Path(path).name != record_path("", cell, corner).name:
        raise LibertyError(f"{path}: holds {record['cell']} at {corner}, not what its name gives")
    worst = number(field(record, "worst_ratio", path), f"{path}: worst_ratio")
    points = field(record, "points", path)
    if not isinstance(points, list) or not points:
        raise LibertyError(f"{path}: no points")
    for index, point in enumerate(points):
        where = f"{path}: point {index}"
        if field(point, "kind", where) not in KINDS:
            raise LibertyError(f"{where}: kind {point['kind']!r} is neither delay nor slew")
        for key in ARC_FIELDS:
            field(field(point, "arc", where), key, f"{where}: arc")
        for key in NUMBERS:
            number(field(point, key, where), f"{where}: {key}")
    if max(point["ratio"] for point in points) != worst:
        raise LibertyError(f"{path}: worst_ratio {worst} is not the largest ratio of its points")
    return record


def read_records(cell, folder, corners=None):
    """The records of cell in folder, at the corners given (each one must be there) or at every one found."""
    if corners:
        paths = [record_path(folder, cell, corner) for corner in corners]
    else:
        paths = sorted(Path(folder).glob(f"{cell}.reduction.*.json"))
        if not paths:
            raise LibertyError(f"no reduction records of {cell} in {folder}")
    return [(path, read_record(path, cell)) for path in paths]


def bins(records):
    """Index of the first bin and one past the last, over every point of every record."""
    errors = [point["error_percent"] for record in records for point in record["points"]]
    return math.floor(min(errors) / WIDTH), math.floor(max(errors) / WIDTH) + 1


def counts(record, kind, first, last):
    found = [0] * (last - first)
    for point in record["points"]:
        if point["kind"] == kind:
            found[math.floor(point["error_percent"] / WIDTH) - first] += 1
    return found


def spread(errors):
    return f"{min(errors):+.3g} to {max(errors):+.3g}" if errors else "-"


def worst_point(record):
    point = max(record["points"], key=lambda each: each["ratio"])
    arc = point["arc"]
    return (f"{arc['related_pin']} to {arc['pin']} {arc['edge']} {arc['timing']} {point['kind']}, side state "
            f"{arc['state']}, at {point['slew'] * 1e12:.1f} ps and {point['load'] * 1e15:.2f} fF, "
            f"{point['error_percent']:+.3g} percent")


def section(records, command, plot):
    corners = [record["corner"] for _, record in records]
    first, last = bins([record for _, record in records])
    lines = [f"## {TITLE}", "",
             f"Made by `{command}` from {', '.join(str(path) for path, _ in records)}. "
             f"The histograms are drawn in {plot}.", "",
             f"Each error is (reduced - full) / full of the delay or output slew of the slowest side state of an arc "
             f"and output edge, at the grid midpoints that benches/reduction.py compares. The bound is the larger of "
             f"{BOUND_PERCENT:g} percent and {BOUND_SECONDS * 1e12:g} ps, so a point past {BOUND_PERCENT:g} percent "
             f"still passes where its full value is under {BOUND_SECONDS * 100 / BOUND_PERCENT * 1e12:g} ps. "
             f"The worst ratio to the bound is the verdict.", "",
             "| corner | delay points | slew points | delay error (percent) | slew error (percent) | worst ratio "
             "| worst point |", "|---|---|---|---|---|---|---|"]
    for _, record in records:
        errors = {kind: [point["error_percent"] for point in record["points"] if point["kind"] == kind]
                  for kind in KINDS}
        lines.append(f"| {record['corner']} | {len(errors['delay'])} | {len(errors['slew'])} | "
                     + " | ".join(spread(errors[kind]) for kind in KINDS)
                     + f" | {record['worst_ratio']:.3g} | {worst_point(record)} |")
    lines += ["", f"Bins are {WIDTH:g} percent wide and hold their lower edge.", "",
              "| error (percent) | " + " | ".join(f"{kind} {corner}" for kind in KINDS for corner in corners) + " |",
              "|" + "---|" * (1 + len(KINDS) * len(corners))]
    columns = [counts(record, kind, first, last) for kind in KINDS for _, record in records]
    for offset, index in enumerate(range(first, last)):
        lines.append(f"| {index * WIDTH:+.1f} to {(index + 1) * WIDTH:+.1f} | "
                     + " | ".join(str(column[offset]) for column in columns) + " |")
    return lines


def replace_section(text, lines):
    """text with the section of lines in place of its own, or after it where it has none."""
    old = text.splitlines()
    starts = [index for index, line in enumerate(old) if line == lines[0]]
    if len(starts) > 1:
        raise LibertyError(f"the report holds {len(starts)} sections headed {lines[0]!r}")
    if starts:
        end = next((index for index in range(starts[0] + 1, len(old)) if HEADING.match(old[index])), len(old))
        before, after = old[:starts[0]], old[end:]
    else:
        before, after = old, []
    while before and not before[-1].strip():
        before.pop()
    return "\n".join(before + [""] + lines + ([""] + after if after else [])) + "\n"


def plot(records, path, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    first, last = bins([record for _, record in records])
    lefts = [index * WIDTH for index in range(first, last)]
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for place, kind in enumerate(KINDS):
        stacked = [0] * len(lefts)
        for _, record in records:
            found = counts(record, kind, first, last)
            axes[place].bar(lefts, found, width=WIDTH, bottom=stacked, align="edge", label=record["corner"])
            stacked = [below + count for below, count in zip(stacked, found)]
        for side in (-1, 1):
            axes[place].axvline(side * BOUND_PERCENT, color="black", linestyle="--", linewidth=1,
                                label=f"{BOUND_PERCENT:g} percent" if side > 0 else None)
        axes[place].set_xlim(min(lefts[0], -BOUND_PERCENT) - WIDTH, max(lefts[-1] + WIDTH, BOUND_PERCENT) + WIDTH)
        axes[place].set_xlabel("(reduced - full) / full (percent)")
        axes[place].set_title(kind)
    axes[0].set_ylabel("points")
    axes[1].legend()
    figure.suptitle(records[0][1]["cell"])
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Description": f"made by {command}"})
    plt.close(figure)


def write(cell, folder, corners, report, picture, command):
    """The histograms of cell's records in folder into the PNG picture and into the Markdown report's section."""
    records = read_records(cell, folder, corners)
    try:
        text = Path(report).read_text()
    except OSError as error:
        raise LibertyError(f"{report}: cannot read the reduction report: {error}") from error
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    plot(records, picture, command)
    Path(report).write_text(replace_section(text, section(records, command, picture)))
    return records
