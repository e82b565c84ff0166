"""Passivity enforcement by the linearised least-squares correction of Gustavsen and Semlyen
(On Passivity of the Super Node Algorithm, section VI, equations 24 to 26).

The poles stay fixed. d, e and the residues of every branch move by the least
weighted change of the branch admittances over the sweep, under one constraint
at each violation the test finds and the two equalities of every branch.
"""

import copy
import time
from dataclasses import dataclass, field

import numpy as np
import scipy.linalg as la
from scipy.optimize import nnls

from . import passivity
from .network import NetworkError

PASSES = 20
LEVEL = 10.0
OVERSHOOT = 0.5
RIDGE = 1e-12
NNLS_ITERATIONS = 10000
HALVINGS = 10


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


def branch_weights(vector, size):
    """v^T Y v as a sum over branches: (v_i - v_j)^2 for a branch between i and j, v_i^2 to the datum."""
    weights = np.subtract.outer(vector, vector) ** 2
    np.fill_diagonal(weights, vector ** 2)
    return weights


def response_rows(fit, kept, omega):
    """d(y)/d(d, e, c_l) of one branch at s = j omega, for its kept poles."""
    return np.concatenate([[1.0, 1j * omega], 1.0 / (1j * omega - fit.poles[kept])])


def real_rows(fit, kept, where, omega):
    if where == "D":
        return np.concatenate([[1.0, 0.0], np.zeros(len(kept))])
    if where == "E":
        return np.concatenate([[0.0, 1.0], np.zeros(len(kept))])
    return response_rows(fit, kept, omega).real


def branch_null_space(fit, kept, omega_top):
    """Changes of one branch that keep its DC value and first moment, in (d, e, c_l) through the scaled
    unknowns (d, e omega_top, c_l / sigma_l), whose columns are of one size."""
    poles = fit.poles[kept]
    scale = np.diag(np.concatenate([[1.0, 1.0 / omega_top], -poles]))
    bound = np.vstack([np.concatenate([[1.0, 0.0], -1.0 / poles]),
                       np.concatenate([[0.0, 1.0], -1.0 / poles ** 2])])
    return scale @ la.null_space(bound @ scale)


def constraint_rows(fit, points, verdict):
    """(where, frequency, eigenvalue, vector, level) for every eigenpair at every constrained point, as it is now.

    A violated eigenvalue must rise above zero by half its depth, which the
    linearisation's error then eats into. Every other may fall to the round-off
    floor and no further, so that a pass that lifts one eigenvalue cannot push
    another below zero in the same linearisation.
    """
    rows = []
    for where, frequency in points:
        if where == "Re Y":
            matrix = passivity.real_part(fit, 2 * np.pi * frequency)
        else:
            matrix = passivity.nodal(fit.d if where == "D" else fit.e)
        values, vectors = la.eigh((matrix + matrix.T) / 2)
        floor = verdict.capacitance_floor if where == "E" else verdict.floor
        for index, value in enumerate(values):
            level = max(-LEVEL * floor, -OVERSHOOT * value) if value < floor else floor
            rows.append((where, frequency, value, vectors[:, index], level))
    return rows


def correction(fit, verdict, points, frequencies):
    """One linearised step: the least weighted change that lifts the least eigenvalue at every
    constrained point to a small level above zero."""
    size = fit.d.shape[0]
    omegas = 2 * np.pi * np.asarray(frequencies)
    # a branch without residues has no change that keeps both its equalities, so it stays as it is
    active = [(first, second) for first in range(size) for second in range(first, size)
              if np.any(fit.c[:, first, second])]

    # per-branch Hessian over the sweep, weighted by each branch's own size, in the null space of its equalities
    blocks = []
    for first, second in active:
        kept = np.flatnonzero(fit.c[:, first, second])
        null = branch_null_space(fit, kept, omegas[-1])
        rows = np.array([response_rows(fit, kept, omega) for omega in omegas])
        values = np.array([fit.branches(1j * omega)[first, second] for omega in omegas])
        weights = 1.0 / np.maximum(np.abs(values), np.finfo(float).tiny)
        weighted = (rows * weights[:, None]) @ null
        hessian = (weighted.conj().T @ weighted).real
        hessian += RIDGE * np.trace(hessian) / max(len(hessian), 1) * np.eye(len(hessian))
        blocks.append((kept, null, hessian))

    # constraints v^T Re(dY) v >= level - lambda
    targets, rows_by_branch = [], []
    for where, frequency, value, vector, level in constraint_rows(fit, points, verdict):
        targets.append(level - value)
        weights = branch_weights(vector, size)
        rows_by_branch.append([weights[first, second] * real_rows(fit, kept, where, 2 * np.pi * frequency) @ null
                               for (first, second), (kept, null, _) in zip(active, blocks)])

    # w = L^T z per branch turns the objective into |w|^2, so the step is the least-distance point of
    # M w >= t, found through its dual by non-negative least squares (Lawson and Hanson)
    targets = np.array(targets)
    factors = [la.cholesky(hessian, lower=True) for _, _, hessian in blocks]
    rows = np.array([np.concatenate([la.solve_triangular(factor, part, lower=True)
                                     for factor, part in zip(factors, row)]) for row in rows_by_branch])
    sizes = np.linalg.norm(rows, axis=1)
    movable = sizes > 0
    if np.any(targets[~movable] > 0):
        raise EnforcementError(f"the dual has no solution: {int(np.sum(targets[~movable] > 0))} violated "
                               f"eigenvalues lie where no branch can move with both equalities kept")
    rows, targets = rows[movable] / sizes[movable, None], targets[movable] / sizes[movable]

    stacked = np.vstack([rows.T, targets[None, :]])
    unit = np.zeros(stacked.shape[0])
    unit[-1] = 1.0
    multipliers, _ = nnls(stacked, unit, maxiter=NNLS_ITERATIONS)
    residual = stacked @ multipliers - unit
    if abs(residual[-1]) < np.finfo(float).eps:
        raise EnforcementError(f"the dual has no solution: the {len(targets)} constraints cannot all be met "
                               f"with the poles fixed and both equalities kept")
    distance = -residual[:-1] / residual[-1]

    changes, start = [], 0
    for factor in factors:
        size = factor.shape[0]
        changes.append(la.solve_triangular(factor, distance[start:start + size], lower=True, trans="T"))
        start += size
    return [(branch, kept, null @ change) for branch, (kept, null, _), change in zip(active, blocks, changes)]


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
    points, history = [], []
    for number in range(passes):
        if verdict.passive:
            return Enforcement(before, verdict, number, time.perf_counter() - started, history)
        found = [(violation.where, violation.frequency) for violation in verdict.violations]
        points += [point for point in dict.fromkeys(found) if point not in points]
        try:
            steps = correction(fit, verdict, points, frequencies)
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
