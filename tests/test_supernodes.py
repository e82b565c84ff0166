import numpy as np
import pytest

from fewer_nodes.reduction import network as nets, passivity, supernodes
from fewer_nodes.reduction.admittance import SuperNodeAdmittance
from fewer_nodes.reduction.model import reduce_rc
from fewer_nodes.spice import netlist as spice


def write(tmp_path, name, lines, ports):
    path = tmp_path / f"{name}.spice"
    path.write_text("\n".join([f"* {name}", f".subckt {name} {' '.join(ports)}", *lines, ".ends", ""]))
    return nets.assemble(spice.read_netlist(path), ports=ports)


def wire(tmp_path, segments, resistance=900.0, capacitance=200e-15):
    lines = []
    for number in range(segments):
        lines.append(f"R{number} w{number} w{number + 1} {resistance / segments!r}")
        lines.append(f"C{number} w{number + 1} 0 {capacitance / segments!r}")
    lines.append(f"C{segments} w0 0 {capacitance / segments / 2!r}")
    return write(tmp_path, f"wire{segments}", lines, ["w0", f"w{segments}"])


def port_error(network, super_nodes, f_max):
    model = reduce_rc(network, super_nodes)
    conductance, capacitance = model.matrices()
    position = {node: place for place, node in enumerate(model.nodes)}
    ports = [position[port] for port in network.ports]
    full = SuperNodeAdmittance(network, network.ports)
    worst = 0.0
    for frequency in np.geomspace(f_max / 1e3, f_max, 12):
        exact = full.matrix(2j * np.pi * frequency)
        reduced = passivity.port_admittance(conductance, capacitance, ports, 2 * np.pi * frequency)
        worst = max(worst, np.linalg.norm(reduced - exact, 2) / np.linalg.norm(exact, 2))
    return worst


@pytest.mark.parametrize("f_max", [10e9, 40e9])
def test_finer_cut_wire_gets_the_same_super_nodes(tmp_path, f_max):
    positions = {}
    for segments in (100, 500, 1000):
        chosen = supernodes.choose(wire(tmp_path, segments), f_max)
        positions[segments] = sorted(int(node[1:]) / segments for node, reason in chosen.reasons.items()
                                     if reason == "island rule")
    counts = [len(value) for value in positions.values()]
    assert counts[0] > 0
    assert max(counts) - min(counts) <= 1
    if len(set(counts)) == 1:
        assert np.allclose(positions[100], positions[1000], atol=0.011)


def refined(network, f_max, **options):
    frequencies = np.geomspace(f_max / 1e3, f_max, 12)
    return supernodes.refine(network, f_max, lambda chosen: port_error(network, chosen.nodes, f_max), frequencies,
                             **options)


@pytest.mark.parametrize("segments", [100, 500, 1000])
def test_island_rule_alone_misses_the_admittance_bound_on_a_cut_wire(tmp_path, segments):
    network = wire(tmp_path, segments)
    assert port_error(network, supernodes.choose(network, 10e9).nodes, 10e9) > 0.04


@pytest.mark.parametrize("segments", [100, 500, 1000])
def test_finer_cut_wire_meets_the_admittance_bound(tmp_path, segments):
    network = wire(tmp_path, segments)
    chosen = refined(network, 10e9)
    assert chosen.error == pytest.approx(port_error(network, chosen.nodes, 10e9))
    assert chosen.error < 0.01
    assert chosen.promotion_passes >= 1
    assert chosen.count("admittance error") >= 1


def test_promotion_stops_at_its_pass_count(tmp_path):
    network = wire(tmp_path, 100)
    with pytest.raises(supernodes.MissError, match=r"over 1% after 0 promotion passes"):
        refined(network, 10e9, passes=0)


