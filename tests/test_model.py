import numpy as np
import pytest

from fewer_nodes.reduction import model as models, network as nets, passivity, supernodes
from fewer_nodes.reduction.model import RCModel, merge_small_shares, reduce_rc
from fewer_nodes.reduction.reduce import relative_error
from fewer_nodes.spice import netlist as spice



def tree(tmp_path, nodes=150, sinks=8, seed=7):
    """A random RC tree with one driver and several sinks, coupled to a second tree."""
    generator = np.random.default_rng(seed)
    lines = []
    for net in ("a", "b"):
        for node in range(1, nodes):
            parent = int(generator.integers(0, node))
            lines.append(f"R{net}{node} {net}{parent} {net}{node} {generator.uniform(5, 60):.4f}")
            lines.append(f"C{net}{node} {net}{node} 0 {generator.uniform(0.05, 0.5):.4f}f")
    for number in range(40):
        first, second = generator.integers(1, nodes, size=2)
        lines.append(f"Cx{number} a{first} b{second} {generator.uniform(0.01, 0.2):.4f}f")
    ports = ["a0", "b0"] + [f"a{node}" for node in range(nodes - sinks, nodes)]
    path = tmp_path / "tree.spice"
    path.write_text("\n".join(["* tree", f".subckt tree {' '.join(ports)}", *lines, ".ends", ""]))
    return nets.assemble(spice.read_netlist(path), ports=ports)


def test_rc_tree_reduces_to_non_negative_elements(tmp_path):
    network = tree(tmp_path)
    chosen = supernodes.choose(network, 20e9)
    model = reduce_rc(network, chosen.nodes)
    assert len(model.nodes) < len(network.nodes)
    assert min(value for _, _, value in model.conductances) > 0
    assert min(value for _, _, value in model.capacitances) > 0
    conductance, capacitance = model.matrices()
    assert relative_error(np.diag(conductance), np.diag(model.y0)) < 1e-12
    assert relative_error(capacitance.sum(axis=1), model.y1.sum(axis=1)) < 1e-12


def test_rc_tree_keeps_each_net_pair_coupling(tmp_path):
    network = tree(tmp_path)
    model = reduce_rc(network, supernodes.choose(network, 20e9).nodes)
    total = sum(value for first, second, value in network.capacitors if first is not None and second is not None)
    coupled = sum(value for _, second, value in model.capacitances if second is not None)
    assert coupled == pytest.approx(total, rel=1e-12)


class Stub:
    def __init__(self, nets_of_nodes):
        self.labels = np.array(nets_of_nodes)
        self.partition = self

    def nets(self):
        return self.labels

    @property
    def super_nodes(self):
        return list(range(len(self.labels)))


@pytest.mark.parametrize("share, kept", [(0.999e-3, False), (1.001e-3, True)])
def test_coupling_share_at_the_floor(share, kept):
    # nodes 0 and 1 on net 0, nodes 2 and 3 on net 1
    stub = Stub([0, 0, 1, 1])
    merged = merge_small_shares({(0, 2): 1.0 - share, (1, 3): share}, stub, stub)
    assert ((1, 3) in merged) == kept
    assert sum(merged.values()) == pytest.approx(1.0, rel=1e-15)


@pytest.mark.parametrize("largest", [(0, 2), (1, 3)])
def test_small_share_joins_the_largest_of_its_net_pair(largest):
    stub = Stub([0, 0, 1, 1, 2])
    shares = {(0, 2): 0.3, (1, 3): 0.3, (0, 3): 1e-5, (0, 4): 0.5}
    shares[largest] = 0.6
    merged = merge_small_shares(shares, stub, stub)
    assert (0, 3) not in merged
    assert merged[largest] == pytest.approx(0.6 + 1e-5)
    assert merged[(0, 4)] == 0.5


def ladder_model(conductance_to_datum=0.0, series=1e-3):
    conductances = [(0, 1, series)]
    if conductance_to_datum:
        conductances.append((0, None, conductance_to_datum))
    return RCModel("ladder", ["P", "Q"], "0", conductances, [(0, None, 1e-15), (1, None, 2e-15)],
                   np.zeros((2, 2)), np.zeros((2, 2)))


def realised(model):
    from fewer_nodes.reduction.foster import realise_rc
    return realise_rc(model, spice.Netlist("ladder", ["P", "Q"]))


def test_passive_ladder_passes_the_test():
    model = ladder_model()
    verdict = passivity.test_rc(model, realised(model), [0, 1], 100e9)
    assert verdict.passive
    assert verdict.least_eigenvalue >= verdict.floor


def test_branch_with_negative_conductance_fails_the_test():
    model = ladder_model(conductance_to_datum=-1e-6)
    verdict = passivity.test_rc(model, realised(model), [0, 1], 100e9)
    assert not verdict.passive
    assert "R1" in verdict.reason


def test_negative_capacitor_fails_the_element_signs():
    netlist = spice.Netlist("n", ["A"], [spice.Element("C1", ("A", "0"), -1e-15)])
    assert passivity.element_signs(netlist) == ["C1"]


