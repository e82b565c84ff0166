import importlib.util
import json
import resource
import shutil
import subprocess
from functools import cache
from pathlib import Path

import networkx as nx
import numpy as np
import pytest

from fewer_nodes.reduction.network import assemble
from fewer_nodes.spice.netlist import read_netlist

CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("interconnect", CASES / "interconnect.py")
interconnect = importlib.util.module_from_spec(spec)
spec.loader.exec_module(interconnect)
spec = importlib.util.spec_from_file_location("scale", Path(__file__).parent.parent / "benches" / "scale.py")
scale = importlib.util.module_from_spec(spec)
spec.loader.exec_module(scale)

NAMES = list(interconnect.CASES)
TREES = ["rc_tree_balanced", "rc_tree_unbalanced"]
MESHES = {"rc_mesh_10x10": 10, "rc_mesh_100x100": 100}
COUPLED = {"coupled_wires_2": 2, "coupled_wires_3": 3}
INVERTER_PINS = {"A": "input", "Y": "output"}
AOI_PINS = {"A1": "input", "A2": "input", "B1": "input", "B2": "input", "C1": "input", "Y": "output"}
STUBS = """module sky130_fd_sc_hd__inv_1 (A, Y);
  input A;
  output Y;
endmodule

module sky130_fd_sc_hd__a221oi_1 (A1, A2, B1, B2, C1, Y);
  input A1, A2, B1, B2, C1;
  output Y;
endmodule
"""


@cache
def case(name):
    path = CASES / f"{name}.spice"
    netlist = read_netlist(path)
    return netlist, assemble(netlist, datum="0"), interconnect.read_case_header(path)


def resistor_graph(netlist):
    graph = nx.Graph()
    graph.add_weighted_edges_from((*item.nodes, item.value) for item in netlist.elements if item.kind == "R")
    return graph


def owners(header):
    return {port: net for net, ports in header.nets.items() for port in ports}


# every case

@pytest.mark.parametrize("name", NAMES)
def test_case_reads_and_assembles(name):
    netlist, network, header = case(name)
    assert network.datum == "0"
    assert {item.kind for item in netlist.elements} == {"R", "C"}
    assert len({item.name for item in netlist.elements}) == len(netlist.elements)

    graph = resistor_graph(netlist)
    components = list(nx.connected_components(graph))
    assert len(components) == len(header.nets)
    for ports in header.nets.values():
        assert any(set(ports) <= component for component in components)


@pytest.mark.parametrize("name", NAMES)
def test_every_port_on_one_net_and_one_pin(name):
    netlist, _, header = case(name)
    listed = [port for ports in header.nets.values() for port in ports]
    assert sorted(listed) == sorted(netlist.ports)
    assert sorted(header.pins) == sorted(netlist.ports)

    text = (CASES / f"{name}.spice").read_text()
    for port in netlist.ports:
        assert sum(line.split()[2:].count(port) for line in text.splitlines() if line.startswith("* net ")) == 1
        assert sum(line.split()[2] == port for line in text.splitlines() if line.startswith("* pin ")) == 1
    for ports in header.nets.values():
        assert header.pins[ports[0]][1:] == ("Y", "O")
        assert all(header.pins[port][2] == "I" for port in ports[1:])


@pytest.mark.parametrize("name", NAMES)
def test_f_max_is_the_knee_of_the_driver_edge(name):
    _, _, header = case(name)
    lines = [line for line in (CASES / f"{name}.spice").read_text().splitlines() if line.startswith("* f_max = ")]
    assert len(lines) == 1
    assert header.edge == pytest.approx(20e-12, rel=1e-12)
    assert header.f_max == pytest.approx(0.5 / (header.edge / 0.6), rel=1e-3)


@pytest.mark.parametrize("name", NAMES)
def test_committed_files_match_generator(tmp_path, name):
    for written in interconnect.write_case(name, tmp_path):
        assert (CASES / written.name).read_bytes() == written.read_bytes()


# shapes

def test_ladder_values():
    netlist, _, header = case("rc_ladder")
    elements = [(item.name, item.nodes, item.value) for item in netlist.elements]
    assert elements == [
        ("R1", ("P", "n1"), 100.0), ("R2", ("n1", "n2"), 200.0), ("R3", ("n2", "Q"), 300.0),
        ("C1", ("n1", "0"), pytest.approx(1e-15)), ("C2", ("n2", "0"), pytest.approx(2e-15)),
        ("C3", ("Q", "0"), pytest.approx(3e-15)),
    ]
    assert header.nets == {"ladder": ["P", "Q"]}


