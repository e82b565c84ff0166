import numpy as np
import pytest
import scipy.linalg as la
import scipy.sparse as sp
import scipy.sparse.linalg as sla

from fewer_nodes.reduction import network as nets, supernodes
from fewer_nodes.spice import netlist as spice


def write(tmp_path, name, lines, ports):
    path = tmp_path / f"{name}.spice"
    path.write_text("\n".join([f"* {name}", f".subckt {name} {' '.join(ports)}", *lines, ".ends", ""]))
    return nets.assemble(spice.read_netlist(path), ports=ports)


def island(network):
    internal = [number for number, node in enumerate(network.nodes) if node not in network.ports]
    conductance = network.conductance()[internal][:, internal].tocsc()
    capacitance = network.C.tocsc()[internal][:, internal].tocsc()
    return conductance, capacitance


def bounds(conductance, capacitance):
    elmore = np.atleast_1d(sla.spsolve(conductance, capacitance @ np.ones(conductance.shape[0])))
    return supernodes.pole_bounds(conductance, capacitance, elmore)


def exact_pole(conductance, capacitance):
    return la.eigh(conductance.toarray(), capacitance.toarray(), eigvals_only=True)[0]


def random_tree(tmp_path, seed=5, size=60):
    rng = np.random.default_rng(seed)
    lines = [f"R{node} t{int(rng.integers(node))} t{node} {rng.uniform(1, 200)!r}" for node in range(1, size)]
    lines += [f"C{node} t{node} 0 {rng.uniform(0.1e-15, 5e-15)!r}" for node in range(1, size)]
    return write(tmp_path, "tree", lines, ["t0"])


def mesh(tmp_path, size=6):
    lines, name = [], lambda row, column: f"g{row}_{column}"
    for row in range(size):
        for column in range(size):
            if column + 1 < size:
                lines.append(f"Rh{row}_{column} {name(row, column)} {name(row, column + 1)} {10 + row + column!r}")
            if row + 1 < size:
                lines.append(f"Rv{row}_{column} {name(row, column)} {name(row + 1, column)} {12 + row * column!r}")
            lines.append(f"C{row}_{column} {name(row, column)} 0 {(1 + (row * 7 + column) % 5) * 1e-15!r}")
    corners = [name(0, 0), name(0, size - 1), name(size - 1, 0), name(size - 1, size - 1)]
    return write(tmp_path, "mesh", lines, corners)


def coupled_pair(tmp_path):
    # A - 1 kohm - a - 100 kohm - b - 1 kohm - B, 1 fF from a and b to ground and 10.125 fF between them:
    # the Elmore time constants are 1 ps, but the odd mode's pole is (1 mS + 2 x 10 uS) / 21.25 fF = 4.8e10 rad/s
    lines = ["R1 A a 1000", "R2 a b 100000", "R3 b B 1000", "C1 a 0 1f", "C2 b 0 1f", "CC a b 10.125f"]
    return write(tmp_path, "pair", lines, ["A", "B"])


def coupled_wires(tmp_path, segments=12):
    lines = []
    for track in (1, 2):
        for number in range(segments):
            lines.append(f"R{track}_{number} w{track}_{number} w{track}_{number + 1} 25")
            lines.append(f"C{track}_{number} w{track}_{number + 1} 0 0.3f")
    lines += [f"CC{number} w1_{number} w2_{number} 0.8f" for number in range(1, segments)]
    return write(tmp_path, "wires", lines, ["w1_0", "w1_12", "w2_0", "w2_12"])


@pytest.mark.parametrize("shape", [random_tree, mesh, coupled_wires, coupled_pair])
def test_bounds_hold_the_slowest_pole_from_eigh(tmp_path, shape):
    conductance, capacitance = island(shape(tmp_path))
    lower, upper = bounds(conductance, capacitance)
    pole = exact_pole(conductance, capacitance)
    assert lower <= pole * (1 + 1e-12)
    assert pole <= upper * (1 + 1e-12)
    assert lower < upper


def test_mesh_has_loops_and_the_wires_couple_inside_the_island(tmp_path):
    network = mesh(tmp_path)
    assert len(network.branches) > len(network.nodes)
    _, capacitance = island(coupled_wires(tmp_path))
    assert capacitance.data.min() < 0


