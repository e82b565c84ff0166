import json

import pytest

from fewer_nodes.liberty.errors import LibertyError
from fewer_nodes.liberty.refinement import report
from fewer_nodes.liberty.writer import GENERATOR


def arc(related_pin, edge, added, first, final, left_out=None):
    worst = None if left_out else {"ratios": dict.fromkeys(("cell_rise", "rise_transition", "cell_fall",
                                                            "fall_transition"), first),
                                   "final": dict.fromkeys(("cell_rise", "rise_transition", "cell_fall",
                                                           "fall_transition"), final)}
    return {"related_pin": related_pin, "pin": "Y", "sense": "negative_unate", "when": None, "output_edge": edge,
            "added": added, "worst_ratio": worst, "left_out": left_out}


def record(**changes):
    found = {"generator": GENERATOR, "cell": "sky130_fd_sc_hd__a221oi_1", "corner": "tt_025C_1v80",
             "arcs": [arc("A1", "rise", [{"index": "slew"}, {"index": "load"}, {"index": "load"}], 0.7, 0.4),
                      arc("A1", "fall", [{"index": "slew"}, {"index": "load"}, {"index": "load"}], 0.7, 0.4),
                      arc("B1", "rise", [], 0.3, 0.2),
                      arc("C1", "rise", [], None, None, left_out="needs 13 added index points")],
             "left_out": [{"arc": "C1-Y-negative_unate", "reason": "needs 13 added index points"}],
             "runs": {"delay": {"transients": 2058}, "refinement": {"transients": 900}},
             "seconds": 191.3, "jobs": 2}
    found.update(changes)
    return found


def write(tmp_path, found):
    folder = tmp_path / "cells" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd__a221oi_1.json").write_text(json.dumps(found))
    (folder / "sky130_fd_sc_hd__a221oi_1.states.json").write_text(json.dumps({"generator": GENERATOR, "tables": []}))
    return tmp_path / "cells"


def test_report_counts_each_group_once_and_takes_the_worst_of_unequal_groups(tmp_path):
    text = report(write(tmp_path, record()), "fewer-nodes refinement cells")
    row = next(line for line in text.splitlines() if line.startswith("| a221oi_1"))
    assert row == ("| a221oi_1 | tt_025C_1v80 | 3 | 1 | 1 | 2 | 1 | 0.70 / 0.40 | 0.70 / 0.40 | 0.70 / 0.40 | "
                   "0.70 / 0.40 | 2058 | 900 | 191 s on 2 |")
    assert "| sky130_fd_sc_hd__a221oi_1 | tt_025C_1v80 | C1-Y-negative_unate | needs 13 added index points |" in text


def test_report_worst_does_not_depend_on_the_order_of_groups(tmp_path):
    found = record()
    found["arcs"] = list(reversed(found["arcs"]))
    text = report(write(tmp_path, found), "fewer-nodes refinement cells")
    assert "| 0.70 / 0.40 | 0.70 / 0.40 | 0.70 / 0.40 | 0.70 / 0.40 |" in text


def test_report_of_a_garbled_or_missing_record_fails(tmp_path):
    found = record()
    del found["runs"]
    with pytest.raises(LibertyError, match="has no runs"):
        report(write(tmp_path, found), "x")
    with pytest.raises(LibertyError, match="no characterisation records"):
        report(tmp_path / "none", "x")
    folder = write(tmp_path / "cut", record())
    path = folder / "tt_025C_1v80" / "sky130_fd_sc_hd__a221oi_1.json"
    path.write_text(path.read_text()[:40])
    with pytest.raises(LibertyError, match="sky130_fd_sc_hd__a221oi_1.json: garbled record"):
        report(folder, "x")


def test_disable_group_without_transitions_keeps_the_other_groups_worst(tmp_path):
    found = record()
    disable = arc("TE_B", "rise", [], 0.9, 0.5)
    disable["sense"] = "positive_unate"
    for when in ("ratios", "final"):
        for name in ("rise_transition", "fall_transition"):
            del disable["worst_ratio"][when][name]
    found["arcs"].append(disable)
    text = report(write(tmp_path, found), "x")
    assert "| 0.90 / 0.50 | 0.70 / 0.40 | 0.90 / 0.50 | 0.70 / 0.40 |" in text
