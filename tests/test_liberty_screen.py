import math

import numpy as np
import pytest

from fewer_nodes.liberty import refine
from fewer_nodes.liberty.arcs import Arc, cases
from fewer_nodes.liberty.errors import LibertyError
from fewer_nodes.liberty.grid import geometric
from fewer_nodes.liberty.record import grid_runs, screen_record
from fewer_nodes.liberty.refine import Group

PS = 1e-12
SLEWS = list(geometric(10e-12, 1.5e-9, 7, 1e-9))
LOADS = list(geometric(0.5e-15, 100e-15, 7, 1e-12))
UNITS = (1e-9, 1e-12)
STATES = ((("B", 0),), (("B", 1),))
ARC = Arc("A", "Y", "positive_unate", STATES)
SCREENING = [(SLEWS[row], LOADS[column]) for row in (0, 3, 6) for column in (0, 3, 6)]


def group(arc=ARC):
    return Group(arc, tuple(cases([arc])), list(SLEWS), list(LOADS), UNITS)


def linear(slew, load):
    """A delay near 100 ps, where the bound is 5 ps, that no table reads off between nodes."""
    return 100 * PS + 0.001 * slew + 10 * load


def two_states(slow, faster_by, near=None, slew_near=False):
    """State B=slow runs at linear(), and the other faster_by faster with a slew 30 ps larger, except at the node
    near, where its delay is 1 ps under the slow one's, or where slew_near, its slew equals the slow one's."""
    def evaluate(label, keys):
        found = {}
        for case, slew, load in keys:
            fast = dict(case.state)["B"] != slow
            delay, transition = linear(slew, load), 50 * PS
            if fast:
                at_near = near is not None and (slew, load) == near
                delay -= 1 * PS if at_near and not slew_near else faster_by
                transition = 50 * PS if at_near and slew_near else 80 * PS
            found[(case, slew, load)] = (delay, transition)
        return found
    return evaluate


def state_values(found):
    return sorted({dict(case.state)["B"] for case in found})


@pytest.mark.parametrize("slow", [0, 1])
def test_state_outside_the_bound_at_every_screening_node_is_dropped(slow):
    found = group()
    runs = refine.refine([found], two_states(slow, 20 * PS), log=lambda line: None)
    assert state_values(found.screened) == [1 - slow]
    # every state at the nine screening nodes, the slow one alone at the other 40
    assert runs["screen"] == 4 * 9 and runs["grid"] == 2 * 40
    assert not found.screen_misses and not found.missed_by_screen
    delay, _, state = found.tables("rise")
    assert delay[1, 2] == pytest.approx(linear(SLEWS[1], LOADS[2]))
    # a table's slowest state keeps its place among every state of the edge
    assert set(state.ravel()) == {found.edge_cases("rise").index(next(
        case for case in found.edge_cases("rise") if dict(case.state)["B"] == slow))}


@pytest.mark.parametrize("slow, node", [(0, SCREENING[4]), (1, SCREENING[8]), (0, SCREENING[0])])
def test_state_within_the_bound_at_one_screening_node_is_carried(slow, node):
    found = group()
    runs = refine.refine([found], two_states(slow, 20 * PS, near=node), log=lambda line: None)
    assert found.screened == ()
    assert runs["grid"] == 4 * 40


def test_state_within_the_bound_in_slew_alone_is_carried():
    found = group()
    refine.refine([found], two_states(0, 20 * PS, near=SCREENING[5], slew_near=True), log=lambda line: None)
    assert found.screened == ()


@pytest.mark.parametrize("share, carried", [(0.0499, True), (0.0501, False)])
def test_state_just_inside_and_just_past_the_bound_everywhere(share, carried):
    # the bound is 5 percent of a delay near 100 ps, and the other state's slew is far off
    def evaluate(label, keys):
        return {(case, slew, load): (linear(slew, load) * (1 - share * dict(case.state)["B"]),
                                     50 * PS + 30 * PS * dict(case.state)["B"]) for case, slew, load in keys}

    found = group()
    refine.refine([found], evaluate, log=lambda line: None)
    assert (found.screened == ()) == carried


def test_group_with_one_state_runs_it_everywhere():
    arc = Arc("A", "Y", "positive_unate", ((("B", 1),),))
    found = group(arc)

    def evaluate(label, keys):
        return {key: (linear(key[1], key[2]), 50 * PS) for key in keys}

    runs = refine.refine([found], evaluate, log=lambda line: None)
    assert found.screened == () and runs["screen"] == 2 * 9 and runs["grid"] == 2 * 40


CENTRE = (refine.midpoint(SLEWS[3], SLEWS[4], UNITS[0]), refine.midpoint(LOADS[3], LOADS[4], UNITS[1]))


def bump(slew, load, height):
    distance = math.hypot(math.log(slew / CENTRE[0]), math.log(load / CENTRE[1]))
    return height * math.exp(-0.5 * (distance / 0.05) ** 2)


def hidden(label, keys):
    """B=1 is 20 ps faster with a 30 ps larger slew at every node, but overtakes B=0 by 30 ps at the CI midpoint
    CENTRE."""
    found = {}
    for case, slew, load in keys:
        other = dict(case.state)["B"] == 1
        delay = linear(slew, load) + (bump(slew, load, 50 * PS) - 20 * PS if other else 0.0)
        found[(case, slew, load)] = (delay, 80 * PS if other else 50 * PS)
    return found


def test_screen_miss_at_a_midpoint_runs_the_group_again_with_every_state():
    found = group()
    lines = []
    runs = refine.refine([found], hidden, log=lines.append)
    assert [(miss["slew"], miss["load"]) for miss in found.missed_by_screen] == [CENTRE]
    assert found.missed_by_screen[0]["states"] == ["B=1", "B=1"]
    assert any("a screened side state is the slowest at 1 checked points" in line for line in lines)
    # the run again measures the dropped state at the 40 nodes the screen skipped, and every state is in
    # the tables
    assert runs["unscreened grid"] == 2 * 40 and found.screened == ()
    assert not found.screen_misses
    record = screen_record([found], runs, 4 * 49)
    assert record == {"states": 4, "carried": 4, "screened": 0, "groups_run_again": ["A to Y positive_unate"],
                      "first_grid_transients": 4 * 9 + 2 * 40 + 2 * 40, "saved": 0}


def test_unscreened_refinement_equals_a_refinement_without_the_screen():
    screened, plain = group(), group()
    refine.refine([screened], hidden, log=lambda line: None)
    refine.refine([plain], hidden, log=lambda line: None, screened=False)
    assert (screened.slews, screened.loads) == (plain.slews, plain.loads)
    for edge in ("rise", "fall"):
        for mine, theirs in zip(screened.tables(edge), plain.tables(edge)):
            assert np.array_equal(mine, theirs)


def test_runs_of_a_screened_grid_are_counted_apart():
    rounds = {"screen": 36, "grid": 80, "round 1": 36, "unscreened grid": 80, "unscreened round 1": 20,
              "nodes": 0}
    steps = {"screen": {"processes": 2}, "grid": {"processes": 2}, "round1": {"processes": 2},
             "unscreened-grid": {"processes": 1}, "unscreened-round1": {"processes": 1}}
    runs = grid_runs(rounds, steps)
    assert runs["delay"] == {"transients": 196, "processes": 5}
    assert runs["refinement"] == {"transients": 56, "processes": 3, "rounds": rounds}
    del steps["unscreened-round1"]
    with pytest.raises(LibertyError, match="step unscreened round 1 have no ngspice runs"):
        grid_runs(rounds, steps)
