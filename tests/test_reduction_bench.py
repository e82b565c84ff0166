import importlib.util
import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from fewer_nodes.liberty.arcs import Arc, Case
from fewer_nodes.liberty.errors import LibertyError
from fewer_nodes.liberty.flops import constraint_slews
from fewer_nodes.liberty.sequential import (RANGES, RESOLUTION, STEPS, Constraint, Search, committed_brackets,
                                            constraints, run_searches)
from fewer_nodes.studies.histograms import read_record

BENCH = Path(__file__).resolve().parent.parent / "benches" / "reduction.py"
spec = importlib.util.spec_from_file_location("reduction_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PS = 1e-12


def test_midpoints_are_geometric_and_off_the_grid():
    grid = [10e-12, 40e-12, 160e-12]
    middle = bench.midpoints(grid)
    assert list(middle) == pytest.approx([20e-12, 80e-12])
    assert not set(middle) & set(grid)


@pytest.mark.parametrize("reduced, over", [(105.1 * PS, True), (104.9 * PS, False)])
def test_five_percent_bound_either_side(reduced, over):
    assert (bench.bound_ratio([reduced], [100 * PS])[0] > 1) == over


@pytest.mark.parametrize("reduced, over", [(22.1 * PS, True), (21.9 * PS, False), (17.9 * PS, True)])
def test_two_picosecond_bound_either_side(reduced, over):
    assert (bench.bound_ratio([reduced], [20 * PS])[0] > 1) == over


def test_garbled_comparison_fails():
    with pytest.raises(LibertyError):
        bench.bound_ratio([np.nan], [1e-10])
    with pytest.raises(LibertyError):
        bench.bound_ratio([1e-10, 2e-10], [1e-10])


class Fake:
    """A measurement at one slew and two loads whose slowest state has the given delay and transition for each
    arc and edge."""

    slews = (30 * PS,)
    loads = {"Y": (2e-15, 8e-15), "Z": (2e-15, 8e-15)}

    def __init__(self, tables):
        self.tables = tables

    def slowest(self, related_pin, pin, edge, states, timing_type):
        delay, transition = self.tables[(related_pin, edge)]
        return SimpleNamespace(delay=np.array(delay), transition=np.array(transition))


ARCS = [Arc(pin, "Y", "negative_unate", ((),)) for pin in ("A", "B")]
DISABLE = Arc("TE_B", "Z", "positive_unate", ((("A", 0),),), None, "three_state_disable", ("rise",))


def chosen_case(arc, edge, state=()):
    return arc, edge, Case(arc.related_pin, arc.pin, "rise", edge, state, arc.timing_type)


def tables(a_delay, b_delay):
    base = [[100 * PS, 200 * PS]]
    return {("A", "rise"): ([a_delay], base), ("A", "fall"): (base, base),
            ("B", "rise"): ([b_delay], base), ("B", "fall"): (base, base)}


def compared(worse):
    full = Fake(tables([100 * PS, 200 * PS], [100 * PS, 200 * PS]))
    bad, mild = [100 * PS, 220 * PS], [101 * PS, 200 * PS]
    reduced = Fake(tables(bad if worse == "A" else mild, bad if worse == "B" else mild))
    return bench.compared(reduced, full, [chosen_case(arc, edge) for arc in ARCS for edge in ("rise", "fall")])


@pytest.mark.parametrize("worse", ["A", "B"])
def test_worst_arc_is_found_in_either_order(worse):
    ratio, where = bench.worst(compared(worse))
    assert ratio == pytest.approx(2.0)
    assert where.startswith(f"{worse} to Y rise negative_unate delay at slew 0 load 1")


def test_every_point_is_kept_with_its_arc_slew_and_load():
    points = compared("A")
    assert len(points) == 2 * 2 * 2 * 2
    bad = points[1]
    assert bad["arc"] == {"related_pin": "A", "pin": "Y", "timing": "negative_unate", "edge": "rise", "state": "none"}
    assert (bad["kind"], bad["slew"], bad["load"]) == ("delay", 30 * PS, 8e-15)
    assert (bad["reduced"], bad["full"]) == (220 * PS, 200 * PS)
    assert bad["error_percent"] == pytest.approx(10.0)
    assert bad["ratio"] == pytest.approx(2.0)
    mild = next(point for point in points if point["arc"]["related_pin"] == "B" and point["kind"] == "delay")
    assert mild["error_percent"] == pytest.approx(1.0)
    assert [point["kind"] for point in points[:4]] == ["delay", "delay", "slew", "slew"]


def test_disable_arc_is_judged_by_its_delay_alone():
    nothing = [[np.nan, np.nan]]
    full = Fake({("TE_B", "rise"): ([[100 * PS, 200 * PS]], nothing)})
    reduced = Fake({("TE_B", "rise"): ([[100 * PS, 204 * PS]], nothing)})
    points = bench.compared(reduced, full, [chosen_case(DISABLE, "rise", (("A", 0),))])
    assert [point["kind"] for point in points] == ["delay", "delay"]
    assert points[0]["arc"]["state"] == "A=0"
    ratio, where = bench.worst(points)
    assert ratio == pytest.approx(0.4)
    assert "three_state_disable delay" in where


def test_nothing_compared_fails():
    with pytest.raises(LibertyError, match="no point"):
        bench.worst([])


def test_record_holds_every_point_and_the_figure_line_is_kept(tmp_path, monkeypatch, capsys):
    points = compared("A")
    monkeypatch.setattr(bench, "run", lambda *arguments: (points, 12, 4))
    folder = tmp_path / "reports" / "new"
    assert bench.main(["sky130_fd_sc_hd__inv_1", "--corner", "ss_n40C_1v60", "--full", "full.spice",
                       "--work", str(tmp_path / "work"), "--record", str(folder)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "reduction_ratio_inv_1 = 2.000000"
    path = folder / "sky130_fd_sc_hd__inv_1.reduction.ss_n40C_1v60.json"
    record = json.loads(path.read_text())
    assert (record["corner"], record["full_netlist"], record["reduced_netlist"], record["header"]) == (
        "ss_n40C_1v60", "full.spice", "build/reduced/sky130_fd_sc_hd__inv_1.spice", None)
    assert record["worst_ratio"] == pytest.approx(2.0)
    assert record["points"] == points
    read_record(path, "sky130_fd_sc_hd__inv_1")


class Centre:
    """A measurement at one point whose sweeps carry the given delay for each side state."""

    def __init__(self, delays):
        self.delays = delays

    def select(self, related_pin, pin, edge, states, timing_type):
        return [SimpleNamespace(delay=np.array([[delay]]), case=SimpleNamespace(state=state))
                for state, delay in self.delays.items() if state in states]


XOR_A = Arc("A", "X", "positive_unate", ((("B", 0),), (("B", 1),)))


@pytest.mark.parametrize("first, second, slowest", [(30 * PS, 40 * PS, (("B", 1),)), (40 * PS, 30 * PS, (("B", 0),))])
def test_slowest_side_state_in_either_order(first, second, slowest):
    centre = Centre({(("B", 0),): first, (("B", 1),): second})
    chosen = bench.slowest_states(centre, [XOR_A])
    assert [(edge, case.state) for _, edge, case in chosen] == [("rise", slowest), ("fall", slowest)]


def test_side_state_without_a_delay_fails():
    with pytest.raises(LibertyError, match="has no delay"):
        bench.slowest_states(Centre({(("B", 0),): np.nan, (("B", 1),): 30 * PS}), [XOR_A])


def test_netlist_is_found_through_an_include(tmp_path):
    from fewer_nodes.liberty.decks import subckt_ports

    inner = tmp_path / "inner" / "inv.spice"
    inner.parent.mkdir()
    inner.write_text("* inv\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    outer = tmp_path / "cells.spice"
    outer.write_text('* cells\n.include "inner/inv.spice"\n')
    assert subckt_ports(outer, "sky130_fd_sc_hd__inv_1") == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    with pytest.raises(LibertyError, match="holds no .subckt sky130_fd_sc_hd__a221oi_1"):
        subckt_ports(outer, "sky130_fd_sc_hd__a221oi_1")


def flop_group(tmp_path, name, netlist, checks, pins):
    """A group of the flop with the given checks and a clock arc, and the flop over it."""
    from fewer_nodes.liberty.decks import make_setup
    from fewer_nodes.liberty.sequential import Flop
    from fewer_nodes.liberty.writer import Timing, cell_group

    setup = make_setup(name, Path(__file__).parent / "cases" / netlist, "tt_025C_1v80")
    table = np.full((2, 2), 3e-10)
    timings = [Timing("CLK", "Q", "non_unate", None, (1e-11, 1e-10), (0.5e-15, 4e-14),
                      {name: table for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")},
                      "rising_edge")]
    capacitances = {pin: {"rise": 2e-15, "fall": 2e-15} for pin in pins}
    group = tmp_path / f"{setup.subckt}.lib"
    group.write_text(cell_group(setup.subckt, setup.cell, 25.0, capacitances, {"Q": 4e-14}, timings, setup.header,
                                "flop.spice", "tt_025C_1v80", checks=checks(list(constraint_slews(setup.header)))))
    return Flop(setup), group


def write_bounds(group, flop, bound_of):
    """A states file beside group with the bound that bound_of gives each centre search, in ns."""
    slews = constraint_slews(flop.header)
    chosen = constraints(flop, [slews[len(slews) // 2]])
    group.with_suffix(".states.json").write_text(json.dumps({"constraints": [
        {"search": each.label(), "bound_ns": bound_of(each), "failed_at_ns": bound_of(each) - 0.0004}
        for each in chosen]}))


def square(slews, base):
    return (slews, slews, [[base + 10e-12 * (3 * row + column) for column in range(3)] for row in range(3)])


def line(slews, base):
    return (slews, None, [base, base + 20e-12, base + 40e-12])


def dfrtp_checks(slews):
    from fewer_nodes.liberty.writer import Check

    return [Check("D", "CLK", "setup_rising", {"rise_constraint": square(slews, 100e-12),
                                               "fall_constraint": square(slews, 200e-12)}),
            Check("D", "CLK", "hold_rising", {"rise_constraint": square(slews, -50e-12),
                                              "fall_constraint": square(slews, -60e-12)}),
            Check("RESET_B", "CLK", "recovery_rising", {"rise_constraint": square(slews, -200e-12)}),
            Check("RESET_B", "CLK", "removal_rising", {"rise_constraint": square(slews, 300e-12)}),
            Check("CLK", "CLK", "min_pulse_width", {"rise_constraint": line(slews, 150e-12),
                                                    "fall_constraint": line(slews, 210e-12)}),
            Check("RESET_B", "RESET_B", "min_pulse_width", {"fall_constraint": line(slews, 280e-12)})]


# the centre entry of each table above, in ns: a square's middle is base + 40 ps and a line's base + 20 ps
DFRTP_CENTRE = {("setup", "rise"): 0.14, ("setup", "fall"): 0.24, ("hold", "rise"): -0.01, ("hold", "fall"): -0.02,
                ("recovery", "rise"): -0.16, ("removal", "rise"): 0.34, ("clock_high", "rise"): 0.17,
                ("clock_low", "fall"): 0.23, ("clear_low", "fall"): 0.3}


def dfrtp_bound(constraint):
    # a pulse width's table holds the larger bound of its two levels or clock states
    lower = constraint.kind in ("clock_high", "clock_low", "clear_low") and constraint.target == 0
    return DFRTP_CENTRE[(constraint.kind, constraint.edge)] - (0.05 if lower else 0.0)


def test_flop_constraints_are_searched_about_their_own_centre_bounds(tmp_path):
    flop, group = flop_group(tmp_path, "dfrtp_1", "liberty_dfrtp_1.spice", dfrtp_checks, ("CLK", "D", "RESET_B"))
    write_bounds(group, flop, dfrtp_bound)
    chosen, committed = bench.centre_constraints(flop, group)
    centre = {(each.kind, each.edge, each.target): committed[each] for each in chosen}
    assert len(chosen) == 12
    assert centre[("setup", "rise", 1)] == pytest.approx((139.6e-12, 140e-12))
    assert centre[("removal", "rise", 0)] == pytest.approx((339.6e-12, 340e-12))
    # both levels of a pulse width are searched about their own bounds, the larger one the table's
    assert centre[("clock_low", "fall", 1)] == pytest.approx((229.6e-12, 230e-12))
    assert centre[("clock_low", "fall", 0)] == pytest.approx((179.6e-12, 180e-12))


@pytest.mark.parametrize("change, message", [(1e-5, "where .* holds"), (-1e-5, "where .* holds"),
                                             (None, "no bound of the search")])
def test_bounds_that_do_not_give_the_table_fail(tmp_path, change, message):
    flop, group = flop_group(tmp_path, "dfrtp_1", "liberty_dfrtp_1.spice", dfrtp_checks, ("CLK", "D", "RESET_B"))
    moved = ("setup", "fall")
    write_bounds(group, flop, lambda each: dfrtp_bound(each) + (change or 0.0) if (each.kind, each.edge) == moved
                 else dfrtp_bound(each))
    if change is None:
        states = group.with_suffix(".states.json")
        found = json.loads(states.read_text())
        found["constraints"] = [entry for entry in found["constraints"] if not entry["search"].startswith("setup fall")]
        states.write_text(json.dumps(found))
    with pytest.raises(LibertyError, match=message):
        bench.centre_constraints(flop, group)


def test_group_without_a_states_file_fails(tmp_path):
    flop, group = flop_group(tmp_path, "dfrtp_1", "liberty_dfrtp_1.spice", dfrtp_checks, ("CLK", "D", "RESET_B"))
    with pytest.raises(LibertyError, match="no constraint bounds"):
        bench.centre_constraints(flop, group)


def test_select_constraints_are_searched_about_each_side_states_bound(tmp_path):
    from fewer_nodes.liberty.writer import Check

    def checks(slews):
        found = []
        for pin, when, base in (("D", "!SCE", 100e-12), ("SCD", "SCE", 120e-12), ("SCE", None, 300e-12)):
            both = {"rise_constraint": square(slews, base), "fall_constraint": square(slews, base)}
            held = {"rise_constraint": square(slews, -base / 2), "fall_constraint": square(slews, -base / 2)}
            found += [Check(pin, "CLK", "setup_rising", both, when), Check(pin, "CLK", "hold_rising", held, when)]
        return found + dfrtp_checks(slews)[2:]

    flop, group = flop_group(tmp_path, "sdfrtp_4", "liberty_sdfrtp_4.spice", checks,
                             ("CLK", "D", "RESET_B", "SCD", "SCE"))
    base = {"D": 0.1, "SCD": 0.12, "SCE": 0.3}

    def bound(each):
        if each.pin is None:
            return dfrtp_bound(each)
        # the centre entry of a square is its base and 40 ps
        value = (base[each.pin] if each.kind == "setup" else -base[each.pin] / 2) + 0.04
        # the select's second side state has the smaller bound, so the table holds the first's
        return value - (0.1 if each.pin == "SCE" and dict(each.side)["D"] == 1 else 0.0)

    write_bounds(group, flop, bound)
    chosen, committed = bench.centre_constraints(flop, group)
    found = {(each.kind, each.edge, each.pin, dict(each.side).get("D")): committed[each][1] for each in chosen}
    assert len(chosen) == 24
    assert found[("setup", "rise", "D", None)] == pytest.approx(140e-12)
    assert found[("setup", "rise", "SCE", 0)] == pytest.approx(340e-12)
    assert found[("setup", "rise", "SCE", 1)] == pytest.approx(240e-12)


def fake_search(boundary):
    """search_constraints on a netlist named by a string, whose probe of a constraint passes at or above
    boundary[netlist][constraint], with a margin that falls through zero there."""
    def searched(flop, chosen, load, work, jobs, log, committed=None, brackets=None, lenient=False):
        found, count = {}, 0
        for constraint in chosen:
            tried = (brackets or {}).get(constraint) or committed_brackets(constraint, (committed or {})[constraint])
            search = Search(constraint, tried, RANGES[constraint.kind][1])
            edge = boundary[flop][constraint]
            count += run_searches([search], lambda pairs: [value for _, value in pairs],
                                  lambda each, value, result: (result >= edge, None, (edge - result) / 1e-12),
                                  STEPS, lenient)
            found[constraint] = search
        return found, count, 0

    return searched


# the committed search of a setup ended between 99.6 and 100 ps
COMMITTED = Constraint("setup", "rise", 1, 1e-11, 1e-11, "D")
INTERVAL = (99.6e-12, 100e-12)


@pytest.mark.parametrize("shift, probes", [(0.1e-12, 3), (3e-12, 3 + 2), (-3e-12, 3 + 2)])
def test_full_extraction_is_probed_at_the_ends_of_the_reduced_interval(monkeypatch, shift, probes):
    """A full bound inside the reduced netlist's final interval is the same bound after three probes (the generous
    one and both ends); one above or below it is searched 16 ps either side of the committed bound, whose ends
    take two probes more and whose steps the straight margin closes at once."""
    boundary = {"reduced": 99.8e-12, "full": 99.8e-12 + shift}
    monkeypatch.setattr(bench, "search_constraints",
                        fake_search({name: {COMMITTED: value} for name, value in boundary.items()}))
    (reduced, count), (full, checked) = bench.search_both(("reduced", "full"), [COMMITTED], {COMMITTED: INTERVAL},
                                                          1e-15, "unused", 1)
    assert count == 3 and (reduced[COMMITTED].low, reduced[COMMITTED].high) == INTERVAL
    assert checked - full[COMMITTED].steps == probes
    assert full[COMMITTED].low < boundary["full"] <= full[COMMITTED].high
    assert full[COMMITTED].high - full[COMMITTED].low <= RESOLUTION
    assert (full[COMMITTED].high == reduced[COMMITTED].high) == (abs(shift) < 0.2e-12)


@pytest.mark.parametrize("boundary", [100e-12 + 0.2e-12, 99.6e-12 - 0.2e-12])
def test_reduced_bound_outside_the_committed_interval_is_searched_about_it(monkeypatch, boundary):
    """A reduced netlist whose bound lies just above or just below the committed search's last interval is
    searched 16 ps either side of the committed bound, after the three probes that showed it."""
    monkeypatch.setattr(bench, "search_constraints",
                        fake_search({"reduced": {COMMITTED: boundary}, "full": {COMMITTED: boundary}}))
    (reduced, count), (full, checked) = bench.search_both(("reduced", "full"), [COMMITTED], {COMMITTED: INTERVAL},
                                                          1e-15, "unused", 1)
    assert reduced[COMMITTED].bracket == 1 and count == 3 + 2 + reduced[COMMITTED].steps
    assert reduced[COMMITTED].low < boundary <= reduced[COMMITTED].high
    assert checked == 3 and full[COMMITTED].high == reduced[COMMITTED].high


def test_only_the_search_that_disagrees_runs_again(monkeypatch):
    """Two searches whose committed intervals hold on the reduced netlist, of which the full extraction agrees
    with one: the other alone goes on to the wider bracket, in either order of the two."""
    other = Constraint("hold", "fall", 1, 1e-11, 1e-11, "D")
    for first, second in ((COMMITTED, other), (other, COMMITTED)):
        reduced = {COMMITTED: 99.7e-12, other: 99.7e-12}
        full = {COMMITTED: 99.8e-12, other: 103e-12}
        monkeypatch.setattr(bench, "search_constraints", fake_search({"reduced": reduced, "full": full}))
        (found, count), (truth, checked) = bench.search_both(("reduced", "full"), [first, second],
                                                             {COMMITTED: INTERVAL, other: INTERVAL}, 1e-15,
                                                             "unused", 1)
        assert count == 2 * 3 and checked == 2 * 3 + 2 + truth[other].steps
        assert truth[COMMITTED].bracket == 0 and truth[other].bracket == 1
        assert truth[COMMITTED].high == found[COMMITTED].high
        assert truth[other].low < 103e-12 <= truth[other].high and truth[other].high != found[other].high