def test_eigenvalue_just_below_the_floor_fails():
    matrix = np.diag([1.0, 0.0])
    floor = passivity.round_off_floor(matrix)
    assert passivity.least_eigenvalue(np.diag([1.0, floor * 1.01])) < floor
    assert passivity.least_eigenvalue(np.diag([1.0, floor * 0.99])) >= floor


@pytest.mark.parametrize("values", [[2.0, -1.0, 3.0], [-1.0, 2.0, 3.0], [3.0, 2.0, -1.0]])
def test_least_eigenvalue_in_any_order(values):
    assert passivity.least_eigenvalue(np.diag(values)) == -1.0


@pytest.mark.parametrize("value, exact", [([1.0, 2.0 * (1 + 1e-6)], [1.0, 2.0]), ([1.0 * (1 + 1e-6), 2.0], [1.0, 2.0])])
def test_relative_error_picks_the_worst_in_either_order(value, exact):
    assert relative_error(value, exact) == pytest.approx(1e-6, rel=1e-6)


def test_relative_error_of_a_lost_conductance_is_one():
    assert relative_error([0.0, 2.0], [1.0, 2.0]) == 1.0


def test_model_of_an_inductive_network_is_refused(tmp_path):
    path = tmp_path / "rl.spice"
    path.write_text("* rl\n.subckt rl A B\nR1 A n 10\nL1 n B 1n\nC1 n 0 1f\n.ends\n")
    network = nets.assemble(spice.read_netlist(path), ports=["A", "B"])
    with pytest.raises(nets.NetworkError, match="without inductance"):
        models.reduce_rc(network, ["A", "B"])


def test_negative_lumped_capacitance_is_refused(tmp_path):
    path = tmp_path / "neg.spice"
    path.write_text("* neg\n.subckt neg A B\nR1 A B 10\nC1 A 0 1f\nC2 A 0 -2f\n.ends\n")
    network = nets.assemble(spice.read_netlist(path), ports=["A", "B"])
    with pytest.raises(nets.NetworkError, match="lumped capacitance between A and 0 is negative"):
        reduce_rc(network, ["A", "B"])


def test_negative_extracted_capacitor_that_lumps_positive_is_accepted(tmp_path):
    path = tmp_path / "mixed.spice"
    path.write_text("* mixed\n.subckt mixed A B\nR1 A n 10\nR2 n B 10\nC1 n 0 1f\nC2 n 0 -0.2f\nC3 A 0 1f\n.ends\n")
    network = nets.assemble(spice.read_netlist(path), ports=["A", "B"])
    model = reduce_rc(network, ["A", "B"])
    grounded = {model.nodes[first]: value for first, second, value in model.capacitances if second is None}
    assert grounded["A"] == pytest.approx(1.4e-15)
    assert grounded["B"] == pytest.approx(0.4e-15)


@pytest.mark.parametrize("worst_at", ["low", "high"])
def test_sweep_reports_the_least_eigenvalue_and_its_frequency(monkeypatch, worst_at):
    model = ladder_model()
    calls = []

    def fake(matrix):
        calls.append(len(calls))
        return -1.0 if (worst_at == "low" and len(calls) == 2) or (worst_at == "high" and len(calls) == 200) else 1.0

    monkeypatch.setattr(passivity, "least_eigenvalue", fake)
    least, where, count = passivity.sweep_rc(model, [0, 1], 1e9, points=200)
    frequencies = np.unique(np.concatenate([[0.0, 1e9], np.geomspace(1e3, 1e10, 200)]))
    assert least == -1.0
    assert where == frequencies[1 if worst_at == "low" else 199]
    assert count == len(frequencies)


def test_island_admittance_equals_the_dense_schur_complement(tmp_path):
    from fewer_nodes.reduction.admittance import IslandAdmittance, SuperNodeAdmittance

    network = tree(tmp_path)
    chosen = supernodes.choose(network, 20e9).nodes
    dense, islands = SuperNodeAdmittance(network, chosen), IslandAdmittance(network, chosen)
    for exact, sparse in zip(dense.moments(), islands.moments()):
        scale = np.abs(exact).max()
        assert np.abs(sparse.toarray() - exact).max() <= 1e-12 * scale
    assert np.abs(islands.weights().toarray() - dense.weights()).max() <= 1e-12


def test_model_built_island_by_island_is_the_same_model(tmp_path, monkeypatch):
    network = tree(tmp_path)
    chosen = supernodes.choose(network, 20e9).nodes
    dense = reduce_rc(network, chosen)
    monkeypatch.setattr(models, "ISLAND_SUPER_NODES", 0)
    islands = reduce_rc(network, chosen)
    assert [item[:2] for item in islands.conductances] == [item[:2] for item in dense.conductances]
    assert [item[2] for item in islands.conductances] == pytest.approx([item[2] for item in dense.conductances],
                                                                         rel=1e-10)
    assert [item[:2] for item in islands.capacitances] == [item[:2] for item in dense.capacitances]
    assert [item[2] for item in islands.capacitances] == pytest.approx([item[2] for item in dense.capacitances],
                                                                         rel=1e-10)
