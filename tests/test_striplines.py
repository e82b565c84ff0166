import re
import sys
from pathlib import Path

import numpy as np
import pytest

from fewer_nodes.reduction import reduce as reduction
from fewer_nodes.reduction.admittance import eliminate
from fewer_nodes.spice import netlist as spice
from fewer_nodes.spice import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import nets as bench  # noqa: E402
from conftest import listed_miss  # noqa: E402

AC_FREQUENCY = 1e9
CURRENT = re.compile(r"^current(\d+) = ([-+0-9.eE]+),\s*([-+0-9.eE]+)$")


@pytest.fixture(scope="module")
def reductions():
    done = {}
    for name in ("stripline_coarse", "stripline_fine"):
        kept = {}
        reduced, report = reduction.reduce_netlist(CASES / f"{name}.spice", kept=kept)
        done[name] = (reduced, report, kept)
    return done


def test_cases_state_their_f_max():
    assert reduction.stated_f_max(CASES / "stripline_coarse.spice") == 4e9
    assert reduction.stated_f_max(CASES / "stripline_fine.spice") == 1e9


def test_fine_stripline_keeps_fewer_super_nodes_than_nodes(reductions):
    _, report, _ = reductions["stripline_fine"]
    kept = sum(report["super_nodes"].values())
    assert kept < report["counts"]["network"]["nodes"]
    assert max(report["admittance_error"]["error"]) < 0.01


def test_coarse_stripline_meets_the_admittance_bound_with_a_fit(reductions):
    _, report, _ = reductions["stripline_coarse"]
    assert report["counts"]["network"] == {"nodes": 10, "branches": 8}
    assert 2 <= report["fit"]["order"] <= report["fit"]["distinct_poles"]
    assert max(report["admittance_error"]["error"]) < 0.01
    assert report["moments"]["dc_conductance"] < 1e-9


