"""Choice of super nodes (On Passivity of the Super Node Algorithm, section III.A).

Every port is a super node. Without inductance an internal node is promoted
where an eliminated island would be too slow for f_max, and kept where
eliminating it would add more written elements than it removes. With
inductance a node is promoted where it lies more than a tenth of a period at
f_max, in electrical length, from every super node.
"""

import heapq
from collections import Counter
from dataclasses import dataclass, field
from itertools import combinations

import numpy as np
import scipy.linalg as la
import scipy.sparse.linalg as sla
from scipy.sparse.csgraph import connected_components

from .network import NetworkError

DENSE_ISLAND = 400
POLE_MARGIN = 10.0
ERROR_LIMIT = 0.01
LENGTH_SHARE = 0.1


class MissError(NetworkError):
    """A network whose model still misses the admittance limit after the last promotion pass."""


@dataclass
class SuperNodes:
    nodes: list
    reasons: dict
    islands: list = field(default_factory=list)
    omega_limit: float = 0.0
    promotion_passes: int = 0
    error: float | None = None
    settled: Counter = field(default_factory=Counter)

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


def pole_bounds(conductance, capacitance, elmore):
    """Lower and upper bounds on the island's slowest pole, from its Elmore time constants G^-1 C 1.

    The upper bound is the Rayleigh quotient of the Elmore vector, since G tau = C 1 makes
    tau' G tau / tau' C tau equal to tau' C 1 / tau' C tau. The lower bound is 1 / max(G^-1 |C| 1):
    G^-1 is non-negative with the super nodes grounded, so no eigenvalue of G^-1 C exceeds the largest
    row sum of G^-1 |C|. Coupling inside the island makes |C| differ from C and costs a second solve.
    """
    charge = capacitance @ np.ones(len(elmore))
    share, spread = elmore @ charge, elmore @ (capacitance @ elmore)
    reach = elmore
    if capacitance.nnz and capacitance.data.min() < 0:
        reach = np.atleast_1d(sla.spsolve(conductance, abs(capacitance) @ np.ones(len(elmore))))
    if not np.all(np.isfinite(reach)) or not np.isfinite(share) or not np.isfinite(spread):
        raise NetworkError(f"an island of {len(elmore)} nodes has no finite Elmore time constants; "
                           "its conductance is singular or a value is not a number")
    largest = reach.max()
    lower = 1.0 / largest if largest > 0 else np.inf
    upper = share / spread if spread > 0 else np.inf
    return lower, upper


def settle_island(conductance, capacitance, elmore, omega_limit):
    """Whether the island's slowest pole reaches omega_limit, what settled it, and the pole or its lower bound."""
    lower, upper = pole_bounds(conductance, capacitance, elmore)
    if upper < omega_limit:
        return False, "fail bound", upper
    if lower >= omega_limit:
        return True, "pass bound", lower
    pole = slowest_pole(conductance, capacitance)
    return pole >= omega_limit, "eigensolve", pole


def components(conductance, members):
    block = conductance[members][:, members]
    count, labels = connected_components(block, directed=False)
    return [[members[position] for position in np.flatnonzero(labels == label)] for label in range(count)]


def island_rule(conductance, capacitance, internal, omega_limit, settled=None):
    """Promote the node of largest Elmore time constant until every island's slowest pole passes.

    settled, a Counter where given, counts the islands that each bound and the eigensolve decided.
    """
    promoted, passed = [], []
    settled = Counter() if settled is None else settled
    pending = components(conductance, internal) if internal else []
    while pending:
        island = pending.pop()
        block_g = conductance[island][:, island].tocsc()
        block_c = capacitance[island][:, island].tocsc()
        elmore = np.atleast_1d(sla.spsolve(block_g, block_c @ np.ones(len(island))))
        passes, how, pole = settle_island(block_g, block_c, elmore, omega_limit)
        settled[how] += 1
        if passes:
            passed.append((island, pole))
            continue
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


def choose(network, f_max, keep=(), promoted=()):
    """Super nodes by the island rule and the fill rule, or by the electrical-length rule with inductance."""
    reasons = starting_reasons(network, keep, promoted)
    if network.has_inductance:
        return choose_rlc(network, f_max, reasons)

    conductance = network.conductance()
    capacitance = network.C.tocsc()
    internal = [number for number in range(len(network.nodes)) if number not in reasons]
    omega_limit = POLE_MARGIN * 2 * np.pi * f_max
    settled = Counter()
    promoted, passed = island_rule(conductance, capacitance, internal, omega_limit, settled)
    for number in promoted:
        reasons[number] = "island rule"

    candidates = [number for number in internal if number not in reasons]
    for number in fill_rule(network, conductance, candidates):
        reasons[number] = "fill rule"
    nodes = [network.nodes[number] for number in sorted(reasons)]
    return SuperNodes(nodes, {network.nodes[number]: reason for number, reason in reasons.items()},
                      passed, omega_limit, settled=settled)


