import dataclasses
import json
import re
import subprocess
from pathlib import Path

import pytest

from fewer_nodes.extraction.kit import kit
from fewer_nodes.liberty.arcs import cases, timing_arcs
from fewer_nodes.liberty.cells import Cell, Flop as FlopGroup, Output, cell
from fewer_nodes.liberty.decks import make_setup
from fewer_nodes.liberty.errors import LibertyError
from fewer_nodes.liberty.flops import check_place, check_tables
from fewer_nodes.liberty.function import Function
from fewer_nodes.liberty.grid import full_ramp
from fewer_nodes.liberty.header import kit_header
from fewer_nodes.liberty.library import merge, read_group
from fewer_nodes.liberty.record import add_bounds, committed_searches
from fewer_nodes.liberty.sequential import (PUSH_OUT, RAIL_SHARE, Constraint, Flop, Search, assignments, constraints,
                                            search_constraints)
from fewer_nodes.liberty.tables import read_table
from fewer_nodes.liberty.writer import Check, cell_group

from conftest import edge, flop_timings, listed_miss, plain_flop

CASES = Path(__file__).parent / "cases"
SCAN = CASES / "liberty_sdfrtp_4.spice"
CORNER = "tt_025C_1v80"
PS = 1e-12
NEXT_STATE = "(D&!SCE) | (SCD&SCE)"


def scan():
    return Flop(make_setup("sdfrtp_4", SCAN, CORNER))


def test_clock_arc_holds_every_state_of_the_scan_mux():
    arcs = timing_arcs(cell("sdfrtp_4"))
    assert [(arc.related_pin, arc.timing_type, arc.when) for arc in arcs] == [
        ("CLK", "rising_edge", None), ("RESET_B", "clear", "!CLK"), ("RESET_B", "clear", "CLK")]
    clocked = [case for case in cases(arcs) if case.timing_type == "rising_edge"]
    function = Function(NEXT_STATE)
    assert len(clocked) == 8
    for case in clocked:
        state = dict(case.state)
        assert state["RESET_B"] == 1
        assert case.output_edge == ("rise" if function(state) else "fall")


def test_each_data_pin_sets_the_next_state_under_its_when():
    here = scan()
    assert here.data_pins() == ["D", "SCD", "SCE"]
    assert here.sides("D") == ([(("SCD", 0), ("SCE", 0))], "!SCE")
    assert here.sides("SCD") == ([(("D", 0), ("SCE", 1))], "SCE")
    # the select captures either level, in the state that stores each, and has no condition
    assert here.sides("SCE") == ([(("D", 0), ("SCD", 1)), (("D", 1), ("SCD", 0))], None)

    function = Function(NEXT_STATE)
    for pin in ("D", "SCD"):
        when = Function(here.sides(pin)[1])
        others = [other for other in here.data_pins() if other != pin]
        for state in assignments(others):
            flips = function(state | {pin: 0}) != function(state | {pin: 1})
            # the pin sets the next state exactly where its when holds
            assert flips == bool(when(state | {pin: 0}))


def test_constraint_of_each_pin_captures_the_function():
    here = scan()
    function = Function(NEXT_STATE)
    chosen = constraints(here, [1e-10])
    data = [constraint for constraint in chosen if constraint.pin]
    # D and SCD in one side state, SCE in two, each edge a setup and a hold
    assert len(data) == (1 + 1 + 2) * 2 * 2
    for constraint in data:
        side = dict(constraint.side)
        new = 1 if constraint.edge == "rise" else 0
        level = new if constraint.kind == "setup" else 1 - new
        assert constraint.target == function(side | {constraint.pin: level})
        assert function(side | {constraint.pin: 1 - level}) == 1 - constraint.target
        _, related, timing_type, when, name = check_place(here, constraint)
        assert related == "CLK" and timing_type == f"{constraint.kind}_rising"
        assert when == {"D": "!SCE", "SCD": "SCE", "SCE": None}[constraint.pin]
        assert name == f"{constraint.edge}_constraint"


def test_a_side_state_where_the_pin_does_nothing_fails(tmp_path):
    here = scan()
    wrong = Constraint("setup", "rise", 1, 1e-10, 1e-10, "D", (("SCD", 0), ("SCE", 1)))
    with pytest.raises(LibertyError, match="does not let D set the next state"):
        search_constraints(here, [wrong], 1e-15, tmp_path, 1, log=lambda line: None)


