import copy

import numpy as np
import pytest

from fewer_nodes.reduction import fit as fits, foster, network as nets, supernodes
from fewer_nodes.reduction.admittance import SuperNodeAdmittance
from fewer_nodes.reduction.model import reduce_rlc, rl_poles
from fewer_nodes.spice import netlist as spice

# two series R-L sections from P to Q through n, coupled by K; a third branch from D to the datum
COUPLED = """* coupled sections
.subckt coupled P Q D
R1 P m1 0.5
L1 m1 n 2n
R2 n m2 1.5
L2 m2 Q 6n
R3 D m3 1
L3 m3 0 4n
K12 L1 L2 0.25
K13 L1 L3 0.1
C1 n 0 1p
C2 P 0 0.2p
C3 Q 0 0.3p
C4 n D 0.1p
.ends
"""


def write(tmp_path, text, name="case.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.fixture
def coupled(tmp_path):
    return nets.assemble(spice.read_netlist(write(tmp_path, COUPLED)))


def test_series_chains_become_branches_with_summed_mutuals(coupled):
    assert coupled.nodes == ["P", "Q", "D", "n"]
    assert [name for _, _, name in coupled.branches] == ["R1+L1", "R2+L2", "R3+L3"]
    assert np.allclose(coupled.R.diagonal(), [0.5, 1.5, 1.0], rtol=1e-15)
    mutual_12 = 0.25 * np.sqrt(2e-9 * 6e-9)
    mutual_13 = 0.1 * np.sqrt(2e-9 * 4e-9)
    expected = [[2e-9, mutual_12, mutual_13], [mutual_12, 6e-9, 0], [mutual_13, 0, 4e-9]]
    assert np.allclose(coupled.L.toarray(), expected, rtol=1e-12, atol=0)


def test_chain_of_two_inductors_adds_their_mutual_twice(tmp_path):
    text = "* chain\n.subckt chain A B\nL1 A m 1n\nL2 m B 3n\nR1 A B 1\nK1 L1 L2 0.5\nC1 B 0 1p\n.ends\n"
    network = nets.assemble(spice.read_netlist(write(tmp_path, text)))
    inductance = network.L.toarray()
    chained = [index for index, (_, _, name) in enumerate(network.branches) if name == "L1+L2"]
    assert len(chained) == 1
    assert inductance[chained[0], chained[0]] == pytest.approx(1e-9 + 3e-9 + 2 * 0.5 * np.sqrt(3e-18), rel=1e-12)


def test_single_branch_pole_and_residue_by_hand(tmp_path):
    # one R-L branch from A to the datum: Y = 1/(R + sL), pole -R/L, residue 1/L
    text = "* one branch\n.subckt one A\nR1 A m 2\nL1 m 0 4n\nC1 A 0 1p\n.ends\n"
    network = nets.assemble(spice.read_netlist(write(tmp_path, text)))
    poles, vectors = rl_poles(network, ["A"])
    assert poles == pytest.approx([-2 / 4e-9], rel=1e-12)
    assert (vectors @ vectors.T)[0, 0] == pytest.approx(1 / 4e-9, rel=1e-12)


def test_model_is_exact_at_dc_and_keeps_the_first_moment_row_sums(coupled):
    model = reduce_rlc(coupled, ["P", "Q", "D"])
    y0, y1 = model.moments()
    assert np.allclose(y0, model.y0, rtol=0, atol=1e-12 * np.abs(model.y0).max())
    assert np.allclose(y1.sum(axis=1), model.y1.sum(axis=1), rtol=1e-9, atol=0)


def test_model_matches_the_schur_complement_with_no_internal_capacitance(tmp_path):
    text = COUPLED.replace("C1 n 0 1p\n", "").replace("C4 n D 0.1p\n", "")
    network = nets.assemble(spice.read_netlist(write(tmp_path, text)))
    exact = SuperNodeAdmittance(network, ["P", "Q", "D"])
    model = reduce_rlc(network, ["P", "Q", "D"])
    for frequency in (1e6, 1e9, 1e11):
        s = 2j * np.pi * frequency
        assert np.allclose(model.matrix(s), exact.matrix(s), rtol=1e-9, atol=1e-12 * np.abs(exact.matrix(s)).max())


def test_branch_without_inductance_is_refused(tmp_path):
    text = "* bare\n.subckt bare A B\nR1 A B 1\nL1 B m 1n\nR2 m 0 1\nC1 A 0 1p\n.ends\n"
    network = nets.assemble(spice.read_netlist(write(tmp_path, text)))
    with pytest.raises(nets.NetworkError, match="needs both R and L"):
        rl_poles(network, ["A", "B"])


# electrical length

def ladder(tmp_path, sections, inductance=1e-9, capacitance=1e-12):
    lines = ["* lc ladder", f".subckt lc A B"]
    names = ["A"] + [f"n{index}" for index in range(1, sections)] + ["B"]
    for index in range(sections):
        lines.append(f"R{index} {names[index]} m{index} 0.01")
        lines.append(f"L{index} m{index} {names[index + 1]} {inductance}")
    for index, name in enumerate(names):
        lines.append(f"C{index} {name} 0 {capacitance}")
    lines.append(".ends")
    return nets.assemble(spice.read_netlist(write(tmp_path, "\n".join(lines) + "\n")))


def test_electrical_length_by_hand(tmp_path):
    network = ladder(tmp_path, 4)
    lengths = supernodes.electrical_lengths(network, [network.index["A"]])
    assert lengths[network.index["n3"]] == pytest.approx(3 * np.sqrt(1e-9 * 1e-12), rel=1e-12)


def test_node_just_beyond_a_tenth_of_the_period_is_promoted(tmp_path):
    # the middle node of four sections lies two sections, 2 sqrt(LC) = 63.2 ps, from A and B
    network = ladder(tmp_path, 4)
    middle = 2 * np.sqrt(1e-9 * 1e-12)
    beyond = supernodes.choose(network, supernodes.LENGTH_SHARE / middle * 1.001)
    within = supernodes.choose(network, supernodes.LENGTH_SHARE / middle * 0.999)
    assert beyond.reasons.get("n2") == "electrical length"
    assert "n2" not in within.nodes


@pytest.mark.parametrize("order", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_farthest_node_is_promoted_whichever_side_is_longer(tmp_path, order):
    # A - n1 - B - n2 - C with unequal sections: the farther of n1 and n2 goes first
    first, second = order
    text = (f"* two arms\n.subckt arms A B C\nR1 A m1 0.01\nL1 m1 n1 {first}\nR2 n1 m2 0.01\nL2 m2 B {first}\n"
            f"R3 B m3 0.01\nL3 m3 n2 {second}\nR4 n2 m4 0.01\nL4 m4 C {second}\n"
            "C1 n1 0 1p\nC2 n2 0 1p\nC3 A 0 1p\nC4 B 0 1p\nC5 C 0 1p\n.ends\n")
    network = nets.assemble(spice.read_netlist(write(tmp_path, text)))
    lengths = {name: np.sqrt(value * 1e-12) for name, value in (("n1", first), ("n2", second))}
    farther, nearer = sorted(lengths, key=lengths.get, reverse=True)
    f_max = supernodes.LENGTH_SHARE / ((lengths[farther] + lengths[nearer]) / 2)
    chosen = supernodes.choose(network, f_max)
    assert chosen.reasons.get(farther) == "electrical length"
    assert nearer not in chosen.nodes


# fit

def test_repeated_poles_are_merged_and_order_follows_the_distinct_count():
    poles = [-1e6, -1e6 * (1 + 1e-12), -3e6, -5e6]
    assert fits.distinct_poles(poles) == pytest.approx([-1e6, -3e6, -5e6])
    assert fits.kept_poles(fits.distinct_poles(poles), 2) == pytest.approx([-1e6, -5e6])


def test_pole_in_the_right_half_plane_is_refused():
    with pytest.raises(nets.NetworkError, match="left half plane"):
        fits.distinct_poles([-1e6, 2e6])


def test_fit_with_every_pole_is_exact(coupled):
    model = reduce_rlc(coupled, ["P", "Q", "D"])
    fit = fits.fit_order(model, len(fits.distinct_poles(model.poles)), 10e9)
    for frequency in (1e5, 1e8, 1e10):
        s = 2j * np.pi * frequency
        assert np.allclose(fit.matrix(s), model.matrix(s), rtol=1e-6, atol=1e-9 * np.abs(model.matrix(s)).max())
    y0, y1 = model.moments()
    assert np.allclose(fits.nodal(fit.branches_at_dc()), y0, rtol=0, atol=1e-9 * np.abs(y0).max())
    assert np.allclose(fits.nodal(fit.slope_branches()), y1, rtol=0, atol=1e-9 * np.abs(y1).max())


def test_order_rises_until_the_error_is_under_the_limit(coupled):
    model = reduce_rlc(coupled, ["P", "Q", "D", "n"])
    errors = iter([0.0101, 0.0099])
    fit = fits.fit_model(model, 10e9, lambda _: next(errors))
    assert [item["order"] for item in fit.history] == [2, 3]


def test_fit_that_misses_at_every_order_is_an_error(coupled):
    model = reduce_rlc(coupled, ["P", "Q", "D"])
    with pytest.raises(fits.FitError, match="no order meets 1%"):
        fits.fit_model(model, 10e9, lambda _: 0.0101)


# small arms, on a one-port whose branch is known in closed form

F_MAX = 1e9
FREQUENCIES = np.geomspace(F_MAX / 1e3, F_MAX, 20)


def one_port(poles, residues, capacitance=1e-12):
    poles, residues = np.asarray(poles, dtype=float), np.asarray(residues, dtype=float)

    def branch(s):
        return s * capacitance + np.sum(residues / (s - poles))

    points = fits.match_points(np.sort(poles)[::-1], F_MAX, len(poles) + 1)
    fit = fits.Fit(np.sort(poles)[::-1], np.zeros((1, 1)), np.zeros((1, 1)), np.zeros((len(poles), 1, 1)),
                   points, np.array([[[branch(point)]] for point in points]),
                   np.array([[np.sum(-residues / poles)]]), np.array([[capacitance - np.sum(residues / poles ** 2)]]),
                   2 * np.pi * F_MAX)
    fit.set_branch(0, 0, *fit.refit(0, 0, np.arange(len(poles))))

    def error(model):
        return max(abs(model.matrix(2j * np.pi * frequency)[0, 0] - branch(2j * np.pi * frequency))
                   / abs(branch(2j * np.pi * frequency)) for frequency in FREQUENCIES)

    return fit, error


def test_small_slow_arm_is_solved_away_and_folding_it_fails():
    # the arm at -1e5 rad/s is under 1e-6 of its branch, but its first moment is 5 pF against a 1 pF branch
    fit, error = one_port([-1e5, -1e6, -1e7], [0.05, 1e3, 1e5])
    assert error(fit) < 1e-6
    folded = copy.deepcopy(fit)
    slow = int(np.flatnonzero(folded.poles == -1e5)[0])
    foster.fold(folded, 0, 0, slow)
    assert error(folded) > 1.0

    drops = foster.drop_small_arms(fit, F_MAX, FREQUENCIES, error, 0.01)
    assert drops == {"folded": 0, "solved again": 1, "kept": 0}
    assert fit.c[slow, 0, 0] == 0
    assert error(fit) < 0.01


@pytest.mark.parametrize("factor, dropped", [(0.99, True), (1.01, False)])
def test_arm_just_past_the_small_share_is_kept(factor, dropped):
    fit, error = one_port([-1e5, -1e6, -1e7], [0.05, 1e3, 1e5])
    slow = int(np.flatnonzero(fit.poles == -1e5)[0])
    omegas = 2 * np.pi * FREQUENCIES
    scale = factor * foster.SMALL_ARM / foster.arm_share(fit, 0, 0, slow, omegas)
    fit, error = one_port([-1e5, -1e6, -1e7], [0.05 * scale, 1e3, 1e5])
    share = foster.arm_share(fit, 0, 0, slow, omegas)
    assert (share <= foster.SMALL_ARM) == dropped
    drops = foster.drop_small_arms(fit, F_MAX, FREQUENCIES, lambda _: 0.0, 0.01)
    assert (drops["solved again"] == 1) == dropped


@pytest.mark.parametrize("factor, kind", [(1.01, "folded"), (0.99, "solved again")])
def test_only_an_arm_above_ten_times_f_max_is_folded(factor, kind):
    fast = -factor * foster.FOLD_MARGIN * 2 * np.pi * F_MAX
    fit, _ = one_port([-1e7, -1e9, fast], [1e4, 1e7, 1e3])
    drops = foster.drop_small_arms(fit, F_MAX, FREQUENCIES, lambda _: 0.0, 0.01)
    assert drops[kind] == 1


def test_drop_that_would_pass_the_limit_is_undone():
    fit, _ = one_port([-1e5, -1e6, -1e7], [0.05, 1e3, 1e5])
    before = fit.c.copy()
    drops = foster.drop_small_arms(fit, F_MAX, FREQUENCIES, lambda _: 0.02, 0.01)
    assert drops == {"folded": 0, "solved again": 0, "kept": 1}
    assert np.array_equal(fit.c, before)


def test_foster_arms_by_hand():
    # y = 0.5 + s 2p + 4e9/(s + 1e9) - 2e9/(s + 2e9): an R-L arm, and an R-C arm whose DC conductance leaves d
    fit = fits.Fit(np.array([-1e9, -2e9]), np.array([[0.5]]), np.array([[2e-12]]), np.array([[[4e9]], [[-2e9]]]),
                   np.zeros(0), np.zeros((0, 1, 1)), np.array([[1.0]]), np.array([[1.0]]), 1.0)
    netlist = spice.Netlist("one", ["A"])
    elements = {item.name: item for item in foster.realise_rlc(fit, ["A"], "0", netlist).elements}
    values = {name: item.value for name, item in elements.items()}
    assert values["R0"] == pytest.approx(1e9 / 4e9)
    assert values["L1"] == pytest.approx(1 / 4e9)
    assert values["R2"] == pytest.approx(2e9 / 2e9)
    assert values["C3"] == pytest.approx(2e9 / 2e9 ** 2)
    assert values["R4"] == pytest.approx(1 / (0.5 - 1.0))
    assert values["C5"] == pytest.approx(2e-12)
