"""Passivity test of the reduced model (On Passivity of the Super Node Algorithm, section V)."""

from dataclasses import dataclass

import numpy as np
import scipy.linalg as la
import scipy.sparse as sp
import scipy.sparse.linalg as sla

from .admittance import eliminate
from .fit import nodal

SWEEP_POINTS = 200
LARGE = 400
GOLDEN_STEPS = 40
GOLDEN = (np.sqrt(5) - 1) / 2


@dataclass
class Verdict:
    passive: bool
    reason: str
    least_eigenvalue: float
    floor: float
    frequency: float


def round_off_floor(matrix):
    """-n eps ||G||_2: an eigenvalue down to this counts as non-negative."""
    if sp.issparse(matrix):
        if matrix.shape[0] == 0:
            return 0.0
        if matrix.shape[0] > LARGE:
            norm = float(sla.svds(matrix.astype(float), k=1, return_singular_vectors=False, random_state=0)[0])
            return -matrix.shape[0] * np.finfo(float).eps * norm
        matrix = matrix.toarray()
    matrix = np.asarray(matrix)
    if matrix.size == 0:
        return 0.0
    return -matrix.shape[0] * np.finfo(float).eps * la.norm(matrix, 2)


def least_eigenvalue(matrix):
    matrix = np.asarray(matrix)
    if matrix.size == 0:
        return 0.0
    return float(la.eigvalsh((matrix + matrix.T) / 2, subset_by_index=[0, 0])[0])


def element_signs(netlist):
    """Names of elements whose value no passive RC network has."""
    wrong = []
    for item in netlist.elements:
        if item.kind in "RL" and item.value <= 0:
            wrong.append(item.name)
        elif item.kind == "C" and item.value < 0:
            wrong.append(item.name)
    return wrong


def port_admittance(conductance, capacitance, ports, omega):
    """Admittance of the model at its ports, with the other super nodes eliminated."""
    return eliminate(conductance + 1j * omega * capacitance, ports)


def sweep_rc(model, ports, f_max, points=200):
    """Least eigenvalue of Re Y at the ports from f_max/1e6 to 10 f_max, at DC and at f_max."""
    conductance, capacitance = model.sparse_matrices()
    frequencies = np.unique(np.concatenate([[0.0, f_max], np.geomspace(f_max / 1e6, 10 * f_max, points)]))
    least, where = min((least_eigenvalue(port_admittance(conductance, capacitance, ports,
                                                         2 * np.pi * frequency).real), frequency)
                       for frequency in frequencies)
    return least, float(where), len(frequencies)


def test_rc(model, netlist, ports, f_max, points=200):
    """An RC model is passive by construction where every element is non-negative; the sweep is for the report."""
    wrong = element_signs(netlist)
    conductance, _ = model.sparse_matrices()
    floor = round_off_floor(conductance)
    least, where, count = sweep_rc(model, ports, f_max, points)
    if wrong:
        return Verdict(False, f"elements of the wrong sign: {', '.join(wrong[:5])}", least, floor, where)
    if least < floor:
        return Verdict(False, f"least eigenvalue of Re Y {least:.3e} at {where:.3g} Hz is below the "
                       f"round-off floor {floor:.3e}", least, floor, where)
    return Verdict(True, f"pure RC with non-negative elements; least eigenvalue of Re Y over {count} "
                   f"frequencies is {least:.3e} at {where:.3g} Hz", least, floor, where)


@dataclass
class Violation:
    """A local minimum of the least eigenvalue of Re Y, or a negative eigenvalue of D or E."""
    where: str
    frequency: float
    eigenvalue: float
    vector: np.ndarray


@dataclass
class FitVerdict:
    passive: bool
    reason: str
    least_eigenvalue: float
    frequency: float
    floor: float
    capacitance_floor: float
    least_d: float
    least_e: float
    crossings: list
    violations: list

    @property
    def summary(self):
        return {"passive": self.passive, "reason": self.reason, "least_eigenvalue": self.least_eigenvalue,
                "frequency": self.frequency, "floor": self.floor, "capacitance_floor": self.capacitance_floor,
                "least_d": self.least_d, "least_e": self.least_e,
                "crossings_hz": [float(value) for value in self.crossings]}


def real_part(fit, omega):
    """Re Y(j omega) = D + sum_l C_l sigma_l / (omega^2 + sigma_l^2), symmetric."""
    sigmas = -fit.poles
    branches = fit.d + np.tensordot(sigmas / (omega ** 2 + sigmas ** 2), fit.c, axes=1)
    return nodal(branches)


def least_pair(matrix):
    values, vectors = la.eigh((matrix + matrix.T) / 2)
    return float(values[0]), vectors[:, 0]


def crossings(fit):
    """Frequencies in Hz where an eigenvalue of Re Y crosses zero, from the half-size test matrix
    S = A (B D^-1 C - A) of the state-space form with A = diag(lambda_l I), B = [I ... I] and C = [C_1 ... C_m]."""
    size, order = fit.d.shape[0], len(fit.poles)
    d_matrix = nodal(fit.d)
    state = np.kron(np.diag(fit.poles), np.eye(size))
    inputs = np.tile(np.eye(size), (order, 1))
    outputs = np.hstack([nodal(fit.c[pole]) for pole in range(order)])
    test = state @ (inputs @ np.linalg.solve(d_matrix, outputs) - state)
    values = la.eigvals(test)
    real = values[(np.abs(values.imag) <= 1e-9 * np.abs(values).max()) & (values.real > 0)].real
    return np.sort(np.sqrt(real)) / (2 * np.pi)


