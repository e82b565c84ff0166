"""Passivity enforcement by the linearised least-squares correction of Gustavsen and Semlyen
(On Passivity of the Super Node Algorithm, section VI, equations 24 to 26).

The poles stay fixed. d, e and the residues of every branch move by the least
weighted change of the branch admittances over the sweep, under constraints at
each violation the test finds, on D and E, and on the common modes of floating
nets, with the two equalities of every branch kept.
"""

import copy
import time
from dataclasses import dataclass, field

import numpy as np
import scipy.linalg as la
from scipy.optimize import nnls

from . import fit as fits, passivity
from .network import NetworkError

PASSES = 20
LEVEL = 10.0
OVERSHOOT = 0.5
RIDGE = 1e-12
NNLS_ITERATIONS = 10000
HALVINGS = 10
EQUALITY_RCOND = 1e-10
MOVABLE = 1e-9
BRANCH_FLOOR = 0.01


class EnforcementError(NetworkError):
    """A model that enforcement cannot make passive: an infeasible dual, or still failing after the last pass."""

    def __init__(self, message, record=None):
        super().__init__(message)
        self.record = record


@dataclass
class Enforcement:
    before: passivity.FitVerdict
    after: passivity.FitVerdict
    passes: int
    seconds: float
    history: list = field(default_factory=list)


def pair_weights(first, second):
    """a^T Y b as a sum over branches: (a_i - a_j)(b_i - b_j) for a branch between i and j, a_i b_i to the datum."""
    weights = np.multiply.outer(first, second)
    weights = weights + weights.T
    weights = (np.diag(weights)[:, None] + np.diag(weights)[None, :]) / 2 - weights
    np.fill_diagonal(weights, first * second)
    return weights


def response_rows(fit, kept, omega):
    """d(y)/d(d, e, c_l) of one branch at s = j omega, for its kept poles."""
    return np.concatenate([[1.0, 1j * omega], 1.0 / (1j * omega - fit.poles[kept])])


def real_rows(fit, kept, where, at):
    """d/d(d, e, c_l) of one branch's part of what a constraint bounds: Re y at omega = at, d, e, or the
    residue of the pole whose index is at."""
    if where == "D":
        return np.concatenate([[1.0, 0.0], np.zeros(len(kept))])
    if where == "E":
        return np.concatenate([[0.0, 1.0], np.zeros(len(kept))])
    if where == "C":
        return np.concatenate([[0.0, 0.0], (kept == at).astype(float)])
    return response_rows(fit, kept, at).real


def branch_weights(values, first, second):
    """The weight of one branch's change at each point: the inverse of its own size, or of BRANCH_FLOOR of the
    largest branch there where it is smaller, as the scattering error holds each entry. Weighed against the
    largest branch alone, a small coupling branch could move by a large share of itself."""
    values = np.asarray(values)
    largest = np.abs(values).reshape(len(values), -1).max(axis=1)
    sizes = np.maximum(np.abs(values[:, first, second]), BRANCH_FLOOR * largest)
    if not np.all(np.isfinite(sizes) & (sizes > 0)):
        raise EnforcementError("a sweep point has no branch that is finite and not zero to weigh changes against")
    return 1.0 / sizes


def branch_null_space(fit, kept, omega_top):
    """Changes of one branch that keep its DC value and first moment, in (d, e, c_l) through the scaled
    unknowns (d, e omega_top, c_l / sigma_l), whose columns are of one size."""
    poles = fit.poles[kept]
    scale = np.diag(np.concatenate([[1.0, 1.0 / omega_top], -poles]))
    bound = np.vstack([np.concatenate([[1.0, 0.0], -1.0 / poles]),
                       np.concatenate([[0.0, 1.0], -1.0 / poles ** 2])])
    return scale @ la.null_space(bound @ scale)


def level(value, floor):
    """The least value an eigenvalue may take after the step. A violated one must rise above zero by half
    its depth and at least LEVEL floors, which the next linearisation then eats into; any other may fall
    to LEVEL floors above zero, and no lower than it now is."""
    margin = -LEVEL * floor
    if value < floor:
        return max(margin, -OVERSHOOT * value)
    return min(value, margin)


def restricted(matrix, modes, floor):
    """The matrix's Schur complement on the complement Q of the common modes, with the basis Q.

    The residues' change is zero on the common modes, so only the block on Q moves,
    and the matrix is non-negative where its block on the modes is and this
    complement is. A block on the modes at round-off, such as D's, counts as zero.
    """
    if not modes.shape[1]:
        return matrix, np.eye(len(matrix))
    others = la.null_space(modes.T)
    on_modes, across = modes.T @ matrix @ modes, others.T @ matrix @ modes
    values, vectors = la.eigh((on_modes + on_modes.T) / 2)
    inverse = sum((np.outer(vector, vector) / value for value, vector in zip(values, vectors.T) if value > -floor),
                  np.zeros_like(on_modes))
    return others.T @ matrix @ others - across @ inverse @ across.T, others