def test_elmore_bound_passes_a_coupled_island_that_the_new_bounds_do_not(tmp_path):
    network = coupled_pair(tmp_path)
    conductance, capacitance = island(network)
    pole = exact_pole(conductance, capacitance)
    elmore = sla.spsolve(conductance, capacitance @ np.ones(2))
    assert pole == pytest.approx(4.8e10, rel=1e-9)
    assert 1 / elmore.max() == pytest.approx(1e12, rel=1e-9)

    # at 15 GHz the limit lies between the two, so the Elmore bound would pass the island
    omega_limit = supernodes.POLE_MARGIN * 2 * np.pi * 15e9
    assert pole < omega_limit < 1 / elmore.max()
    lower, upper = bounds(conductance, capacitance)
    assert lower < omega_limit <= upper
    chosen = supernodes.choose(network, 15e9)
    assert chosen.settled["eigensolve"] == 1
    assert chosen.count("island rule") >= 1 and not chosen.islands


def chain(tmp_path):
    # a dangling chain A - a - b, whose bounds differ
    return write(tmp_path, "chain", ["R1 A a 1000", "R2 a b 3000", "C1 a 0 2f", "C2 b 0 1f"], ["A"])


def run_rule(network, omega_limit):
    conductance = network.conductance()
    internal = [number for number, node in enumerate(network.nodes) if node not in network.ports]
    settled = supernodes.Counter()
    promoted, passed = supernodes.island_rule(conductance, network.C.tocsc(), internal, omega_limit, settled)
    return promoted, passed, settled


@pytest.fixture
def no_eigensolve(monkeypatch):
    def refused(*_):
        raise AssertionError("the eigensolve ran where a bound decides")
    monkeypatch.setattr(supernodes, "slowest_pole", refused)


def test_quotient_just_over_the_limit_fails_by_its_bound(tmp_path, no_eigensolve):
    network = chain(tmp_path)
    _, upper = bounds(*island(network))
    promoted, _, settled = run_rule(network, upper * (1 + 1e-9))
    assert promoted == [network.index["b"]]
    assert settled["fail bound"] >= 1


def test_quotient_at_the_limit_leaves_the_island_to_the_eigensolve(tmp_path):
    network = chain(tmp_path)
    conductance, capacitance = island(network)
    _, upper = bounds(conductance, capacitance)
    assert exact_pole(conductance, capacitance) < upper
    promoted, _, settled = run_rule(network, upper)
    assert promoted and settled["eigensolve"] == 1


def test_max_bound_reaching_the_limit_passes(tmp_path, no_eigensolve):
    network = chain(tmp_path)
    lower, _ = bounds(*island(network))
    promoted, passed, settled = run_rule(network, lower)
    assert not promoted and passed[0][1] == lower
    assert dict(settled) == {"pass bound": 1}


def test_max_bound_just_short_of_the_limit_goes_to_the_eigensolve(tmp_path):
    network = chain(tmp_path)
    conductance, capacitance = island(network)
    lower, _ = bounds(conductance, capacitance)
    promoted, passed, settled = run_rule(network, lower * (1 + 1e-9))
    assert dict(settled) == {"eigensolve": 1}
    assert not promoted and passed[0][1] == pytest.approx(exact_pole(conductance, capacitance), rel=1e-9)


@pytest.mark.filterwarnings("ignore::scipy.sparse.linalg.MatrixRankWarning")
def test_island_without_a_path_to_its_super_nodes_fails():
    # two nodes joined to each other only: the island's conductance is singular
    conductance = sp.csc_matrix(np.array([[1e-3, -1e-3], [-1e-3, 1e-3]]))
    capacitance = sp.csc_matrix(np.diag([1e-15, 2e-15]))
    with pytest.raises(nets.NetworkError, match="no finite Elmore"):
        bounds(conductance, capacitance)


def test_capacitance_that_is_not_a_number_fails(tmp_path):
    conductance, capacitance = island(chain(tmp_path))
    capacitance = capacitance.tolil()
    capacitance[1, 1] = np.nan
    with pytest.raises(nets.NetworkError, match="not a number"):
        bounds(conductance, capacitance.tocsc())


def test_island_without_capacitance_passes(tmp_path, no_eigensolve):
    network = write(tmp_path, "bare", ["R1 A a 1000", "R2 a B 1000", "C1 A 0 1f"], ["A", "B"])
    promoted, passed, settled = run_rule(network, 1e15)
    assert not promoted and passed[0][1] == np.inf and dict(settled) == {"pass bound": 1}