@listed_miss("stripline_fine-ac-run")
def test_written_model_against_an_ngspice_ac_run(tmp_path, reductions):
    # the fitted Y(s) at the ports, column of IN1, against the currents of the written netlist
    written, _, kept = reductions["stripline_fine"]
    original, model, fitted = written, kept["model"], kept["fit"]
    netlist_path = tmp_path / "reduced.spice"
    spice.write_subckt(netlist_path, written)

    ports = list(original.ports)
    lines = ["* written stripline model at one frequency", f".include {netlist_path}",
             f"x1 {' '.join(f'p{index}' for index in range(len(ports)))} {original.name}"]
    lines += [f"v{index} p{index} 0 dc 0 ac {1 if index == 0 else 0}" for index in range(len(ports))]
    lines += [".control", "set numdgt=15", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
    lines += [f"let current{index} = -i(v{index})" for index in range(len(ports))]
    lines += [f"print current{index}" for index in range(len(ports))]
    lines += [f'echo "{ngspice.END_OF_POINTS}"', ".endc", ".end", ""]
    output = ngspice.run(ngspice.Run("stripline ac", tmp_path / "run", "\n".join(lines)))
    currents = {}
    for line in output.splitlines():
        match = CURRENT.match(line.strip())
        if match:
            currents[int(match.group(1))] = complex(float(match.group(2)), float(match.group(3)))
    assert sorted(currents) == list(range(len(ports)))

    position = {node: place for place, node in enumerate(model.nodes)}
    expected = eliminate(fitted.matrix(2j * np.pi * AC_FREQUENCY), [position[port] for port in ports])[:, 0]
    measured = np.array([currents[index] for index in range(len(ports))])
    assert np.abs(measured - expected).max() < 1e-4 * np.abs(expected).max()


def test_missing_case_fails(tmp_path):
    with pytest.raises(reduction.ReductionError, match="cannot read"):
        reduction.reduce_netlist(tmp_path / "stripline_none.spice")


def test_case_coupling_an_unknown_inductor_fails(tmp_path):
    text = (CASES / "stripline_coarse.spice").read_text().replace("KL1_1_L1_2 L1_1 L1_2", "KL1_1_L1_2 L1_1 L9_9")
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(reduction.ReductionError, match="unknown inductor"):
        reduction.reduce_netlist(path)


def test_case_stating_f_max_twice_fails(tmp_path):
    path = tmp_path / "twice.spice"
    path.write_text("* f_max = 1e9 Hz\n* f_max = 2e9 Hz\n" + (CASES / "stripline_coarse.spice").read_text())
    with pytest.raises(reduction.ReductionError, match="stated 3 times"):
        reduction.reduce_netlist(path)


# nets bench

SERIES = """* series loop
.subckt loop A
R1 A m {resistance}
L1 m n 1n
C1 n 0 1p
.ends
"""


def loop_network(tmp_path, resistance):
    path = tmp_path / f"loop{resistance}.spice"
    path.write_text(SERIES.format(resistance=resistance))
    return bench.case_network(path, passive=False)[1]


@pytest.mark.parametrize("resistance, unstable", [(10.0, 0), (-10.0, 2)])
def test_pencil_poles_of_a_series_loop_by_hand(tmp_path, resistance, unstable):
    # A shorted: s = -R/2L +- j sqrt(1/LC - (R/2L)^2)
    poles = bench.pencil_poles(loop_network(tmp_path, resistance))
    damping = resistance / 2e-9
    expected = -damping + 1j * np.sqrt(1 / (1e-9 * 1e-12) - damping ** 2)
    assert len(poles) == 2
    assert np.sort_complex(poles) == pytest.approx(np.sort_complex([expected, np.conj(expected)]), rel=1e-9)
    assert len(bench.right_half_plane(poles)) == unstable


@pytest.mark.parametrize("factor, counted", [(1.01, 1), (0.99, 0)])
def test_pole_just_past_the_round_off_tolerance_is_counted(factor, counted):
    poles = np.array([-1e9 + 1e10j, factor * bench.POLE_TOLERANCE * 1e12 + 1e12j])
    assert len(bench.right_half_plane(poles)) == counted


def test_admittance_error_of_a_doubled_resistor_by_hand(tmp_path):
    full = loop_network(tmp_path, 10.0)
    doubled = loop_network(tmp_path, 20.0)
    # at the loop's resonance Y = 1/R, so doubling R halves it
    resonance = 1 / (2 * np.pi * np.sqrt(1e-9 * 1e-12))
    errors = bench.admittance_errors(full, doubled, [resonance])
    assert errors[0] == pytest.approx(0.5, rel=1e-6)


def test_bench_fails_on_a_missing_reduced_netlist(tmp_path, capsys):
    code = bench.main(["stripline_coarse", "--case", str(CASES / "{case}.spice"),
                       "--reduced", str(tmp_path / "{case}.spice"), "--work", str(tmp_path / "work")])
    assert code == 1
    assert "cannot read the netlist" in capsys.readouterr().err


def test_bench_fails_on_a_case_without_f_max(tmp_path, capsys):
    path = tmp_path / "bare.spice"
    path.write_text(SERIES.format(resistance=10.0))
    code = bench.main(["bare", "--case", str(tmp_path / "{case}.spice"), "--reduced", str(path),
                       "--work", str(tmp_path / "work")])
    assert code == 1
    assert "states no f_max" in capsys.readouterr().err


def test_indefinite_case_states_its_fit():
    order, points = reduction.stated_fit(CASES / "stripline_indefinite.spice")
    assert order == 6
    assert points == [31652.0, 134395.0, 327885.0, 66936097.0, 71107527.0, 86403428.0, 605707984.0]
    assert reduction.stated_fit(CASES / "stripline_coarse.spice") is None


@pytest.mark.parametrize("line, reason", [
    ("* fit = 4 poles at 1e3 2e6 rad/s\n* fit = 4 poles at 1e3 2e6 rad/s\n", "stated 2 times"),
    ("* fit = four poles at 1e3 rad/s\n", "is not"),
    ("* fit = 4 poles at 1e3 x2 rad/s\n", "not a number"),
    ("* fit = 2 poles at 1e3 -2e6 3e9 rad/s\n", "must all be positive"),
])
def test_garbled_or_repeated_fit_line_fails(tmp_path, line, reason):
    path = tmp_path / "fit.spice"
    path.write_text(line + (CASES / "stripline_coarse.spice").read_text())
    with pytest.raises(reduction.ReductionError, match=reason):
        reduction.stated_fit(path)


@pytest.mark.parametrize("line", ["* fit = 4 poles at 1e3 2e6 3e9 rad/s\n", "* fit = 99 poles at 1 2 3 rad/s\n"])
def test_stated_fit_with_the_wrong_count_fails(tmp_path, line):
    # a fit needs one point more than it has poles, and no more poles than the model's distinct ones
    path = tmp_path / "fit.spice"
    path.write_text(line + (CASES / "stripline_coarse.spice").read_text())
    with pytest.raises(reduction.ReductionError, match="stated fit of"):
        reduction.reduce_netlist(path)


def test_fit_stated_for_an_rc_network_fails(tmp_path):
    path = tmp_path / "rc.spice"
    path.write_text("* fit = 2 poles at 1 2 3 rad/s\n" + (CASES / "rc_ladder.spice").read_text())
    with pytest.raises(reduction.ReductionError, match="no inductance to fit"):
        reduction.reduce_netlist(path)


def growing_copy(tmp_path, capacitance):
    """The coarse case with a negative 5 ohm across a capacitor at IN2, a right-half-plane pole."""
    text = (CASES / "stripline_coarse.spice").read_text()
    path = tmp_path / "stripline_coarse.spice"
    path.write_text(text.replace(".ends", f"RNEG IN2 0 -5\nCNEG IN2 0 {capacitance}\n.ends"))
    return path


def test_bench_parts_print_their_own_rows(tmp_path, capsys):
    common = ["stripline_coarse", "--case", str(CASES / "{case}.spice"), "--reduced", str(CASES / "{case}.spice"),
              "--work", str(tmp_path / "work")]
    assert bench.main(common + ["--parts", "network"]) == 0
    printed = capsys.readouterr().out
    assert "rhp_poles_stripline_coarse = 0" in printed and "transient_error_pct" not in printed
    assert bench.main(common + ["--parts", "transient"]) == 0
    printed = capsys.readouterr().out
    assert "transient_error_pct_stripline_coarse = 0.000000" in printed and "rhp_poles" not in printed


@pytest.mark.parametrize("capacitance, stops", [(1e-12, False), (1e-18, True)])
def test_bench_transient_of_a_growing_response_fails(tmp_path, capsys, capacitance, stops):
    # a pole of some 1e11 1/s grows to an enormous figure; one of some 1e17 1/s makes ngspice stop
    code = bench.main(["stripline_coarse", "--case", str(CASES / "{case}.spice"),
                       "--reduced", str(growing_copy(tmp_path, capacitance)), "--work", str(tmp_path / "work"),
                       "--parts", "transient"])
    captured = capsys.readouterr()
    if stops:
        assert code == 1
        assert "transient_error_pct" not in captured.out
        assert "Timestep too small" in captured.err
    else:
        assert code == 0
        figure = re.search(r"^transient_error_pct_stripline_coarse = (\S+)$", captured.out, re.M)
        assert float(figure.group(1)) > 1e6
