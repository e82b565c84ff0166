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
from fewer_nodes.liberty.sequential import (PUSH_OUT, RAIL_SHARE, Constraint, Flop, Search, bisect, judge, pulse,
                                            search_constraints)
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


def outcomes(boundary, pass_above=True):
    """A probe and judge whose outcome flips at boundary; each probe's result is its value."""
    probed = []

    def probe(pairs):
        probed.append(len(pairs))
        return [value for _, value in pairs]

    def judging(search, value, result):
        return (result >= boundary) == pass_above, None

    return probe, judging, probed


def test_bisection_ends_on_the_pass_side_within_its_resolution():
    search = Search("setup", -1e-9, 1.5e-9)
    probe, judging, probed = outcomes(123.4 * PS)
    count = bisect([search], probe, judging)
    assert probed == [2] + [1] * 12 and count == 14
    assert 123.4 * PS <= search.high < 123.4 * PS + 2.5e-9 / 2 ** 12
    assert search.low < 123.4 * PS


def test_boundary_just_past_the_last_step_is_kept_on_the_pass_side():
    # the last probe lands a hair under the boundary and fails, so the bound stays at the probe before it
    search = Search("hold", 0.0, 4096 * PS)
    probe, judging, _ = outcomes(1 * PS + 1e-18)
    bisect([search], probe, judging)
    assert search.high == pytest.approx(2 * PS) and search.low == pytest.approx(1 * PS)


def test_each_search_takes_its_own_steps():
    # the narrow search stops after 2 middles while the wide one takes 4, each to its own resolution
    narrow, wide = Search("hold", 0.0, 4 * PS), Search("setup", 0.0, 16 * PS)
    probe, judging, probed = outcomes(2.5 * PS)
    count = bisect([narrow, wide], probe, judging, steps={"hold": 2, "setup": 4})
    assert probed == [4, 2, 2, 1, 1] and count == 10
    assert narrow.high - narrow.low == pytest.approx(1 * PS) and wide.high - wide.low == pytest.approx(1 * PS)
    with pytest.raises(KeyError):
        bisect([Search("setup", 0.0, 16 * PS)], probe, judging, steps={"hold": 2})


@pytest.mark.parametrize("boundary, message", [(-2e-9, "give the same outcome"), (2e-9, "give the same outcome")])
def test_ends_that_agree_fail(boundary, message):
    probe, judging, _ = outcomes(boundary)
    with pytest.raises(LibertyError, match=message):
        bisect([Search("setup", -1e-9, 1.5e-9)], probe, judging)


@pytest.mark.parametrize("boundary, message", [(-2e-9, "same outcome"), (2e-9, "same outcome"),
                                             (0.2e-9, "generous end")])
def test_lenient_bisection_marks_a_search_whose_ends_do_not_bracket_and_goes_on(boundary, message):
    # each search has its own boundary: the first flips inside its range, the second as given
    first, second = Search("setup", -1e-9, 1.5e-9), Search("hold", -1e-9, 1.5e-9)
    probed = []

    def probe(pairs):
        probed.append(len(pairs))
        return [(search.key, value) for search, value in pairs]

    def judging(search, value, result):
        key, value = result
        if key == "setup":
            return value >= 123.4 * PS, None
        return (value >= boundary) == (message != "generous end"), None

    count = bisect([first, second], probe, judging, steps=3, lenient=True)
    assert probed == [4, 1, 1, 1] and count == 7
    assert first.unbracketed is None and first.high - first.low == pytest.approx(2.5e-9 / 8)
    assert message in second.unbracketed and (second.low, second.high) == (-1e-9, 1.5e-9)


def test_generous_end_that_fails_is_an_error():
    probe, judging, _ = outcomes(0.2e-9, pass_above=False)
    with pytest.raises(LibertyError, match="generous end"):
        bisect([Search("setup", -1e-9, 1.5e-9)], probe, judging)


def result(q_end, q_mid=None, q_high=0.0):
    return {"q_end": q_end, "q_low": 0.0, "q_high": q_high, "q_mid": q_mid, "q_lower": q_mid, "q_upper": q_mid}


class Probed:
    related_cross = 1e-9


def test_output_that_never_moves_is_not_captured():
    here = flop()
    search = Search(Constraint("setup", "rise", 1, 1e-11, 1e-11), -1e-9, 1.5e-9)
    assert judge(here, search, 0.0, (Probed, result(q_end=0.0))) == (False, None)
    # at its rail but without a crossing after the clock: not captured either
    assert judge(here, search, 0.0, (Probed, result(q_end=1.8))) == (False, None)


