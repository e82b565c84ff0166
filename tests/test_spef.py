import re
from pathlib import Path

import pytest

from fewer_nodes.liberty.library import merge
from fewer_nodes.reduction.spef import SpefError, read_header, write_spef
from fewer_nodes.spice.netlist import Element, Netlist, read_netlist
from fewer_nodes.timing.sta import read_in_opensta

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNER = "tt_025C_1v80"
CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__a221oi_1")

LADDER = """\
* ladder: three sections from P to Q
* f_max = 1.5e10 Hz
* driver edge: 20 ps, 20 to 80 percent
* net w P Q
* pin P u_drv/Y O
* pin Q u_load/A I

.subckt ladder P Q
R1 P n1 100
R2 n1 n2 200
R3 n2 Q 300
C1 n1 0 1f
C2 n2 0 2f
C3 Q 0 3f
.ends
"""

TOP = """\
module top (a, z);
  input a;
  output z;
  wire w;
  sky130_fd_sc_hd__inv_1 u_drv (.A(a), .Y(w));
  sky130_fd_sc_hd__inv_1 u_load (.A(w), .Y(z));
endmodule
"""


@pytest.fixture(scope="module")
def liberty(tmp_path_factory):
    groups = [ROOT / "lib" / CORNER / f"{cell}.lib" for cell in CELLS]
    return merge(CORNER, groups, tmp_path_factory.mktemp("lib") / f"fewer_nodes__{CORNER}.lib")


@pytest.fixture
def ladder(tmp_path):
    path = tmp_path / "ladder.spice"
    path.write_text(LADDER)
    return read_netlist(path), read_header(path)


def sections(text):
    """Total, *CONN, *CAP and *RES lines of each *D_NET, by net name."""
    names = dict(re.findall(r"^(\*\d+) (\S+)$", text.split("*D_NET")[0], re.MULTILINE))
    nets = {}
    for block in text.split("*D_NET ")[1:]:
        lines = block.strip().splitlines()
        index, total = lines[0].split()
        net = {"total": float(total), "*CONN": [], "*CAP": [], "*RES": []}
        part = None
        for line in lines[1:]:
            if line in net:
                part = line
            elif line != "*END":
                net[part].append(line)
        nets[names[index]] = net
    return nets


# writer

def test_ladder_values(ladder):
    netlist, header = ladder
    text = write_spef(netlist, header, "top")
    for line in ('*SPEF "IEEE 1481-1998"', '*DESIGN "top"', "*DELIMITER :", "*T_UNIT 1 PS", "*C_UNIT 1 FF",
                 "*R_UNIT 1 OHM", "*NAME_MAP", "*1 w"):
        assert line in text.splitlines()
    assert "*PORTS" not in text

    net = sections(text)["w"]
    assert net["total"] == pytest.approx((1e-15 + 2e-15 + 3e-15) * 1e15)
    assert net["*CONN"] == ["*I u_drv:Y O", "*I u_load:A I"]
    assert net["*CAP"] == ["1 *1:1 1", "2 *1:2 2", "3 u_load:A 3"]
    assert net["*RES"] == ["1 u_drv:Y *1:1 100", "2 *1:1 *1:2 200", "3 *1:2 u_load:A 300"]


def test_coupling_counts_once_on_each_net(tmp_path):
    netlist = Netlist("pair", ["A1", "A2", "B1", "B2"], [
        Element("R1", ("A1", "m"), 50.0), Element("R2", ("m", "A2"), 50.0), Element("C1", ("A2", "0"), 1e-15),
        Element("R3", ("B1", "B2"), 80.0), Element("C2", ("B2", "0"), 2e-15),
        Element("CC1", ("m", "B2"), 0.5e-15), Element("C3", ("A1", "0"), 0.0),
    ])
    header = {"nets": {"a": ["A1", "A2"], "b": ["B1", "B2"]},
              "pins": {"A1": ("u1", "Y", "O"), "A2": ("u2", "A", "I"), "B1": ("u3", "Y", "O"),
                       "B2": ("u4", "A", "I")}}
    path = tmp_path / "pair.spef"
    text = write_spef(netlist, header, "pair", path)
    assert path.read_text() == text

    nets = sections(text)
    assert nets["a"]["total"] == pytest.approx(1 + 0.5)
    assert nets["b"]["total"] == pytest.approx(2 + 0.5)
    assert nets["a"]["*CAP"] == ["1 u2:A 1", "2 *1:1 u4:A 0.5"]
    assert nets["b"]["*CAP"] == ["1 u4:A 2", "2 u4:A *1:1 0.5"]


@pytest.mark.parametrize("element, reason", [
    (Element("L1", ("n2", "Q"), 1e-9), "inductor L1"),
    (Element("C4", ("n1", "0"), -1e-15), "capacitor C4"),
    (Element("R4", ("n1", "n2"), 0.0), "resistor R4"),
])
def test_refuses_what_is_not_plain_rc(ladder, element, reason):
    netlist, header = ladder
    netlist.elements.append(element)
    with pytest.raises(SpefError, match=f"Netlist ladder .*{reason}"):
        write_spef(netlist, header, "top")


# case header

@pytest.mark.parametrize("old, new, message", [
    ("* net w P Q", "* net w P", r"ladder.spice:6: port Q is on no net"),
    ("* pin Q u_load/A I\n", "", r"ladder.spice:4: port Q of net w has no pin line"),
    ("* pin P u_drv/Y O", "* pin P u_drv/Y sideways", r"ladder.spice:5: a pin line reads"),
])
def test_header_errors_name_file_and_line(tmp_path, old, new, message):
    path = tmp_path / "ladder.spice"
    path.write_text(LADDER.replace(old, new))
    with pytest.raises(SpefError, match=message):
        read_header(path)


# OpenSTA

def test_opensta_annotates_the_ladder(tmp_path, ladder, liberty):
    netlist, header = ladder
    verilog = tmp_path / "top.v"
    verilog.write_text(TOP)
    spef = tmp_path / "top.spef"
    write_spef(netlist, header, "top", spef)

    counts = read_in_opensta(liberty, verilog, "top", spef, tmp_path / "sta")
    log = (tmp_path / "sta" / "read_spef.log").read_text()
    assert counts == {"unannotated": 2, "partially_unannotated": 0, "case_nets": 1}
    assert "driver u_drv/Y net w" in log.splitlines()
    assert " u_drv/Y" not in log.splitlines()


def test_opensta_warning_on_a_wrong_instance_raises(tmp_path, ladder, liberty):
    netlist, header = ladder
    verilog = tmp_path / "top.v"
    verilog.write_text(TOP)
    spef = tmp_path / "top.spef"
    spef.write_text(write_spef(netlist, header, "top").replace("u_load:A", "u_lost:A"))

    with pytest.raises(SpefError, match="Warning.*u_lost"):
        read_in_opensta(liberty, verilog, "top", spef, tmp_path / "sta")


@pytest.mark.parametrize("case", ["rc_ladder", "coupled_wires_2"])
def test_opensta_annotates_a_case(tmp_path, liberty, case):
    netlist = read_netlist(CASES / f"{case}.spice")
    header = read_header(CASES / f"{case}.spice")
    verilog = CASES / f"{case}.v"
    top = re.search(r"^module\s+(\w+)", verilog.read_text(), re.MULTILINE).group(1)
    spef = write_spef(netlist, header, top, tmp_path / f"{case}.spef")

    counts = read_in_opensta(liberty, verilog, top, tmp_path / f"{case}.spef", tmp_path / "sta")
    assert counts["partially_unannotated"] == 0
    assert spef.count("*D_NET") == len(header["nets"])
