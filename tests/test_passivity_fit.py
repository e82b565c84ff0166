import copy
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from fewer_nodes.reduction import enforcement, fit as fits, foster, network as nets, passivity
from fewer_nodes.reduction import reduce as reduction, supernodes
from fewer_nodes.reduction.model import reduce_rlc
from fewer_nodes.spice import netlist as spice
from fewer_nodes.spice import ngspice
from fewer_nodes.spice.bench import read_bench

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import nets as bench  # noqa: E402

P = 1e6
F_MAX = 1e6
MILLI = 1e-3


def model(poles, d, e, residues, dc=None, slope=None):
    """A fitted model over the branch matrices given; dc and slope default to the model's own."""
    poles = np.asarray(poles, dtype=float)
    d, e = np.atleast_2d(d).astype(float), np.atleast_2d(e).astype(float)
    residues = np.asarray(residues, dtype=float).reshape(len(poles), *d.shape)
    fit = fits.Fit(poles, d, e, residues, np.zeros(0), np.zeros((0, *d.shape)), np.zeros(d.shape), np.zeros(d.shape),
                   2 * np.pi * F_MAX)
    fit.dc = fit.branches_at_dc() if dc is None else dc
    fit.slope = fit.slope_branches() if slope is None else slope
    return fit


def dipping(capacitance=0.0):
    # y = 0.818 + 1/(1 + s/p) - 1/(1 + s/10p) mS, which dips to -0.18 uS at 3.16 p
    return model([-P, -10 * P], 0.818 * MILLI, capacitance, [P * MILLI, -10 * P * MILLI])


FLOORS = (np.array([[MILLI]]), np.array([[1e-12]]))


def test_one_port_dip_between_samples_is_found_at_its_crossings():
    fit = dipping()
    crossings = passivity.crossings(fit) * 2 * np.pi / P
    assert crossings == pytest.approx([3.0813, 3.2453], rel=1e-3)
    verdict = passivity.test_fitted(fit, F_MAX, *FLOORS)
    assert not verdict.passive
    assert verdict.least_eigenvalue == pytest.approx(-0.18182e-6, rel=1e-3)
    assert verdict.frequency * 2 * np.pi / P == pytest.approx(np.sqrt(10), rel=1e-3)


def test_sampled_sweep_reports_the_deeper_of_two_dips():
    # D = E = 0, so D is not definite and the sweep path runs; each pair dips at sqrt(10) of its slower pole by
    # 9/11 of its residue scale, the pair near 1 MHz twice as deep as the pair near 1 kHz
    p, q = 2 * np.pi * 1e3, 2 * np.pi * 1e6
    for scales in ((1.0, 2.0), (2.0, 1.0)):
        fit = model([-p, -10 * p, -q, -10 * q], 0.0, 0.0,
                    [scales[0] * MILLI * p, -scales[0] * MILLI * 10 * p, scales[1] * MILLI * q,
                     -scales[1] * MILLI * 10 * q])
        verdict = passivity.test_fitted(fit, 1e7, *FLOORS)
        deeper = 1e3 if scales[0] > scales[1] else 1e6
        assert not verdict.passive
        assert verdict.least_eigenvalue == pytest.approx(-(9 / 11) * 2 * MILLI, rel=1e-3)
        assert verdict.frequency == pytest.approx(np.sqrt(10) * deeper, rel=1e-3)


def test_one_port_without_capacitance_has_no_correction_that_keeps_both_equalities():
    # Re dy at 3.16 p is -(10/11) dc_p/p - (1/110) dc_10p/p while de = dc_p/p^2 + dc_10p/(100 p^2) >= 0,
    # so no change lifts the dip without taking E below zero
    with pytest.raises(enforcement.EnforcementError, match="dual has no solution"):
        enforcement.enforce(dipping(), F_MAX, *FLOORS)


def test_one_port_with_a_capacitance_is_repaired_and_keeps_both_equalities():
    fit = dipping(capacitance=1e-12)
    before = copy.deepcopy(fit)
    done = enforcement.enforce(fit, F_MAX, *FLOORS)
    assert done.before.least_eigenvalue < -1.8e-7
    assert done.after.passive
    assert done.after.least_eigenvalue >= done.after.floor
    assert 1 <= done.passes <= enforcement.PASSES
    assert fit.branches_at_dc() == pytest.approx(before.branches_at_dc(), rel=1e-12)
    assert fit.slope_branches() == pytest.approx(before.slope_branches(), rel=1e-9, abs=1e-24)


