import shutil
from collections import defaultdict
from pathlib import Path

import numpy as np
import pytest

from fewer_nodes.extraction import kit as kit_module
from fewer_nodes.spice import netlist as spice
from fewer_nodes.studies import ebufn, ladder, medians, model_sets

FIXTURES = Path(__file__).resolve().parent / "fixtures"
INV_1 = "sky130_fd_sc_hd__inv_1"
PINS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
COLLAPSED = [each for each in ladder.RUNGS if each.source == "collapsed"]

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
    for each in COLLAPSED + [ladder.rung("resistance")]:
        path = ladder.write_rung_netlist(each, INV_1, build / each.name / f"{INV_1}.spice", build=build)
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
    stress = ladder.rung(name).stress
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
    with pytest.raises(medians.AgreementError, match="joined by resistors"):
        ladder.collapse(spice.read_netlist(path))


def test_kit_subckt_is_taken_as_it_stands(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(".subckt other A Y\nX0 A Y m w=1\n.ends\n\n.subckt cell A VGND Y\n"
                    "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n")
    assert ladder.kit_subckt(path, "cell") == [".subckt cell A VGND Y",
                                                  "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
                                                  ".ends"]
    with pytest.raises(medians.AgreementError, match="no .subckt"):
        ladder.kit_subckt(path, "missing")


def reference(tmp_path, text):
    path = tmp_path / "reference.csv"
    path.write_text(text)
    return medians.read_reference(path)


def test_medians_worked_by_hand(tmp_path):
    # X's errors are +0.10, -0.05, +0.30 (cell_rise), +0.25, -0.10, +0.05, -0.25; W's own row would make it 0.175
    figures = medians.cell_figures(reference(tmp_path, REFERENCE), "X")
    assert figures["kit median"] == pytest.approx(0.10)
    assert figures["cell_rise"] == pytest.approx(0.10)
    assert figures["rise_transition"] == pytest.approx(0.25)
    assert figures["cell_fall"] == pytest.approx(-0.025)
    assert figures["fall_transition"] == pytest.approx(-0.25)


def test_constraints_stand_beside_the_kit_median_and_not_in_it(tmp_path):
    # X's constraint errors are +0.40 and -0.20 (of |-50|), median 0.30; the delay and slew median stays 0.10
    rows = ("X,CLK-D,setup_rising,rise_constraint,0 0,140,100\n"
            "X,CLK-D,hold_rising,fall_constraint,0 0,-60,-50\n")
    figures = medians.cell_figures(reference(tmp_path, REFERENCE + rows), "X")
    assert figures["kit median"] == pytest.approx(0.10)
    assert figures["constraints"] == pytest.approx(0.30)
    assert medians.cell_figures(reference(tmp_path, REFERENCE), "X")["constraints"] is None
    with pytest.raises(medians.AgreementError, match="unknown tables rise_power"):
        medians.cell_figures(reference(tmp_path, REFERENCE + "X,A-Y,combinational,rise_power,0 0,1,2\n"), "X")


def test_negative_kit_delay_keeps_its_sense(tmp_path):
    # own -10 ps against kit -40 ps is 30 ps slower, +75 percent of |kit|
    path = tmp_path / "reference.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\nX,A-Y,combinational,cell_fall,6 0,-10,-40\n")
    (entry,) = medians.read_reference(path)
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
    with pytest.raises(medians.AgreementError, match=message):
        reference(tmp_path, text)


def test_missing_reference_fails(tmp_path):
    with pytest.raises(medians.AgreementError, match="cannot read"):
        medians.read_reference(tmp_path / "reference.csv")


def test_reference_without_the_cell_fails(tmp_path):
    entries = reference(tmp_path, REFERENCE)
    with pytest.raises(medians.AgreementError, match="no delay or slew row of V"):
        medians.cell_figures(entries, "V")
    with pytest.raises(medians.AgreementError, match="W has no rise_transition"):
        medians.cell_figures(entries, "W")