def test_pin_that_never_sets_the_next_state_fails():
    inert = Cell("inert", ("CLK", "D", "E", "RESET_B"), (Output("Q", "IQ"),),
                 flop=FlopGroup("CLK", "D | (D&E)", "!RESET_B"))
    setup = dataclasses.replace(make_setup("sdfrtp_4", SCAN, CORNER), cell=inert)
    with pytest.raises(LibertyError, match="E never sets the next state"):
        Flop(setup).sides("E")


@pytest.mark.parametrize("bounds", [(120 * PS, 80 * PS), (80 * PS, 120 * PS)])
def test_select_table_holds_the_larger_bound_of_its_two_states(bounds):
    here = scan()
    slew = 1e-10
    found = {}
    for side, bound in zip(here.sides("SCE")[0], bounds):
        constraint = Constraint("setup", "rise", here.captured("SCE", 1, side), slew, slew, "SCE", side)
        found[constraint] = Search(constraint, [(bound - 10 * PS, bound)], 2.5e-9, low=bound - 10 * PS, high=bound)
    (check,) = check_tables(here, found, [slew])
    assert (check.pin, check.related_pin, check.timing_type, check.when) == ("SCE", "CLK", "setup_rising", None)
    assert check.tables["rise_constraint"][2] == [[max(bounds)]]


def scan_group(tmp_path):
    setup = make_setup("sdfrtp_4", SCAN, CORNER)
    slews, loads = (1e-11, 1e-10), (0.5e-15, 40e-15)
    timings = flop_timings(slews, loads)
    square = (list(slews), list(slews), [[1e-10, 2e-10], [3e-10, 4e-10]])
    both = {"rise_constraint": square, "fall_constraint": square}
    checks = [Check("CLK", "CLK", "min_pulse_width", {"rise_constraint": (list(slews), None, [1.5e-10, 2e-10]),
                                                       "fall_constraint": (list(slews), None, [2e-10, 3e-10])})]
    for pin, when in (("D", "!SCE"), ("SCD", "SCE"), ("SCE", None)):
        checks += [Check(pin, "CLK", "setup_rising", both, when), Check(pin, "CLK", "hold_rising", both, when)]
    checks += [Check("RESET_B", "CLK", "recovery_rising", {"rise_constraint": square}),
               Check("RESET_B", "CLK", "removal_rising", {"rise_constraint": square}),
               Check("RESET_B", "RESET_B", "min_pulse_width", {"fall_constraint": (list(slews), None, [3e-10, 4e-10])})]
    capacitances = {pin: {"rise": 2e-15, "fall": 2e-15} for pin in ("CLK", "D", "RESET_B", "SCD", "SCE")}
    text = cell_group(setup.subckt, setup.cell, 38.787, capacitances, {"Q": 40e-15}, timings, setup.header,
                      "sdfrtp.spice", CORNER, max_transition=1.5e-9, checks=checks)
    group = tmp_path / "sky130_fd_sc_hd__sdfrtp_4.lib"
    group.write_text(text)
    return setup, group


def test_scan_group_reads_back_in_liberty_parser_opensta_and_yosys(tmp_path):
    setup, group = scan_group(tmp_path)
    read = read_group(group)
    assert f'next_state : "{NEXT_STATE}";' in group.read_text()
    assert read.templates["constraint_2x2"] == ("constraint", 2, 2)
    setup_d = read_table(group, "D", "CLK", "rise_constraint", timing_type="setup_rising")
    assert setup_d.read(0.1, 0.01) == pytest.approx(0.3)
    assert group.read_text().count('when : "!SCE";') == 2 and group.read_text().count('when : "SCE";') == 2

    library = merge(CORNER, [group], tmp_path / "one.lib")
    # OpenSTA: the cell is a register, and a check on each data pin is found through its when
    (tmp_path / "read.tcl").write_text(f"""read_liberty {library}
report_lib_cell fewer_nodes__{CORNER}/{setup.subckt}
""")
    sta = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "read.tcl")], capture_output=True, text=True)
    assert "Warning" not in sta.stdout + sta.stderr and "Reg Clk to Q" in sta.stdout
    for pin in ("D", "SCD", "SCE"):
        assert re.search(rf"\b{pin}\b.*\binput\b", sta.stdout)

    # Yosys reads the ff group as logic, which an equivalence proof holds to the scan mux, and not to the mux
    # with its inputs swapped
    for selected, proven in (("SCE ? SCD : D", True), ("SCE ? D : SCD", False)):
        (tmp_path / "reference.v").write_text(f"""module reference(input CLK, input D, input RESET_B, input SCD,
                 input SCE, output reg Q);
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else Q <= {selected};
endmodule
""")
        script = (f"read_liberty -ignore_miss_func {library}; read_verilog {tmp_path / 'reference.v'}; proc; "
                  f"flatten; equiv_make reference {setup.subckt} equiv; hierarchy -top equiv; async2sync; "
                  "equiv_simple -seq 2; equiv_induct; equiv_status -assert")
        yosys = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        assert (yosys.returncode == 0) == proven, yosys.stdout + yosys.stderr


