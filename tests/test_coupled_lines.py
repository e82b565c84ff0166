import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fewer_nodes.reduction import network as nets, reduce as reduction, terminated
from fewer_nodes.reduction.model import reduce_rlc
from fewer_nodes.spice import netlist as spice
from fewer_nodes.spice.bench import BenchError, read_bench

CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("coupled_lines", CASES / "coupled_lines.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)


def test_committed_cases_are_the_generators():
    for name, f_max in generator.F_MAX.items():
        assert (CASES / f"{name}.spice").read_text() == "\n".join(generator.case_lines(name, f_max)) + "\n"


def test_case_has_the_reviewed_counts():
    netlist = spice.read_netlist(CASES / "coupled_lines_2ghz.spice")
    counts = netlist.counts()
    # 40 R, 40 L, 20 K and 63 C: capacitance at the 21 nodes of each line and between them
    assert (counts["R"], counts["L"], counts["K"], counts["C"], counts["elements"]) == (40, 40, 20, 63, 163)
    network = nets.assemble(netlist)
    assert len(network.nodes) - len(network.ports) == 38


def test_promotion_at_two_gigahertz_ends_with_a_model():
    """Twenty passes stopped here at 2.85 percent with no model; the loop now runs until the error is met."""
    reduced, report = reduction.reduce_netlist(CASES / "coupled_lines_2ghz.spice")
    assert report["promotion_passes"] > 20
    assert max(report["admittance_error"]["error"]) <= 0.01
    assert report["terminated"]["scattering_error"] <= 0.01
    assert reduced.counts()["elements"] > 0


def test_promotion_at_one_gigahertz_meets_the_terminated_errors():
    """The admittance norm alone stopped here at 16 super nodes, 0.92 percent, with scattering entries 6.7
    percent off their scale and the bench's response 2.6 percent off its peak."""
    _, report = reduction.reduce_netlist(CASES / "coupled_lines_1ghz.spice")
    assert report["super_nodes_total"] > 16
    assert report["terminated"]["scattering_error"] <= 0.01
    assert report["terminated"]["bench_response_error"] <= 0.01
    assert max(report["admittance_error"]["error"]) <= 0.01


class Parts(reduction.Sweep):
    """A sweep whose three errors are given, to test how they are joined."""

    def __init__(self, admittance, scattering, bench):
        self.parts = admittance, scattering, bench

    def models(self, matrix_at, nodes):
        return []

    def errors(self, matrix_at, nodes, models=None):
        return [self.parts[0] / 2, self.parts[0]]

    def terminated(self, matrix_at, nodes, models=None):
        return self.parts[1:]


@pytest.mark.parametrize("parts, worst", [
    ((0.003, 0.002, 0.001), 0.003), ((0.001, 0.003, 0.002), 0.003), ((0.002, 0.001, 0.003), 0.003),
    ((0.001, 0.002, 0.003), 0.003), ((0.009, 0.011, None), 0.011), ((0.011, 0.009, None), 0.011),
])
def test_rlc_error_is_the_worst_of_its_parts(parts, worst):
    assert Parts(*parts).rlc_error(None, []) == worst


def test_every_node_kept_reproduces_the_admittance_to_round_off():
    network = nets.assemble(spice.read_netlist(CASES / "coupled_lines_4ghz.spice"))
    sweep = reduction.Sweep(network, 4e9)
    model = reduce_rlc(network, list(network.nodes))
    assert max(sweep.errors(model.matrix, model.nodes)) < 1e-9
    scattering, bench = reduction.Sweep(network, 4e9, read_bench(
        CASES / "coupled_lines_4ghz.spice", network.ports)).terminated(model.matrix, model.nodes)
    assert scattering < 1e-8 and bench < 1e-8


def test_scattering_by_hand():
    # a matched port reflects nothing, a 100 ohm one a third of the wave
    assert terminated.scattering(np.array([[1 / 50]])) == pytest.approx(np.array([[0.0]]))
    assert terminated.scattering(np.array([[1 / 100]])) == pytest.approx(np.array([[1 / 3]]))
    # two ports joined by 50 ohm, each to a 50 ohm reference: S11 = 1/3, S21 = 2/3
    y = np.array([[1, -1], [-1, 1]]) / 50
    assert terminated.scattering(y) == pytest.approx(np.array([[1 / 3, 2 / 3], [2 / 3, 1 / 3]]))


@pytest.mark.parametrize("change", [(0, 0, 1e-4), (0, 1, -1e-4)])
def test_scattering_error_of_an_entry_over_its_own_size(change):
    y = np.array([[1, -1], [-1, 1]]) / 50
    s = terminated.scattering(y)
    row, column, share = change
    # a model whose S entry moves by share of the row's largest, 2/3; the entry is held to its own size
    moved = s.copy()
    moved[row, column] += share * 2 / 3
    moved[column, row] = moved[row, column]
    model = np.linalg.solve(np.eye(2) + moved, np.eye(2) - moved) / 50
    found = terminated.scattering_error(y, model)
    assert found == pytest.approx(abs(share) * 2 / 3 / abs(s[row, column]), rel=1e-6)


def test_small_entry_is_held_to_the_floor_of_its_row():
    wanted = np.array([[0.5, 1e-6], [1e-6, 0.5]])
    found = wanted + np.array([[0.0, 1e-4], [1e-4, 0.0]])
    exact = np.linalg.solve(np.eye(2) + wanted, np.eye(2) - wanted) / 50
    model = np.linalg.solve(np.eye(2) + found, np.eye(2) - found) / 50
    # 1e-4 over a floor of a hundredth of 0.5
    assert terminated.scattering_error(exact, model) == pytest.approx(1e-4 / 5e-3, rel=1e-6)


def test_bench_response_by_hand(tmp_path):
    """A 100 ohm resistor between two ports, 50 ohm behind the source and 50 ohm on the far port: the far
    port sees 50 / 200 of the source."""
    case = tmp_path / "pair.spice"
    case.write_text("* bench source = A 50\n* bench load = B 0 50\n* bench observe = B 0\n* bench observe = A B\n")
    bench = read_bench(case, ["A", "B"])
    y = np.array([[1, -1], [-1, 1]]) / 100
    far, across = terminated.response(y, ["A", "B"], bench)
    assert far == pytest.approx(0.25) and across == pytest.approx(0.5)
    exact = [[far, across]] * 3
    model = [[far, across], [far * 1.02, across], [far, across * 0.99]]
    assert terminated.response_error(exact, model) == pytest.approx(0.02)


@pytest.mark.parametrize("lines, message", [
    ("* bench source = A\n* bench observe = B 0\n", "not a bench source"),
    ("* bench source = A 50\n* bench source = B 50\n* bench observe = B 0\n", "one source"),
    ("* bench source = A 50\n", "one source and an observed pair"),
    ("* bench source = A -5\n* bench observe = B 0\n", "not positive"),
    ("* bench source = A 50\n* bench observe = C 0\n", "C, which are not ports"),
])
def test_garbled_bench_fails(tmp_path, lines, message):
    case = tmp_path / "case.spice"
    case.write_text(lines)
    with pytest.raises(BenchError, match=message):
        read_bench(case, ["A", "B"])


def test_case_without_a_bench_has_none(tmp_path):
    case = tmp_path / "case.spice"
    case.write_text("* f_max = 1e9 Hz\n")
    assert read_bench(case, ["A"]) is None