def constraint_rows(fit, points, verdict, modes):
    """Inequalities (where, frequency, first vector, second vector, least change) on a^T (Delta M) b, and
    equalities of the same form with their exact change.

    At each point of Re Y, and for D and E, every eigenpair of the matrix's
    restriction to the complement of the common modes gives an inequality. D and E
    are linear in the unknowns, so their restriction's change is also held diagonal
    in its own eigenvectors, and each of their eigenvalues then moves by exactly its
    row. Every residue is taken to zero on the common modes.
    """
    least, equal = [], []
    for where, frequency in points:
        if where == "Re Y":
            matrix, floor = passivity.real_part(fit, 2 * np.pi * frequency), verdict.floor
        else:
            matrix = passivity.nodal(fit.d if where == "D" else fit.e)
            floor = verdict.capacitance_floor if where == "E" else verdict.floor
        matrix, others = restricted(matrix, modes, floor)
        values, vectors = la.eigh((matrix + matrix.T) / 2)
        vectors = others @ vectors
        least += [(where, frequency, vector, vector, level(value, floor) - value)
                  for value, vector in zip(values, vectors.T)]
        if where != "Re Y":
            equal += [(where, frequency, vectors[:, first], vectors[:, second], 0.0)
                      for first in range(len(values)) for second in range(first + 1, len(values))]
    # the fit keeps the common modes out of every residue up to the accuracy of its solve, which on a
    # floating strip can lie above the floor, and a small arm solved again brings them back: each pass
    # takes them out
    for pole in range(len(fit.poles)):
        leaks = modes.T @ passivity.nodal(fit.c[pole])
        equal += [("C", pole, mode, column, -leak) for mode, row in zip(modes.T, leaks)
                  for column, leak in zip(np.eye(fit.d.shape[0]), row)]
    return least, equal


class Unknowns:
    """The changes of every branch that has residues, in the null space of its two equalities, scaled to
    w = L^T z so that the objective, the weighted squared change of every branch admittance over the
    sweep, is |w|^2. A branch without residues has no change that keeps both its equalities."""

    def __init__(self, fit, frequencies):
        self.fit = fit
        size = fit.d.shape[0]
        omegas = 2 * np.pi * np.asarray(frequencies)
        self.active = [(first, second) for first in range(size) for second in range(first, size)
                       if np.any(fit.c[:, first, second])]
        values = np.array([fit.branches(1j * omega) for omega in omegas])
        self.blocks = []
        for first, second in self.active:
            kept = np.flatnonzero(fit.c[:, first, second])
            null = branch_null_space(fit, kept, omegas[-1])
            rows = np.array([response_rows(fit, kept, omega) for omega in omegas])
            weighted = (rows * branch_weights(values, first, second)[:, None]) @ null
            hessian = (weighted.conj().T @ weighted).real
            hessian += RIDGE * np.trace(hessian) / max(len(hessian), 1) * np.eye(len(hessian))
            self.blocks.append((kept, null, la.cholesky(hessian, lower=True)))
        self.size = sum(factor.shape[0] for _, _, factor in self.blocks)

    def branch_rows(self, where, frequency):
        """Each branch's row over its own part of w, for a unit change of that branch in M, where M is Re Y at
        frequency, D, E or the residue of pole frequency."""
        argument = frequency if where == "C" else 2 * np.pi * frequency
        return [la.solve_triangular(factor, real_rows(self.fit, kept, where, argument) @ null, lower=True)
                for kept, null, factor in self.blocks]

    def rows(self, items):
        """a^T (Delta M) b of each item (where, frequency, a, b) as a row over w."""
        found, rows = {}, []
        for where, frequency, first_vector, second_vector in (item[:4] for item in items):
            key = (where, frequency)
            if key not in found:
                found[key] = self.branch_rows(where, frequency)
            weights = pair_weights(first_vector, second_vector)
            rows.append(np.concatenate([weights[first, second] * row
                                        for (first, second), row in zip(self.active, found[key])]))
        return np.array(rows).reshape(len(items), self.size)

    def steps(self, distance):
        """Each branch's change in (d, e, c_l) from w."""
        steps, start = [], 0
        for branch, (kept, null, factor) in zip(self.active, self.blocks):
            size = factor.shape[0]
            steps.append((branch, kept, null @ la.solve_triangular(factor, distance[start:start + size],
                                                                   lower=True, trans="T")))
            start += size
        return steps


