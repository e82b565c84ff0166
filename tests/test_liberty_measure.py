import dataclasses
from pathlib import Path

import numpy as np
import pytest

from fewer_nodes.liberty.arcs import Case, timing_arcs
from fewer_nodes.liberty.capacitance import capacitance_points, collect_capacitance, plan_capacitance
from fewer_nodes.liberty.decks import fill, make_setup, render
from fewer_nodes.liberty.errors import LibertyError
from fewer_nodes.liberty.grid import RAMP_START, full_ramp, load_index, slew_index, window
from fewer_nodes.liberty.header import read_header
from fewer_nodes.liberty.measure import (MAX_POINTS_PER_DECK, Point, deck_count, delay_and_transition, delay_row,
                                         input_crossing, plan, read_points, slowest)
from fewer_nodes.spice.ngspice import Run

CASES = Path(__file__).parent / "cases"
INVERTER = CASES / "liberty_inv_1.spice"
FIELDS = ("output_mid", "output_lower", "output_upper")


@pytest.fixture(scope="module")
def setup():
    return make_setup("inv_1", INVERTER, "tt_025C_1v80")


@pytest.fixture(scope="module")
def odd_setup(setup):
    return dataclasses.replace(setup, header=read_header(CASES / "liberty_header.lib"))


def fall_point(slew=0.1e-9, load=2e-15):
    return Point(Case("A", "Y", "fall", "rise", ()), slew, load, (0, 0))


def test_slowest_state_in_both_orders():
    first_delay = np.array([[1.0, 5.0], [3.0, 2.0]])
    second_delay = np.array([[2.0, 4.0], [1.0, 6.0]])
    first_transition = np.array([[10.0, 50.0], [30.0, 20.0]])
    second_transition = np.array([[20.0, 40.0], [10.0, 60.0]])
    delay, transition, state = slowest([first_delay, second_delay], [first_transition, second_transition])
    assert delay.tolist() == [[2.0, 5.0], [3.0, 6.0]]
    assert transition.tolist() == [[20.0, 50.0], [30.0, 60.0]]
    assert state.tolist() == [[1, 0], [0, 1]]
    delay, transition, state = slowest([second_delay, first_delay], [second_transition, first_transition])
    assert delay.tolist() == [[2.0, 5.0], [3.0, 6.0]]
    assert transition.tolist() == [[20.0, 50.0], [30.0, 60.0]]
    assert state.tolist() == [[0, 1], [1, 0]]


def test_slowest_takes_transition_of_slowest_delay_not_largest_transition():
    delay, transition, _ = slowest([[[1.0]], [[2.0]]], [[[9.0]], [[3.0]]])
    assert (delay[0, 0], transition[0, 0]) == (2.0, 3.0)


def test_slowest_shape_mismatch_fails():
    with pytest.raises(LibertyError, match="do not match"):
        slowest([[[1.0, 2.0]]], [[[1.0]]])


def one_run(points):
    return Run("inv_1 test deck", Path("unused"), "", points)


def test_result_lines_parse(setup):
    run = one_run([fall_point(), fall_point(0.2e-9)])
    stdout = ("Note: noise\npoint 2 output_mid 2E-10 output_lower 1.5E-10 output_upper 2.5E-10\n"
              "point 1 output_mid 1.2E-10 output_lower 1.0E-10 output_upper 1.4E-10\nend of points\n")
    values = read_points(setup, run, stdout, FIELDS)
    assert values[0] == {"output_mid": 1.2e-10, "output_lower": 1.0e-10, "output_upper": 1.4e-10}
    assert values[1]["output_upper"] == 2.5e-10


@pytest.mark.parametrize("line, reason", [
    ("point 1 output_mid output_lower 1.0E-10 output_upper 1.4E-10", "measurement output_mid failed"),
    ("point 1 output_mid 1.2E-10 output_lower 1.0E-10 output_upper", "measurement output_upper failed"),
    ("point 1 output_mid 1.2x-10 output_lower 1.0E-10 output_upper 1.4E-10", "garbled output_mid"),
    ("point 1 output_mid nan output_lower 1.0E-10 output_upper 1.4E-10", "garbled output_mid"),
    ("point 1 output_lower 1.0E-10 output_mid 1.2E-10 output_upper 1.4E-10", "garbled result line"),
    ("point 1 output_mid 1.2E-10 output_lower 1.0E-10 output_upper 1.4E-10 extra", "garbled result line"),
])
def test_failed_or_garbled_measurement_names_the_arc(setup, line, reason):
    with pytest.raises(LibertyError, match=reason) as error:
        read_points(setup, one_run([fall_point()]), line + "\n", FIELDS)
    message = str(error.value)
    for part in ("inv_1", "arc A fall to Y rise", "side state none", "tt_025C_1v80", "slew 0.1000 ns",
                 "load 2.0000 fF"):
        assert part in message