def starting_reasons(network, keep, promoted):
    index = network.index
    reasons = {}
    for port in network.ports:
        reasons[index[port]] = "port"
    for node in keep:
        reasons.setdefault(index[node], "named")
    for node in promoted:
        reasons.setdefault(index[node], "admittance error")

    # nodes with a resistive path to the datum stay, because their capacitance
    # cannot be moved with non-negative elements and exact port sums
    for number, net in enumerate(network.nets()):
        if net == -1:
            reasons.setdefault(number, "datum net")
    return reasons


def branch_delays(network):
    """sqrt(L_b C_b) of every branch, with C_b the mean capacitance of its ends off the datum."""
    node_capacitance = network.C.diagonal()
    inductance = network.L.diagonal()
    delays = []
    for number, (first, second, _) in enumerate(network.branches):
        ends = [node_capacitance[node] for node in (first, second) if node is not None]
        delays.append(float(np.sqrt(inductance[number] * sum(ends) / len(ends))))
    return delays


def electrical_lengths(network, sources, delays=None):
    """Shortest sum of sqrt(L_b C_b) from any source node to every node; unreachable nodes get inf."""
    delays = branch_delays(network) if delays is None else delays
    neighbours = [[] for _ in network.nodes]
    for number, (first, second, _) in enumerate(network.branches):
        if first is not None and second is not None:
            neighbours[first].append((second, delays[number]))
            neighbours[second].append((first, delays[number]))
    lengths = np.full(len(network.nodes), np.inf)
    queue = [(0.0, node) for node in sources]
    for _, node in queue:
        lengths[node] = 0.0
    heapq.heapify(queue)
    while queue:
        length, node = heapq.heappop(queue)
        if length > lengths[node]:
            continue
        for other, delay in neighbours[node]:
            if length + delay < lengths[other]:
                lengths[other] = length + delay
                heapq.heappush(queue, (length + delay, other))
    return lengths


def choose_rlc(network, f_max, reasons):
    """Promote the node farthest in electrical length until every node lies within a tenth of a period at f_max."""
    limit = LENGTH_SHARE / f_max
    delays = branch_delays(network)
    while True:
        lengths = electrical_lengths(network, sorted(reasons), delays)
        farthest = int(np.argmax(np.where(np.isfinite(lengths), lengths, -1.0)))
        if lengths[farthest] <= limit:
            break
        reasons[farthest] = "electrical length"
    nodes = [network.nodes[number] for number in sorted(reasons)]
    return SuperNodes(nodes, {network.nodes[number]: reason for number, reason in reasons.items()},
                      omega_limit=2 * np.pi * f_max)


def rlc_island_error(network, island, super_nodes, omegas):
    """Worst relative error of one island's model term, Y_RL + s Y_C, against its exact Schur complement."""
    from .admittance import SuperNodeAdmittance
    from .model import reduce_rlc

    local = network.around(island)
    boundary = [node for node in local.nodes if node in super_nodes]
    if not local.has_inductance or not boundary:
        return 0.0
    exact = SuperNodeAdmittance(local, boundary)
    model = reduce_rlc(local, boundary)
    worst = 0.0
    for omega in omegas:
        expected = exact.matrix(1j * omega)
        scale = np.linalg.norm(expected, 2)
        if scale:
            worst = max(worst, float(np.linalg.norm(model.matrix(1j * omega) - expected, 2) / scale))
    return worst


def clusters(network, conductance, internal):
    """Eliminated nodes joined by branches or coupling capacitors; the internal block is block diagonal by them.

    With inductance the mutual terms join every branch, so the islands are only
    where the error is looked for; the loop's verdict is the whole port error.
    """
    if not internal:
        return []
    members = np.asarray(internal)
    block = (abs(conductance[members][:, members]) + abs(network.C.tocsc()[members][:, members])).tocsr()
    count, labels = connected_components(block, directed=False)
    return [[int(members[position]) for position in np.flatnonzero(labels == label)] for label in range(count)]


def cluster_matrices(network, conductance, cluster):
    """Nodal G and C of the elements that touch a cluster, over its nodes followed by its super nodes.

    Both are cut from the cluster's columns of the network's matrices, so the cost follows the cluster.
    An element between two super nodes does not touch the cluster, so the super nodes' own block is
    diagonal and holds only what joins them to the cluster.
    """
    inside = np.asarray(cluster)
    columns = [matrix[:, inside] for matrix in (conductance, network.C.tocsc())]
    touched = np.unique(np.concatenate([matrix.indices for matrix in columns]))
    boundary = np.setdiff1d(touched, inside)
    local = np.concatenate([inside, boundary])
    order = np.argsort(local)
    size = len(cluster)
    blocks = []
    for matrix in columns:
        rows = order[np.searchsorted(local[order], matrix.indices)]
        places = np.repeat(np.arange(size), np.diff(matrix.indptr))
        block = np.zeros((len(local), len(local)))
        np.add.at(block, (rows, places), matrix.data)
        block[:size, size:] = block[size:, :size].T
        block[np.arange(size, len(local)), np.arange(size, len(local))] = -block[size:, :size].sum(axis=1)
        blocks.append(block)
    return blocks[0], blocks[1], size, boundary.tolist()


