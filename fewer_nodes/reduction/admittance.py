"""Admittance of the super nodes circuit (On Passivity of the Super Node Algorithm, section III.A, equation 10).

    Y1(s) = B_o(s)^T (G^ + s C^)^-1 B_i(s) + s C_NN

with x = (I, V_N') the branch currents and the internal node voltages. The
branch admittances are those of section III.C, equations 16 and 17.
"""

from dataclasses import dataclass

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as sla
from scipy.sparse.csgraph import connected_components


@dataclass
class Partition:
    network: object
    super_nodes: list
    internal: list

    @classmethod
    def of(cls, network, super_nodes):
        index = network.index
        chosen = [index[node] for node in super_nodes]
        marked = set(chosen)
        internal = [number for number in range(len(network.nodes)) if number not in marked]
        return cls(network, chosen, internal)

    def blocks(self):
        network = self.network
        incidence = network.P.tocsc()
        capacitance = network.C.tocsr()
        p_super = incidence[:, self.super_nodes]
        p_internal = incidence[:, self.internal]
        c_internal = capacitance[self.internal][:, self.internal]
        c_cross = capacitance[self.internal][:, self.super_nodes]
        c_super = capacitance[self.super_nodes][:, self.super_nodes]
        return p_super, p_internal, c_internal, c_cross, c_super


class SuperNodeAdmittance:
    """Y1(s) and its moments at s = 0 from sparse LU factorisations of the internal block."""

    def __init__(self, network, super_nodes):
        self.network = network
        self.partition = Partition.of(network, super_nodes)
        self.p_super, self.p_internal, self.c_internal, self.c_cross, self.c_super = self.partition.blocks()
        branches = network.R.shape[0]
        internal = len(self.partition.internal)
        self.sizes = (branches, internal)
        zero = sp.csr_matrix((internal, internal))
        self.g_hat = sp.bmat([[network.R, -self.p_internal], [self.p_internal.T, zero]]).tocsc()
        self.c_hat = sp.bmat([[network.L, None], [None, self.c_internal]], format="csc")
        self._dc = None

    def inputs(self, s):
        return sp.vstack([self.p_super, -s * self.c_cross]).tocsc()

    def outputs(self, s):
        return sp.vstack([self.p_super, s * self.c_cross]).tocsc()

    def matrix(self, s):
        system = (self.g_hat + s * self.c_hat).tocsc()
        if system.shape[0] == 0:
            return s * self.c_super.toarray()
        solved = sla.splu(system).solve(dense(self.inputs(s)).astype(system.dtype))
        return self.outputs(s).T @ solved + s * self.c_super.toarray()

    @property
    def dc_solution(self):
        """Branch currents and internal voltages for a unit voltage at each super node."""
        if self._dc is None:
            factor = sla.splu(self.g_hat)
            self._dc = (factor, factor.solve(dense(self.inputs(0.0))))
        return self._dc

    def moments(self):
        """Y1(0) and Y1'(0)."""
        n_super = len(self.partition.super_nodes)
        if self.g_hat.shape[0] == 0:
            return np.zeros((n_super, n_super)), self.c_super.toarray()
        factor, solved = self.dc_solution
        outputs = self.outputs(0.0)
        y0 = outputs.T @ solved
        derivative_in = sp.vstack([sp.csr_matrix(self.p_super.shape), -self.c_cross]).tocsc()
        derivative_out = sp.vstack([sp.csr_matrix(self.p_super.shape), self.c_cross]).tocsc()
        inner = dense(derivative_in) - self.c_hat @ solved
        y1 = derivative_out.T @ solved + outputs.T @ factor.solve(inner) + self.c_super.toarray()
        return np.asarray(y0), np.asarray(y1)

    def weights(self):
        """DC voltage weights T of the internal nodes on the super nodes, one row per internal node."""
        branches = self.sizes[0]
        if self.g_hat.shape[0] == 0:
            return np.zeros((0, len(self.partition.super_nodes)))
        return self.dc_solution[1][branches:, :]


class IslandAdmittance:
    """Y1(0), Y1'(0) and the DC weights of an RC network island by island, as sparse matrices.

    Without inductance the internal conductance block is block diagonal by island, so each
    island's weights T = -G_II^-1 G_IB involve only its own boundary. Solving every super node
    as a dense column instead costs gigabytes on a mesh of thousands of super nodes.
    """

    def __init__(self, network, super_nodes):
        self.network = network
        self.partition = Partition.of(network, super_nodes)
        conductance = network.conductance().tocsr()
        capacitance = network.C.tocsr()
        supers, internal = self.partition.super_nodes, self.partition.internal
        self.g_super = conductance[supers][:, supers]
        self.g_cross = conductance[supers][:, internal]
        self.c_super = capacitance[supers][:, supers]
        self.c_cross = capacitance[supers][:, internal]
        self.c_internal = capacitance[internal][:, internal]
        g_internal = conductance[internal][:, internal].tocsr()
        g_boundary = conductance[internal][:, supers].tocsr()
        count, labels = connected_components(g_internal, directed=False)
        rows, columns, values = [], [], []
        for label in range(count):
            island = np.flatnonzero(labels == label)
            boundary = g_boundary[island]
            touched = np.unique(boundary.indices)
            if not len(touched):
                continue
            block = g_internal[island][:, island].toarray()
            solved = -np.linalg.solve(block, boundary[:, touched].toarray())
            for place, node in enumerate(island):
                rows += [node] * len(touched)
                columns += touched.tolist()
                values += solved[place].tolist()
        self._weights = sp.csr_matrix((values, (rows, columns)), shape=(len(internal), len(supers)))

    def weights(self):
        return self._weights

    def moments(self):
        """Y1(0) = G_SS + G_SI T and Y1'(0) = [I; T]^T C [I; T], sparse."""
        weights = self._weights
        y0 = (self.g_super + self.g_cross @ weights).tocsr()
        y1 = (self.c_super + self.c_cross @ weights + (self.c_cross @ weights).T
              + weights.T @ self.c_internal @ weights).tocsr()
        return y0, y1


def dense(matrix):
    return matrix.toarray() if sp.issparse(matrix) else np.asarray(matrix)


def branch_admittances(matrix):
    """Equations 16 and 17: y_ii is the row sum, y_ij the negated off-diagonal entry."""
    branches = -np.array(matrix, copy=True)
    np.fill_diagonal(branches, np.asarray(matrix).sum(axis=1))
    return branches


def eliminate(matrix, kept):
    """The matrix seen from the kept rows, with every other node eliminated (a Schur complement).

    A sparse matrix is eliminated through a sparse LU of its inner block, so that a
    model with thousands of super nodes costs a factorisation and not a dense solve.
    """
    kept = list(kept)
    marked = set(kept)
    size = matrix.shape[0]
    inner = [node for node in range(size) if node not in marked]
    if sp.issparse(matrix):
        matrix = matrix.tocsc()
        outer = dense(matrix[kept][:, kept])
        if not inner:
            return outer
        cross = matrix[kept][:, inner]
        solved = sla.splu(matrix[inner][:, inner].tocsc()).solve(dense(matrix[inner][:, kept]))
        return outer - cross @ solved
    matrix = np.asarray(matrix)
    if not inner:
        return matrix[np.ix_(kept, kept)]
    cross = matrix[np.ix_(kept, inner)]
    return matrix[np.ix_(kept, kept)] - cross @ np.linalg.solve(matrix[np.ix_(inner, inner)],
                                                                matrix[np.ix_(inner, kept)])
