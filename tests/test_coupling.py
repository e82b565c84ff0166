from collections import defaultdict
from pathlib import Path

import pytest

from fewer_nodes.extraction import coupling
from fewer_nodes.spice import netlist as spice

FIXTURES = Path(__file__).resolve().parent / "fixtures"

# net A has two resistor nodes with 3 fF to the substrate in all, 1 fF of which is its coupling to B
TWO_NETS = """* two nets
.subckt two A B VNB
R1 A a1 10
C1 A VNB 1f
C2 a1 VNB 2f
C3 B VNB 1.5f
C4 A B 1f
.ends
"""


def read(tmp_path, text):
    path = tmp_path / "net.spice"
    path.write_text(text)
    return spice.read_netlist(path)


def grounded_by_net(netlist):
    nets = coupling.resistive_nets(netlist)
    totals = defaultdict(float)
    for item in netlist.elements:
        if item.kind == "C" and "VNB" in item.nodes:
            other = item.nodes[0] if item.nodes[1] == "VNB" else item.nodes[1]
            totals[nets[other]] += item.value
    return totals


def test_written_coupling_is_taken_from_the_substrate_capacitance(tmp_path):
    corrected, factors = coupling.correct(read(tmp_path, TWO_NETS))
    values = {item.name: item.value for item in corrected.elements}
    assert values["C1"] == pytest.approx(2 / 3 * 1e-15)
    assert values["C2"] == pytest.approx(4 / 3 * 1e-15)
    assert values["C3"] == pytest.approx(0.5e-15)
    assert values["C4"] == pytest.approx(1e-15)
    assert factors["A"][2] == pytest.approx(2 / 3)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_each_net_loses_only_its_own_coupling(tmp_path, order):
    text = TWO_NETS.replace("C4 A B 1f", f"C4 {order[0]} {order[1]} 1f")
    corrected, _ = coupling.correct(read(tmp_path, text))
    totals = grounded_by_net(corrected)
    assert totals["A"] == pytest.approx(2e-15)
    assert totals["B"] == pytest.approx(0.5e-15)


def test_coupling_beyond_the_substrate_capacitance_fails(tmp_path):
    with pytest.raises(coupling.CouplingError, match="was not counted twice"):
        coupling.correct(read(tmp_path, TWO_NETS.replace("C3 B VNB 1.5f", "C3 B VNB 0.999f")))


def test_coupling_just_within_the_substrate_capacitance_passes(tmp_path):
    corrected, _ = coupling.correct(read(tmp_path, TWO_NETS.replace("C3 B VNB 1.5f", "C3 B VNB 1.001f")))
    assert grounded_by_net(corrected)["B"] == pytest.approx(0.001e-15)


def test_netlist_without_the_substrate_fails(tmp_path):
    with pytest.raises(coupling.CouplingError, match="no substrate node"):
        coupling.correct(read(tmp_path, TWO_NETS.replace("VNB", "SUB")))


def test_corrected_inv_1_matches_the_capacitance_only_extraction():
    corrected, _ = coupling.correct(spice.read_netlist(FIXTURES / "sky130_fd_sc_hd__inv_1.rc.spice"))
    corrected_totals = grounded_by_net(corrected)
    names = {net: net for net in corrected_totals}
    capacitance_only = grounded_by_net(spice.read_netlist(FIXTURES / "sky130_fd_sc_hd__inv_1.c.spice"))
    assert set(capacitance_only) == set(names)
    for net, value in capacitance_only.items():
        assert corrected_totals[net] == pytest.approx(value, rel=1e-3)


def test_command_writes_the_corrected_netlist(tmp_path):
    out = tmp_path / "inv.spice"
    assert coupling.main([str(FIXTURES / "sky130_fd_sc_hd__inv_1.rc.spice"), str(out)]) == 0
    again = spice.read_netlist(out)
    assert again.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert "coupling counted once" in out.read_text().splitlines()[1]


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert coupling.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
