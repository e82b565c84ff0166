import json
import re
import subprocess
from pathlib import Path

import pytest

from fewer_nodes.liberty import grid, refine
from fewer_nodes.liberty.characterise import characterise
from fewer_nodes.liberty.library import merge
from fewer_nodes.reduction import moments
from fewer_nodes.reduction import network as nets
from fewer_nodes.reduction.spef import read_header, write_spef
from fewer_nodes.spice import netlist as spice
from fewer_nodes.timing import paths
from fewer_nodes.timing.paths import PathError, parse_spice, parse_sta, path_error, slowest_state, tie_levels, worst

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TYPICAL = "tt_025C_1v80"
PATH = {"input": "in", "output": "out",
        "stages": [{"instance": "u1", "cell": "sky130_fd_sc_hd__inv_1", "input": "A", "output": "Y",
                    "sense": "negative_unate", "ties": {}},
                   {"instance": "u2", "cell": "sky130_fd_sc_hd__a221oi_1", "input": "A1", "output": "Y",
                    "sense": "negative_unate",
                    "ties": {"A2": "tie_u2_a2", "B1": "tie_u2_b1", "B2": "tie_u2_b2", "C1": "tie_u2_c1"}}]}


def test_path_error_is_against_ngspice():
    assert path_error(110.0, 100.0) == pytest.approx(10.0)
    assert path_error(100.0, 110.0) == pytest.approx(-9.0909, abs=1e-4)
    assert path_error(110.01, 100.0) > 10.0


def test_worst_error_in_both_orders():
    assert worst({"rise": -3.6, "fall": 2.9}) == ("rise", -3.6)
    assert worst({"rise": 2.9, "fall": -3.6}) == ("fall", -3.6)
    assert worst({"fall": 10.01, "rise": 9.99}) == ("fall", 10.01)


@pytest.mark.parametrize("sta, spice", [(float("nan"), 1.0), (1.0, 0.0), (1.0, -2.0)])
def test_path_error_of_a_garbled_delay_fails(sta, spice):
    with pytest.raises(PathError, match="cannot compare"):
        path_error(sta, spice)


def test_worst_of_nothing_fails():
    with pytest.raises(PathError, match="no path error"):
        worst({})


# OpenSTA report

def point(pin, arrival, slew, capacitance=None):
    found = {"pin": pin, "arrival": arrival, "slew": slew}
    if capacitance is not None:
        found["capacitance"] = capacitance
    return found


REPORT_PATH = {"checks": [{"source_path": [
    point("in", 0.0, 1e-10, 8e-15), point("u1/A", 2e-12, 1.05e-10), point("u1/Y", 7e-11, 6e-11, 1.1e-14),
    point("u2/A1", 1.1e-10, 1.07e-10), point("u2/Y", 5.5e-10, 4e-10, 8e-15), point("out", 5.6e-10, 4e-10)]}]}


def report(annotation="Found 2 unannotated drivers.\n tie_u2_a2\n u_load/Y\nFound 0 partially unannotated drivers.\n",
           ranges="", path=json.dumps(REPORT_PATH), extra=""):
    return (f"{extra}annotation begin\n{annotation}annotation end\nranges begin\n{ranges}ranges end\n"
            f"path begin\n{path}\npath end\n")


def test_sta_report_gives_the_path_and_its_stages():
    timing = parse_sta(report(), PATH)
    assert timing.delay == 5.6e-10
    assert [stage["output_arrival"] - stage["input_arrival"] for stage in timing.stages] == pytest.approx(
        [6.8e-11, 4.4e-10])
    assert timing.stages[1]["load"] == 8e-15