@pytest.mark.parametrize("name", TREES)
def test_tree_sizes_and_sinks_at_leaves(name):
    netlist, network, header = case(name)
    graph = resistor_graph(netlist)
    (driver, *sinks), = header.nets.values()
    assert nx.is_tree(graph)
    assert 50 <= len(network.nodes) <= 500
    assert 4 <= len(sinks) <= 16
    assert sorted(node for node, degree in graph.degree if degree == 1 and node != driver) == sorted(sinks)

    resistances = nx.single_source_dijkstra_path_length(graph, driver)
    paths = {round(resistances[sink], 6) for sink in sinks}
    if name == "rc_tree_balanced":
        assert 8 <= len(sinks) <= 16 and len(paths) == 1
    else:
        segments = {round(item.value, 6) for item in netlist.elements if item.kind == "R"}
        assert len(paths) == len(sinks) and len(segments) > 10


def test_large_tree_segments_and_sinks_at_leaves():
    netlist, _, header = case("rc_tree_20k")
    graph = resistor_graph(netlist)
    (driver, *sinks), = header.nets.values()
    assert nx.is_tree(graph) and graph.number_of_edges() == 20000
    assert len(sinks) == 16
    assert sorted(node for node, degree in graph.degree if degree == 1 and node != driver) == sorted(sinks)
    assert all(0.5 <= value <= 20 for *_, value in graph.edges.data("weight"))
    # each segment puts half its capacitance at either end
    grounded = {item.nodes[0]: item.value for item in netlist.elements if item.kind == "C"}
    assert all(0.025e-15 * graph.degree[node] <= value <= 0.25e-15 * graph.degree[node] * (1 + 1e-6)
               for node, value in grounded.items())


@pytest.mark.parametrize("name", interconnect.LARGE)
def test_large_case_states_its_benchmark(name):
    bench = scale.read_benchmark(CASES / f"{name}.spice")
    _, _, header = case(name)
    assert bench["driver"] == "drive" and bench["rail"] == 1.8
    assert bench["ramp"] == pytest.approx(header.edge / 0.6, rel=1e-3)
    assert bench["largest"] == pytest.approx(0.1 / header.f_max, rel=1e-3)
    assert bench["slowest"] in header.nets[next(iter(header.nets))][1:]


@pytest.mark.parametrize("line, reason", [("* benchmark stop: ", "no benchmark stop line"),
                                          ("* benchmark step: 1 ps, ", "cannot read the benchmark step")])
def test_benchmark_lines_missing_or_garbled_fail(tmp_path, line, reason):
    lines = (CASES / "rc_mesh_100x100.spice").read_text().splitlines()
    number = next(place for place, text in enumerate(lines) if text.startswith(line))
    lines[number] = "" if "stop" in line else lines[number].replace("1 ps", "1 fortnight")
    path = tmp_path / "broken.spice"
    path.write_text("\n".join(lines))
    with pytest.raises(scale.BenchmarkError, match=reason):
        scale.read_benchmark(path)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on the path")
def test_benchmark_transient_of_the_ladder(tmp_path):
    # the ladder's Elmore delay at Q is 2.5 ps, so Q reaches 90 percent about that long after the ramp does
    bench = {"driver": "P", "rail": 1.8, "ramp": 20e-12 / 0.6, "step": 1e-12, "largest": 1e-12, "stop": 100e-12}
    result = scale.transient(CASES / "rc_ladder.spice", bench, tmp_path / "run")
    assert result["delays"]["Q"] == pytest.approx(0.9 * bench["ramp"] - bench["ramp"] / 2 + 2.5e-12, rel=0.1)
    assert result["finals"]["Q"] == pytest.approx(1.8, rel=1e-3)
    # ngspice's own peak, not this process's, which a forked child would carry
    assert 0 < result["peak_bytes"] < resource.getrusage(resource.RUSAGE_SELF).ru_maxrss * 1024


def test_settling_of_one_rc_section_against_its_time_constant():
    # 1 kohm and 1 pF after a 33.3 ps ramp: within 1 percent at about ramp / 2 + tau ln 100
    case = interconnect.Case("one", "one section")
    case.net("line", "drive", [("sink1", 1)])
    case.resistor("drive", "sink1", 1000.0)
    case.ground("sink1", 1e-12)
    sink, settled = interconnect.settling_time(case, 20e-12)
    expected = 20e-12 / 0.6 / 2 + 1e-9 * np.log(100)
    assert sink == "sink1"
    assert expected <= settled <= 1.1 * expected


@pytest.mark.parametrize("name", MESHES)
def test_mesh_grid(name):
    size = MESHES[name]
    netlist, network, header = case(name)
    counts = netlist.counts()
    assert len(network.nodes) == size**2
    assert (counts["R"], counts["C"]) == (2 * size * (size - 1), size**2)

    degrees = dict(resistor_graph(netlist).degree)
    (driver, *sinks), = header.nets.values()
    assert len(sinks) == 4
    assert [degrees[port] for port in [driver, *sinks]] == [2, 2, 2, 2, 4]