def test_only_the_failing_wire_is_promoted(tmp_path):
    lines = []
    for name, resistance, capacitance in (("long", 900.0, 200e-15), ("short", 900.0, 0.2e-15)):
        for number in range(50):
            lines.append(f"R{name}{number} {name}{number} {name}{number + 1} {resistance / 50!r}")
            lines.append(f"C{name}{number} {name}{number + 1} 0 {capacitance / 50!r}")
    network = write(tmp_path, "two", lines, ["long0", "long50", "short0", "short50"])
    chosen = refined(network, 10e9)
    promoted = [node for node, reason in chosen.reasons.items() if reason == "admittance error"]
    assert promoted and all(node.startswith("long") for node in promoted)
    assert not any(node.startswith("short") for node in chosen.nodes if node not in network.ports)


@pytest.mark.parametrize("scored, picked", [
    ([(0.005, "a"), (0.008, "b")], ["b"]),
    ([(0.008, "a"), (0.005, "b")], ["a"]),
    ([(0.02, "a"), (0.001, "b"), (0.03, "c")], ["a", "c"]),
    ([(0.0101, "a"), (0.0099, "b")], ["a"]),
])
def test_clusters_to_promote(scored, picked):
    assert supernodes.to_promote(scored, 0.01) == picked


def test_cluster_error_of_one_node_against_a_hand_calculation(tmp_path):
    # A - 1 kohm - n - 1 kohm - B with C from n to ground: exact g - g^2 / (2 g + j w C) on every entry,
    # against G_red and C/2 at each end
    capacitance, omega = 100e-15, 2 * np.pi * 1e9
    network = single_node(tmp_path, capacitance)
    conductance = network.conductance()
    g_local, c_local, size, boundary = supernodes.cluster_matrices(network, conductance, [network.index["n"]])
    assert size == 1 and [network.nodes[node] for node in boundary] == ["A", "B"]
    g = 1e-3
    exact = g * np.eye(2) - g**2 / (2 * g + 1j * omega * capacitance) * np.ones((2, 2))
    model = g / 2 * np.array([[1, -1], [-1, 1]]) + 1j * omega * capacitance / 2 * np.eye(2)
    hand = np.linalg.norm(model - exact, 2) / np.linalg.norm(exact, 2)
    assert supernodes.cluster_error(g_local, c_local, size, [omega]) == pytest.approx(hand, rel=1e-9)
    assert 0.01 < hand < 0.5


def test_cluster_lumping_is_the_models_own(tmp_path):
    lines = ["R1 A a 100", "R2 a b 300", "R3 b B 200", "R4 b C 500", "C1 a 0 2f", "C2 b 0 3f", "C3 a b 1f",
             "C4 a C 0.5f", "C5 b A 0.7f"]
    network = write(tmp_path, "lumped", lines, ["A", "B", "C"])
    conductance = network.conductance()
    cluster = [network.index["a"], network.index["b"]]
    g_local, c_local, size, boundary = supernodes.cluster_matrices(network, conductance, cluster)
    weights = -np.linalg.solve(g_local[:size, :size], g_local[:size, size:])
    ours = supernodes.lumped(c_local, size, weights)
    model = reduce_rc(network, [network.nodes[node] for node in boundary])
    assert ours == pytest.approx(model.matrices()[1], rel=1e-12, abs=1e-30)


def single_node(tmp_path, capacitance):
    # one internal node between two 1 kohm resistors: its pole is (2 / 1000) / C
    return write(tmp_path, "single", ["R1 A n 1000", "R2 n B 1000", f"C1 n 0 {capacitance!r}"], ["A", "B"])


def test_island_just_slower_than_the_limit_is_promoted(tmp_path):
    network = single_node(tmp_path, 1e-15)
    pole = 2e-3 / 1e-15
    f_max = pole / (supernodes.POLE_MARGIN * 2 * np.pi) * (1 + 1e-6)
    assert supernodes.choose(network, f_max).reasons.get("n") == "island rule"