def coarse_full_order():
    path = ROOT / "tests" / "cases" / "stripline_coarse.spice"
    network = nets.assemble(spice.read_netlist(path))
    built = reduce_rlc(network, network.nodes)
    return built, fits.fit_order(built, 99, 4e9)


def test_stripline_e_with_a_negative_tenth_picofarad_fails_where_a_conductance_floor_passes():
    built, fit = coarse_full_order()
    assert passivity.test_fitted(fit, 4e9, built.y0, built.y_c).passive
    # the ground branch of IN1 lowered until E's least eigenvalue is -0.1 pF
    for _ in range(20):
        fit.e[0, 0] -= np.linalg.eigvalsh(fits.nodal(fit.e))[0] + 0.1e-12
    least_e = np.linalg.eigvalsh(fits.nodal(fit.e))[0]
    assert least_e == pytest.approx(-0.1e-12, rel=1e-2)
    verdict = passivity.test_fitted(fit, 4e9, built.y0, built.y_c)
    assert not verdict.passive
    assert "E has the eigenvalue" in verdict.reason
    assert least_e > passivity.round_off_floor(built.y0)


def test_negative_d_fails():
    built, fit = coarse_full_order()
    fit.d[0, 1] = fit.d[1, 0] = -1e-3
    verdict = passivity.test_fitted(fit, 4e9, built.y0, built.y_c)
    assert not verdict.passive
    assert "D has the eigenvalue" in verdict.reason


def test_dip_above_ten_times_f_max_below_ten_times_the_fastest_pole_fails():
    # the same one-port with its dip moved to 30 f_max; its fastest pole lies near 95 f_max
    pole = 2 * np.pi * 30 * F_MAX / np.sqrt(10)
    fit = model([-pole, -10 * pole], 0.818 * MILLI, 0.0, [pole * MILLI, -10 * pole * MILLI])
    verdict = passivity.test_fitted(fit, F_MAX, *FLOORS)
    assert not verdict.passive
    assert verdict.frequency == pytest.approx(30 * F_MAX, rel=1e-3)


@pytest.mark.parametrize("factor, passive", [(1.01, False), (0.99, True)])
def test_d_just_past_the_round_off_floor(factor, passive):
    conductance = np.array([[2.0, -1.0], [-1.0, 2.0]])
    floor = passivity.round_off_floor(conductance)
    d = np.array([[factor * floor, 0.0], [0.0, 1.0]])
    fit = model([-P], d, np.eye(2) * 1e-12, np.zeros((1, 2, 2)))
    assert passivity.test_fitted(fit, F_MAX, conductance, np.eye(2) * 1e-12).passive == passive


@pytest.mark.parametrize("factor, passive", [(1.01, False), (0.99, True)])
def test_e_just_past_its_own_floor(factor, passive):
    capacitance = np.array([[2e-12, -1e-12], [-1e-12, 2e-12]])
    floor = passivity.round_off_floor(capacitance)
    e = np.array([[factor * floor, 0.0], [0.0, 1e-12]])
    fit = model([-P], np.eye(2), e, np.zeros((1, 2, 2)))
    assert passivity.test_fitted(fit, F_MAX, np.eye(2), capacitance).passive == passive


@pytest.mark.parametrize("found", [[(1.0, -2e-6), (5.0, -1e-6)], [(5.0, -1e-6), (1.0, -2e-6)]])
def test_least_eigenvalue_is_the_deepest_minimum_in_either_order(found):
    assert passivity.deepest(found) == (1.0, -2e-6)


def test_pole_in_the_right_half_plane_fails():
    verdict = passivity.test_fitted(model([1e6], 1e-3, 0.0, [1e3]), F_MAX, *FLOORS)
    assert not verdict.passive
    assert "not in the left half plane" in verdict.reason


def test_model_with_a_value_that_is_not_finite_fails():
    verdict = passivity.test_fitted(model([-P], 1e-3, 0.0, [np.nan]), F_MAX, *FLOORS)
    assert not verdict.passive
    assert "not finite" in verdict.reason


def test_enforcement_with_no_feasible_correction_is_an_error():
    # E = 1e-12 - c / p^2 and D = -c / p cannot both be non-negative once the equalities are kept
    with pytest.raises(enforcement.EnforcementError, match="dual has no solution"):
        enforcement.enforce(model([-P], -1e-3, 1e-12, [1e3]), F_MAX, *FLOORS)


AC = re.compile(r"^current = ([-+0-9.eE]+),\s*([-+0-9.eE]+)$")


