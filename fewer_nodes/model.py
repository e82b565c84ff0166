"""The full-frequency-range model Y3(s) = Y_RL(s) + s Y_C (On Passivity of the Super Node Algorithm, section III.B, equation 13).

Without inductance Y_RL is the exact Schur complement G_red of the
conductance matrix, and Y_C lumps the capacitance of every eliminated node
onto the super nodes by its DC voltage weights.
"""

from collections import defaultdict
from dataclasses import dataclass

import numpy as np

from .admittance import SuperNodeAdmittance
from .network import NetworkError

SHARE_FLOOR = 1e-3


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
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        for matrix, elements in ((conductance, self.conductances), (capacitance, self.capacitances)):
            for first, second, value in elements:
                matrix[first, first] += value
                if second is not None:
                    matrix[second, second] += value
                    matrix[first, second] -= value
                    matrix[second, first] -= value
        return conductance, capacitance


def weight_rows(admittance):
    """DC weights of every network node on the super nodes, as {super node: weight}."""
    partition = admittance.partition
    rows = {}
    for position, node in enumerate(partition.super_nodes):
        rows[node] = {position: 1.0}
    weights = admittance.weights()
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
    admittance = SuperNodeAdmittance(network, super_nodes)
    y0, y1 = admittance.moments()
    size = len(super_nodes)
    conductances = []
    for first in range(size):
        for second in range(first + 1, size):
            value = -y0[first, second]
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
