import pytest

from fewer_nodes.cli import main
from fewer_nodes.extraction import kit
from fewer_nodes.reduction import network as nets
from fewer_nodes.spice import netlist as spice

CELL = """* cell
.subckt cell A Y VGND VNB VPB VPWR
X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=1.0563e-13 pd=9.75e-07 as=0.169 ps=1.82 w=6.5e-07 l=0.15u
R0 A A.t0 120.5
R1 Y Y.t0 30
C0 A Y 0.1f
C1 Y VNB 0.5f
C2 A VGND 0
.ends
"""


def read(tmp_path, text, name="net.spice"):
    path = tmp_path / name
    path.write_text(text)
    return spice.read_netlist(path)


def test_reader_rewrites_si_lengths_to_micrometres(tmp_path):
    device = read(tmp_path, CELL).devices[0]
    assert device.params == {"ad": "0.10563", "pd": "0.975", "as": "0.169", "ps": "1.82", "w": "0.65", "l": "0.15"}
    assert device.nodes == ("Y.t0", "A.t0", "VGND", "VNB")
    assert device.model == "sky130_fd_pr__nfet_01v8"


def test_reader_keeps_ports_and_drops_zero_capacitors(tmp_path):
    netlist = read(tmp_path, CELL)
    assert netlist.ports == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
    assert [item.name for item in netlist.elements] == ["R0", "R1", "C0", "C1"]
    assert netlist.elements[2].value == pytest.approx(0.1e-15)


def test_values_with_suffixes():
    assert spice.parse_value("4.7k") == pytest.approx(4700)
    assert spice.parse_value("2meg") == pytest.approx(2e6)
    assert spice.parse_value("1.5e-3") == pytest.approx(1.5e-3)
    assert spice.parse_value("3fF") == pytest.approx(3e-15)


def test_continuation_lines(tmp_path):
    netlist = read(tmp_path, "* t\n.subckt t A B\nR1 A\n+ B 10\n.ends\n")
    assert netlist.elements[0].nodes == ("A", "B")


@pytest.mark.parametrize("text, message", [
    ("* t\n.subckt t A B\nR1 A B 10\n", "has no .ends"),
    ("* t\n.subckt t A B\nV1 A B 1\n.ends\n", "unknown element V1"),
    ("* t\n.subckt t A B\nR1 A B ten\n.ends\n", "cannot read the value"),
    ("* t\n.subckt t A B\nR1 A B(x) 10\n.ends\n", "cannot parse the node name"),
    ("* t\n.subckt t A B\nR1 A B -5\n.ends\n", "no passive network has"),
    ("* t\n.subckt t A B\nL1 A B 0\n.ends\n", "no passive network has"),
    ("* t\n.subckt t A B\n.tran 1n 10n\n.ends\n", "control line"),
    ("* t\nR1 A B 10\n", "outside a .subckt"),
    ("* t\n", "no .subckt"),
])
def test_garbled_netlists_fail_with_the_line(tmp_path, text, message):
    with pytest.raises(spice.NetlistError, match=message):
        read(tmp_path, text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.NetlistError, match="cannot read"):
        spice.read_netlist(tmp_path / "absent.spice")


def test_part_with_no_path_to_a_port_fails(tmp_path):
    netlist = read(tmp_path, "* t\n.subckt t A\nR1 A 0 10\nR2 x y 10\nC1 x 0 1f\n.ends\n")
    with pytest.raises(nets.NetworkError, match="no resistive or inductive path"):
        nets.assemble(netlist)


def test_network_without_a_datum_fails(tmp_path):
    netlist = read(tmp_path, "* t\n.subckt t A\nR1 A b 10\n.ends\n")
    with pytest.raises(nets.NetworkError, match="no datum"):
        nets.assemble(netlist)


def test_failed_reduction_writes_nothing(tmp_path, capsys):
    path = tmp_path / "broken.spice"
    path.write_text("* t\n* f_max = 1e9 Hz\n* net t A B\n* pin A u0/Y O\n* pin B u1/A I\n.subckt t A B\nR1 A B 10\n")
    assert main(["reduce", str(path), "--build", str(tmp_path / "build")]) == 1
    assert "has no .ends" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_written_subckt_reads_back(tmp_path):
    netlist = read(tmp_path, CELL)
    spice.write_subckt(tmp_path / "again.spice", netlist)
    again = spice.read_netlist(tmp_path / "again.spice")
    assert again.ports == netlist.ports
    assert [(item.name, item.nodes) for item in again.elements] == [(item.name, item.nodes) for item in netlist.elements]
    assert [item.value for item in again.elements] == pytest.approx([item.value for item in netlist.elements])
    assert again.devices[0].params == netlist.devices[0].params


def test_kit_not_on_the_machine_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit("nokit")


@pytest.mark.parametrize("name", ["nokit_025C_1v80", "tt_25C_1v8", ""])
def test_corner_name_that_cannot_be_read_fails(name):
    with pytest.raises(kit.KitError):
        kit.parse_corner(name)


def test_corner_the_kit_lacks_fails():
    with pytest.raises(kit.KitError, match="ships no Liberty"):
        kit.kit().liberty("tt_999C_9v99")


def test_corner_names_are_read():
    corner = kit.parse_corner("ss_n40C_1v60")
    assert (corner.process, corner.temperature, corner.voltage) == ("ss", -40.0, 1.6)
