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

    def incidence_laplacian(self):
        """P^T P: the nodes joined by a branch, whatever its kind."""
        return (self.P.T @ self.P).tocsc()

    def around(self, island):
        """The branches and capacitors that touch island, over its nodes and its neighbours, as a network.

        The neighbours are the ports of the result, and the mutual terms among the
        kept branches stay; couplings to other branches are left out.
        """
        inside = set(island)
        kept_branches = [number for number, (first, second, _) in enumerate(self.branches)
                         if first in inside or second in inside]
        kept_capacitors = [item for item in self.capacitors if item[0] in inside or item[1] in inside]
        touched = set(inside)
        for number in kept_branches:
            touched.update(node for node in self.branches[number][:2] if node is not None)
        for first, second, _ in kept_capacitors:
            touched.update(node for node in (first, second) if node is not None)
        order = sorted(island) + sorted(touched - inside)
        local = {node: place for place, node in enumerate(order)}
        branches = [(local.get(first), local.get(second), name)
                    for first, second, name in (self.branches[number] for number in kept_branches)]
        capacitors = [(local.get(first), local.get(second), value) for first, second, value in kept_capacitors]
        rows, columns, signs = [], [], []
        for number, (first, second, _) in enumerate(branches):
            for node, sign in ((first, 1.0), (second, -1.0)):
                if node is not None:
                    rows.append(number)
                    columns.append(node)
                    signs.append(sign)
        incidence = sp.coo_matrix((signs, (rows, columns)), shape=(len(branches), len(order))).tocsr()
        return Network(self.name, [self.nodes[node] for node in order], self.datum,
                       [self.nodes[node] for node in order[len(island):]],
                       self.R[kept_branches][:, kept_branches].tocsr(), self.L[kept_branches][:, kept_branches].tocsr(),
                       incidence, nodal_capacitance(capacitors, len(order)), branches, capacitors)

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
    Devices are left out of the network. In a network with inductance, a node
    that only joins two R or L elements in series is not a node of the network:
    the chain through it is one branch with its summed resistance and inductance.
    """
    datum = datum_of(netlist, datum)
    if ports is None:
        ports = list(netlist.ports)
        for device in netlist.devices:
            ports += device.nodes
    ports = [port for port in dict.fromkeys(ports) if port != datum]
    series = series_nodes(netlist, datum, ports)
    nodes = [node for node in netlist.nodes() if node != datum and node not in series]
    index = {node: number for number, node in enumerate(nodes)}
    inductors = {}
    capacitors, couplings, links = [], [], []

    for item in netlist.elements:
        if item.kind in "RL":
            if item.nodes[0] == item.nodes[1]:
                continue
            number = len(links)
            links.append(item)
            if item.kind == "L":
                inductors[item.name.upper()] = (number, item.value)
        elif item.kind == "C":
            first, second = (index.get(node) for node in item.nodes)
            if first != second:
                capacitors.append((first, second, item.value))
        elif item.kind == "K":
            couplings.append(item)

    # element inductance, with the mutual terms of K elements
    size = len(links)
    element_inductance = sp.dok_matrix((size, size))
    for name, (number, value) in inductors.items():
        element_inductance[number, number] = value
    for item in couplings:
        try:
            (first, first_value), (second, second_value) = (inductors[name.upper()] for name in item.nodes)
        except KeyError as missing:
            raise NetworkError(f"{netlist.name}: {item.name} couples the unknown inductor {missing}") from None
        mutual = item.value * np.sqrt(first_value * second_value)
        element_inductance[first, second] += mutual
        element_inductance[second, first] += mutual

    branches, rows, columns, signs, chain_rows, chain_columns, chain_signs = [], [], [], [], [], [], []
    for chain in chains(links, series):
        number = len(branches)
        (start, end), members = chain
        first, second = index.get(start), index.get(end)
        if first == second:
            continue
        branches.append((first, second, "+".join(links[member].name for member, _ in members)))
        for member, sign in members:
            chain_rows.append(member)
            chain_columns.append(number)
            chain_signs.append(sign)
        for node, sign in ((first, 1.0), (second, -1.0)):
            if node is not None:
                rows.append(number)
                columns.append(node)
                signs.append(sign)

    # branch matrices: every element of a chain carries the branch current
    chain_matrix = sp.coo_matrix((chain_signs, (chain_rows, chain_columns)), shape=(size, len(branches))).tocsr()
    resistances = sp.diags([item.value if item.kind == "R" else 0.0 for item in links])
    resistance = (chain_matrix.T @ resistances @ chain_matrix).tocsr()
    inductance = (chain_matrix.T @ element_inductance.tocsr() @ chain_matrix).tocsr()
    inductance.eliminate_zeros()
    incidence = sp.coo_matrix((signs, (rows, columns)), shape=(len(branches), len(nodes))).tocsr()
    capacitance = nodal_capacitance(capacitors, len(nodes))
    network = Network(netlist.name, nodes, datum, ports, sp.diags(resistance.diagonal()).tocsr(),
                      inductance, incidence, capacitance, branches, capacitors)
    check_paths(network)
    return network


def series_nodes(netlist, datum, ports):
    """Nodes that only join two R or L elements, in a network with inductance."""
    if not any(item.kind == "L" for item in netlist.elements):
        return set()
    touching = {}
    blocked = {datum, *ports}
    for device in netlist.devices:
        blocked.update(device.nodes)
    for item in netlist.elements:
        if item.kind == "K" or item.nodes[0] == item.nodes[1]:
            continue
        for node in item.nodes:
            if item.kind == "C":
                blocked.add(node)
            else:
                touching[node] = touching.get(node, 0) + 1
    return {node for node, count in touching.items() if count == 2 and node not in blocked}


def chains(links, series):
    """Series chains of R and L elements between nodes of the network, as ((start, end), [(element, sign)])."""
    at = {}
    for number, item in enumerate(links):
        for node in item.nodes:
            at.setdefault(node, []).append(number)
    used = set()
    found = []
    for number, item in enumerate(links):
        if number in used or (item.nodes[0] in series and item.nodes[1] in series):
            continue
        start, node = item.nodes if item.nodes[0] not in series else item.nodes[::-1]
        members = [(number, 1.0 if item.nodes[0] == start else -1.0)]
        used.add(number)
        while node in series:
            following = next(other for other in at[node] if other not in used)
            other = links[following]
            members.append((following, 1.0 if other.nodes[0] == node else -1.0))
            used.add(following)
            node = other.nodes[1] if other.nodes[0] == node else other.nodes[0]
        found.append(((start, node), members))
    if len(used) != len(links):
        raise NetworkError("a loop of R and L elements through nodes that join nothing else")
    return found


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