@pytest.mark.parametrize("stdout, reason", [
    ("", "no result line"),
    ("point 3 output_mid 1 output_lower 1 output_upper 1\n", "garbled result line"),
    ("point one output_mid 1\n", "garbled result line"),
    ("point 1 output_mid 1.2E-10 output_lower 1.0E-10 output_upper 1.4E-10\n" * 2, "two result lines"),
])
def test_missing_or_extra_points_fail(setup, stdout, reason):
    with pytest.raises(LibertyError, match=reason):
        read_points(setup, one_run([fall_point()]), stdout, FIELDS)


def test_delay_and_transition(setup):
    point = fall_point()
    ramp = full_ramp(point.slew, setup.header, "fall")
    values = {"output_mid": RAMP_START + ramp / 2 + 30e-12, "output_lower": 60e-12, "output_upper": 90e-12}
    delay, transition = delay_and_transition(setup, point, values)
    assert delay == pytest.approx(30e-12)
    assert transition == pytest.approx(30e-12)
    swapped = dict(values, output_lower=90e-12, output_upper=60e-12)
    with pytest.raises(LibertyError, match="wrong order"):
        delay_and_transition(setup, point, swapped)
    early = dict(values, output_lower=RAMP_START / 2)
    with pytest.raises(LibertyError, match="before the input moved"):
        delay_and_transition(setup, point, early)


def test_derate_and_thresholds_of_header(odd_setup):
    header = odd_setup.header
    assert full_ramp(1e-9, header, "rise") == pytest.approx(1e-9 * 0.5 / 0.8)
    assert full_ramp(1e-9, header, "fall") == pytest.approx(1e-9 * 0.5 / 0.4)
    rise = Point(Case("A", "Y", "rise", "fall", ()), 1e-9, 1e-15, (0, 0))
    assert input_crossing(odd_setup, rise) == pytest.approx(RAMP_START + 0.45 * 0.625e-9)
    assert input_crossing(odd_setup, fall_point(1e-9)) == pytest.approx(RAMP_START + 0.45 * 1.25e-9)
    row = delay_row(odd_setup, fall_point(1e-9), 10e-15)
    vdd = odd_setup.vdd
    assert (row["output_mid"], row["output_lower"], row["output_upper"]) == pytest.approx(
        (0.40 * vdd, 0.10 * vdd, 0.90 * vdd))
    assert (row["finish_compare"], row["finish"]) == ("gt", pytest.approx(0.95 * vdd))
    row = delay_row(odd_setup, rise, 10e-15)
    assert (row["output_mid"], row["output_lower"], row["output_upper"]) == pytest.approx(
        (0.60 * vdd, 0.30 * vdd, 0.70 * vdd))
    assert (row["finish_compare"], row["finish"]) == ("lt", pytest.approx(0.15 * vdd))
    values = {"output_mid": 2e-9, "output_lower": 2.2e-9, "output_upper": 2.1e-9}
    assert delay_and_transition(odd_setup, rise, values)[1] == pytest.approx(0.1e-9 / 0.5)


def test_input_levels_follow_the_case(tmp_path):
    ports = tmp_path / "ports.spice"
    ports.write_text(".subckt sky130_fd_sc_hd__a221oi_1 A1 A2 B1 B2 C1 VGND VNB VPB\n+ VPWR Y\n.ends\n")
    a221oi = make_setup("a221oi_1", ports, "tt_025C_1v80")
    state = (("A2", 1), ("B1", 0), ("B2", 1), ("C1", 0))
    row = delay_row(a221oi, Point(Case("A1", "Y", "rise", "fall", state), 0.1e-9, 3e-15, (0, 0)), 10e-15)
    vdd = a221oi.vdd
    assert [(row[f"from_{pin}"], row[f"to_{pin}"]) for pin in ("a1", "a2", "b1", "b2", "c1")] == [
        (0.0, vdd), (vdd, vdd), (0.0, 0.0), (vdd, vdd), (0.0, 0.0)]
    assert (row["pin"], row["load_y"]) == ("Y", 3e-15)


def test_indices(setup):
    slews = slew_index(setup.header)
    assert len(slews) == 7
    assert slews[0] == pytest.approx(10e-12) and slews[-1] == pytest.approx(1.5e-9)
    ratios = np.array(slews[1:]) / np.array(slews[:-1])
    assert np.allclose(ratios, ratios[0], rtol=1e-5)
    loads = load_index(34.4e-15, setup.header)
    assert loads[0] == pytest.approx(0.5e-15) and loads[-1] == pytest.approx(34.4e-15)
    assert all(low < high for low, high in zip(loads, loads[1:]))