def test_verdict_against_an_ngspice_ac_run_of_the_written_one_port(tmp_path):
    # Re y at the dip of the repaired one-port, from the written netlist's current
    fit = dipping(capacitance=1e-12)
    enforcement.enforce(fit, F_MAX, *FLOORS)
    written = foster.realise_rlc(fit, ["A"], "0", spice.Netlist("port", ["A"]))
    path = tmp_path / "port.spice"
    spice.write_subckt(path, written)
    frequency = np.sqrt(10) * P / (2 * np.pi)
    deck = "\n".join(["* repaired one-port at its dip", f".include {path}", "x1 a port", "v1 a 0 dc 0 ac 1",
                      ".control", "set numdgt=15", f"ac lin 1 {frequency:.10g} {frequency:.10g}",
                      "let current = -i(v1)", "print current", f'echo "{ngspice.END_OF_POINTS}"', ".endc", ".end", ""])
    output = ngspice.run(ngspice.Run("one-port ac", tmp_path / "run", deck))
    values = [AC.match(line.strip()) for line in output.splitlines()]
    measured = next(complex(float(match.group(1)), float(match.group(2))) for match in values if match)
    expected = fit.matrix(2j * np.pi * frequency)[0, 0]
    assert measured.real == pytest.approx(passivity.real_part(fit, 2 * np.pi * frequency)[0, 0], rel=1e-6, abs=1e-12)
    assert measured == pytest.approx(expected, rel=1e-6)


RC_PORT = """* rc one-port
.subckt rc A
R1 A m 2k
C1 m 0 1p
R2 A 0 1k
.ends
"""


def test_bench_least_eigenvalue_of_a_written_one_port_by_hand(tmp_path):
    # Re Y is 1 mS at DC and rises toward 1.5 mS, so the least is at DC and positive
    path = tmp_path / "rc.spice"
    path.write_text(RC_PORT)
    netlist, network = bench.case_network(path)
    least, where, floor = bench.least_real_part(netlist, network, 1e9)
    assert least == pytest.approx(1e-3, rel=1e-9)
    assert where == 0.0
    assert floor == pytest.approx(-np.finfo(float).eps * np.linalg.norm([[1.5e-3, -5e-4], [-5e-4, 5e-4]], 2),
                                  rel=1e-9)


F_MAX_INDEFINITE = 2e9


def indefinite_case(drops=True):
    """The stated fit of the indefinite-E case on its own super nodes, with its small arms dropped as the
    reduce stage drops them ahead of the test."""
    path = ROOT / "tests" / "cases" / "stripline_indefinite.spice"
    network = nets.assemble(spice.read_netlist(path))
    sweep = reduction.Sweep(network, F_MAX_INDEFINITE)
    chosen = supernodes.refine(network, F_MAX_INDEFINITE, lambda choice: max(sweep.errors(reduce_rlc(network, choice.nodes).matrix,
                                                                             choice.nodes)), sweep.frequencies)
    built = reduce_rlc(network, chosen.nodes)
    order, points = reduction.stated_fit(path)
    poles = fits.kept_poles(fits.distinct_poles(built.poles), order)
    fit = fits.fit_at(built, poles, -np.array(points), F_MAX_INDEFINITE)
    if drops:
        foster.drop_small_arms(fit, F_MAX_INDEFINITE, sweep.frequencies,
                               lambda model: max(sweep.errors(model.matrix, built.nodes)), fits.ERROR_LIMIT)
    return path, built, fit


def test_indefinite_e_is_caught_and_repaired_by_enforcement():
    path, built, fit = indefinite_case()
    verdict = passivity.test_fitted(fit, F_MAX_INDEFINITE, built.y0, built.y_c)
    assert not verdict.passive
    assert verdict.least_e == pytest.approx(-1.401e-14, rel=1e-2)
    assert verdict.least_e < verdict.capacitance_floor

    # the unenforced realisation grows: right-half-plane poles of its own pencil
    original = spice.read_netlist(path)
    written = foster.realise_rlc(fit, built.nodes, "0", original)
    assert len(bench.right_half_plane(bench.pencil_poles(nets.assemble(written, "0", ports=list(original.ports)))))

    done = enforcement.enforce(fit, F_MAX_INDEFINITE, built.y0, built.y_c)
    assert done.before.least_eigenvalue == pytest.approx(-2.385e-4, rel=1e-2)
    assert done.after.passive
    assert done.after.least_e >= done.after.capacitance_floor
    assert done.after.least_eigenvalue >= done.after.floor
    assert done.after.least_d >= done.after.floor
    written = foster.realise_rlc(fit, built.nodes, "0", original)
    assert not len(bench.right_half_plane(bench.pencil_poles(nets.assemble(written, "0",
                                                                            ports=list(original.ports)))))


