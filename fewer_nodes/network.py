"""Branch and node equations of a parasitic network (On Passivity of the Super Node Algorithm, section II).

    (R + sL) I - P V = 0
    P^T I + s C V = J
"""

from dataclasses import dataclass

import numpy as np
import scipy.sparse as sp
from scipy.sparse.csgraph import connected_components

DATUMS = ("0", "gnd", "GND")


class NetworkError(Exception):
    pass


@dataclass
class Network:
    name: str
    nodes: list
    datum: str
    ports: list
    R: sp.csr_matrix
    L: sp.csr_matrix
    P: sp.csr_matrix
    C: sp.csr_matrix
    branches: list
    capacitors: list

    @property
    def index(self):
        return {node: number for number, node in enumerate(self.nodes)}

    @property
    def has_inductance(self):
        return self.L.nnz > 0

    def conductance(self):
        if self.has_inductance:
            raise NetworkError(f"{self.name}: the nodal conductance needs a network without inductance")
        conductances = 1.0 / self.R.diagonal()
        return (self.P.T @ sp.diags(conductances) @ self.P).tocsc()

    def nets(self):
        """Label each node with the number of its resistive or inductive net; the datum's net is -1."""
        size = len(self.nodes)
        heads, tails = [], []
        for first, second, _ in self.branches:
            heads.append(size if first is None else first)
            tails.append(size if second is None else second)
        graph = sp.coo_matrix((np.ones(len(heads)), (heads, tails)), shape=(size + 1, size + 1))
        _, labels = connected_components(graph, directed=False)
        datum_label = labels[size]
        return np.where(labels[:size] == datum_label, -1, labels[:size])


def datum_of(netlist, datum=None):
    names = set(netlist.nodes())
    if datum:
        if datum not in names:
            raise NetworkError(f"{netlist.name}: the datum {datum} is not a node of the network")
        return datum
    for name in DATUMS:
        if name in names:
            return name
    raise NetworkError(f"{netlist.name}: no datum node (0) and none named")


def assemble(netlist, datum=None, ports=None):
    """Assemble R, L, P and C from a netlist.

    The ports are the subcircuit's pins and every device terminal, unless named.
    Devices are left out of the network.
    """
    datum = datum_of(netlist, datum)
    if ports is None:
        ports = list(netlist.ports)
        for device in netlist.devices:
            ports += device.nodes
    ports = [port for port in dict.fromkeys(ports) if port != datum]
    nodes = [node for node in netlist.nodes() if node != datum]
    index = {node: number for number, node in enumerate(nodes)}
    inductors = {}
    branches, resistances, couplings, rows, columns, signs = [], [], [], [], [], []
    capacitors = []

    for item in netlist.elements:
        if item.kind in "RL":
            first, second = (index.get(node) for node in item.nodes)
            if first == second:
                continue
            number = len(branches)
            branches.append((first, second, item.name))
            resistances.append(item.value if item.kind == "R" else 0.0)
            if item.kind == "L":
                inductors[item.name.upper()] = (number, item.value)
            for node, sign in ((first, 1.0), (second, -1.0)):
                if node is not None:
                    rows.append(number)
                    columns.append(node)
                    signs.append(sign)
        elif item.kind == "C":
            first, second = (index.get(node) for node in item.nodes)
            if first != second:
                capacitors.append((first, second, item.value))
        elif item.kind == "K":
            couplings.append(item)

    size = len(branches)
    inductance = sp.dok_matrix((size, size))
    for name, (number, value) in inductors.items():
        inductance[number, number] = value
    for item in couplings:
        try:
            (first, first_value), (second, second_value) = (inductors[name.upper()] for name in item.nodes)
        except KeyError as missing:
            raise NetworkError(f"{netlist.name}: {item.name} couples the unknown inductor {missing}") from None
        mutual = item.value * np.sqrt(first_value * second_value)
        inductance[first, second] += mutual
        inductance[second, first] += mutual

    incidence = sp.coo_matrix((signs, (rows, columns)), shape=(size, len(nodes))).tocsr()
    capacitance = nodal_capacitance(capacitors, len(nodes))
    network = Network(netlist.name, nodes, datum, ports, sp.diags(resistances).tocsr(),
                      inductance.tocsr(), incidence, capacitance, branches, capacitors)
    check_paths(network)
    return network


def nodal_capacitance(capacitors, size):
    rows, columns, values = [], [], []
    for first, second, value in capacitors:
        for node in (first, second):
            if node is not None:
                rows.append(node)
                columns.append(node)
                values.append(value)
        if first is not None and second is not None:
            rows += [first, second]
            columns += [second, first]
            values += [-value, -value]
    return sp.coo_matrix((values, (rows, columns)), shape=(size, size)).tocsc()


def check_paths(network):
    nets = network.nets()
    index = network.index
    anchored = {-1} | {nets[index[port]] for port in network.ports if port in index}
    stranded = [node for node, net in zip(network.nodes, nets) if net not in anchored]
    if stranded:
        shown = ", ".join(stranded[:5]) + (" ..." if len(stranded) > 5 else "")
        raise NetworkError(f"{network.name}: {len(stranded)} nodes have no resistive or inductive path "
                           f"to a port or the datum ({shown})")