def plain(tmp_path, runs):
    """sdfrtp_4 with D low and, in each run, SCE at its level and SCD following its breakpoints, written apart
    from the characteriser's decks."""
    header = kit_header(kit("sky130A"), make_setup("sdfrtp_4", SCAN, CORNER).corner)
    return plain_flop(tmp_path / "plain", SCAN, "sky130_fd_sc_hd__sdfrtp_4", ("CLK", "D", "RESET_B", "SCD", "SCE",
                      "VGND", "VNB", "VPB", "VPWR", "Q"),
                      {name: {"RESET_B": 1.8, "D": 0, "SCE": scan_enable, "SCD": scd}
                       for name, (scd, scan_enable) in runs.items()},
                      full_ramp(10 * PS, header, "rise"), kit("sky130A").models)


@pytest.fixture(scope="module")
def scd_setup(tmp_path_factory):
    """The setup of a rising SCD with SCE high at 10 ps slews, found by Brent's method over the whole range, and
    one plain deck of its settled delay, of SCD 1 and 3 ps either side of the bound, and of SCE low."""
    tmp_path = tmp_path_factory.mktemp("scd")
    here = scan()
    side = here.sides("SCD")[0][0]
    chosen = [Constraint("setup", "rise", 1, 10 * PS, 10 * PS, "SCD", side)]
    found, _, _ = search_constraints(here, chosen, 0.5e-15, tmp_path / "work", 2, log=lambda line: None)
    setup = found[chosen[0]].high
    ramp = full_ramp(10 * PS, here.header, "rise")
    clock = 3e-9 + ramp / 2
    runs = {"settled": ([(0, 0)] + edge(clock - 1e-9, ramp, 0, 1.8), 1.8),
            "not_selected": ([(0, 0)] + edge(clock - 1e-9, ramp, 0, 1.8), 0)}
    for offset in (1, 3):
        runs[f"pass{offset}"] = ([(0, 0)] + edge(clock - setup - offset * PS, ramp, 0, 1.8), 1.8)
        runs[f"fail{offset}"] = ([(0, 0)] + edge(clock - setup + offset * PS, ramp, 0, 1.8), 1.8)
    return setup, plain(tmp_path, runs)


def agrees(runs, offset):
    settled = runs["settled"][1]
    q_end, delay = runs[f"pass{offset}"]
    passes = q_end > (1 - RAIL_SHARE) * 1.8 and delay <= (1 + PUSH_OUT) * settled
    q_end, delay = runs[f"fail{offset}"]
    fails = q_end < (1 - RAIL_SHARE) * 1.8 or delay is None or delay > (1 + PUSH_OUT) * settled
    return passes and fails


def test_scd_setup_agrees_with_a_plain_sweep(scd_setup):
    """Plain decks 3 ps either side of the bound; half the bound lies on the wrong side of one of them, and with
    SCE low SCD is not captured at all."""
    setup, runs = scd_setup
    assert agrees(runs, 3)
    assert abs(setup) > 2 * 3 * PS
    q_end, _ = runs["not_selected"]
    assert q_end < RAIL_SHARE * 1.8


@listed_miss("sdfrtp_4-scd-setup-within-1ps")
def test_scd_setup_within_one_ps_of_a_plain_deck(scd_setup):
    """The probe deck steps at most 5 ps and the plain deck at 1 ps; 1 ps earlier than the bound, the plain deck
    pushes clock-to-Q out by 10.11 percent, just past the tenth."""
    _, runs = scd_setup
    assert agrees(runs, 1)


