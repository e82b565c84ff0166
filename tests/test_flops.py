import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fewer_nodes.extraction.kit import kit
from fewer_nodes.liberty.arcs import cases, timing_arcs
from fewer_nodes.liberty.cells import cell
from fewer_nodes.liberty.decks import make_setup
from fewer_nodes.liberty.errors import LibertyError
from fewer_nodes.liberty.grid import full_ramp
from fewer_nodes.liberty.header import kit_header
from fewer_nodes.liberty.library import merge, read_group
from fewer_nodes.liberty.sequential import (PUSH_OUT, RAIL_SHARE, RESOLUTION, STEPS, Constraint, Flop, Search,
                                            committed_brackets, judge, pulse, run_searches, search_constraints)
from fewer_nodes.liberty.tables import read_table
from fewer_nodes.liberty.writer import Check, cell_group

from conftest import edge, flop_timings, plain_flop

CASES = Path(__file__).parent / "cases"
FLOP = CASES / "liberty_dfrtp_1.spice"
CORNER = "tt_025C_1v80"
PS = 1e-12


def flop():
    return Flop(make_setup("dfrtp_1", FLOP, CORNER))


def test_flop_arcs_from_the_ff_group():
    arcs = timing_arcs(cell("dfrtp_1"))
    assert [(arc.related_pin, arc.timing_type, arc.sense, arc.when, arc.output_edges()) for arc in arcs] == [
        ("CLK", "rising_edge", "non_unate", None, ["rise", "fall"]),
        ("RESET_B", "clear", "positive_unate", "!CLK", ["fall"]), ("RESET_B", "clear", "positive_unate", "CLK", ["fall"])]
    found = [(case.input_edge, case.output_edge, case.state) for case in cases(arcs)]
    assert found[:2] == [("rise", "fall", (("D", 0), ("RESET_B", 1))), ("rise", "rise", (("D", 1), ("RESET_B", 1)))]
    assert found[2:] == [("fall", "fall", (("CLK", 0),)), ("fall", "fall", (("CLK", 1),))]
    assert [name for name, _, _ in arcs[1].tables()] == ["cell_fall", "fall_transition"]


def curve(boundary, slope=0.05 / PS, cliff=None, pass_above=True):
    """A probe and judge of a margin falling straight through zero at boundary (a push-out growing by slope a
    second as the value falls), or where cliff is given, infinite below it (no capture); each probe's result
    is its value."""
    probed = []

    def probe(pairs):
        probed.append(len(pairs))
        return [value for _, value in pairs]

    def judging(search, value, result):
        margin = (boundary - result) * slope if pass_above else (result - boundary) * slope
        if cliff is not None and result < cliff:
            margin = math.inf
        return margin <= 0, None, margin

    return probe, judging, probed


def search(brackets, key="setup", generous=2.5e-9):
    return Search(key, brackets, generous)


def test_brent_closes_on_a_smooth_push_out_in_fewer_probes_than_bisection():
    found = search([(-1.5e-9, 2.5e-9)])
    probe, judging, probed = curve(123.4 * PS)
    count = run_searches([found], probe, judging, STEPS)
    assert found.low < 123.4 * PS <= found.high and found.high - found.low <= RESOLUTION
    # bisection of 4 ns to 0.5 ps takes 13 steps after both ends
    assert count < 2 + 13 and probed[0] == 2


def test_brent_bisects_where_the_flop_stops_capturing():
    # no capture below 120 ps, a finite push-out above that crosses a tenth at 123.4 ps
    found = search([(-1.5e-9, 2.5e-9)])
    probe, judging, _ = curve(123.4 * PS, cliff=120 * PS)
    run_searches([found], probe, judging, STEPS)
    assert found.low < 123.4 * PS <= found.high and found.high - found.low <= RESOLUTION


def test_boundary_a_hair_over_a_probe_keeps_the_bound_on_the_pass_side():
    found = search([(0.0, 4 * PS)], key="hold", generous=4 * PS)
    probe, judging, _ = curve(1 * PS + 1e-18, slope=1e12)
    run_searches([found], probe, judging, STEPS)
    assert found.low < 1 * PS + 1e-18 <= found.high and found.high - found.low <= RESOLUTION