def correction(fit, verdict, points, frequencies, modes):
    """One linearised step: the least weighted change that lifts every constrained eigenvalue to its level."""
    unknowns = Unknowns(fit, frequencies)
    least, equal = constraint_rows(fit, points, verdict, modes)
    rows, targets = unknowns.rows(least), np.array([item[4] for item in least])

    # the equalities are eliminated: w = w_0 + Z u, with w_0 their least-norm solution and Z an orthonormal
    # basis of their null space, so that |w|^2 = |w_0|^2 + |u|^2; a row that Z takes to round-off of its
    # own size cannot move
    held, changes = unknowns.rows(equal), np.array([item[4] for item in equal])
    particular = la.lstsq(held, changes)[0] if equal else np.zeros(unknowns.size)
    basis = la.null_space(held, rcond=EQUALITY_RCOND) if equal else np.eye(unknowns.size)
    targets = targets - rows @ particular
    whole = np.linalg.norm(rows, axis=1)
    rows = rows @ basis

    # the step is the least-distance point of M u >= t, found through its dual by non-negative least
    # squares (Lawson and Hanson)
    sizes = np.linalg.norm(rows, axis=1)
    movable = sizes > MOVABLE * whole
    stuck = [item for item, target, free in zip(least, targets, movable) if target > 0 and not free]
    if stuck:
        where, frequency = stuck[0][:2]
        place = where if where in ("D", "E") else f"{where} at {frequency:.4g} Hz"
        raise EnforcementError(f"the dual has no solution: {len(stuck)} violated eigenvalues, the first of "
                               f"{place}, lie where no branch can move with both equalities kept")
    rows, targets = rows[movable] / sizes[movable, None], targets[movable] / sizes[movable]
    if not len(targets):
        return unknowns.steps(particular)
    stacked = np.vstack([rows.T, targets[None, :]])
    unit = np.zeros(stacked.shape[0])
    unit[-1] = 1.0
    multipliers, _ = nnls(stacked, unit, maxiter=NNLS_ITERATIONS)
    residual = stacked @ multipliers - unit
    if abs(residual[-1]) < np.finfo(float).eps:
        raise EnforcementError(f"the dual has no solution: the {len(targets)} constraints cannot all be met "
                               f"with the poles fixed and both equalities kept")
    return unknowns.steps(particular + basis @ (-residual[:-1] / residual[-1]))


def apply(fit, steps, share=1.0):
    """Move the residues, then close both equalities again in plain units, as the fit does."""
    for (first, second), kept, change in steps:
        c = fit.c[:, first, second].copy()
        c[kept] += share * change[2:]
        fit.set_branch(first, second, fit.dc[first, second] + np.sum(c[kept] / fit.poles[kept]),
                       fit.slope[first, second] + np.sum(c[kept] / fit.poles[kept] ** 2), c)


def shortfall(fit, f_max, floor, capacitance_floor):
    """How far the model is from passive: the worst of the deepest refined minimum of Re Y, the least
    eigenvalue of D and that of E, each in units of its own round-off floor."""
    least = passivity.deepest(passivity.minima(fit, f_max, floor))[1]
    least_d = passivity.least_pair(passivity.nodal(fit.d))[0]
    least_e = passivity.least_pair(passivity.nodal(fit.e))[0]
    return max(0.0, least / floor, least_d / floor, least_e / capacitance_floor)


def step(fit, steps, f_max, floor, capacitance_floor):
    """Apply the step, halved until the shortfall falls, at most HALVINGS times; the step's own
    linearisation can overshoot where the least eigenvalue bends between constrained points."""
    before = shortfall(fit, f_max, floor, capacitance_floor)
    share = 1.0
    for _ in range(HALVINGS):
        trial = copy.deepcopy(fit)
        apply(trial, steps, share)
        if shortfall(trial, f_max, floor, capacitance_floor) < before:
            break
        share /= 2
    apply(fit, steps, share)
    fit.zero_round_off()
    return share


def enforce(fit, f_max, conductance, capacitance, passes=PASSES):
    """Correct fit in place until the test passes, at most passes times.

    Every point once constrained stays constrained, because enforcement leaves the
    least eigenvalue near zero where it acted and a later pass must not undo it.
    """
    started = time.perf_counter()
    before = verdict = passivity.test_fitted(fit, f_max, conductance, capacitance)
    low, high = passivity.sweep_band(fit, f_max)
    frequencies = np.geomspace(low, high, passivity.SWEEP_POINTS)
    modes = fit.common_modes()
    # D and E are held from the first pass, so that no pass takes them below zero
    points, history = [("D", np.inf), ("E", np.inf)], []
    for number in range(passes):
        if verdict.passive:
            return Enforcement(before, verdict, number, time.perf_counter() - started, history)
        found = [(violation.where, violation.frequency) for violation in verdict.violations]
        points += [point for point in dict.fromkeys(found) if point not in points]
        try:
            steps = correction(fit, verdict, points, frequencies, modes)
        except EnforcementError as error:
            raise EnforcementError(str(error), Enforcement(before, verdict, number, time.perf_counter() - started,
                                                           history)) from None
        share = step(fit, steps, f_max, verdict.floor, verdict.capacitance_floor)
        verdict = passivity.test_fitted(fit, f_max, conductance, capacitance)
        history.append({"pass": number + 1, "constraints": len(points), "step": share,
                        "least_eigenvalue": verdict.least_eigenvalue,
                        "frequency": verdict.frequency, "least_d": verdict.least_d, "least_e": verdict.least_e})
    if verdict.passive:
        return Enforcement(before, verdict, passes, time.perf_counter() - started, history)
    raise EnforcementError(f"not passive after {passes} passes: {verdict.reason}",
                           Enforcement(before, verdict, passes, time.perf_counter() - started, history))
