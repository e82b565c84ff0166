import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import pending_keys
from fewer_nodes.liberty import refine
from fewer_nodes.liberty.arcs import Arc, cases, timing_arcs
from fewer_nodes.liberty.cells import cell
from fewer_nodes.liberty.errors import LibertyError
from fewer_nodes.liberty.grid import geometric
from fewer_nodes.liberty.measure import measure
from fewer_nodes.liberty.refine import Group, bound_ratio, switches, tied
from fewer_nodes.liberty.tables import read_table

ROOT = Path(__file__).resolve().parent.parent
FA_2 = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__fa_2.spice"
FA_2_TYPICAL = ROOT / "lib" / "tt_025C_1v80" / "sky130_fd_sc_hd__fa_2.lib"
PS = 1e-12

SLEWS = list(geometric(10e-12, 1.5e-9, 7, 1e-9))
LOADS = list(geometric(0.5e-15, 100e-15, 7, 1e-12))
UNITS = (1e-9, 1e-12)


def two_states(first, second):
    """Delay and transition arrays [state, slew, load] of two states on a 2 x 2 grid."""
    return np.array([first[0], second[0]], dtype=float), np.array([first[1], second[1]], dtype=float)


# state 0 is slowest at load 0 and state 1 at load 1, with slews 20 ps apart
LEFT = ([[100 * PS, 90 * PS], [200 * PS, 190 * PS]], [[50 * PS, 50 * PS], [60 * PS, 60 * PS]])
RIGHT = ([[95 * PS, 95 * PS], [195 * PS, 195 * PS]], [[70 * PS, 70 * PS], [80 * PS, 80 * PS]])


def test_switch_between_two_states_in_both_orders():
    assert switches(*two_states(LEFT, RIGHT)) == [(1, 0, 0), (1, 0, 1)]
    assert switches(*two_states(RIGHT, LEFT)) == [(1, 0, 0), (1, 0, 1)]


def test_states_within_a_tenth_of_the_bound_are_one_state():
    # delays 0.4 ps and slews 0.1 ps apart where the bound is 5 or 10 ps and its tenth 0.5 or 1 ps
    close = ([[99.6 * PS, 90.4 * PS], [199.6 * PS, 190.4 * PS]], [[50.1 * PS, 50.1 * PS], [60.1 * PS, 60.1 * PS]])
    first = ([[100 * PS, 90 * PS], [200 * PS, 190 * PS]], [[50 * PS, 50 * PS], [60 * PS, 60 * PS]])
    second = ([[99.6 * PS, 90.4 * PS], [199.6 * PS, 190.4 * PS]], close[1])
    assert switches(*two_states(first, second)) == []
    assert switches(*two_states(second, first)) == []
    assert tied(*two_states(first, second), 0, 1, ((0, 0), (0, 1)))


def test_states_just_past_a_tenth_of_the_bound_switch():
    # the slow state's slew is 0.26 ps larger where the bound is 2.5 ps (5 percent of 50 ps)
    first = ([[100 * PS, 90 * PS], [200 * PS, 190 * PS]], [[50 * PS, 50 * PS], [60 * PS, 60 * PS]])
    second = ([[99.6 * PS, 90.4 * PS], [199.6 * PS, 190.4 * PS]],
              [[50.26 * PS, 50.26 * PS], [60.1 * PS, 60.1 * PS]])
    assert switches(*two_states(first, second)) == [(1, 0, 0)]
    assert switches(*two_states(second, first)) == [(1, 0, 0)]


def test_switch_arrays_of_unequal_shape_fail():
    with pytest.raises(LibertyError, match="do not match"):
        switches(np.zeros((2, 2, 2)), np.zeros((2, 2, 3)))
    with pytest.raises(LibertyError, match="finite"):
        switches(np.full((2, 2, 2), np.nan), np.zeros((2, 2, 2)))