@pytest.mark.parametrize("text, message", [
    (report().replace("path begin", "path"), "no path section"),
    (report(path="{garbled"), "cannot be read"),
    (report(annotation="Found 1 unannotated drivers.\n u1/Y\nFound 0 partially unannotated drivers.\n"),
     "without parasitics: u1/Y"),
    (report(annotation="no such report\n"), "annotation report cannot be read"),
    (report(ranges="max slew\nu2/Y 1.6 1.5 -0.1 (VIOLATED)\n"), "outside the library's ranges"),
    (report(extra="Warning: paths.tcl line 1, cell '*' not found.\n"), "OpenSTA complained"),
    (report(path=json.dumps({"checks": [{"source_path": REPORT_PATH["checks"][0]["source_path"][:3]}]})),
     "does not run through u2/A1"),
])
def test_missing_or_garbled_sta_report_fails(text, message):
    with pytest.raises(PathError, match=message):
        parse_sta(text, PATH)


# ngspice

MEASURES = """input_mid = 7.0e-11
output_mid = 6.3e-10
u1_in = 7.2e-11
u1_out = 1.4e-10
u1_first = 1.2e-10
u1_last = 1.7e-10
u2_in = 1.8e-10
u2_out = 6.2e-10
u2_first = 4.5e-10
u2_last = 8.5e-10
"""


def test_ngspice_measures_give_the_path_delay():
    timing = parse_spice(MEASURES, PATH)
    assert timing.delay == pytest.approx(5.6e-10)
    assert timing.stages[1]["output_slew"] == pytest.approx(4e-10)


def test_ngspice_measure_that_failed_fails():
    with pytest.raises(PathError, match="u2_out"):
        parse_spice(MEASURES.replace("u2_out = 6.2e-10", "u2_out = failed"), PATH)
    with pytest.raises(PathError, match="output_mid"):
        parse_spice(MEASURES.replace("output_mid = 6.3e-10\n", ""), PATH)


def test_ngspice_run_that_stops_fails(tmp_path):
    deck = "* a deck that stops\nx1 a b missing_subcircuit\n.tran 1p 1n\n.end\n"
    with pytest.raises(PathError, match="ngspice exited"):
        paths.run_spice(deck, tmp_path)


# side inputs

TABLE = {"related_pin": "A1", "pin": "Y", "sense": "negative_unate", "input_edge": "rise", "table": "cell_fall",
         "slews_ns": [0.01, 0.1, 1.0], "loads_pf": [0.001, 0.01, 0.04],
         "states": [{"A2": 1, "B1": 0, "B2": 0, "C1": 0}, {"A2": 1, "B1": 1, "B2": 0, "C1": 0}],
         "slowest": [[0, 0, 0], [0, 1, 1], [1, 1, 1]]}


def test_state_at_the_nearest_node_in_both_indices():
    assert slowest_state(TABLE, 0.012, 0.0012) == TABLE["states"][0]
    assert slowest_state(TABLE, 0.09, 0.009) == TABLE["states"][1]
    assert slowest_state(TABLE, 0.3, 0.0015) == TABLE["states"][0]
    assert slowest_state(TABLE, 0.4, 0.0015) == TABLE["states"][1]
    assert slowest_state(TABLE) == TABLE["states"][1]


def test_missing_state_record_fails(tmp_path):
    with pytest.raises(PathError, match="no side-state record"):
        tie_levels(PATH, tmp_path, "rise")
    (tmp_path / "sky130_fd_sc_hd__inv_1.states.json").write_text(json.dumps({"tables": []}))
    with pytest.raises(PathError, match="0 recorded tables"):
        tie_levels(PATH, tmp_path, "rise")


