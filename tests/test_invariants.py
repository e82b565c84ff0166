import importlib.util
from pathlib import Path

import pytest

from fewer_nodes.reduction import reduce as reduction
from fewer_nodes.reduction.reduce import reduce_netlist
from fewer_nodes.spice import netlist as spice

from test_ladder import LADDER

FF = 1e-15
BENCH = Path(__file__).resolve().parent.parent / "benches" / "invariants.py"
spec = importlib.util.spec_from_file_location("invariants", BENCH)
invariants = importlib.util.module_from_spec(spec)
spec.loader.exec_module(invariants)


# a netlist without devices is a case, so its header states f_max, its net and its pins
CASE_HEADER = "* f_max = 1e9 Hz\n* net ladder P Q\n* pin P u_drv/Y O\n* pin Q u_sink1/A I\n"


@pytest.fixture
def ladder(tmp_path):
    full = tmp_path / "ladder.spice"
    full.write_text(LADDER.replace("\n", "\n" + CASE_HEADER, 1))
    reduced, report = reduce_netlist(full)
    reduction.write(reduced, report, tmp_path / "build")
    return full, tmp_path / "build" / "reduced" / "ladder.spice"


def test_ngspice_invariants_match_the_hand_solved_ladder(ladder, tmp_path):
    full, reduced = ladder
    result = invariants.measure(full, reduced, tmp_path / "run")
    full_g, full_c, reduced_g, reduced_c = result["values"]
    assert list(full_g) == pytest.approx([1 / 600.0, 1 / 600.0], rel=1e-9)
    assert list(full_c) == pytest.approx([11 / 6 * FF, 25 / 6 * FF], rel=1e-9)
    assert list(reduced_c) == pytest.approx([11 / 6 * FF, 25 / 6 * FF], rel=1e-9)
    assert result["dc_conductance_error"] < 1e-9
    assert result["grounded_capacitance_error"] < 1e-9
    assert result["element_ratio"] == pytest.approx(3 / 6)
    assert result["node_ratio"] == pytest.approx(3 / 5)


def scaled(path, target, name, factor):
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            fields[3] = repr(float(fields[3]) * factor)
            line = " ".join(fields)
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return target


@pytest.mark.parametrize("factor, over", [(1 + 2e-6, True), (1 + 0.5e-6, False)])
def test_conductance_change_either_side_of_the_limit(ladder, tmp_path, factor, over):
    full, reduced = ladder
    changed = scaled(reduced, tmp_path / "changed.spice", "R0", factor)
    result = invariants.measure(full, changed, tmp_path / "run")
    assert (result["dc_conductance_error"] > 1e-6) == over


@pytest.mark.parametrize("factor, over", [(1 + 2e-6, True), (1 + 0.5e-6, False)])
def test_capacitance_change_either_side_of_the_limit(ladder, tmp_path, factor, over):
    full, reduced = ladder
    changed = scaled(reduced, tmp_path / "changed.spice", "C0", factor)
    result = invariants.measure(full, changed, tmp_path / "run")
    assert (result["grounded_capacitance_error"] > 1e-6) == over


def test_dropped_port_loses_its_conductance(ladder, tmp_path):
    full, reduced = ladder
    text = reduced.read_text().replace("R0 P Q", "R0 P x").replace("C1 Q 0", "C1 x 0")
    broken = tmp_path / "broken.spice"
    broken.write_text(text)
    result = invariants.measure(full, broken, tmp_path / "run")
    assert result["dc_conductance_error"] == 1.0


def test_missing_reduced_netlist_fails(ladder, tmp_path):
    full, _ = ladder
    assert invariants.main(["ladder", "--full", str(full), "--reduced", str(tmp_path / "absent.spice"),
                            "--work", str(tmp_path / "run")]) == 1


def test_garbled_ngspice_output_fails():
    with pytest.raises(invariants.BenchError, match="no g1"):
        invariants.parse("g0 = 1.0e-3\nc0 = 1e-15\nc1 = 2e-15\ng1 = one\n", 2, "test")


@pytest.mark.parametrize("extra, ratio", [("", 1.0), ("Cextra Q 0 1f\n", 7 / 6)])
def test_element_ratio_at_and_just_past_the_limit(ladder, tmp_path, extra, ratio):
    full, _ = ladder
    copy = tmp_path / "copy.spice"
    copy.write_text(full.read_text().replace(".ends", extra + ".ends"))
    result = invariants.measure(full, copy, tmp_path / "run")
    assert result["element_ratio"] == pytest.approx(ratio)
    assert result["node_ratio"] == 1.0


DEVICE = "X0 a g b b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"


@pytest.mark.parametrize("params, lacking", [
    ("nrd=0 nrs=0 sa=0.26 sb=0.5", []),
    ("nrs=0 sa=0.26 sb=0.5", ["X0"]),
    ("nrd=0.1 nrs=0 sa=0.26 sb=0.5", ["X0"]),
    ("nrd=0 nrs=0 sa=0.26", ["X0"]),
    ("nrd=0 nrs=0 sa=0 sb=0.5", ["X0"]),
])
def test_device_lines_without_layout_parameters(tmp_path, params, lacking):
    path = tmp_path / "d.spice"
    path.write_text(f"* d\n.subckt d a b g\n{DEVICE} {params}\nR0 a b 10\n.ends\n")
    assert invariants.without_layout_parameters(spice.read_netlist(path)) == lacking


def test_bench_counts_device_lines_of_both_netlists(tmp_path, capsys):
    full = tmp_path / "full.spice"
    full.write_text(f"* d\n.subckt d a b g\n{DEVICE} nrd=0 nrs=0 sa=0.26 sb=0.5\nR0 a b 10\nC0 a 0 1f\n.ends\n")
    reduced = tmp_path / "reduced.spice"
    reduced.write_text(f"* d\n.subckt d a b g\n{DEVICE}\nR0 a b 10\nC0 a 0 1f\n.ends\n")
    assert invariants.main(["d", "--full", str(full), "--reduced", str(reduced), "--work", str(tmp_path / "run")]) == 0
    assert "devices_without_layout_parameters = 1" in capsys.readouterr().out