def test_island_just_faster_than_the_limit_is_eliminated(tmp_path):
    network = single_node(tmp_path, 1e-15)
    pole = 2e-3 / 1e-15
    f_max = pole / (supernodes.POLE_MARGIN * 2 * np.pi) * (1 - 1e-6)
    assert "n" not in supernodes.choose(network, f_max).nodes


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_node_of_largest_elmore_time_constant_is_promoted(tmp_path, order):
    # a chain A - a - b - B; the node with the larger capacitance has the larger Elmore time constant
    big, small = order
    lines = ["R1 A a 1000", "R2 a b 1000", "R3 b B 1000", f"C1 {big} 0 5f", f"C2 {small} 0 1f"]
    network = write(tmp_path, "chain", lines, ["A", "B"])
    chosen = supernodes.choose(network, 1e12)
    promoted = [node for node, reason in chosen.reasons.items() if reason == "island rule"]
    assert promoted[0] == big


def star(tmp_path, arms, capacitor):
    lines = [f"R{arm} hub p{arm} 100" for arm in range(arms)]
    lines += [f"C{arm} p{arm} 0 1f" for arm in range(arms)]
    if capacitor:
        lines.append("Chub hub 0 1f")
    return write(tmp_path, f"star{arms}", lines, [f"p{arm}" for arm in range(arms)])


def test_fill_rule_eliminates_a_node_that_adds_as_many_elements_as_it_removes(tmp_path):
    # three arms and no capacitor: 3 resistors out, 3 in
    assert "hub" not in supernodes.choose(star(tmp_path, 3, False), 1e9).nodes


def test_fill_rule_keeps_a_node_that_adds_one_more_element(tmp_path):
    # four arms and a capacitor: 5 elements out, 6 resistors in
    assert supernodes.choose(star(tmp_path, 4, True), 1e9).reasons["hub"] == "fill rule"


def test_fill_rule_eliminates_three_arms_with_a_capacitor(tmp_path):
    assert "hub" not in supernodes.choose(star(tmp_path, 3, True), 1e9).nodes


def test_datum_net_nodes_stay(tmp_path):
    lines = ["R1 A n 100", "R2 n 0 100", "C1 n 0 1f", "C2 A 0 1f"]
    network = write(tmp_path, "tied", lines, ["A"])
    assert supernodes.choose(network, 1e9).reasons["n"] == "datum net"


def stamped(network, cluster, boundary):
    """The cluster's G and C stamped from every branch and capacitor that touches it."""
    position = {node: place for place, node in enumerate(cluster + boundary)}
    matrices = np.zeros((2, len(position), len(position)))
    resistances = network.R.diagonal()
    elements = [(0, first, second, 1 / resistances[number])
                for number, (first, second, _) in enumerate(network.branches)]
    elements += [(1, first, second, value) for first, second, value in network.capacitors]
    for kind, first, second, value in elements:
        if first not in cluster and second not in cluster:
            continue
        ends = [position.get(first), position.get(second)]
        for end in ends:
            if end is not None:
                matrices[kind, end, end] += value
        if None not in ends:
            matrices[kind, ends[0], ends[1]] -= value
            matrices[kind, ends[1], ends[0]] -= value
    return matrices


def test_cluster_matrices_are_cut_from_the_network_matrices(tmp_path):
    # parallel resistors, a resistor and a capacitor between super nodes, grounded capacitance on a super node,
    # a resistor to the datum and coupling from the cluster to a super node
    lines = ["R1 A a 100", "R2 a b 300", "R3 b B 200", "R4 a b 700", "R5 A B 50", "R6 b 0 5000", "R7 B C 10",
             "C1 a 0 2f", "C2 b 0 3f", "C3 A 0 4f", "C4 a C 0.5f", "C5 A B 0.7f", "C6 b a 0.2f"]
    network = write(tmp_path, "cut", lines, ["A", "B", "C"])
    conductance = network.conductance()
    cluster = [network.index["a"], network.index["b"]]
    expected = stamped(network, cluster, sorted({network.index[node] for node in ("A", "B", "C")}))
    network.branches = network.capacitors = None
    g_local, c_local, size, boundary = supernodes.cluster_matrices(network, conductance, cluster)
    assert size == 2 and [node for node in boundary] == sorted(network.index[node] for node in ("A", "B", "C"))
    assert g_local == pytest.approx(expected[0], rel=1e-14, abs=1e-18)
    assert c_local == pytest.approx(expected[1], rel=1e-14, abs=1e-30)