def test_bound_ratio_is_five_percent_or_two_ps():
    assert bound_ratio(105 * PS, 100 * PS) == pytest.approx(1.0)
    assert bound_ratio(95 * PS, 100 * PS) == pytest.approx(1.0)
    assert bound_ratio(12 * PS, 10 * PS) == pytest.approx(1.0)
    assert bound_ratio(10 * PS, 12 * PS) == pytest.approx(1.0)


STATES = ((("B", 0),), (("B", 1),))
ARC = Arc("A", "Y", "positive_unate", STATES)


def bump(slew, load, centre, height):
    """A narrow bump in log slew and log load, zero to round-off one interval away."""
    distance = math.hypot(math.log(slew / centre[0]), math.log(load / centre[1]))
    return height * math.exp(-0.5 * (distance / 0.05) ** 2)


CENTRE = (refine.midpoint(SLEWS[3], SLEWS[4], UNITS[0]), refine.midpoint(LOADS[3], LOADS[4], UNITS[1]))


def bumped(height):
    """Delay near 20 ps, where the bound is its 2 ps floor, with a bump at a CI midpoint; linear elsewhere."""
    def evaluate(label, keys):
        return {key: (20 * PS + 0.001 * key[1] + 10 * key[2] + bump(key[1], key[2], CENTRE, height),
                      30 * PS + 0.002 * key[1] + 20 * key[2]) for key in keys}
    return evaluate


def group(arc=ARC):
    return Group(arc, tuple(cases([arc])), list(SLEWS), list(LOADS), UNITS)


@pytest.mark.parametrize("height, added", [(1.02 * PS, 2), (0.98 * PS, 0)])
def test_midpoint_just_past_half_the_bound_adds_a_point_in_both_indices(height, added):
    found = group()
    refine.refine([found], bumped(height), log=lambda line: None)
    assert len(found.added) == added
    assert found.left_out is None
    if added:
        assert refine.worst_ratio(found, when="ratios") == pytest.approx(0.51, abs=0.01)
        assert refine.worst_ratio(found) < 0.5
        assert sorted(point["index"] for point in found.added) == ["load", "slew"]
        assert CENTRE[0] in found.slews and CENTRE[1] in found.loads


def curved_along_slews(label, keys):
    """Delay with a square term in slew only, about 1.5 ps off a straight line in the last slew interval."""
    return {key: (20 * PS + 8.7e6 * key[1] ** 2 + 10 * key[2], 30 * PS + 20 * key[2]) for key in keys}


def curved_along_loads(label, keys):
    return {key: (20 * PS + 0.001 * key[1] + 1.83e15 * key[2] ** 2, 30 * PS + 20 * key[2]) for key in keys}


@pytest.mark.parametrize("evaluate, index", [(curved_along_slews, "slew"), (curved_along_loads, "load")])
def test_miss_curved_along_one_index_adds_points_to_that_index_only(evaluate, index):
    found = group()
    refine.refine([found], evaluate, log=lambda line: None)
    assert found.added and {point["index"] for point in found.added} == {index}
    assert found.left_out is None and refine.worst_ratio(found) < 0.5


def test_group_that_needs_one_more_point_than_allowed_is_left_out(monkeypatch):
    monkeypatch.setattr(refine, "MAX_ADDED_POINTS", 1)
    found = group()
    refine.refine([found], bumped(1.5 * PS), log=lambda line: None)
    assert found.left_out == ("needs 2 added index points, more than the 1 allowed; cell_rise at slew "
                              "185.95 ps, load 10.996 fF is 0.750 of the bound in round 1")
    assert (found.slews, found.loads, found.added) == (SLEWS, LOADS, [])

    monkeypatch.setattr(refine, "MAX_ADDED_POINTS", 2)
    found = group()
    refine.refine([found], bumped(1.5 * PS), log=lambda line: None)
    assert found.left_out is None and len(found.added) == 2


def jump(first_slow):
    """Two states whose slowest changes at 10 fF, with slews 20 ps apart: a step no point removes."""
    def evaluate(label, keys):
        found = {}
        for case, slew, load in keys:
            slow = (load > 10e-15) == (dict(case.state)["B"] == first_slow)
            found[(case, slew, load)] = (100 * PS + 0.01 * slew + 1e3 * load + (0.1 * PS if slow else 0.0),
                                         50 * PS + (20 * PS if dict(case.state)["B"] else 0.0))
        return found
    return evaluate