@pytest.mark.parametrize("boundary", [90 * PS, 110 * PS])
def test_bracket_that_misses_on_either_side_falls_back_to_the_next(boundary):
    # the committed search ended at 100 ps: its last interval, then 16 ps about it, then the whole range
    committed = committed_brackets(Constraint("setup", "rise", 1, 1e-11, 1e-11), (99.5 * PS, 100 * PS))
    found = search(committed)
    probe, judging, probed = curve(boundary)
    run_searches([found], probe, judging, STEPS)
    assert found.bracket == 1 and found.low < boundary <= found.high and found.high - found.low <= RESOLUTION
    assert probed[:2] == [3, 2]


def test_committed_interval_that_holds_closes_in_one_round():
    committed = committed_brackets(Constraint("setup", "rise", 1, 1e-11, 1e-11), (99.6 * PS, 100 * PS))
    found = search(committed)
    probe, judging, probed = curve(99.8 * PS)
    assert run_searches([found], probe, judging, STEPS) == 3 and probed == [3]
    assert (found.low, found.high) == (99.6 * PS, 100 * PS)


@pytest.mark.parametrize("boundary", [-2e-9, 3e-9])
def test_ends_that_agree_in_every_bracket_fail(boundary):
    probe, judging, _ = curve(boundary)
    found = search([(-1e-9, 1.5e-9)], generous=4e-9)
    with pytest.raises(LibertyError, match="give the same outcome"):
        run_searches([found], probe, judging, STEPS)


@pytest.mark.parametrize("boundary, message", [(-2e-9, "same outcome"), (2e-9, "same outcome"),
                                             (0.2e-9, "generous probe")])
def test_lenient_search_marks_a_search_that_no_bracket_serves_and_goes_on(boundary, message):
    # each search has its own boundary: the first flips inside its range, the second as given
    first, second = search([(-1e-9, 1.5e-9)]), search([(-1e-9, 1.5e-9)], key="hold")
    probed = []

    def probe(pairs):
        probed.append(len(pairs))
        return [(search.key, value) for search, value in pairs]

    def judging(search, value, result):
        key, value = result
        edge = 123.4 * PS if key == "setup" else boundary
        passed = value >= edge if (key == "setup" or message != "generous probe") else value < edge
        return passed, None, -1.0 if passed else 1.0

    run_searches([first, second], probe, judging, STEPS, lenient=True)
    assert first.unbracketed is None and first.high - first.low <= RESOLUTION
    assert message in second.unbracketed and second.low is None


def test_search_that_does_not_close_within_its_steps_fails():
    # past the cliff every step is a bisection, and 4 ns takes 13 of them to 0.5 ps
    found = search([(-1.5e-9, 2.5e-9)])
    probe, judging, _ = curve(123.4 * PS, cliff=123.3 * PS)
    with pytest.raises(LibertyError, match="did not close within 3 steps"):
        run_searches([found], probe, judging, 3)
    found = search([(-1.5e-9, 2.5e-9)])
    run_searches([found], probe, judging, 13)
    assert found.steps == 13


def test_generous_probe_that_fails_is_an_error():
    probe, judging, _ = curve(2.6e-9)
    with pytest.raises(LibertyError, match="generous probe"):
        run_searches([search([(-1e-9, 1.5e-9)])], probe, judging, STEPS)


def result(q_end, q_mid=None, q_high=0.0):
    return {"q_end": q_end, "q_low": 0.0, "q_high": q_high, "q_mid": q_mid, "q_lower": q_mid, "q_upper": q_mid}


class Probed:
    related_cross = 1e-9


def test_output_that_never_moves_is_not_captured():
    here = flop()
    found = search([(-1e-9, 1.5e-9)], key=Constraint("setup", "rise", 1, 1e-11, 1e-11))
    assert judge(here, found, 0.0, (Probed, result(q_end=0.0))) == (False, None, math.inf)
    # at its rail but without a crossing after the clock: not captured either
    assert judge(here, found, 0.0, (Probed, result(q_end=1.8))) == (False, None, math.inf)


