"""Choice of super nodes (On Passivity of the Super Node Algorithm, section III.A).

Every port is a super node. An internal node is promoted where an eliminated
island would be too slow for f_max, and kept where eliminating it would add
more written elements than it removes.
"""

import heapq
from dataclasses import dataclass, field
from itertools import combinations

import numpy as np
import scipy.linalg as la
import scipy.sparse as sp
import scipy.sparse.linalg as sla
from scipy.sparse.csgraph import connected_components

from .network import NetworkError

DENSE_ISLAND = 400
POLE_MARGIN = 10.0


@dataclass
class SuperNodes:
    nodes: list
    reasons: dict
    islands: list = field(default_factory=list)
    omega_limit: float = 0.0

    def count(self, reason):
        return sum(1 for value in self.reasons.values() if value == reason)


def slowest_pole(conductance, capacitance):
    """Least eigenvalue of the island's pencil G x = lambda C x, with its super nodes grounded."""
    size = conductance.shape[0]
    if capacitance.nnz == 0 or not np.any(capacitance.diagonal() > 0):
        return np.inf
    if size <= DENSE_ISLAND:
        values = la.eigh(capacitance.toarray(), conductance.toarray(), eigvals_only=True)
        largest = values[-1]
        return np.inf if largest <= 0 else 1.0 / largest
    values = sla.eigsh(conductance.tocsc(), k=1, M=capacitance.tocsc(), sigma=0, which="LM",
                       return_eigenvectors=False)
    return float(values[0])


def components(conductance, members):
    block = conductance[members][:, members]
    count, labels = connected_components(block, directed=False)
    return [[members[position] for position in np.flatnonzero(labels == label)] for label in range(count)]


def island_rule(conductance, capacitance, internal, omega_limit):
    """Promote the node of largest Elmore time constant until every island's slowest pole passes."""
    promoted, passed = [], []
    pending = components(conductance, internal) if internal else []
    while pending:
        island = pending.pop()
        block_g = conductance[island][:, island].tocsc()
        block_c = capacitance[island][:, island].tocsc()
        pole = slowest_pole(block_g, block_c)
        if pole >= omega_limit:
            passed.append((island, pole))
            continue
        elmore = sla.spsolve(block_g, block_c @ np.ones(len(island)))
        elmore = np.atleast_1d(elmore)
        chosen = island[int(np.argmax(elmore))]
        promoted.append(chosen)
        rest = [node for node in island if node != chosen]
        if rest:
            pending += components(conductance, rest)
    return promoted, passed


def written_neighbours(network, conductance):
    size = len(network.nodes)
    resistive = [set() for _ in range(size)]
    pattern = conductance.tocoo()
    for row, column in zip(pattern.row, pattern.col):
        if row != column:
            resistive[row].add(column)
    coupled = [set() for _ in range(size)]
    grounded = set()
    for first, second, _ in network.capacitors:
        if first is None or second is None:
            grounded.add(second if first is None else first)
        else:
            coupled[first].add(second)
            coupled[second].add(first)
    return resistive, coupled, grounded


def elimination_change(node, resistive, coupled, grounded):
    neighbours = resistive[node]
    removed = len(neighbours) + len(coupled[node]) + (node in grounded)
    added = sum(1 for first, second in combinations(sorted(neighbours), 2) if second not in resistive[first])
    if node in grounded:
        added += sum(1 for neighbour in neighbours if neighbour not in grounded)
    new_pairs = set()
    for other in coupled[node]:
        for neighbour in neighbours:
            if neighbour != other and other not in coupled[neighbour]:
                new_pairs.add(frozenset((neighbour, other)))
    return added + len(new_pairs) - removed


def eliminate(node, resistive, coupled, grounded):
    neighbours = resistive[node]
    for first, second in combinations(neighbours, 2):
        resistive[first].add(second)
        resistive[second].add(first)
    for neighbour in neighbours:
        resistive[neighbour].discard(node)
    if node in grounded:
        grounded.discard(node)
        grounded.update(neighbours)
    for other in coupled[node]:
        coupled[other].discard(node)
        for neighbour in neighbours:
            if neighbour != other:
                coupled[neighbour].add(other)
                coupled[other].add(neighbour)
    resistive[node], coupled[node] = set(), set()


def fill_rule(network, conductance, candidates):
    """Minimum-degree elimination that keeps a node whose elimination would add written elements."""
    resistive, coupled, grounded = written_neighbours(network, conductance)
    remaining = set(candidates)
    queue = [(len(resistive[node]), node) for node in candidates]
    heapq.heapify(queue)
    kept = []
    while queue:
        degree, node = heapq.heappop(queue)
        if node not in remaining:
            continue
        if degree != len(resistive[node]):
            heapq.heappush(queue, (len(resistive[node]), node))
            continue
        remaining.discard(node)
        if elimination_change(node, resistive, coupled, grounded) > 0:
            kept.append(node)
            continue
        neighbours = list(resistive[node])
        eliminate(node, resistive, coupled, grounded)
        for neighbour in neighbours:
            if neighbour in remaining:
                heapq.heappush(queue, (len(resistive[neighbour]), neighbour))
    return kept


def choose(network, f_max, keep=()):
    """Super nodes of a network without inductance, by the island rule and the fill rule."""
    if network.has_inductance:
        raise NetworkError(f"{network.name}: the electrical-length rule for inductive networks is not built")
    index = network.index
    reasons = {}
    for port in network.ports:
        reasons[index[port]] = "port"
    for node in keep:
        reasons.setdefault(index[node], "named")

    # nodes with a resistive path to the datum stay, because their capacitance
    # cannot be moved with non-negative elements and exact port sums
    for number, net in enumerate(network.nets()):
        if net == -1:
            reasons.setdefault(number, "datum net")

    conductance = network.conductance()
    capacitance = network.C.tocsc()
    internal = [number for number in range(len(network.nodes)) if number not in reasons]
    omega_limit = POLE_MARGIN * 2 * np.pi * f_max
    promoted, passed = island_rule(conductance, capacitance, internal, omega_limit)
    for number in promoted:
        reasons[number] = "island rule"

    candidates = [number for number in internal if number not in reasons]
    for number in fill_rule(network, conductance, candidates):
        reasons[number] = "fill rule"
    nodes = [network.nodes[number] for number in sorted(reasons)]
    return SuperNodes(nodes, {network.nodes[number]: reason for number, reason in reasons.items()},
                      passed, omega_limit)