def test_bounds_of_a_record_go_into_the_states_file_of_its_group(tmp_path):
    states = tmp_path / "sky130_fd_sc_hd__sdfrtp_4.states.json"
    states.write_text(json.dumps({"cell": "sky130_fd_sc_hd__sdfrtp_4", "corner": CORNER, "tables": []}))
    record = tmp_path / "record.json"
    searches = [{"search": "setup rise to 1 of D", "bound_ns": 0.1386719, "failed_at_ns": 0.1382, "probes": []},
                {"search": "hold rise to 0 of D", "bound_ns": -0.0996094, "failed_at_ns": -0.1, "probes": []}]
    record.write_text(json.dumps({"cell": "sky130_fd_sc_hd__sdfrtp_4", "corner": CORNER, "constraints": searches}))
    add_bounds(record, tmp_path)
    assert json.loads(states.read_text())["constraints"] == [
        {"search": "setup rise to 1 of D", "bound_ns": 0.1386719, "failed_at_ns": 0.1382},
        {"search": "hold rise to 0 of D", "bound_ns": -0.0996094, "failed_at_ns": -0.1}]
    assert json.loads(states.read_text())["tables"] == []
    assert committed_searches(states, 1e-9) == {"setup rise to 1 of D": (pytest.approx(0.1382e-9),
                                                                          pytest.approx(0.1386719e-9)),
                                                "hold rise to 0 of D": (pytest.approx(-0.1e-9),
                                                                         pytest.approx(-0.0996094e-9))}


@pytest.mark.parametrize("constraints, message", [
    (None, "no constraint bounds to search from"),
    ([{"search": "a", "bound_ns": "x", "failed_at_ns": 0.1}], "no constraint bounds to search from"),
    ([{"search": "a", "failed_at_ns": 0.1}], "no constraint bounds to search from"),
    ([{"search": "a", "bound_ns": "nan"}], "not a finite number"),
])
def test_garbled_or_missing_committed_bound_fails_with_its_file(tmp_path, constraints, message):
    states = tmp_path / "sky130_fd_sc_hd__sdfrtp_4.states.json"
    states.write_text(json.dumps({"tables": []} | ({"constraints": constraints} if constraints else {})))
    with pytest.raises(LibertyError, match=f"{states}.*{message}"):
        committed_searches(states, 1e-9)
    with pytest.raises(LibertyError, match="no constraint bounds"):
        committed_searches(tmp_path / "absent.states.json", 1e-9)


def test_committed_search_without_a_failing_end_gives_none(tmp_path):
    states = tmp_path / "sky130_fd_sc_hd__sdfrtp_4.states.json"
    states.write_text(json.dumps({"constraints": [{"search": "a", "bound_ns": 0.1}]}))
    assert committed_searches(states, 1e-9) == {"a": (None, pytest.approx(1e-10))}


@pytest.mark.parametrize("record, message", [
    ({"corner": "ss_n40C_1v60", "constraints": [{"search": "a", "bound_ns": 0.1}]}, "not of"),
    ({"constraints": []}, "holds no constraint searches"),
    ({"constraints": [{"search": "a"}]}, "no search label, bound or failing end"),
    ({"constraints": [{"search": "a", "bound_ns": "x", "failed_at_ns": 0.1}]}, "no search label, bound or failing end"),
    ({"constraints": [{"search": "a", "bound_ns": 0.1}]}, "no search label, bound or failing end"),
])
def test_record_that_does_not_fit_the_states_file_fails(tmp_path, record, message):
    states = tmp_path / "sky130_fd_sc_hd__sdfrtp_4.states.json"
    states.write_text(json.dumps({"cell": "sky130_fd_sc_hd__sdfrtp_4", "corner": CORNER, "tables": []}))
    path = tmp_path / "record.json"
    path.write_text(json.dumps({"cell": "sky130_fd_sc_hd__sdfrtp_4", "corner": CORNER} | record))
    with pytest.raises(LibertyError, match=message):
        add_bounds(path, tmp_path)
    with pytest.raises(LibertyError, match="no states file"):
        add_bounds(path, tmp_path / "elsewhere")