def test_largest_move_late():
    assert medians.largest_move([("a", 0.0), ("b", 0.1), ("c", 0.4)]) == ("c", pytest.approx(0.3))


def test_largest_move_early():
    assert medians.largest_move([("a", 0.0), ("b", 0.3), ("c", 0.4)]) == ("b", pytest.approx(0.3))


def test_largest_move_counts_a_fall_by_its_size():
    assert medians.largest_move([("a", 0.2), ("b", -0.15), ("c", -0.1)]) == ("b", pytest.approx(-0.35))


def test_uniform_stress_changes_only_sa_and_sb():
    text = ("* title\n\n.subckt c A Z\nX0 Z.t0 A.t1 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 "
            "w=0.65 l=0.15 nrd=0 nrs=0 sa=5.34535 sb=1.54\nR0 Z Z.t0 12.5\n.ends\n")
    assert ebufn.uniform_stress(text) == text.replace("sa=5.34535 sb=1.54", "sa=0.265 sb=0.265")
    with pytest.raises(medians.AgreementError, match="0 of sa and sb"):
        ebufn.uniform_stress(text.replace(" sa=5.34535 sb=1.54", ""))


def test_figure_table_gives_each_cell_of_each_table(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text(REFERENCE.replace("W,A-Y,combinational,cell_rise,0 0,200,100\n", ""))
    text = medians.figure_table([path, path])
    rows = [line for line in text.splitlines() if line.startswith(f"| {path} |")]
    assert len(rows) == 2
    # X: |errors| 0.1 0.05 0.3 0.25 0.1 0.05 0.25, median 0.1; cell_rise signed median of 0.1 -0.05 0.3 is 0.1
    assert rows[0].split(" | ")[1:5] == ["X", "7", "10.00 %", "+10.0 %"]
    assert rows[0].endswith("| - |")


def tables(cell_rise, rise_transition, cell_fall, fall_transition):
    return {kind: np.array([values], dtype=float) for kind, values in
            zip(medians.KINDS, (cell_rise, rise_transition, cell_fall, fall_transition))}


TT, FF = "tt_025C_1v80", "ff_n40C_1v95"
# own ratios ff / tt: cell_rise 0.8 0.75 0.9, rise_transition 0.75 0.825 0.9, cell_fall 0.825 0.9 (the third
# has a negative own delay at ff), fall_transition 0.99 0.8 0.7
# the kit's: 0.7 0.8 0.8, 0.8 0.8 0.8, 0.85 0.8, 0.9 0.9 0.9
OWN = {TT: tables([100, 200, 50], [40, 40, 40], [20, 30, 10], [10, 10, 10]),
       FF: tables([80, 150, 45], [30, 33, 36], [16.5, 27, -2], [9.9, 8, 7])}
KIT = {TT: tables([100, 100, 50], [40, 40, 40], [20, 30, 10], [10, 10, 10]),
       FF: tables([70, 80, 40], [32, 32, 32], [17, 24, 3], [9, 9, 9])}


def test_kit_figures_worked_by_hand():
    # errors: cell_rise +0.1 -0.1 +0.3, rise_transition +0.25 0 -0.25, cell_fall +0.75 (-10 against -40) +0.05 -0.1,
    # fall_transition -0.25 +0.1 0; the twelve sizes have 0.1 at both middle places
    own = tables([110, 90, 130], [50, 40, 30], [-10, 21, 18], [30, 44, 40])
    kit = tables([100, 100, 100], [40, 40, 40], [-40, 20, 20], [40, 40, 40])
    figures = model_sets.kit_figures(own, kit)
    assert figures["kit median"] == pytest.approx(0.1)
    assert [figures[kind] for kind in medians.KINDS] == pytest.approx([0.1, 0.0, 0.05, 0.0])

    # with own and kit swapped cell_rise would be -10 / 110
    swapped = model_sets.kit_figures(kit, own)
    assert swapped["cell_rise"] == pytest.approx(-1 / 11)


def test_corner_ratios_worked_by_hand():
    figures = model_sets.corner_ratios(OWN, KIT, FF, TT)
    assert (figures["entries"], figures["left out"]) == (11, 1)
    assert [figures["own"][kind] for kind in medians.KINDS] == pytest.approx([0.8, 0.825, 0.8625, 0.8])
    assert [figures["kit"][kind] for kind in medians.KINDS] == pytest.approx([0.8, 0.8, 0.825, 0.9])
    # own / kit - 1: cell_rise +1/7 -1/16 +1/8, rise_transition -1/16 +1/32 +1/8, cell_fall -1/34 +1/8,
    # fall_transition +0.1 -1/9 -2/9
    assert [figures["signed"][kind] for kind in medians.KINDS] == pytest.approx(
        [1 / 8, 1 / 32, (1 / 8 - 1 / 34) / 2, -1 / 9])
    assert figures["all"] == pytest.approx(1 / 32)
    assert (figures["own delay"], figures["kit delay"]) == pytest.approx((0.825, 0.8))


def test_corner_ratios_swapped_give_another_answer():
    right = model_sets.corner_ratios(OWN, KIT, FF, TT)
    corners = model_sets.corner_ratios(OWN, KIT, TT, FF)
    sides = model_sets.corner_ratios(KIT, OWN, FF, TT)
    # tt / ff turns cell_rise's own / kit - 1 into -1/8 +1/15 -1/9, and kit / own gives the same three
    assert corners["signed"]["cell_rise"] == pytest.approx(-1 / 9)
    assert sides["signed"]["cell_rise"] == pytest.approx(-1 / 9)
    assert corners["own"]["cell_rise"] == pytest.approx(1.25)
    assert sides["own delay"] == pytest.approx(right["kit delay"])
    for wrong in (corners, sides):
        assert wrong["signed"]["cell_rise"] != pytest.approx(right["signed"]["cell_rise"])
        assert wrong["all"] != pytest.approx(right["all"])


def without(tables_by_corner, corner, kind):
    return {name: {each: values for each, values in by_kind.items() if (name, each) != (corner, kind)}
            for name, by_kind in tables_by_corner.items()}


def reshaped(tables_by_corner, corner, kind):
    changed = {name: dict(by_kind) for name, by_kind in tables_by_corner.items()}
    changed[corner][kind] = changed[corner][kind][:, :2]
    return changed


@pytest.mark.parametrize("own, kit, message", [
    (without(OWN, FF, "cell_fall"), KIT, "own tables have no cell_fall"),
    (OWN, without(KIT, TT, "fall_transition"), "kit tables have no fall_transition"),
    (reshaped(OWN, FF, "cell_rise"), KIT, "cell_rise: own tables of shape"),
    ({TT: OWN[TT]}, KIT, "own tables have no corner ff_n40C_1v95"),
    (OWN, {FF: KIT[FF]}, "kit tables have no corner tt_025C_1v80"),
    (reshaped(OWN, FF, "rise_transition"), reshaped(KIT, FF, "rise_transition"), "rise_transition: tables of shape"),
    ({TT: OWN[TT], FF: OWN[FF] | {"cell_rise": np.array([[80, np.nan, 45]])}}, KIT, "not a number"),
])
def test_garbled_ratio_input_fails(own, kit, message):
    with pytest.raises(medians.AgreementError, match=message):
        model_sets.corner_ratios(own, kit, FF, TT)


def test_ratio_of_a_corner_to_itself_fails():
    with pytest.raises(medians.AgreementError, match="two corners"):
        model_sets.corner_ratios(OWN, KIT, TT, TT)


def test_garbled_kit_figure_input_fails():
    with pytest.raises(medians.AgreementError, match="own tables have no cell_rise"):
        model_sets.kit_figures(without({TT: OWN[TT]}, TT, "cell_rise")[TT], KIT[TT])
    with pytest.raises(medians.AgreementError, match="fall_transition: own tables of shape"):
        model_sets.kit_figures(reshaped({TT: OWN[TT]}, TT, "fall_transition")[TT], KIT[TT])
    with pytest.raises(medians.AgreementError, match="kit entry is zero"):
        model_sets.kit_figures(OWN[TT], KIT[TT] | {"cell_fall": np.array([[20, 0, 10]])})


MODEL_LIBRARY = """* models
.lib tt
.include "tt/models.spice"
.endl tt

.lib ff
.include "ff/models.spice"
.endl ff
"""


def model_kit(tmp_path, library=MODEL_LIBRARY, scale="1.0u", definitions=1):
    tech = tmp_path / "sky130A" / "libs.tech" / "combined"
    tech.mkdir(parents=True)
    (tech / "sky130.lib.spice").write_text(library)
    for process in ("tt", "ff"):
        (tech / process).mkdir()
        (tech / process / "models.spice").write_text(
            f".option scale={scale}\n" + ".subckt sky130_fd_pr__nfet_01v8 d g s b\n.ends\n" * definitions)
    return kit_module.Kit("sky130A", "sky130_fd_sc_hd", tmp_path)


def test_model_set_check_finds_sections_scale_and_devices(tmp_path):
    found = model_sets.check_model_set(model_kit(tmp_path), "continuous", {"sky130_fd_pr__nfet_01v8"}, (TT, FF))
    assert list(found["sections"]) == ["ff", "tt"]
    assert found["sections"]["tt"]["scale"] == ["sky130A/libs.tech/combined/tt/models.spice: .option scale=1.0u"]
    assert found["sections"]["ff"]["devices"] == {
        "sky130_fd_pr__nfet_01v8": "sky130A/libs.tech/combined/ff/models.spice"}


@pytest.mark.parametrize("options, corners, message", [
    ({}, (TT, "ss_n40C_1v60"), "no section ss"),
    ({"scale": "1.0"}, (TT,), "sets scale 1, not 1e-06"),
    ({"scale": "1.0u\n.option scale=1n"}, (TT,), "sets scale 1e-09"),
    ({"definitions": 2}, (TT,), "defined 2 times"),
    ({"definitions": 0}, (TT,), "defined 0 times"),
    ({"library": MODEL_LIBRARY.replace(".endl ff\n", "")}, (FF,), "section ff has no .endl"),
    ({"library": MODEL_LIBRARY.replace("tt/models", "tt/other")}, (TT,), "which is not there"),
])
def test_model_set_check_refuses(tmp_path, options, corners, message):
    kit = model_kit(tmp_path, **options)
    with pytest.raises(medians.AgreementError, match=message):
        model_sets.check_model_set(kit, "continuous", {"sky130_fd_pr__nfet_01v8"}, corners)


def test_model_set_without_scale_is_refused(tmp_path):
    kit = model_kit(tmp_path)
    (kit.tech / "combined" / "tt" / "models.spice").write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b\n.ends\n")
    with pytest.raises(medians.AgreementError, match="sets no scale"):
        model_sets.check_model_set(kit, "continuous", {"sky130_fd_pr__nfet_01v8"}, (TT,))


def test_first_point_ratio_worked_by_hand():
    # ff / tt at the first slew and load: cell_rise 80 / 100, cell_fall 16.5 / 20; the kit's 70 / 100 and 17 / 20
    assert model_sets.first_point_ratio(OWN, FF, TT) == pytest.approx((0.8 + 0.825) / 2)
    assert model_sets.first_point_ratio(KIT, FF, TT) == pytest.approx((0.7 + 0.85) / 2)
    assert model_sets.first_point_ratio(OWN, TT, FF) == pytest.approx((1 / 0.8 + 1 / 0.825) / 2)


@pytest.mark.parametrize("tables, message", [
    ({TT: OWN[TT]}, "no cell_rise and cell_fall tables at ff_n40C_1v95"),
    (without(OWN, TT, "cell_fall"), "no cell_rise and cell_fall tables at tt_025C_1v80"),
    ({TT: OWN[TT], FF: OWN[FF] | {"cell_fall": np.array([[-1.0, 27, 5]])}}, "not positive"),
    ({TT: OWN[TT], FF: OWN[FF] | {"cell_rise": np.ones((2, 1, 3))}}, "2 arcs at ff_n40C_1v95 against 1"),
])
def test_garbled_first_point_input_fails(tables, message):
    with pytest.raises(medians.AgreementError, match=message):
        model_sets.first_point_ratio(tables, FF, TT)


def test_currents_are_read_from_the_result_line():
    stdout = "Circuit: drive\ncurrent nfet 4.57389e-04 pfet 1.6404e-04\nend of points\n"
    currents = model_sets.read_currents("deck", stdout)
    assert currents == {"nfet": pytest.approx(4.57389e-4), "pfet": pytest.approx(1.6404e-4)}


@pytest.mark.parametrize("stdout, message", [
    ("end of points\n", "no single result line"),
    ("current pfet 1e-4 nfet 4e-4\n", "no single result line"),
    ("current nfet 4e-4 pfet 1e-4\ncurrent nfet 4e-4 pfet 1e-4\n", "no single result line"),
    ("current nfet 4e-4 pfet\n", "no single result line"),
    ("current nfet 4e-4 pfet i(vpd)\n", "pfet current 'i\\(vpd\\)' is not a number"),
    ("current nfet -4e-4 pfet 1e-4\n", "nfet current -4e-4 is not a positive number"),
    ("current nfet nan pfet 1e-4\n", "nfet current nan is not a positive number"),
])
def test_garbled_currents_fail(stdout, message):
    with pytest.raises(medians.AgreementError, match=message):
        model_sets.read_currents("deck", stdout)


KIT_CELL = """* cell from the kit
.subckt cell A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def test_device_sizes_are_the_kit_words(tmp_path):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text(KIT_CELL)
    second.write_text(KIT_CELL.replace("X1", "X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\nX1"))
    assert model_sets.device_sizes([first, second]) == {
        "nfet": ("sky130_fd_pr__nfet_01v8", "650000u", "150000u"),
        "pfet": ("sky130_fd_pr__pfet_01v8_hvt", "1e+06u", "150000u")}

    second.write_text(KIT_CELL.replace("w=650000u", "w=420000u"))
    with pytest.raises(medians.AgreementError, match="2 sizes of nfet"):
        model_sets.device_sizes([first, second])
    second.write_text(KIT_CELL.replace("l=150000u\nX1", "l=150000u sa=0.265\nX1"))
    with pytest.raises(medians.AgreementError, match="X0 is not an nfet or pfet with w and l alone"):
        model_sets.device_sizes([second])
    second.write_text(KIT_CELL.replace("X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n", ""))
    with pytest.raises(medians.AgreementError, match="0 sizes of pfet"):
        model_sets.device_sizes([second])


def test_drive_table_gives_each_corner_over_tt():
    sizes = {"nfet": ("n", "650000u", "150000u"), "pfet": ("p", "1e+06u", "150000u")}
    currents = {"continuous": {"tt_025C_1v80": {"nfet": 4e-4, "pfet": 2e-4},
                               "ss_n40C_1v60": {"nfet": 3e-4, "pfet": 1e-4},
                               "ff_n40C_1v95": {"nfet": 5e-4, "pfet": 3e-4}}}
    rows = model_sets.drive_table(currents, sizes).splitlines()[2:]
    assert rows == ["| n | 0.65 / 0.15 | continuous | 400.0 | 0.750 | 1.250 |",
                    "| p | 1 / 0.15 | continuous | 200.0 | 0.500 | 1.500 |"]