def lumped(c_local, size, weights):
    """The model's capacitance over the super nodes: each capacitor moved by the DC weights of its two ends.

    A share that lands on one super node at both ends is dropped, which keeps every element
    non-negative; this is the nodal form of the model's own lumping.
    """
    rows = np.vstack([weights, np.eye(c_local.shape[0] - size)])
    grounded = c_local.sum(axis=1)
    coupling = np.diag(np.diag(c_local)) - c_local
    # sum over capacitors of diag(r_i) s_j + diag(r_j) s_i - r_i r_j' - r_j r_i', with s the weight sums
    return np.diag(rows.T @ (grounded + coupling @ rows.sum(axis=1))) - rows.T @ coupling @ rows


def cluster_error(g_local, c_local, size, omegas):
    """Worst relative error of one cluster's model term, G_red + s Y_C, against its exact Schur complement."""
    weights = -np.linalg.solve(g_local[:size, :size], g_local[:size, size:])
    g_red = g_local[size:, size:] + g_local[size:, :size] @ weights
    c_model = lumped(c_local, size, weights)
    worst = 0.0
    for omega in omegas:
        matrix = g_local + 1j * omega * c_local
        exact = matrix[size:, size:] - matrix[size:, :size] @ np.linalg.solve(matrix[:size, :size],
                                                                             matrix[:size, size:])
        scale = np.linalg.norm(exact, 2)
        if scale:
            worst = max(worst, float(np.linalg.norm(g_red + 1j * omega * c_model - exact, 2) / scale))
    return worst


def elmore_node(g_local, c_local, size):
    """The cluster's node of largest Elmore time constant, with its super nodes grounded."""
    delays = np.linalg.solve(g_local[:size, :size], c_local[:size, :size].sum(axis=1))
    return int(np.argmax(delays))


def to_promote(scored, limit):
    """Nodes of every cluster whose error is over limit, or of the worst cluster where none is."""
    failing = [node for error, node in scored if error > limit]
    return failing or [max(scored, key=lambda item: item[0])[1]]


def refine(network, f_max, port_error, frequencies, limit=ERROR_LIMIT, passes=None, keep=()):
    """The starting super nodes, then promotion until the model's error is under limit.

    port_error maps a SuperNodes choice to its worst error over frequencies. Each pass promotes
    the node of largest Elmore time constant in every cluster whose own term misses limit, or in
    the worst cluster where none does on its own. Every pass promotes a node at least, so the loop
    ends by the time every node is kept, which makes the model exact; passes, where given, bounds it
    sooner. The choice's settled counts are summed over every pass.
    """
    promoted, settled = [], Counter()
    conductance = network.incidence_laplacian() if network.has_inductance else network.conductance()
    omegas = 2 * np.pi * np.asarray(frequencies)
    if passes is None:
        passes = len(network.nodes) - len(network.ports)
    for number in range(passes + 1):
        chosen = choose(network, f_max, keep=keep, promoted=promoted)
        settled += chosen.settled
        chosen.settled = Counter(settled)
        chosen.promotion_passes = number
        chosen.error = port_error(chosen)
        if chosen.error <= limit:
            return chosen
        if number == passes:
            break
        index = network.index
        picked = {index[node] for node in chosen.nodes}
        internal = [node for node in range(len(network.nodes)) if node not in picked]
        scored = []
        if network.has_inductance:
            lengths = electrical_lengths(network, sorted(picked))
            for cluster in clusters(network, conductance, internal):
                error = rlc_island_error(network, cluster, set(chosen.nodes), omegas)
                scored.append((error, max(cluster, key=lambda node: (lengths[node], node))))
        else:
            for cluster in clusters(network, conductance, internal):
                g_local, c_local, size, _ = cluster_matrices(network, conductance, cluster)
                error = cluster_error(g_local, c_local, size, omegas)
                scored.append((error, cluster[elmore_node(g_local, c_local, size)]))
        if not scored:
            break
        promoted += [network.nodes[node] for node in to_promote(scored, limit)]
    raise MissError(f"{network.name}: model error {chosen.error:.3%} is over {limit:.0%} after "
                    f"{chosen.promotion_passes} promotion passes")
