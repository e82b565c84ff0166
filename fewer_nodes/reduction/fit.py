"""Real-pole fit of the branch admittances (On Passivity of the Super Node Algorithm, section III.C, equation 18).

    y(s) = d + s e + sum_l c_l / (s - lambda_l)

with poles common to every branch of one network, matched on the negative real
axis and held to each branch's DC value and first moment.
"""

from dataclasses import dataclass, field

import numpy as np
import scipy.linalg as la

from .admittance import branch_admittances
from .network import NetworkError

REPEATED = 1e-9
FIRST_ORDER = 2
LAST_ORDER = 8
ERROR_LIMIT = 0.01
ZERO_BRANCH = 1e-13


class FitError(NetworkError):
    """A network whose fit misses the admittance limit at every order."""


def distinct_poles(poles):
    """Poles from slowest to fastest, those within REPEATED of the previous one merged."""
    ordered = sorted(float(pole) for pole in poles)[::-1]
    merged = []
    for pole in ordered:
        if pole >= 0:
            raise NetworkError(f"the pole {pole:.4e} rad/s is not in the left half plane")
        if merged and abs(pole - merged[-1]) <= REPEATED * abs(merged[-1]):
            continue
        merged.append(pole)
    return np.array(merged)


def kept_poles(distinct, order):
    """The slowest half of order and the fastest rest, as the paper's step 3 takes them."""
    if order >= len(distinct):
        return np.array(distinct)
    slow = (order + 1) // 2
    return np.concatenate([distinct[:slow], distinct[len(distinct) - (order - slow):]])


def match_points(kept, f_max, count):
    """One point below the slowest pole and count - 1 log-spaced from twice the fastest kept pole to 2 pi f_max.

    The two equalities already hold the branch at DC, so the points go where d,
    s e and the residues part: a single fast point cannot tell d from s e on the
    real axis, and the striplines' poles all lie decades below f_max.
    """
    slowest, fastest = abs(kept[0]), abs(kept[-1])
    top = max(2 * np.pi * f_max, 4 * fastest)
    fast = count - 1
    points = np.concatenate([[slowest / 100], np.geomspace(2 * fastest, top, fast) if fast > 1 else [top] * fast])
    return -points


def constraints(poles, omega_reference):
    """The DC value and first moment of a branch, in the scaled unknowns (d, e w_ref, c_l / sigma_l)."""
    sigmas = -poles
    return np.vstack([np.concatenate([[1.0, 0.0], np.ones(len(poles))]),
                      np.concatenate([[0.0, 1.0], -omega_reference / sigmas])])


def design(points, poles, omega_reference):
    sigmas = -poles
    return np.column_stack([np.ones(len(points)), points / omega_reference,
                            *(sigma / (points - pole) for sigma, pole in zip(sigmas, poles))])


def point_weights(values):
    """One weight for each match point, the inverse of the largest branch there, the same for every branch.

    The small values of the fast group then count as much as the DC end. Because
    every branch is solved by one linear map, a mode that Y_RL does not see, such
    as the common mode of a floating strip, stays out of every residue matrix, as
    it is out of the data.
    """
    sizes = np.abs(np.asarray(values)).reshape(len(values), -1).max(axis=1)
    return 1.0 / np.maximum(sizes, np.finfo(float).tiny)


def solve_branch(poles, points, values, dc, slope, omega_reference, weights):
    """d, e and the residues of one branch: least squares at the points, weighted by point, under its two
    equalities."""
    poles = np.asarray(poles, dtype=float)
    bound = constraints(poles, omega_reference)
    target = np.array([dc, slope * omega_reference])
    particular = la.lstsq(bound, target)[0]
    free = la.null_space(bound)
    rows = design(points, poles, omega_reference)
    scaled = np.array(particular)
    if free.shape[1]:
        reduced = (rows @ free) * weights[:, None]
        scaled = particular + free @ la.lstsq(reduced, (values - rows @ particular) * weights)[0]
    residues = scaled[2:] * -poles

    # both equalities closed in plain units, so that round-off in the scaled solve does not reach Y(0)
    return dc + np.sum(residues / poles), slope + np.sum(residues / poles ** 2), residues