def test_enforcement_keeps_the_terminated_responses_of_the_indefinite_case(monkeypatch):
    """Weighed against the largest branch alone, enforcement took the scattering error of this case from 0.82
    to 1.37 percent; weighed against each branch's own size it stays within 1 percent."""
    path, built, fit = indefinite_case()
    network = nets.assemble(spice.read_netlist(path))
    sweep = reduction.Sweep(network, F_MAX_INDEFINITE, read_bench(path, network.ports))
    before = sweep.terminated(fit.matrix, built.nodes)[0]
    largest_alone = copy.deepcopy(fit)
    enforcement.enforce(fit, F_MAX_INDEFINITE, built.y0, built.y_c)
    scattering, response = sweep.terminated(fit.matrix, built.nodes)
    assert before == pytest.approx(0.0082, abs=2e-4)
    assert scattering <= 0.01 and response <= 0.01

    monkeypatch.setattr(enforcement, "BRANCH_FLOOR", 1.0)
    enforcement.enforce(largest_alone, F_MAX_INDEFINITE, built.y0, built.y_c)
    assert sweep.terminated(largest_alone.matrix, built.nodes)[0] > 0.01


@pytest.mark.parametrize("small, weight", [(0.99e-2, 1e2), (1.01e-2, 1 / 1.01e-2)])
def test_branch_weight_is_its_own_size_down_to_the_floor(small, weight):
    # the largest branch at the point is 1 S, so the floor is 0.01 S; both orders of the two branches
    for values in (np.array([[[1.0, small], [small, 0.5]]]), np.array([[[small, 1.0], [1.0, 0.5]]])):
        place = (0, 1) if values[0, 0, 0] == 1.0 else (0, 0)
        assert enforcement.branch_weights(values, *place) == pytest.approx([weight])
        assert enforcement.branch_weights(values, *((0, 0) if place == (0, 1) else (0, 1))) == pytest.approx([1.0])


@pytest.mark.parametrize("value", [0.0, np.nan])
def test_branch_weights_of_a_point_with_no_branch_fail(value):
    with pytest.raises(enforcement.EnforcementError, match="no branch"):
        enforcement.branch_weights(np.full((1, 2, 2), value), 0, 1)


def leak(fit):
    """The largest residue on the common modes, over the largest residue."""
    scale = max(np.abs(fits.nodal(residue)).max() for residue in fit.c)
    return max(np.abs(fits.nodal(residue) @ fit.common_modes()).max() for residue in fit.c) / scale


def test_fit_keeps_the_common_modes_out_and_enforcement_takes_them_out():
    _, built, fit = indefinite_case(drops=False)
    # one common mode for each floating strip
    assert fit.common_modes().shape[1] == 2
    # up to the accuracy of the least-squares solve, against 6 percent with a weight for each branch
    assert leak(fit) < 1e-6

    _, built, fit = indefinite_case()
    enforcement.enforce(fit, F_MAX_INDEFINITE, built.y0, built.y_c)
    assert leak(fit) < 1e-12


def test_enforcement_that_runs_out_of_passes_is_an_error():
    _, built, fit = indefinite_case()
    with pytest.raises(enforcement.EnforcementError, match="not passive after 1 passes") as caught:
        enforcement.enforce(fit, F_MAX_INDEFINITE, built.y0, built.y_c, passes=1)
    assert caught.value.record.passes == 1


def test_schur_complement_on_the_complement_of_the_common_modes_by_hand():
    matrix = np.array([[2.0, 1.0], [1.0, 1.0]])
    mode = np.array([[1.0], [0.0]])
    # 1 - 1 * (1/2) * 1 on the second node
    complement, basis = enforcement.restricted(matrix, mode, -1e-15)
    assert complement.ravel() == pytest.approx([0.5])
    assert np.abs(basis.ravel()) == pytest.approx([0.0, 1.0])
    # a block on the modes at round-off counts as zero, so the complement is the block on the rest
    complement, _ = enforcement.restricted(np.array([[1e-16, 0.0], [0.0, 3.0]]), mode, -1e-15)
    assert complement.ravel() == pytest.approx([3.0])
    complement, basis = enforcement.restricted(matrix, np.zeros((2, 0)), -1e-15)
    assert complement is matrix and basis == pytest.approx(np.eye(2))