def test_tie_levels_are_the_recorded_slowest_state_of_the_arc(tmp_path, monkeypatch):
    # a 2 x 2 grid of a221oi_1, whose record holds every state's delays beside the states file
    monkeypatch.setattr(grid, "SLEW_COUNT", 2)
    monkeypatch.setattr(grid, "LOAD_COUNT", 2)
    monkeypatch.setattr(refine, "CHECK_ROUNDS", 0)
    typical = tmp_path / "typical.lib"
    typical.write_text(f"/* fewer_nodes.liberty characterise: netlist a.spice, corner {TYPICAL} */\n"
                       'cell ("sky130_fd_sc_hd__a221oi_1") {\n    pin ("Y") {\n        direction : "output";\n'
                       "        max_capacitance : 0.0400000;\n    }\n}\n")
    out = tmp_path / "out"
    characterise("a221oi_1", ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__a221oi_1.spice", TYPICAL, out,
                 jobs=2, work=tmp_path / "work", max_cap_from=typical, log=lambda line: None)
    (out / "sky130_fd_sc_hd__inv_1.states.json").write_text(json.dumps({"tables": [
        dict(TABLE, related_pin="A", sense="negative_unate", input_edge=edge, states=[{}], slowest=[[0]],
             slews_ns=[0.01], loads_pf=[0.001]) for edge in ("rise", "fall")]}))
    record = json.loads((out / "sky130_fd_sc_hd__a221oi_1.json").read_text())
    arc = next(arc for arc in record["arcs"] if (arc["related_pin"], arc["output_edge"]) == ("A1", "fall"))

    # u1 falls into u2, so u2's input rises and its output falls
    for row, slew in enumerate(arc["slews_ns"]):
        for column, load in enumerate(arc["loads_pf"]):
            delays = [state["delay_ns"][row][column] for state in arc["states"]]
            slowest = arc["states"][delays.index(max(delays))]["state"]
            levels = tie_levels(PATH, out, "fall", [(0.1, 0.01), (slew, load)])
            state = " ".join(f"{pin}={levels[port]}" for pin, port in PATH["stages"][1]["ties"].items())
            assert state == slowest


# wire delay

def test_opensta_wire_delay_of_the_ladder_is_its_elmore_delay_with_the_sink_pin(tmp_path):
    group = ROOT / "lib" / TYPICAL / "sky130_fd_sc_hd__inv_1.lib"
    library = merge(TYPICAL, [group], tmp_path / "inv_1.lib")
    pin_capacitance = float(re.search(r'pin \("A"\).*?rise_capacitance : ([0-9.]+);', group.read_text(),
                                      re.S).group(1)) * 1e-12
    case = CASES / "rc_ladder.spice"
    netlist, header = spice.read_netlist(case), read_header(case)
    write_spef(netlist, header, "rc_ladder_top", tmp_path / "ladder.spef")
    script = tmp_path / "wire.tcl"
    script.write_text(f"read_liberty {library}\nread_verilog {CASES / 'rc_ladder.v'}\nlink_design rc_ladder_top\n"
                      f"read_spef {tmp_path / 'ladder.spef'}\nset_input_transition 0.1 [get_ports a]\n"
                      "report_checks -fall_from [get_ports a] -unconstrained -digits 6 -format json\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert "Warning" not in run.stdout + run.stderr
    found = {item["pin"]: item["arrival"] for item in
             json.loads(run.stdout[run.stdout.index("{"):])["checks"][0]["source_path"]}
    wire = found["u_sink1/A"] - found["u_drv/Y"]

    network = nets.assemble(netlist, ports=["P", "Q"])
    (sink,) = moments.sink_moments(network, header["nets"], header["pins"])
    # the ladder's 600 ohm carry the sink pin's charge on top of the report's Elmore delay of the bare net
    assert wire == pytest.approx(sink.elmore + 600.0 * pin_capacitance, rel=0.01)


ANNOTATED = """                                                          Not
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                            37          37           0
----------------------------------------------------------------
                                     {total}          {annotated}           {missing}
"""


def test_sdf_read_back_counts_warnings_and_arcs_left_unannotated():
    assert paths.sdf_complaints(ANNOTATED.format(total=68, annotated=68, missing=0)) == []
    assert paths.sdf_complaints(ANNOTATED.format(total=68, annotated=67, missing=1)) == [
        "1 of 68 arcs not annotated from the SDF"]
    warned = "Warning: path.sdf line 12, instance u9 not found.\n" + ANNOTATED.format(total=68, annotated=68, missing=0)
    assert len(paths.sdf_complaints(warned)) == 1
    with pytest.raises(PathError, match="cannot be read"):
        paths.sdf_complaints("no report\n")


def test_recorded_state_without_a_side_input_fails(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__inv_1.states.json").write_text(json.dumps({"tables": [
        dict(TABLE, related_pin="A", input_edge=edge, states=[{}], slowest=[[0]], slews_ns=[0.01],
             loads_pf=[0.001]) for edge in ("rise", "fall")]}))
    (tmp_path / "sky130_fd_sc_hd__a221oi_1.states.json").write_text(json.dumps({"tables": [
        dict(TABLE, input_edge=edge, states=[{"A2": 1, "B1": 0, "B2": 0}] * 2) for edge in ("rise", "fall")]}))
    with pytest.raises(PathError, match="no level for side input C1"):
        tie_levels(PATH, tmp_path, "fall")