@pytest.mark.parametrize("first, second", [(300 * PS, 400 * PS), (400 * PS, 300 * PS)])
def test_push_out_of_a_tenth_over_each_searchs_own_settled_delay(first, second):
    here = flop()
    searches = [search([(-1e-9, 1.5e-9)], key=Constraint("setup", "rise", 1, slew, slew)) for slew in (1e-11, 2e-11)]
    for found, settled in zip(searches, (first, second)):
        assert judge(here, found, 1.5e-9, (Probed, result(1.8, 1e-9 + settled))) == (
            True, pytest.approx(settled), pytest.approx(-PUSH_OUT))
    for found, settled in zip(searches, (first, second)):
        inside = 1e-9 + settled * (1 + PUSH_OUT) - 0.1 * PS
        outside = 1e-9 + settled * (1 + PUSH_OUT) + 0.1 * PS
        passed, _, margin = judge(here, found, 0.0, (Probed, result(1.8, inside)))
        assert passed and margin == pytest.approx(-0.1 * PS / settled)
        passed, _, margin = judge(here, found, 0.0, (Probed, result(1.8, outside)))
        assert not passed and margin == pytest.approx(0.1 * PS / settled)


@pytest.mark.parametrize("kind, key", [("removal", "q_high"), ("clear_low", "q_end")])
def test_excursion_from_the_reset_rail_is_the_margin_of_removal_and_the_clear_pulse(kind, key):
    here = flop()
    found = search([(-1e-9, 1.5e-9)], key=Constraint(kind, "rise", 0, 1e-11, 1e-11))
    for level, passed in ((0.1799, True), (0.1801, False)):
        figures = {"q_end": 0.0, "q_high": 0.0} | {key: level}
        assert judge(here, found, 0.0, (Probed, result(figures["q_end"], q_high=figures["q_high"]))) == (
            passed, None, pytest.approx(level / 1.8 - RAIL_SHARE))


def test_removal_is_placed_on_the_not_captured_side():
    """A hand-built outcome table: the output stays low for releases at or after 250 ps, rises late (a push-out
    well over a tenth) between 150 and 250 ps, and captures on time before. The push-out rule would put the bound
    at 150 ps, on the captured side; removal asks that the output stay reset, so its bound is 250 ps."""
    here = flop()

    def table(value):
        if value >= 250 * PS:
            return result(q_end=0.0, q_high=0.01)
        if value >= 150 * PS:
            return result(q_end=1.8, q_mid=1e-9 + 600 * PS, q_high=1.8)
        return result(q_end=1.8, q_mid=1e-9 + 300 * PS, q_high=1.8)

    def probe(pairs):
        return [(Probed, table(value)) for _, value in pairs]

    removal = search([(-1e-9, 1e-9)], key=Constraint("removal", "rise", 0, 1e-11, 1e-11), generous=1e-9)
    run_searches([removal], probe, lambda each, value, outcome: judge(here, each, value, outcome), STEPS)
    assert removal.high == pytest.approx(250 * PS, abs=RESOLUTION)
    pushed = search([(-1e-9, 1e-9)], key=Constraint("recovery", "rise", 1, 1e-11, 1e-11), generous=1e-9)

    def captured_late_is_a_fail(pairs):
        # the same table read as a capture: a release of v after the clock is a recovery of -v
        return [(Probed, table(-value)) for _, value in pairs]

    run_searches([pushed], captured_late_is_a_fail, lambda each, value, outcome: judge(here, each, value, outcome),
                 STEPS)
    assert -pushed.high == pytest.approx(150 * PS, abs=RESOLUTION)


def plain(tmp_path, runs):
    """dfrtp_1 with D following the breakpoints of each run, written apart from the characteriser's decks."""
    header = kit_header(kit("sky130A"), make_setup("dfrtp_1", FLOP, CORNER).corner)
    return plain_flop(tmp_path / "plain", FLOP, "sky130_fd_sc_hd__dfrtp_1", ("CLK", "D", "RESET_B", "VGND", "VNB", "VPB",
                      "VPWR", "Q"), {name: {"RESET_B": 1.8, "D": data} for name, data in runs.items()},
                      full_ramp(10 * PS, header, "rise"), kit("sky130A").models)