@pytest.mark.parametrize("first, second", [(300 * PS, 400 * PS), (400 * PS, 300 * PS)])
def test_push_out_of_a_tenth_over_each_searchs_own_settled_delay(first, second):
    here = flop()
    searches = [Search(Constraint("setup", "rise", 1, slew, slew), -1e-9, 1.5e-9) for slew in (1e-11, 2e-11)]
    for search, settled in zip(searches, (first, second)):
        assert judge(here, search, 1.5e-9, (Probed, result(1.8, 1e-9 + settled))) == (True, pytest.approx(settled))
    for search, settled in zip(searches, (first, second)):
        inside = 1e-9 + settled * (1 + PUSH_OUT) - 0.1 * PS
        outside = 1e-9 + settled * (1 + PUSH_OUT) + 0.1 * PS
        assert judge(here, search, 0.0, (Probed, result(1.8, inside)))[0]
        assert not judge(here, search, 0.0, (Probed, result(1.8, outside)))[0]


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

    removal = Search(Constraint("removal", "rise", 0, 1e-11, 1e-11), -1e-9, 1e-9)
    bisect([removal], probe, lambda search, value, outcome: judge(here, search, value, outcome))
    assert removal.high == pytest.approx(250 * PS, abs=1 * PS)
    pushed = Search(Constraint("recovery", "rise", 1, 1e-11, 1e-11), -1e-9, 1e-9)

    def captured_late_is_a_fail(pairs):
        # the same table read as a capture: a release of v after the clock is a recovery of -v
        return [(Probed, table(-value)) for _, value in pairs]

    bisect([pushed], captured_late_is_a_fail, lambda search, value, outcome: judge(here, search, value, outcome))
    assert -pushed.high == pytest.approx(150 * PS, abs=1 * PS)


def test_pulse_crossings_lie_one_width_apart_even_as_a_runt():
    for width in (0.0, 10 * PS, 300 * PS):
        points = pulse(1e-9, 100 * PS, 100 * PS, width, 0.5, 0.5, 1.8)
        times = np.array([time for time, _ in points])
        values = np.array([value for _, value in points])
        up = np.interp(0.9, values[:np.argmax(values) + 1], times[:np.argmax(values) + 1])
        down = np.interp(-0.9, -values[np.argmax(values):], times[np.argmax(values):])
        assert down - up == pytest.approx(width, abs=1e-15)
    with pytest.raises(LibertyError, match="never crosses its threshold"):
        pulse(1e-9, 100 * PS, 100 * PS, -10 * PS, 0.5, 0.5, 1.8)


def plain(tmp_path, runs):
    """dfrtp_1 with D following the breakpoints of each run, written apart from the characteriser's decks."""
    header = kit_header(kit("sky130A"), make_setup("dfrtp_1", FLOP, CORNER).corner)
    return plain_flop(tmp_path / "plain", FLOP, "sky130_fd_sc_hd__dfrtp_1", ("CLK", "D", "RESET_B", "VGND", "VNB", "VPB",
                      "VPWR", "Q"), {name: {"RESET_B": 1.8, "D": data} for name, data in runs.items()},
                      full_ramp(10 * PS, header, "rise"), kit("sky130A").models)


def test_setup_and_hold_agree_with_a_plain_sweep(tmp_path):
    """The setup of a rising D and the hold of a falling D at 10 ps slews, against plain decks 3 ps either side
    of each bound; half a bound, or the other edge's, lies on the wrong side of one of them."""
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
        "setup_pass": [(0, 0)] + edge(clock - setup - 3 * PS, ramp, 0, 1.8),
        "setup_fail": [(0, 0)] + edge(clock - setup + 3 * PS, ramp, 0, 1.8),
        "hold_settled": [(0, 0)] + rise + edge(clock + 1e-9, ramp, 1.8, 0),
        "hold_pass": [(0, 0)] + rise + edge(clock + hold + 3 * PS, ramp, 1.8, 0),
        "hold_fail": [(0, 0)] + rise + edge(clock + hold - 3 * PS, ramp, 1.8, 0)})

    for kind in ("setup", "hold"):
        settled = runs[f"{kind}_settled"][1]
        q_end, delay = runs[f"{kind}_pass"]
        assert q_end > (1 - RAIL_SHARE) * 1.8 and delay <= (1 + PUSH_OUT) * settled
        q_end, delay = runs[f"{kind}_fail"]
        assert q_end < (1 - RAIL_SHARE) * 1.8 or delay is None or delay > (1 + PUSH_OUT) * settled
    assert setup > 2 * 3 * PS and abs(hold) > 2 * 3 * PS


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
