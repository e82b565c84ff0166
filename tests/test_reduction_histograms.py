import json

import pytest

from fewer_nodes.cli import main
from fewer_nodes.liberty.errors import LibertyError
from fewer_nodes.studies import histograms

CELL = "sky130_fd_sc_hd__inv_1"
PS = 1e-12
REPORT = "# Reduction of sky130_fd_sc_hd__inv_1\n\nMade by `fewer-nodes reduce` from the extraction.\n"


def point(kind, error_percent):
    full = 100 * PS
    return {"arc": {"related_pin": "A", "pin": "Y", "timing": "negative_unate", "edge": "rise", "state": "none"},
            "kind": kind, "position": [0, 0], "slew": 30 * PS, "load": 2e-15,
            "reduced": full * (1 + error_percent / 100), "full": full, "error_percent": error_percent,
            "ratio": abs(error_percent) / 5}


def write_record(folder, corner, delays, slews):
    points = [point("delay", value) for value in delays] + [point("slew", value) for value in slews]
    record = {"generator": "benches/reduction.py", "cell": CELL, "corner": corner,
              "worst_ratio": max(each["ratio"] for each in points), "points": points}
    path = folder / f"{CELL}.reduction.{corner}.json"
    path.write_text(json.dumps(record))
    return path


def table(lines):
    """Rows of the bin table, after its header and rule."""
    start = next(index for index, line in enumerate(lines) if line.startswith("| error (percent)"))
    return lines[start:start + 2], lines[start + 2:]


def test_bin_counts_against_a_hand_count(tmp_path):
    # -0.5 and 0.5 lie on bin edges and fall in the bins above them
    write_record(tmp_path, "tt_025C_1v80", [-1.2, -0.5, 0.0, 0.5, 0.7, 2.0], [-0.1, 0.49])
    records = histograms.read_records(CELL, tmp_path)
    assert histograms.bins([record for _, record in records]) == (-3, 5)
    _, rows = table(histograms.section(records, "fewer-nodes histograms", "inv.png"))
    assert rows == ["| -1.5 to -1.0 | 1 | 0 |", "| -1.0 to -0.5 | 0 | 0 |", "| -0.5 to +0.0 | 1 | 1 |",
                    "| +0.0 to +0.5 | 1 | 1 |", "| +0.5 to +1.0 | 2 | 0 |", "| +1.0 to +1.5 | 0 | 0 |",
                    "| +1.5 to +2.0 | 0 | 0 |", "| +2.0 to +2.5 | 1 | 0 |"]


def test_two_corners_are_merged(tmp_path):
    write_record(tmp_path, "tt_025C_1v80", [0.2, 0.3], [-0.2])
    write_record(tmp_path, "ss_n40C_1v60", [6.1], [-1.1, 0.1])
    records = histograms.read_records(CELL, tmp_path, ["tt_025C_1v80", "ss_n40C_1v60"])
    lines = histograms.section(records, "fewer-nodes histograms", "inv.png")
    header, rows = table(lines)
    assert header[0] == ("| error (percent) | delay tt_025C_1v80 | delay ss_n40C_1v60 | slew tt_025C_1v80 "
                         "| slew ss_n40C_1v60 |")
    assert len(rows) == 16
    assert rows[0] == "| -1.5 to -1.0 | 0 | 0 | 0 | 1 |"
    assert rows[2] == "| -0.5 to +0.0 | 0 | 0 | 1 | 0 |"
    assert rows[3] == "| +0.0 to +0.5 | 2 | 0 | 0 | 1 |"
    assert rows[-1] == "| +6.0 to +6.5 | 0 | 1 | 0 | 0 |"
    assert "| ss_n40C_1v60 | 1 | 2 | +6.1 to +6.1 | -1.1 to +0.1 | 1.22 |" in "\n".join(lines)
    found = [record["corner"] for _, record in histograms.read_records(CELL, tmp_path)]
    assert found == ["ss_n40C_1v60", "tt_025C_1v80"]


def test_missing_record_fails(tmp_path):
    write_record(tmp_path, "tt_025C_1v80", [0.2], [0.2])
    with pytest.raises(LibertyError, match="reduction.ff_n40C_1v95.json"):
        histograms.read_records(CELL, tmp_path, ["tt_025C_1v80", "ff_n40C_1v95"])
    with pytest.raises(LibertyError, match="no reduction records"):
        histograms.read_records(CELL, tmp_path / "empty")


@pytest.mark.parametrize("garble, message", [
    (lambda record: record["points"][0].pop("ratio"), "point 0 has no ratio"),
    (lambda record: record["points"][1].update(error_percent="n/a"), "point 1: error_percent is not a finite number"),
    (lambda record: record["points"][1].update(full=None), "point 1: full is not a finite number"),
    (lambda record: record.pop("corner"), "has no corner"),
    (lambda record: record.update(worst_ratio=0.01), "not the largest ratio"),
])
def test_garbled_record_fails(tmp_path, garble, message):
    path = write_record(tmp_path, "tt_025C_1v80", [0.2, -0.4], [0.2])
    record = json.loads(path.read_text())
    garble(record)
    path.write_text(json.dumps(record))
    with pytest.raises(LibertyError, match=message):
        histograms.read_records(CELL, tmp_path)


def test_record_that_is_not_json_fails(tmp_path):
    path = write_record(tmp_path, "tt_025C_1v80", [0.2], [0.2])
    path.write_text(path.read_text()[:-20])
    with pytest.raises(LibertyError, match=str(path)):
        histograms.read_records(CELL, tmp_path)


@pytest.mark.parametrize("old, after", [("", ""),
                                        (f"\n## {histograms.TITLE}\n\nan old table\n", "\n## Later\n\nKept.\n")])
def test_section_is_replaced_not_repeated(tmp_path, old, after):
    write_record(tmp_path, "tt_025C_1v80", [0.2, -0.4], [0.2])
    report = tmp_path / f"{CELL}.md"
    report.write_text(REPORT + old + after)
    arguments = ["histograms", CELL, "--records", str(tmp_path)]
    assert main(arguments) == 0
    once = report.read_text()
    write_record(tmp_path, "tt_025C_1v80", [0.2, -0.4, 1.1], [0.2])
    assert main(arguments) == 0
    twice = report.read_text()
    assert main(arguments) == 0
    assert report.read_text() == twice
    assert twice.count(f"## {histograms.TITLE}") == 1
    assert "an old table" not in once
    assert twice.startswith(REPORT + f"\n## {histograms.TITLE}\n")
    assert "| +1.0 to +1.5 |" not in once
    assert twice.endswith("| +1.0 to +1.5 | 1 | 0 |\n" + after)


def test_picture_is_written(tmp_path):
    write_record(tmp_path, "tt_025C_1v80", [0.2, -0.4], [0.2])
    write_record(tmp_path, "ff_n40C_1v95", [7.0], [-0.3])
    report = tmp_path / f"{CELL}.md"
    report.write_text(REPORT)
    picture = tmp_path / "pictures" / f"{CELL}.errors.png"
    histograms.write(CELL, tmp_path, None, report, picture, "fewer-nodes histograms")
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_report_fails(tmp_path):
    write_record(tmp_path, "tt_025C_1v80", [0.2], [0.2])
    with pytest.raises(LibertyError, match="cannot read the reduction report"):
        histograms.write(CELL, tmp_path, None, tmp_path / "none.md", tmp_path / "none.png", "fewer-nodes histograms")