def test_setup_and_hold_agree_with_a_plain_sweep(tmp_path):
    """The setup of a rising D and the hold of a falling D at 10 ps slews, found by Brent's method over the whole
    range, against plain decks 1 ps either side of each bound, twice the search's resolution; half a bound, or
    the other edge's, lies on the wrong side of one of them."""
    here = flop()
    chosen = [Constraint("setup", "rise", 1, 10 * PS, 10 * PS, "D"),
              Constraint("hold", "fall", 1, 10 * PS, 10 * PS, "D")]
    found, _, _ = search_constraints(here, chosen, 0.5e-15, tmp_path / "work", 2, log=lambda line: None)
    setup, hold = found[chosen[0]].high, found[chosen[1]].high
    ramp = full_ramp(10 * PS, here.header, "rise")
    clock = 3e-9 + ramp / 2

    # setup: D low stores 0, then rises setup before the clock; the settled delay has D rise 1 ns early
    # hold: D low stores 0, rises at 1 ns, and falls hold after the clock, so a 1 is captured
    rise = edge(1e-9, ramp, 0, 1.8)
    runs = plain(tmp_path, {
        "setup_settled": [(0, 0)] + edge(clock - 1e-9, ramp, 0, 1.8),
        "setup_pass": [(0, 0)] + edge(clock - setup - 1 * PS, ramp, 0, 1.8),
        "setup_fail": [(0, 0)] + edge(clock - setup + 1 * PS, ramp, 0, 1.8),
        "hold_settled": [(0, 0)] + rise + edge(clock + 1e-9, ramp, 1.8, 0),
        "hold_pass": [(0, 0)] + rise + edge(clock + hold + 1 * PS, ramp, 1.8, 0),
        "hold_fail": [(0, 0)] + rise + edge(clock + hold - 1 * PS, ramp, 1.8, 0)})

    for kind in ("setup", "hold"):
        settled = runs[f"{kind}_settled"][1]
        q_end, delay = runs[f"{kind}_pass"]
        assert q_end > (1 - RAIL_SHARE) * 1.8 and delay <= (1 + PUSH_OUT) * settled
        q_end, delay = runs[f"{kind}_fail"]
        assert q_end < (1 - RAIL_SHARE) * 1.8 or delay is None or delay > (1 + PUSH_OUT) * settled
    assert setup > 2 * 1 * PS and abs(hold) > 2 * 1 * PS


def test_ff_group_reads_in_liberty_parser_opensta_and_yosys(tmp_path):
    setup = make_setup("dfrtp_1", FLOP, CORNER)
    header = setup.header
    slews, loads = (1e-11, 1e-10), (0.5e-15, 40e-15)
    timings = flop_timings(slews, loads)
    square = (list(slews), list(slews), [[1e-10, 2e-10], [3e-10, 4e-10]])
    checks = [Check("CLK", "CLK", "min_pulse_width", {"rise_constraint": (list(slews), None, [1.5e-10, 2e-10]),
                                                       "fall_constraint": (list(slews), None, [2e-10, 3e-10])}),
              Check("D", "CLK", "setup_rising", {"rise_constraint": square, "fall_constraint": square}),
              Check("D", "CLK", "hold_rising", {"rise_constraint": square, "fall_constraint": square}),
              Check("RESET_B", "CLK", "recovery_rising", {"rise_constraint": square}),
              Check("RESET_B", "CLK", "removal_rising", {"rise_constraint": square}),
              Check("RESET_B", "RESET_B", "min_pulse_width", {"fall_constraint": (list(slews), None, [3e-10, 4e-10])})]
    capacitances = {pin: {"rise": 2e-15, "fall": 2e-15} for pin in ("CLK", "D", "RESET_B")}
    text = cell_group(setup.subckt, setup.cell, 25.024, capacitances, {"Q": 40e-15}, timings, header, "dfrtp.spice",
                      CORNER, max_transition=1.5e-9, checks=checks)
    group = tmp_path / "sky130_fd_sc_hd__dfrtp_1.lib"
    group.write_text(text)
    assert read_group(group).templates == {"delay_2x2": ("delay", 2, 2), "width_2": ("width", 2, None),
                                           "constraint_2x2": ("constraint", 2, 2)}
    width = read_table(group, "CLK", "CLK", "fall_constraint", timing_type="min_pulse_width")
    assert width.index_2 is None and width.read(0.055) == pytest.approx(0.25)
    hold = read_table(group, "D", "CLK", "rise_constraint", timing_type="hold_rising")
    assert hold.read(0.1, 0.01) == pytest.approx(0.3)
    library = merge(CORNER, [group], tmp_path / "one.lib")
    (tmp_path / "read.tcl").write_text(f"read_liberty {library}\nreport_lib_cell fewer_nodes__{CORNER}/{setup.subckt}\n")
    sta = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "read.tcl")], capture_output=True, text=True)
    assert "Warning" not in sta.stdout + sta.stderr and "Reg Clk to Q" in sta.stdout
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {library}"], capture_output=True, text=True)
    assert yosys.returncode == 0 and "Warning" not in yosys.stdout + yosys.stderr
