"""Port-only reduction of RC networks after Odabasioglu, Celik and Pileggi, "PRIMA: Passive Reduced-Order
Interconnect Macromodeling Algorithm", IEEE Transactions on Computer-Aided Design, 1998.
"""

import math
from dataclasses import dataclass

import numpy as np
import scipy.sparse.linalg as sla

from ..spice.netlist import Element, Netlist, logical_lines
from .admittance import eliminate

SHIFT_FRACTION = 1e-3
DEPENDENT = 1e-10


@dataclass
class PrimaModel:
    name: str
    ports: list
    order: int
    shift: float
    Gr: np.ndarray
    Cr: np.ndarray
    Br: np.ndarray

    def matrix(self, s):
        """Port admittance, with the internal states eliminated."""
        return eliminate(self.Gr + s * self.Cr, range(len(self.ports)))


def reduce_prima(network, order, f_max=100e9):
    """Project the internal nodes onto a block Krylov space and keep the port nodes as they are.

    order counts Krylov columns and is rounded up to a whole number of blocks,
    one column per port in each; columns that deflate are not made up, so the
    model's order is the number of internal states it keeps.
    """
    if network.has_inductance:
        raise ValueError(f"{network.name}: PRIMA here takes a network without inductance")
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order < 1:
        raise ValueError(f"{network.name}: the order must be a positive whole number, not {order!r}")
    if not network.ports:
        raise ValueError(f"{network.name}: no ports to keep")

    index = network.index
    ports = [index[port] for port in network.ports]
    marked = set(ports)
    internal = [number for number in range(len(network.nodes)) if number not in marked]
    size, width = len(network.nodes), len(ports)
    conductance = network.conductance()
    capacitance = network.C.tocsc()
    inputs = np.zeros((size, width))
    inputs[ports, range(width)] = 1.0

    # G alone is singular where a net reaches the datum only through its ports, so expand
    # about a small positive shift rather than at DC; the model's DC conductance is then
    # close to the network's but not exact.
    shift = 2 * math.pi * f_max * SHIFT_FRACTION
    try:
        factor = sla.splu((conductance + shift * capacitance).tocsc())
    except RuntimeError:
        raise ValueError(f"{network.name}: G + s0 C is singular, part of the network reaches the datum "
                         f"through neither a resistor nor a capacitor") from None

    columns = math.ceil(order / width) * width
    basis = block_arnoldi(factor, capacitance, inputs, columns)
    states = orthonormalise(basis[internal], np.zeros((len(internal), 0)))

    # congruence on the internal block only
    projection = np.zeros((size, width + states.shape[1]))
    projection[ports, range(width)] = 1.0
    projection[np.ix_(internal, range(width, projection.shape[1]))] = states
    reduced_conductance = projection.T @ (conductance @ projection)
    reduced_capacitance = projection.T @ (capacitance @ projection)
    return PrimaModel(network.name, list(network.ports), states.shape[1], shift,
                      (reduced_conductance + reduced_conductance.T) / 2,
                      (reduced_capacitance + reduced_capacitance.T) / 2, projection.T @ inputs)


def block_arnoldi(factor, capacitance, inputs, columns):
    """Orthonormal basis of the Krylov space of A = -(G + s0 C)^-1 C from (G + s0 C)^-1 B."""
    basis = np.zeros((inputs.shape[0], 0))
    block = factor.solve(inputs)
    while basis.shape[1] < columns:
        before = basis.shape[1]
        basis = orthonormalise(block, basis)[:, :columns]
        if basis.shape[1] == before:
            break
        block = -factor.solve(np.asarray(capacitance @ basis[:, before:]))
    return basis


def orthonormalise(block, basis):
    """basis with the independent part of each column of block appended, two Gram-Schmidt passes a column."""
    for column in np.asarray(block).T:
        norm = np.linalg.norm(column)
        if norm == 0:
            continue
        for _ in range(2):
            column = column - basis @ (basis.T @ column)
        left = np.linalg.norm(column)
        if left > DEPENDENT * norm:
            basis = np.column_stack([basis, column / left])
    return basis


def realise(model, name, port_names):
    """R and C elements whose nodal matrices are Gr and Cr, internal states on the nodes q1 .. qk.

    Each off-diagonal entry is a branch between its two nodes and each row sum a
    branch to ground, so a value may be negative; ngspice takes negative R and C.
    """
    port_names = list(port_names)
    if len(port_names) != len(model.ports):
        raise ValueError(f"{model.name}: {len(port_names)} port names for a model with {len(model.ports)} ports")
    internal = [f"q{number}" for number in range(1, model.order + 1)]
    clash = set(port_names) & (set(internal) | {"0"})
    if clash:
        raise ValueError(f"{model.name}: the port names {', '.join(sorted(clash))} are taken by the realisation")
    nodes = port_names + internal

    # Leave out branches within round-off of zero: the congruence leaves such entries all over
    # Cr where the network's C is diagonal, and each would be an element of its own.
    elements = []
    for kind, matrix in (("R", model.Gr), ("C", model.Cr)):
        floor = len(matrix) * np.finfo(float).eps * np.linalg.norm(matrix, 2)
        count = 0
        for first, row in enumerate(matrix):
            branches = [("0", row.sum())] + [(nodes[second], -row[second]) for second in range(first + 1, len(row))]
            for other, value in branches:
                if abs(value) <= floor:
                    continue
                count += 1
                value = 1.0 / value if kind == "R" else value
                elements.append(Element(f"{kind}{count}", (nodes[first], other), float(value)))
    return Netlist(name, port_names, elements,
                   title=f"* {name}: PRIMA model of {model.name} with {model.order} internal states")


def element_count(netlist_text):
    return sum(1 for _, line in logical_lines(netlist_text) if not line.startswith("."))
