import numpy as np
import pytest

from fewer_nodes.reduction import network as nets, supernodes
from fewer_nodes.reduction.admittance import SuperNodeAdmittance, branch_admittances
from fewer_nodes.reduction.model import reduce_rc
from fewer_nodes.spice import netlist as spice

FF = 1e-15

# three sections from P to Q: 100, 200 and 300 ohm, with 1, 2 and 3 fF at n1, n2 and Q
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


@pytest.fixture
def ladder(tmp_path):
    path = tmp_path / "ladder.spice"
    path.write_text(LADDER)
    return nets.assemble(spice.read_netlist(path), ports=["P", "Q"])


def test_dc_admittance_is_the_series_resistance(ladder):
    y0, _ = SuperNodeAdmittance(ladder, ["P", "Q"]).moments()
    assert np.allclose(y0, np.array([[1, -1], [-1, 1]]) / 600.0, rtol=1e-12, atol=0)


def test_first_moment_solved_by_hand(ladder):
    # weights of n1 and n2 on (P, Q) are (5/6, 1/6) and (1/2, 1/2)
    _, y1 = SuperNodeAdmittance(ladder, ["P", "Q"]).moments()
    expected = np.array([[43, 23], [23, 127]]) / 36.0 * FF
    assert np.allclose(y1, expected, rtol=1e-12, atol=0)


def test_dc_weights_solved_by_hand(ladder):
    admittance = SuperNodeAdmittance(ladder, ["P", "Q"])
    order = [ladder.nodes[node] for node in admittance.partition.internal]
    weights = dict(zip(order, admittance.weights()))
    assert np.allclose(weights["n1"], [5 / 6, 1 / 6], rtol=1e-12)
    assert np.allclose(weights["n2"], [1 / 2, 1 / 2], rtol=1e-12)


def test_grounded_capacitance_moved_by_dc_weights(ladder):
    model = reduce_rc(ladder, ["P", "Q"])
    grounded = {model.nodes[first]: value for first, second, value in model.capacitances if second is None}
    assert grounded["P"] == pytest.approx(11 / 6 * FF, rel=1e-12)
    assert grounded["Q"] == pytest.approx(25 / 6 * FF, rel=1e-12)
    assert all(second is None for _, second, _ in model.capacitances)
    assert [(first, second) for first, second, _ in model.conductances] == [(0, 1)]
    assert model.conductances[0][2] == pytest.approx(1 / 600.0, rel=1e-12)


def test_model_keeps_row_sums_of_the_first_moment(ladder):
    model = reduce_rc(ladder, ["P", "Q"])
    _, capacitance = model.matrices()
    assert np.allclose(capacitance.sum(axis=1), model.y1.sum(axis=1), rtol=1e-12, atol=0)


def test_branch_admittances_are_row_sums_and_negated_entries():
    matrix = np.array([[3.0, -1.0], [-1.0, 2.0]])
    assert np.array_equal(branch_admittances(matrix), np.array([[2.0, 1.0], [1.0, 1.0]]))


def test_reduced_ladder_has_only_non_negative_elements(ladder):
    chosen = supernodes.choose(ladder, 100e9)
    model = reduce_rc(ladder, chosen.nodes)
    assert all(value > 0 for _, _, value in model.conductances)
    assert all(value > 0 for _, _, value in model.capacitances)


def test_nodal_and_augmented_forms_agree(ladder):
    admittance = SuperNodeAdmittance(ladder, ["P", "Q"])
    conductance = ladder.conductance().toarray()
    capacitance = ladder.C.toarray()
    index = ladder.index
    ports = [index["P"], index["Q"]]
    inner = [index["n1"], index["n2"]]
    s = 2j * np.pi * 30e9
    matrix = conductance + s * capacitance
    schur = matrix[np.ix_(ports, ports)] - matrix[np.ix_(ports, inner)] @ np.linalg.solve(
        matrix[np.ix_(inner, inner)], matrix[np.ix_(inner, ports)])
    assert np.allclose(admittance.matrix(s), schur, rtol=1e-12)
