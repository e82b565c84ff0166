import shutil
from collections import defaultdict
from pathlib import Path

import pytest

from fewer_nodes import agreement
from fewer_nodes import netlist as spice

FIXTURES = Path(__file__).resolve().parent / "fixtures"
INV_1 = "sky130_fd_sc_hd__inv_1"
PINS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
COLLAPSED = [each for each in agreement.RUNGS if each.source == "collapsed"]

REFERENCE = """cell,arc,timing_type,table,index,own_ps,kit_ps
X,A-Y,combinational,cell_rise,0 0,110,100
X,A-Y,combinational,cell_rise,0 1,95,100
X,A-Y,combinational,cell_rise,0 2,130,100
X,A-Y,combinational,rise_transition,0 0,50,40
X,A-Y,combinational,cell_fall,0 0,18,20
X,A-Y,combinational,cell_fall,0 1,21,20
X,A-Y,combinational,fall_transition,0 0,30,40
W,A-Y,combinational,cell_rise,0 0,200,100
"""


@pytest.fixture(scope="module")
def rungs(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    (build / "extracted").mkdir()
    shutil.copyfile(FIXTURES / f"{INV_1}.spice", build / "extracted" / f"{INV_1}.spice")
    written = {}
    for each in COLLAPSED + [agreement.rung("resistance")]:
        path = agreement.write_rung_netlist(each, INV_1, build / each.name / f"{INV_1}.spice", build=build)
        written[each.name] = spice.read_netlist(path)
    return written


def capacitance_by_pair(netlist, node=lambda name: name):
    totals = defaultdict(float)
    for item in netlist.elements:
        if item.kind == "C":
            totals[frozenset(node(name) for name in item.nodes)] += item.value
    return totals


@pytest.mark.parametrize("name", [each.name for each in COLLAPSED])
def test_collapsed_rung_has_every_pin_and_no_resistor(rungs, name):
    netlist = rungs[name]
    assert netlist.ports == PINS
    assert netlist.counts()["R"] == 0
    assert set(netlist.nodes()) == set(PINS)
    assert sorted(device.nodes for device in netlist.devices) == [("Y", "A", "VGND", "VNB"),
                                                                 ("Y", "A", "VPWR", "VPB")]


@pytest.mark.parametrize("name", [each.name for each in COLLAPSED])
def test_collapsed_rung_devices(rungs, name):
    stress = agreement.rung(name).stress
    expected = {"X0": dict(ad="0.169", pd="1.82", w="0.65", l="0.15"),
                "X1": dict(ad="0.26", pd="2.52", w="1", l="0.15")}
    for device in rungs[name].devices:
        assert "nrd" not in device.params and "nrs" not in device.params
        assert ("sa" in device.params and "sb" in device.params) == stress
        if stress:
            assert (device.params["sa"], device.params["sb"]) == ("0.26", "0.26")
        for key, value in expected[device.name].items():
            assert device.params[key] == value
        assert device.params["as"] == device.params["ad"] and device.params["ps"] == device.params["pd"]


def test_collapsed_rungs_keep_their_capacitors(rungs):
    # the fixture's nets are all of the form NET.suffix, so the net is the part before the dot
    full = capacitance_by_pair(rungs["resistance"], lambda name: name.split(".")[0])
    full = {pair: value for pair, value in full.items() if len(pair) == 2}
    grounded = {pair: value for pair, value in full.items() if "VNB" in pair}
    assert len(grounded) == 5 and len(full) == 15

    assert capacitance_by_pair(rungs["diffusion"]) == {}
    assert capacitance_by_pair(rungs["stress"]) == {}
    for name, expected in (("grounded", grounded), ("coupling", full)):
        found = capacitance_by_pair(rungs[name])
        assert found.keys() == expected.keys()
        for pair, value in expected.items():
            assert found[pair] == pytest.approx(value, rel=1e-9)
    assert found[frozenset(("A", "VNB"))] == pytest.approx((6.81379910364 + 1.84519547435 + 1.15230914846
                                                            + 3.49069627354) * 1e-17, rel=1e-9)
    assert found[frozenset(("A", "Y"))] == pytest.approx(4.76e-17, rel=1e-9)


def test_resistance_rung_is_the_extraction(rungs):
    assert rungs["resistance"].counts() == spice.read_netlist(FIXTURES / f"{INV_1}.spice").counts()


def test_pins_joined_by_resistors_are_refused(tmp_path):
    path = tmp_path / "joined.spice"
    path.write_text(".subckt joined A B VNB\nR1 A B 10\nC1 A VNB 1f\n.ends\n")
    with pytest.raises(agreement.AgreementError, match="joined by resistors"):
        agreement.collapse(spice.read_netlist(path))


def test_kit_subckt_is_taken_as_it_stands(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(".subckt other A Y\nX0 A Y m w=1\n.ends\n\n.subckt cell A VGND Y\n"
                    "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n")
    assert agreement.kit_subckt(path, "cell") == [".subckt cell A VGND Y",
                                                  "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
                                                  ".ends"]
    with pytest.raises(agreement.AgreementError, match="no .subckt"):
        agreement.kit_subckt(path, "missing")


def reference(tmp_path, text):
    path = tmp_path / "reference.csv"
    path.write_text(text)
    return agreement.read_reference(path)


def test_medians_worked_by_hand(tmp_path):
    # X's errors are +0.10, -0.05, +0.30 (cell_rise), +0.25, -0.10, +0.05, -0.25; W's own row would make it 0.175
    figures = agreement.cell_figures(reference(tmp_path, REFERENCE), "X")
    assert figures["kit median"] == pytest.approx(0.10)
    assert figures["cell_rise"] == pytest.approx(0.10)
    assert figures["rise_transition"] == pytest.approx(0.25)
    assert figures["cell_fall"] == pytest.approx(-0.025)
    assert figures["fall_transition"] == pytest.approx(-0.25)


def test_negative_kit_delay_keeps_its_sense(tmp_path):
    # own -10 ps against kit -40 ps is 30 ps slower, +75 percent of |kit|
    path = tmp_path / "reference.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\nX,A-Y,combinational,cell_fall,6 0,-10,-40\n")
    (entry,) = agreement.read_reference(path)
    assert entry.error == pytest.approx(0.75)


@pytest.mark.parametrize("text, message", [
    (REFERENCE.replace("130,100", "13O,100"), "garbled row"),
    (REFERENCE.replace("30,40", "30,0"), "garbled row"),
    (REFERENCE.replace("X,A-Y,combinational,cell_fall,0 1,21,20", "X,A-Y"), "garbled row"),
    (REFERENCE.replace("own_ps,", ""), "columns"),
    ("", "columns"),
    (REFERENCE.splitlines()[0] + "\n", "no rows"),
])
def test_garbled_reference_fails(tmp_path, text, message):
    with pytest.raises(agreement.AgreementError, match=message):
        reference(tmp_path, text)


def test_missing_reference_fails(tmp_path):
    with pytest.raises(agreement.AgreementError, match="cannot read"):
        agreement.read_reference(tmp_path / "reference.csv")


def test_reference_without_the_cell_fails(tmp_path):
    entries = reference(tmp_path, REFERENCE)
    with pytest.raises(agreement.AgreementError, match="no row of V"):
        agreement.cell_figures(entries, "V")
    with pytest.raises(agreement.AgreementError, match="W has no rise_transition"):
        agreement.cell_figures(entries, "W")


def test_largest_move_late():
    assert agreement.largest_move([("a", 0.0), ("b", 0.1), ("c", 0.4)]) == ("c", pytest.approx(0.3))


def test_largest_move_early():
    assert agreement.largest_move([("a", 0.0), ("b", 0.3), ("c", 0.4)]) == ("b", pytest.approx(0.3))


def test_largest_move_counts_a_fall_by_its_size():
    assert agreement.largest_move([("a", 0.2), ("b", -0.15), ("c", -0.1)]) == ("b", pytest.approx(-0.35))


def test_uniform_stress_changes_only_sa_and_sb():
    text = ("* title\n\n.subckt c A Z\nX0 Z.t0 A.t1 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 "
            "w=0.65 l=0.15 nrd=0 nrs=0 sa=5.34535 sb=1.54\nR0 Z Z.t0 12.5\n.ends\n")
    assert agreement.uniform_stress(text) == text.replace("sa=5.34535 sb=1.54", "sa=0.265 sb=0.265")
    with pytest.raises(agreement.AgreementError, match="0 of sa and sb"):
        agreement.uniform_stress(text.replace(" sa=5.34535 sb=1.54", ""))


def test_figure_table_gives_each_cell_of_each_table(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text(REFERENCE.replace("W,A-Y,combinational,cell_rise,0 0,200,100\n", ""))
    text = agreement.figure_table([path, path])
    rows = [line for line in text.splitlines() if line.startswith(f"| {path} |")]
    assert len(rows) == 2
    # X: |errors| 0.1 0.05 0.3 0.25 0.1 0.05 0.25, median 0.1; cell_rise signed median of 0.1 -0.05 0.3 is 0.1
    assert rows[0].split(" | ")[1:5] == ["X", "7", "10.00 %", "+10.0 %"]