def test_window_covers_ramp_with_fine_step():
    step, stop = window(2.5e-9, 30e-15, 30e-15)
    assert stop > RAMP_START + 2.5e-9 + 1.5e-9
    assert step < 1.5e-9 / 20
    small_step, _ = window(16e-12, 0.5e-15, 30e-15)
    assert small_step < step


@pytest.mark.parametrize("points, jobs, decks", [
    (MAX_POINTS_PER_DECK, 1, 1), (MAX_POINTS_PER_DECK + 1, 1, 2), (10, 2, 2), (1, 2, 1),
    (2 * MAX_POINTS_PER_DECK + 1, 2, 4),
])
def test_deck_count_limits(points, jobs, decks):
    assert deck_count(list(range(points)), jobs) == decks


def test_delay_deck_has_title_models_and_lists(setup, tmp_path):
    points = [fall_point(), fall_point(0.2e-9, 4e-15), fall_point(0.3e-9)]
    runs = plan("delay", setup, points, tmp_path, 2, {"Y": 20e-15})
    assert [len(run.points) for run in runs] == [2, 1]
    deck = runs[0].deck
    lines = deck.splitlines()
    assert lines[0].startswith("* sky130_fd_sc_hd__inv_1 delay")
    # the kit's tt section, read from its own include lines
    assert '.temp 25' in lines and not any(line.startswith(".lib ") for line in lines)
    assert any(line.startswith(".include ") and line.endswith('continuous/parameters_fet_tt.spice"') for line in lines)
    assert "set load_y = ( 2.000000000e-15 2.000000000e-15 )" in lines
    assert "foreach point 1 2" in lines
    assert "{{" not in deck and lines[-1] == ".end"


def test_spice_header_replaces_kit_models(tmp_path):
    models = tmp_path / "signoff_header.spice"
    models.write_text("* models\n")
    with_header = make_setup("inv_1", INVERTER, "tt_025C_1v80", spice_header=models)
    deck = render("delay", with_header, [delay_row(with_header, fall_point(), 20e-15)])
    assert f'.include "{models.resolve()}"' in deck
    assert ".lib " not in deck and ".temp" not in deck
    with pytest.raises(LibertyError, match="no SPICE header"):
        make_setup("inv_1", INVERTER, "tt_025C_1v80", spice_header=tmp_path / "absent.spice")


def test_netlist_must_hold_the_cell(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPWR Y\n.ends\n")
    with pytest.raises(LibertyError, match="ports"):
        make_setup("inv_1", other, "tt_025C_1v80")
    with pytest.raises(LibertyError, match="no .subckt"):
        make_setup("a221oi_1", other, "tt_025C_1v80")
    with pytest.raises(LibertyError, match="no netlist"):
        make_setup("inv_1", tmp_path / "absent.spice", "tt_025C_1v80")


def test_template_placeholder_without_value_fails():
    with pytest.raises(LibertyError, match="no value for cell"):
        fill("* {{cell}}\n", {})


def test_capacitance_charge_signs(setup, tmp_path):
    arcs = timing_arcs(setup.cell)
    points = capacitance_points(setup, arcs, slew_index(setup.header), {"Y": (0.5e-15, 20e-15)})
    assert [(point.case.input_edge, point.load) for point in points] == [("rise", 0.5e-15), ("fall", 0.5e-15)]
    run = plan_capacitance(setup, points, tmp_path, {"Y": 20e-15})
    crossings = [input_crossing(setup, point) for point in points]
    stdout = (f"point 1 input_mid {crossings[0]:.6e} charge -3.6E-15\n"
              f"point 2 input_mid {crossings[1]:.6e} charge 5.4E-15\n")
    found = collect_capacitance(setup, run, stdout)
    assert found["A"]["rise"] == pytest.approx(3.6e-15 / setup.vdd)
    assert found["A"]["fall"] == pytest.approx(5.4e-15 / setup.vdd)
    with pytest.raises(LibertyError, match="wrong sign"):
        collect_capacitance(setup, run, stdout.replace("charge -3.6E-15", "charge 3.6E-15"))
    with pytest.raises(LibertyError, match="input crossed its threshold"):
        collect_capacitance(setup, run, stdout.replace(f"{crossings[0]:.6e}", f"{crossings[0] * 2:.6e}"))
    with pytest.raises(LibertyError, match="arc A fall.*measurement charge failed"):
        collect_capacitance(setup, run, stdout.replace("charge 5.4E-15", "charge"))
