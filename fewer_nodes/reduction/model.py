"""The full-frequency-range model Y3(s) = Y_RL(s) + s Y_C (On Passivity of the Super Node Algorithm, section III.B, equation 13).

Without inductance Y_RL is the exact Schur complement G_red of the
conductance matrix. With inductance it is the pole-residue form of equation 14.
Y_C lumps the capacitance of every eliminated node onto the super nodes by its
DC voltage weights.
"""

from collections import defaultdict
from dataclasses import dataclass

import numpy as np
import scipy.linalg as la
import scipy.sparse as sp

from .admittance import IslandAdmittance, SuperNodeAdmittance
from .network import NetworkError

SHARE_FLOOR = 1e-3
ISLAND_SUPER_NODES = 1000


@dataclass
class RCModel:
    name: str
    nodes: list
    datum: str
    conductances: list
    capacitances: list
    y0: np.ndarray
    y1: np.ndarray

    def matrices(self):
        """Nodal G and C of the written elements, over the super nodes."""
        size = len(self.nodes)
        return nodal(self.conductances, size), nodal(self.capacitances, size)

    def sparse_matrices(self):
        """The same as sparse matrices, for models with thousands of super nodes."""
        size = len(self.nodes)
        return sparse_nodal(self.conductances, size), sparse_nodal(self.capacitances, size)


def weight_rows(admittance):
    """DC weights of every network node on the super nodes, as {super node: weight}."""
    partition = admittance.partition
    rows = {}
    for position, node in enumerate(partition.super_nodes):
        rows[node] = {position: 1.0}
    weights = admittance.weights()
    if sp.issparse(weights):
        weights = weights.tocsr()
        for position, node in enumerate(partition.internal):
            start, end = weights.indptr[position], weights.indptr[position + 1]
            order = np.argsort(weights.indices[start:end], kind="stable")
            rows[node] = {int(weights.indices[start + place]): float(weights.data[start + place])
                          for place in order if weights.data[start + place] != 0}
    else:
        for position, node in enumerate(partition.internal):
            row = weights[position]
            rows[node] = {column: row[column] for column in np.flatnonzero(row)}
    rows[None] = {}
    return rows


def lumped_capacitance(network, admittance):
    """Move each capacitor to the super nodes in proportion to the product of the DC weights of its ends."""
    rows = weight_rows(admittance)
    grounded = defaultdict(float)
    coupling = defaultdict(float)
    for first, second, value in network.capacitors:
        if first is None or second is None:
            for node, weight in rows[second if first is None else first].items():
                grounded[node] += value * weight
            continue
        for node, weight in rows[first].items():
            for other, other_weight in rows[second].items():
                if node != other:
                    coupling[(min(node, other), max(node, other))] += value * weight * other_weight
    return grounded, merge_small_shares(coupling, network, admittance)


def merge_small_shares(coupling, network, admittance):
    """A coupling share under SHARE_FLOOR of its net pair's total joins that pair's largest share."""
    nets = network.nets()
    super_nets = [nets[node] for node in admittance.partition.super_nodes]
    groups = defaultdict(list)
    for pair in sorted(coupling):
        first, second = (super_nets[node] for node in pair)
        groups[(min(first, second), max(first, second))].append(pair)
    merged = {}
    for pairs in groups.values():
        total = sum(coupling[pair] for pair in pairs)
        largest = max(pairs, key=lambda pair: (coupling[pair], pair))
        kept = {pair: coupling[pair] for pair in pairs if coupling[pair] >= SHARE_FLOOR * total}
        kept[largest] = kept.get(largest, 0.0) + sum(coupling[pair] for pair in pairs if pair not in kept)
        merged.update(kept)
    return merged


def datum_conductances(network, partition):
    """Conductance from each super node straight to the datum; eliminated nodes never reach the datum."""
    position = {node: place for place, node in enumerate(partition.super_nodes)}
    resistances = network.R.diagonal()
    to_datum = defaultdict(float)
    for number, (first, second, name) in enumerate(network.branches):
        if (first is None) == (second is None):
            continue
        node = second if first is None else first
        if node not in position:
            raise NetworkError(f"{network.name}: {network.nodes[node]} reaches the datum through {name} "
                               f"but is not a super node")
        to_datum[position[node]] += 1.0 / resistances[number]
    return to_datum


