import re

import numpy as np
import pytest

from fewer_nodes.reduction import network as nets
from fewer_nodes.reduction.admittance import SuperNodeAdmittance
from fewer_nodes.reduction.passivity import least_eigenvalue, round_off_floor
from fewer_nodes.reduction.prima import element_count, realise, reduce_prima
from fewer_nodes.spice import netlist as spice
from fewer_nodes.spice import ngspice

LADDER = """* three-section RC ladder
.subckt ladder P Q
R1 P n1 100
R2 n1 n2 200
R3 n2 Q 300
C1 n1 0 1f
C2 n2 0 2f
C3 Q 0 3f
.ends
"""

RL_LINE = """* resistor and inductor in series
.subckt rl_line P Q
R1 P a 10
L1 a Q 1n
C1 Q 0 1f
.ends
"""

FLOATING = """* resistor between the ports with nothing to the datum, beside a grounded one
.subckt floating P Q
R1 P Q 100
R2 m 0 50
.ends
"""

CURRENT = re.compile(r"^current(\d+) = ([-+0-9.eE]+),\s*([-+0-9.eE]+)$")


def rc_line(segments=100):
    """10 ohm and 1 fF a segment from P to Q, the capacitance at the far end of each."""
    names = ["P"] + [f"n{number}" for number in range(1, segments)] + ["Q"]
    lines = [f"* {segments}-segment RC line", ".subckt line P Q"]
    for number in range(segments):
        lines.append(f"R{number + 1} {names[number]} {names[number + 1]} 10")
        lines.append(f"C{number + 1} {names[number + 1]} 0 1f")
    return "\n".join(lines + [".ends", ""])


def assembled(tmp_path, text):
    path = tmp_path / "case.spice"
    path.write_text(text)
    return nets.assemble(spice.read_netlist(path), ports=["P", "Q"])


@pytest.fixture
def ladder(tmp_path):
    return assembled(tmp_path, LADDER)


@pytest.fixture
def line(tmp_path):
    return assembled(tmp_path, rc_line())


def relative_error(model, exact, frequency):
    s = 2j * np.pi * frequency
    wanted = exact.matrix(s)
    return np.abs(model.matrix(s) - wanted).max() / np.abs(wanted).max()


def test_full_order_is_exact_on_the_ladder(ladder):
    model = reduce_prima(ladder, len(ladder.nodes) - len(ladder.ports))
    exact = SuperNodeAdmittance(ladder, ["P", "Q"])
    assert model.ports == ["P", "Q"]
    for frequency in (1e8, 1e10, 1e12):
        assert relative_error(model, exact, frequency) < 1e-9


def test_reduced_line_is_close_at_low_frequency_and_drifts_above(line):
    model = reduce_prima(line, 2)
    exact = SuperNodeAdmittance(line, ["P", "Q"])
    errors = [relative_error(model, exact, frequency) for frequency in (1e7, 1e9, 1e11)]
    assert model.order == 2
    assert errors[0] < 0.01
    assert errors[0] < errors[1] < errors[2]


def test_reduced_matrices_are_symmetric_and_positive_semidefinite(line):
    model = reduce_prima(line, 6)
    for matrix in (model.Gr, model.Cr):
        assert np.array_equal(matrix, matrix.T)
        assert least_eigenvalue(matrix) >= round_off_floor(matrix)
    assert np.array_equal(model.Br, np.eye(8)[:, :2])


def test_order_rounds_up_to_whole_blocks(line):
    assert reduce_prima(line, 3).order == 4


@pytest.mark.parametrize("order", [0, -2, 2.5])
def test_order_that_is_not_a_positive_whole_number_fails(ladder, order):
    with pytest.raises(ValueError, match="ladder: the order must be a positive whole number"):
        reduce_prima(ladder, order)


def test_network_with_inductance_fails(tmp_path):
    with pytest.raises(ValueError, match="rl_line: PRIMA here takes a network without inductance"):
        reduce_prima(assembled(tmp_path, RL_LINE), 2)


def test_network_without_capacitance_to_the_datum_fails(tmp_path):
    with pytest.raises(ValueError, match="floating: G \\+ s0 C is singular"):
        reduce_prima(assembled(tmp_path, FLOATING), 2)


def test_realised_model_against_an_ngspice_ac_run(tmp_path, line):
    # first column of the model's admittance at 1 GHz against the port currents of the written netlist
    model = reduce_prima(line, 4)
    written = realise(model, "line_prima", ["A", "B"])
    path = tmp_path / "line_prima.spice"
    spice.write_subckt(path, written)
    assert element_count(path.read_text()) == len(written.elements)
    assert any(item.value < 0 for item in written.elements)

    frequency = 1e9
    lines = ["* PRIMA model of the RC line at one frequency", f".include {path}", "x1 p0 p1 line_prima",
             "v0 p0 0 dc 0 ac 1", "v1 p1 0 dc 0 ac 0", ".control", "set numdgt=15",
             f"ac lin 1 {frequency:g} {frequency:g}", "let current0 = -i(v0)", "let current1 = -i(v1)",
             "print current0", "print current1", f'echo "{ngspice.END_OF_POINTS}"', ".endc", ".end", ""]
    output = ngspice.run(ngspice.Run("prima line ac", tmp_path / "run", "\n".join(lines)))
    currents = {}
    for text in output.splitlines():
        match = CURRENT.match(text.strip())
        if match:
            currents[int(match.group(1))] = complex(float(match.group(2)), float(match.group(3)))
    assert sorted(currents) == [0, 1]

    expected = model.matrix(2j * np.pi * frequency)[:, 0]
    measured = np.array([currents[0], currents[1]])
    assert measured == pytest.approx(expected, rel=1e-6)