@pytest.mark.parametrize("name", COUPLED)
def test_coupled_wires_couple_only_neighbours(name):
    netlist, _, header = case(name)
    assert len(header.nets) == COUPLED[name]
    graph = resistor_graph(netlist)
    place = {}
    for track, (driver, sink) in enumerate(header.nets.values()):
        path = nx.shortest_path(graph, driver, sink)
        assert len(path) == 101
        assert graph.subgraph(path).number_of_edges() == len(nx.node_connected_component(graph, driver)) - 1
        place.update((node, (track, position)) for position, node in enumerate(path))

    grounded = {item.nodes[0] for item in netlist.elements if item.kind == "C" and item.nodes[1] == "0"}
    assert grounded == set(place)
    coupling = [item.nodes for item in netlist.elements if item.kind == "C" and "0" not in item.nodes]
    assert len(coupling) == (COUPLED[name] - 1) * 101
    for first, second in coupling:
        (near, position), (far, other) = place[first], place[second]
        assert abs(near - far) == 1 and position == other


# verilog

@pytest.mark.skipif(shutil.which("yosys") is None, reason="yosys is not on the path")
@pytest.mark.parametrize("name", NAMES)
def test_verilog_reads_in_yosys_with_the_pin_line_instances(tmp_path, name):
    _, _, header = case(name)
    stubs = tmp_path / "stubs.v"
    stubs.write_text(STUBS)
    design = tmp_path / "design.json"
    script = (f"read_verilog -lib {stubs}; read_verilog {CASES / name}.v; "
              f"hierarchy -check -top {name}_top; write_json {design}")
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "warning" not in (run.stdout + run.stderr).lower()

    module = json.loads(design.read_text())["modules"][f"{name}_top"]
    cells, wires = module["cells"], module["netnames"]
    assert sorted(cells) == sorted(instance for instance, _, _ in header.pins.values())
    net_of = owners(header)
    for port, (instance, pin, direction) in header.pins.items():
        cell = cells[instance]
        pins = INVERTER_PINS if cell["type"] == "sky130_fd_sc_hd__inv_1" else AOI_PINS
        assert cell["type"] in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__a221oi_1")
        assert pins[pin] == {"O": "output", "I": "input"}[direction]
        assert cell["connections"][pin] == wires[net_of[port]]["bits"]

    inputs = {bit for item in module["ports"].values() if item["direction"] == "input" for bit in item["bits"]}
    outputs = {bit for item in module["ports"].values() if item["direction"] == "output" for bit in item["bits"]}
    loads = {instance: pin for instance, pin, direction in header.pins.values() if direction == "I"}
    for instance, cell in cells.items():
        for pin, bits in cell["connections"].items():
            if instance in loads and pin == "Y":
                assert set(bits) <= outputs
            elif pin != "Y" and pin != loads.get(instance):
                assert set(bits) <= inputs

def test_some_sink_is_an_a221oi_input():
    pins = {pin for name in NAMES for _, pin, _ in case(name)[2].pins.values()}
    assert pins & {"A1", "A2", "B1", "B2", "C1"}


# header reader

def test_header_of_the_ladder():
    f_max, edge, nets, pins = interconnect.read_case_header(CASES / "rc_ladder.spice")
    assert f_max == 1.5e10 and edge == pytest.approx(20e-12)
    assert nets == {"ladder": ["P", "Q"]}
    assert pins == {"P": ("u_drv", "Y", "O"), "Q": ("u_sink1", "A", "I")}


BROKEN_HEADERS = {
    "pin line missing": ("* pin Q u_sink1/A I\n", ""),
    "pin without a slash": ("* pin Q u_sink1/A I", "* pin Q u_sink1 A I"),
    "pin direction unknown": ("* pin Q u_sink1/A I", "* pin Q u_sink1/A X"),
    "pin for no port": ("* pin Q u_sink1/A I", "* pin R u_sink1/A I"),
    "second driver on the net": ("* pin Q u_sink1/A I", "* pin Q u_sink1/Y O"),
    "port on two nets": ("* net ladder P Q\n", "* net ladder P Q\n* net spare Q\n"),
    "f_max stated twice": ("* f_max = 1.5e10 Hz\n", "* f_max = 1.5e10 Hz\n* f_max = 2e10 Hz\n"),
    "f_max without unit": ("* f_max = 1.5e10 Hz", "* f_max = 1.5e10"),
    "edge without percentages": ("20 ps, 20 to 80 percent", "20 ps"),
    "writer line missing": ("* written by tests/cases/interconnect.py, not edited by hand\n", ""),
}


@pytest.mark.parametrize("broken", BROKEN_HEADERS)
def test_header_reader_refuses(tmp_path, broken):
    old, new = BROKEN_HEADERS[broken]
    text = (CASES / "rc_ladder.spice").read_text()
    assert old in text
    path = tmp_path / "broken.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        interconnect.read_case_header(path)