@dataclass
class Fit:
    """Branch matrices of d, e and the residues; branch (i, i) runs from node i to the datum."""
    poles: np.ndarray
    d: np.ndarray
    e: np.ndarray
    c: np.ndarray
    points: np.ndarray
    values: np.ndarray
    dc: np.ndarray
    slope: np.ndarray
    omega_reference: float
    history: list = field(default_factory=list)
    # the common mode of each floating net, which Y_RL does not see at any frequency, as columns
    modes: np.ndarray | None = None

    def common_modes(self):
        return self.modes if self.modes is not None else np.zeros((self.d.shape[0], 0))

    @property
    def order(self):
        return len(self.poles)

    def branches(self, s):
        return self.d + s * self.e + np.tensordot(1.0 / (s - self.poles), self.c, axes=1)

    def matrix(self, s):
        return nodal(self.branches(s))

    def branches_at_dc(self):
        return self.d - np.tensordot(1.0 / self.poles, self.c, axes=1)

    def slope_branches(self):
        return self.e - np.tensordot(1.0 / self.poles ** 2, self.c, axes=1)

    def refit(self, first, second, kept):
        """Solve one branch again with only the kept poles, under the same equalities."""
        d, e, residues = solve_branch(self.poles[kept], self.points, self.values[:, first, second],
                                      self.dc[first, second], self.slope[first, second], self.omega_reference,
                                      point_weights(self.values))
        c = np.zeros(len(self.poles))
        c[kept] = residues
        return d, e, c

    def zero_round_off(self):
        """Residues under ZERO_BRANCH of the largest are round-off, and become exact zeros with both equalities
        of their branch closed again; as arms they would hold tera-ohm resistors on fractions of an attofarad."""
        small = (np.abs(self.c) <= ZERO_BRANCH * np.abs(self.c).max()) & (self.c != 0)
        for first, second in {tuple(sorted(pair)) for pair in zip(*np.nonzero(small.any(axis=0)))}:
            c = np.where(small[:, first, second], 0.0, self.c[:, first, second])
            self.set_branch(first, second, self.dc[first, second] + np.sum(c / self.poles),
                            self.slope[first, second] + np.sum(c / self.poles ** 2), c)

    def set_branch(self, first, second, d, e, c):
        for i, j in {(first, second), (second, first)}:
            self.d[i, j], self.e[i, j] = d, e
            self.c[:, i, j] = c


def nodal(branches):
    """Equations 16 and 17 read backwards: Y_ij = -y_ij and Y_ii the sum of node i's branches."""
    matrix = -np.array(branches, copy=True)
    np.fill_diagonal(matrix, 0.0)
    np.fill_diagonal(matrix, np.diag(branches) - matrix.sum(axis=1))
    return matrix


def common_modes(conductance):
    """The null space of Y_RL(0) within its round-off floor, -n eps ||G||_2.

    Y_RL(0) = -sum_p r_p r_p^T / lambda_p with every lambda_p negative, so a vector
    it takes to zero is orthogonal to every residue vector and Y_RL(s) takes it to
    zero at every s: the common mode of a net with no R-L path to the datum.
    """
    values, vectors = la.eigh(conductance)
    floor = conductance.shape[0] * np.finfo(float).eps * np.abs(values).max() if len(values) else 0.0
    return vectors[:, np.abs(values) <= floor]


def pole_groups(poles, distinct):
    """The distinct pole that each pole of the model was merged into."""
    return [int(np.argmin(np.abs(distinct - pole))) for pole in poles]


def full_order(model, f_max):
    """The model itself at the number of its distinct poles: merged residues, d = 0 and e = Y_C.

    Least squares would give the same fit, with round-off in d that the passivity
    test's floor can see on networks with large DC conductance.
    """
    distinct = distinct_poles(model.poles)
    residues = np.zeros((len(distinct), *model.y_c.shape))
    for pole, group in enumerate(pole_groups(model.poles, distinct)):
        residues[group] += np.outer(model.vectors[:, pole], model.vectors[:, pole])
    y0, y1 = model.moments()
    size = len(model.nodes)

    # residues at round-off, such as a floating strip's path to the datum, are exact zeros
    residues = np.array([branch_admittances(residue) for residue in residues])
    residues[np.abs(residues) <= ZERO_BRANCH * np.abs(residues).max()] = 0.0

    # the match points stay with the fit, so that a small arm can be solved away later
    points = match_points(distinct, f_max, len(distinct) + 1)
    values = np.array([branch_admittances(model.matrix(point)).real for point in points])
    return Fit(distinct, np.zeros((size, size)), branch_admittances(model.y_c), residues, points, values,
               branch_admittances(y0), branch_admittances(y1), 2 * np.pi * f_max, modes=common_modes(y0))