def reduce_rc(network, super_nodes):
    if network.has_inductance:
        raise NetworkError(f"{network.name}: the RC model needs a network without inductance")
    if len(super_nodes) > ISLAND_SUPER_NODES:
        admittance = IslandAdmittance(network, super_nodes)
    else:
        admittance = SuperNodeAdmittance(network, super_nodes)
    y0, y1 = admittance.moments()
    conductances = []
    upper = sp.triu(sp.csr_matrix(y0), k=1).tocoo()
    for first, second, entry in sorted(zip(upper.row.tolist(), upper.col.tolist(), upper.data.tolist())):
        value = -entry
        if value == 0:
            continue
        if value < 0:
            raise NetworkError(f"{network.name}: negative conductance {value:g} S between "
                               f"{super_nodes[first]} and {super_nodes[second]}")
        conductances.append((first, second, value))
    for node, value in sorted(datum_conductances(network, admittance.partition).items()):
        conductances.append((node, None, value))

    grounded, coupling = lumped_capacitance(network, admittance)
    capacitances = [(node, None, value) for node, value in sorted(grounded.items())]
    capacitances += [(first, second, value) for (first, second), value in sorted(coupling.items())]
    for first, second, value in capacitances:
        if value < 0:
            between = network.datum if second is None else super_nodes[second]
            raise NetworkError(f"{network.name}: the lumped capacitance between {super_nodes[first]} and "
                               f"{between} is negative ({value:.3e} F)")
    capacitances = [item for item in capacitances if item[2] > 0]
    return RCModel(network.name, list(super_nodes), network.datum, conductances, capacitances, y0, y1)


def nodal(elements, size):
    """Nodal matrix of (first, second, value) elements over size super nodes; second None is the datum."""
    matrix = np.zeros((size, size))
    for first, second, value in elements:
        matrix[first, first] += value
        if second is not None:
            matrix[second, second] += value
            matrix[first, second] -= value
            matrix[second, first] -= value
    return matrix


def sparse_nodal(elements, size):
    rows, columns, values = [], [], []
    for first, second, value in elements:
        rows.append(first)
        columns.append(first)
        values.append(value)
        if second is not None:
            rows += [second, first, second]
            columns += [second, second, first]
            values += [value, -value, -value]
    return sp.coo_matrix((values, (rows, columns)), shape=(size, size)).tocsc()


@dataclass
class RLCModel:
    """Y3(s) = sum_i H_i / (s - lambda_i) + s Y_C, with H_i = v_i v_i^T (equation 14)."""
    name: str
    nodes: list
    datum: str
    poles: np.ndarray
    vectors: np.ndarray
    y_c: np.ndarray
    y0: np.ndarray
    y1: np.ndarray

    def rl(self, s):
        return (self.vectors / (s - self.poles)) @ self.vectors.T

    def matrix(self, s):
        return self.rl(s) + s * self.y_c

    def moments(self):
        """Y3(0) and Y3'(0) of the model."""
        return (self.vectors / -self.poles) @ self.vectors.T, \
            (self.vectors / -self.poles ** 2) @ self.vectors.T + self.y_c


def rl_poles(network, super_nodes):
    """Poles and residue vectors of Y_RL (Algorithm 1): -A x = lambda B x on the null space of P_N'^T."""
    partition = SuperNodeAdmittance(network, super_nodes).partition
    incidence = network.P.toarray()
    psi = la.null_space(incidence[:, partition.internal].T) if partition.internal else np.eye(incidence.shape[0])
    if psi.shape[1] == 0:
        return np.zeros(0), np.zeros((len(super_nodes), 0))
    resistance = psi.T @ network.R.toarray() @ psi
    inductance = psi.T @ network.L.toarray() @ psi
    for matrix, what in ((resistance, "resistance"), (inductance, "inductance")):
        least = la.eigvalsh((matrix + matrix.T) / 2)[0]
        if least <= 0:
            raise NetworkError(f"{network.name}: the {what} of the loop currents is not positive definite "
                               f"(least eigenvalue {least:.3e}); every branch needs both R and L")
    poles, modes = la.eigh(-(resistance + resistance.T) / 2, (inductance + inductance.T) / 2)
    vectors = incidence[:, partition.super_nodes].T @ psi @ modes
    return poles, vectors


def reduce_rlc(network, super_nodes):
    """Equation 13 for a network with inductance: exact Y_RL in pole-residue form, and Y_C by DC weights."""
    if not network.has_inductance:
        raise NetworkError(f"{network.name}: the RLC model needs a network with inductance")
    admittance = SuperNodeAdmittance(network, super_nodes)
    y0, y1 = admittance.moments()
    poles, vectors = rl_poles(network, super_nodes)
    grounded, coupling = lumped_capacitance(network, admittance)
    size = len(super_nodes)
    elements = [(node, None, value) for node, value in grounded.items()]
    elements += [(first, second, value) for (first, second), value in coupling.items()]
    return RLCModel(network.name, list(super_nodes), network.datum, poles, vectors, nodal(elements, size), y0, y1)