def test_sta_report_without_a_load_fails():
    points = [dict(point) for point in REPORT_PATH["checks"][0]["source_path"]]
    del points[4]["capacitance"]
    with pytest.raises(PathError, match="no arrival, slew or load at u2/A1 to u2/Y"):
        parse_sta(report(path=json.dumps({"checks": [{"source_path": points}]})), PATH)


THREE_STATE_SDF = """(DELAYFILE
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__ebufn_8")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.104704::0.104704) (0.142976::0.142976))
    (IOPATH TE_B Z (0.061365::0.061365) (0.095862::0.095862))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__ebufn_8")
  (INSTANCE u2)
  (DELAY
   (ABSOLUTE
    (IOPATH TE_B Z (0.070044::0.070044) (0.101777::0.101777))
   )
  )
 )
)
"""
THREE_STATE_REPORT = """
u1 TE_B Z 0Z 0.075139 0.075139
u1 TE_B Z 1Z 0.064992 0.064992
u1 TE_B Z Z1 0.058134 0.058134
u1 TE_B Z Z0 0.095563 0.095563
u2 TE_B Z Z0 0.088670 0.088670
u2 TE_B Z Z1 0.046230 0.046230
u2 TE_B Z 1Z 0.056941 0.056941
u2 TE_B Z 0Z 0.067715 0.067715
"""


def test_three_state_iopaths_get_the_six_value_order():
    text = paths.six_value_sdf(THREE_STATE_SDF, paths.three_state_delays(THREE_STATE_REPORT))
    assert ("(IOPATH TE_B Z (0.061365::0.061365) (0.095862::0.095862) (0.075139::0.075139) (0.058134::0.058134) "
            "(0.064992::0.064992) (0.095563::0.095563))") in text
    assert ("(IOPATH TE_B Z (0.070044::0.070044) (0.101777::0.101777) (0.067715::0.067715) (0.046230::0.046230) "
            "(0.056941::0.056941) (0.088670::0.088670))") in text
    assert "(IOPATH A Z (0.104704::0.104704) (0.142976::0.142976))" in text
    assert paths.six_value_sdf(THREE_STATE_SDF, {}) == THREE_STATE_SDF


@pytest.mark.parametrize("report, message", [
    (THREE_STATE_REPORT.replace("u2 TE_B Z 1Z 0.056941 0.056941\n", ""), "not all of"),
    (THREE_STATE_REPORT + "u2 TE_B Z 1Z 0.05 0.05\n", "two 1Z delays"),
    (THREE_STATE_REPORT.replace("0.088670 0.088670", "0.088670"), "garbled"),
    (THREE_STATE_REPORT.replace("0.088670 0.088670", "0.088670 nan?"), "garbled"),
    (THREE_STATE_REPORT.replace(" Z0 ", " ZX "), "garbled"),
])
def test_garbled_or_incomplete_three_state_report_fails(report, message):
    with pytest.raises(paths.PathError, match=message):
        paths.three_state_delays(report)


def test_three_state_arc_without_its_iopath_fails():
    delays = paths.three_state_delays(THREE_STATE_REPORT)
    with pytest.raises(paths.PathError, match="no two-value IOPATH for the three-state arc u2 TE_B Z"):
        paths.six_value_sdf(THREE_STATE_SDF.replace("(INSTANCE u2)", "(INSTANCE u3)"), delays)