@pytest.mark.parametrize("first_slow", [0, 1])
def test_step_in_the_slowest_states_slew_is_refined_then_left_out(first_slow):
    found = group()
    refine.refine([found], jump(first_slow), log=lambda line: None)
    assert found.added[0]["reason"] == "slowest side state changes between load 7.071 and 17.1 fF"
    assert "transition" in found.left_out and "after 3 rounds of midpoints" in found.left_out


def test_switches_past_the_limit_leave_the_first_grid_with_its_checked_error(monkeypatch):
    monkeypatch.setattr(refine, "MAX_ADDED_POINTS", 0)
    found = group()
    refine.refine([found], jump(0), log=lambda line: None)
    assert found.left_out.startswith("needs 1 added index points, more than the 0 allowed; on that grid ")
    assert "transition" in found.left_out and (found.slews, found.loads) == (SLEWS, LOADS)


def test_missing_state_record_fails():
    def dropping(label, keys):
        found = bumped(0.0)(label, keys)
        del found[keys[-1]]
        return found

    with pytest.raises(LibertyError, match="returned no record of side state B=1"):
        refine.refine([group()], dropping, log=lambda line: None)


def test_garbled_state_record_fails():
    def garbled(label, keys):
        found = bumped(0.0)(label, keys)
        found[keys[3]] = (float("nan"), 1.0)
        return found

    with pytest.raises(LibertyError, match="garbled record"):
        refine.refine([group()], garbled, log=lambda line: None)
    with pytest.raises(LibertyError, match="no record of side state B=0"):
        group().stack("rise")


def test_fa_2_cin_to_cout_step_at_the_drawn_point(tmp_path):
    """At 687.8 ps and 21.696 fF the two states of CIN to COUT tie in delay within a tenth of the bound, but
    their fall slews differ by more than the bound, so the slowest state's slew steps there and no table of
    it reads within the bound on both sides. The committed typical group leaves the arc out and names its
    measured error, and the arc stands on signoff/pending."""
    text = FA_2_TYPICAL.read_text()
    left_out = dict(re.findall(r"/\* left out: (\S+): (.*) \*/", text))
    assert "CIN-COUT-positive_unate" in left_out
    ratios = [float(value) for value in re.findall(r"is (\d+\.\d+) of the bound", left_out["CIN-COUT-positive_unate"])]
    assert ratios and max(ratios) > refine.MISS_SHARE
    assert "leftout:fa_2/tt_025C_1v80/CIN-COUT-positive_unate" in pending_keys()
    with pytest.raises(LibertyError, match="0 tables"):
        read_table(FA_2_TYPICAL, "COUT", "CIN", "fall_transition")

    arcs = [arc for arc in timing_arcs(cell("fa_2")) if (arc.related_pin, arc.pin) == ("CIN", "COUT")]
    falling = [case for case in cases(arcs) if case.output_edge == "fall"]
    found = measure("fa_2", FA_2, "tt_025C_1v80", [687.8e-12], {"COUT": [21.696e-15], "SUM": [21.696e-15]},
                    work=tmp_path, jobs=2, max_capacitance={"COUT": 0.2767662e-12, "SUM": 0.272929e-12},
                    cases=falling)
    states = {sweep.case.state: (float(sweep.delay[0, 0]), float(sweep.transition[0, 0])) for sweep in found.sweeps}
    (first_delay, first_slew), (second_delay, second_slew) = states[(("A", 0), ("B", 1))], states[(("A", 1), ("B", 0))]
    assert first_delay > second_delay
    assert first_slew == pytest.approx(113.21e-12, abs=0.05e-12)
    assert abs(first_delay - second_delay) < refine.TIE_SHARE * refine.bound(first_delay)
    assert bound_ratio(second_slew, first_slew) > 1.0