def fit_order(model, order, f_max):
    """Fit every branch of the model with order poles at order + 1 match points."""
    distinct = distinct_poles(model.poles)
    if order >= len(distinct):
        return full_order(model, f_max)
    poles = kept_poles(distinct, order)
    return fit_at(model, poles, match_points(poles, f_max, len(poles) + 1), f_max)


def fit_at(model, poles, points, f_max):
    """Fit every branch of the model with the poles given, by least squares at the points given."""
    values = np.array([branch_admittances(model.matrix(point)).real for point in points])
    y0, y1 = model.moments()
    dc, slope = branch_admittances(y0), branch_admittances(y1)
    size = len(model.nodes)
    fit = Fit(np.asarray(poles), np.zeros((size, size)), np.zeros((size, size)), np.zeros((len(poles), size, size)),
              np.asarray(points), values, dc, slope, 2 * np.pi * f_max, modes=common_modes(y0))
    scale = np.abs(values).max()
    for first in range(size):
        for second in range(first, size):
            resistive = values[:, first, second] - points * slope[first, second]
            if max(np.abs(resistive).max(), abs(dc[first, second])) <= ZERO_BRANCH * scale:
                # a branch with no R or L part beyond round-off, such as a floating strip's path to the datum
                fit.set_branch(first, second, 0.0, slope[first, second], np.zeros(len(poles)))
                continue
            fit.set_branch(first, second, *fit.refit(first, second, np.arange(len(poles))))
    fit.zero_round_off()
    return fit


def orders(model, last=LAST_ORDER):
    distinct = len(distinct_poles(model.poles))
    if not distinct:
        raise FitError(f"{model.name}: Y_RL has no pole to fit")
    return range(min(FIRST_ORDER, distinct), min(last, distinct) + 1)


def fit_model(model, f_max, port_error, limit=ERROR_LIMIT, last=LAST_ORDER, accept=None, stated=None):
    """Raise the order from FIRST_ORDER until the port-admittance error is under limit.

    port_error maps a Fit to its worst error from f_max/1e3 to f_max. The order never exceeds the
    number of distinct poles, and each order tried is kept in the history. accept, where
    given, takes a fit that meets the limit and returns whether it stands and what to record;
    a fit it refuses sends the loop to the next order. stated, where given, is the one
    (order, match points) that a case file states, and is the only fit tried.
    """
    history = []
    if stated is not None:
        order, points = stated
        distinct = distinct_poles(model.poles)
        if not FIRST_ORDER <= order <= len(distinct) or len(points) != order + 1:
            raise FitError(f"{model.name}: the stated fit of {order} poles at {len(points)} points needs "
                           f"{FIRST_ORDER} to {len(distinct)} poles and one point more than poles")
        candidates = [(order, lambda: fit_at(model, kept_poles(distinct, order), -np.asarray(points), f_max))]
    else:
        candidates = [(order, lambda order=order: fit_order(model, order, f_max)) for order in orders(model, last)]
    for order, make in candidates:
        fit = make()
        error = port_error(fit)
        item = {"order": order, "error": error, "poles": fit.poles.tolist()}
        history.append(item)
        if error > limit:
            continue
        if accept is not None:
            standing, record = accept(fit)
            item.update(record)
            if not standing:
                continue
        fit.history = history
        return fit
    tried = ", ".join(f"m = {item['order']}: {item['error']:.3%}" + (f" ({item['refused']})" if "refused" in item else "")
                      for item in history)
    raise FitError(f"{model.name}: no order meets {limit:.0%} with a passive model ({tried})")