def golden_minimum(function, low, high, steps=GOLDEN_STEPS):
    """Minimum of function on [low, high] in log frequency, by a golden-section search of steps steps."""
    left, right = np.log(low), np.log(high)
    first, second = right - GOLDEN * (right - left), left + GOLDEN * (right - left)
    first_value, second_value = function(np.exp(first)), function(np.exp(second))
    for _ in range(steps):
        if first_value <= second_value:
            right, second, second_value = second, first, first_value
            first = right - GOLDEN * (right - left)
            first_value = function(np.exp(first))
        else:
            left, first, first_value = first, second, second_value
            second = left + GOLDEN * (right - left)
            second_value = function(np.exp(second))
    return (np.exp(first), first_value) if first_value <= second_value else (np.exp(second), second_value)


def sweep_band(fit, f_max):
    """f_max/1e6 to ten times the fastest kept pole, and never short of f_max."""
    fastest = np.abs(fit.poles).max() / (2 * np.pi) if len(fit.poles) else f_max
    return f_max / 1e6, max(10 * fastest, f_max)


def definite(fit, floor):
    """D counts as positive definite where its least eigenvalue clears the round-off floor's size."""
    return least_pair(nodal(fit.d))[0] > -floor


def minima(fit, f_max, floor, points=SWEEP_POINTS):
    """Local minima of the least eigenvalue of Re Y: between crossings where D is positive definite,
    otherwise from the sweep, each refined by a golden-section search; DC and f_max are taken too."""
    def least(frequency):
        return least_pair(real_part(fit, 2 * np.pi * frequency))[0]

    low, high = sweep_band(fit, f_max)
    found = [(0.0, least(0.0)), (f_max, least(f_max))]
    if definite(fit, floor):
        edges = [low, *[value for value in crossings(fit) if low < value < high], high]
        for start, end in zip(edges, edges[1:]):
            found.append(golden_minimum(least, start, end))
        return found
    frequencies = np.geomspace(low, high, points)
    values = [least(frequency) for frequency in frequencies]
    for index, value in enumerate(values):
        before = values[index - 1] if index > 0 else np.inf
        after = values[index + 1] if index + 1 < len(values) else np.inf
        if value <= before and value <= after:
            found.append(golden_minimum(least, frequencies[max(index - 1, 0)],
                                        frequencies[min(index + 1, len(values) - 1)]))
    return found


def deepest(found):
    """The (frequency, eigenvalue) pair of least eigenvalue, the lower frequency on a tie."""
    return min(found, key=lambda item: (item[1], item[0]))


def test_fitted(fit, f_max, conductance, capacitance):
    """The positive-realness test of a fitted model Y(s) = D + s E + sum_l C_l / (s - lambda_l).

    conductance and capacitance are the nodal G and C that set the round-off floors,
    -n eps ||G||_2 for D and Re Y and -n eps ||C||_2 for E.
    """
    floor, capacitance_floor = round_off_floor(conductance), round_off_floor(capacitance)
    violations = []
    if not all(np.all(np.isfinite(values)) for values in (fit.poles, fit.d, fit.e, fit.c)):
        return FitVerdict(False, "the model holds a value that is not finite", np.nan, np.nan,
                          floor, capacitance_floor, np.nan, np.nan, [], [])
    if np.any(fit.poles >= 0):
        pole = float(fit.poles.max())
        return FitVerdict(False, f"the pole {pole:.4e} rad/s is not in the left half plane", np.nan, np.nan,
                          floor, capacitance_floor, np.nan, np.nan, [], [])
    d_values, d_vectors = la.eigh(nodal(fit.d))
    e_values, e_vectors = la.eigh(nodal(fit.e))
    violations += [Violation("D", np.inf, float(value), d_vectors[:, index])
                   for index, value in enumerate(d_values) if value < floor]
    violations += [Violation("E", np.inf, float(value), e_vectors[:, index])
                   for index, value in enumerate(e_values) if value < capacitance_floor]
    found = minima(fit, f_max, floor)
    for frequency, value in found:
        if value < floor:
            violations.append(Violation("Re Y", float(frequency), float(value),
                                        least_pair(real_part(fit, 2 * np.pi * frequency))[1]))
    frequency, least = deepest(found)
    found_crossings = list(crossings(fit)) if definite(fit, floor) else []
    reasons = []
    if d_values[0] < floor:
        reasons.append(f"D has the eigenvalue {d_values[0]:.3e} S below {floor:.3e}")
    if e_values[0] < capacitance_floor:
        reasons.append(f"E has the eigenvalue {e_values[0]:.3e} F below {capacitance_floor:.3e}")
    if least < floor:
        reasons.append(f"the least eigenvalue of Re Y is {least:.3e} S at {frequency:.4g} Hz, below {floor:.3e}")
    reason = "; ".join(reasons) or (f"every pole is negative, D and E are non-negative and the least eigenvalue "
                                    f"of Re Y is {least:.3e} S at {frequency:.4g} Hz")
    return FitVerdict(not reasons, reason, float(least), float(frequency), floor, capacitance_floor,
                      float(d_values[0]), float(e_values[0]), found_crossings, violations)
