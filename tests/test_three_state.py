import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fewer_nodes.extraction.kit import kit
from fewer_nodes.liberty.arcs import cases, timing_arcs
from fewer_nodes.liberty.capacitance import collect_capacitance, output_points, plan_capacitance
from fewer_nodes.liberty.characterise import own_capacitance, typical_max_capacitance
from fewer_nodes.liberty.decks import make_setup, render
from fewer_nodes.liberty.errors import LibertyError
from fewer_nodes.liberty.grid import RAMP_START, full_ramp
from fewer_nodes.liberty.header import kit_header
from fewer_nodes.liberty.library import merge, read_group
from fewer_nodes.liberty.measure import (DISABLE_MOVE, PULL_RESISTANCE, Point, delay_and_transition, delay_row,
                                         input_crossing, measure)
from fewer_nodes.liberty.writer import Timing, cell_group
from fewer_nodes.spice.ngspice import run_all

CASES = Path(__file__).parent / "cases"
BUFFER = CASES / "liberty_ebufn_8.spice"
INVERTER = CASES / "liberty_inv_1.spice"
LIB = Path(__file__).resolve().parent.parent / "lib"
CORNER = "tt_025C_1v80"
SLEW = 0.1e-9
LOAD = 20e-15


def setup():
    return make_setup("ebufn_8", BUFFER, CORNER)


def case_of(timing_type, output_edge):
    return next(case for case in cases(timing_arcs(setup().cell))
                if case.timing_type == timing_type and case.output_edge == output_edge)


def test_enable_holds_the_other_rail_and_disable_pulls_to_it():
    here = setup()
    enable = delay_row(here, Point(case_of("three_state_enable", "rise"), SLEW, LOAD, (0, 0)), 0.4e-12)
    assert (enable["hold_z_on"], enable["hold_z_after"], enable["hold_z_from"], enable["hold_z_to"]) == (1, 0, 0.0, 0.0)
    assert enable["release_end"] < RAMP_START and enable["pull_z_r"] > 1e12
    falling = delay_row(here, Point(case_of("three_state_enable", "fall"), SLEW, LOAD, (0, 0)), 0.4e-12)
    assert falling["hold_z_from"] == pytest.approx(1.8)

    # 0 to Z pulls up, 1 to Z pulls down
    zero_to_z = delay_row(here, Point(case_of("three_state_disable", "rise"), SLEW, LOAD, (0, 0)), 0.4e-12)
    assert (zero_to_z["pull_z"], zero_to_z["pull_z_r"], zero_to_z["hold_z_on"]) == (1.8, PULL_RESISTANCE, 0)
    assert zero_to_z["from_a"] == 0.0 and zero_to_z["moved"] == pytest.approx(0.18)
    one_to_z = delay_row(here, Point(case_of("three_state_disable", "fall"), SLEW, LOAD, (0, 0)), 0.4e-12)
    assert (one_to_z["pull_z"], one_to_z["from_a"], one_to_z["moved"]) == (0.0, 1.8, pytest.approx(-0.18))

    driven = delay_row(here, Point(case_of("combinational", "rise"), SLEW, LOAD, (0, 0)), 0.4e-12)
    assert (driven["hold_z_on"], driven["from_te_b"], driven["to_te_b"]) == (0, 0.0, 0.0)
    assert driven["pull_z_r"] > 1e12


def test_decks_of_other_cells_have_no_hold():
    inverter = make_setup("inv_1", INVERTER, CORNER)
    rows = [delay_row(inverter, Point(cases(timing_arcs(inverter.cell))[0], SLEW, LOAD, (0, 0)), 0.1e-12)]
    assert "hold_switch" not in render("delay", inverter, rows)
    buffer = setup()
    rows = [delay_row(buffer, Point(case_of("three_state_disable", "rise"), SLEW, LOAD, (0, 0)), 0.4e-12)]
    deck = render("disable", buffer, rows)
    assert "shold_z Z hold_z hold_z_on 0 hold_switch" in deck and "alter rpull_z" in deck


def test_disable_delay_fails_on_a_wrong_start_or_an_early_move():
    here = setup()
    point = Point(case_of("three_state_disable", "rise"), SLEW, LOAD, (0, 0))
    moved = input_crossing(here, point) + 50e-12
    delay, transition = delay_and_transition(here, point, {"output_start": 0.1, "output_moved": moved})
    assert delay == pytest.approx(50e-12) and math.isnan(transition)
    with pytest.raises(LibertyError, match="wrong side of half the supply"):
        delay_and_transition(here, point, {"output_start": 1.0, "output_moved": moved})
    falling = Point(case_of("three_state_disable", "fall"), SLEW, LOAD, (0, 0))
    with pytest.raises(LibertyError, match="wrong side of half the supply"):
        delay_and_transition(here, falling, {"output_start": 0.8, "output_moved": moved})
    with pytest.raises(LibertyError, match="before the input moved"):
        delay_and_transition(here, point, {"output_start": 0.1, "output_moved": RAMP_START / 2})


def test_own_capacitance_needs_both_edges():
    cell = setup().cell
    assert own_capacitance(cell, {"Z": {"rise": 14e-15, "fall": 16e-15}}) == {"Z": pytest.approx(15e-15)}
    with pytest.raises(LibertyError, match="no rise and fall capacitance"):
        own_capacitance(cell, {"Z": {"rise": 14e-15}})
    assert own_capacitance(make_setup("inv_1", INVERTER, CORNER).cell, {}) == {"Y": 0.0}


def group_text(tmp_path, disable_tables):
    here = setup()
    header = kit_header(kit("sky130A"), here.corner)
    slews, loads = (1e-11, 1e-10), (15e-15, 40e-15)
    table = np.array([[1e-10, 2e-10], [3e-10, 4e-10]])
    full = {name: table for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    timings = [Timing("A", "Z", "positive_unate", None, slews, loads, full),
               Timing("TE_B", "Z", "positive_unate", None, slews, loads, disable_tables, "three_state_disable")]
    capacitances = {"A": {"rise": 4e-15, "fall": 4e-15}, "TE_B": {"rise": 1e-14, "fall": 1e-14},
                    "Z": {"rise": 14e-15, "fall": 16e-15}}
    return cell_group(here.subckt, here.cell, 26.2752, capacitances, {"Z": 0.4e-12}, timings, header,
                      "ebufn.spice", CORNER)


def test_disable_group_has_scalar_transitions_and_a_combinational_one_must_not(tmp_path):
    delays = {"cell_rise": np.full((2, 2), 1e-10), "cell_fall": np.full((2, 2), 1e-10)}
    text = group_text(tmp_path, delays)
    assert 'three_state : "(TE_B)";' in text and "capacitance : 0.0150000;" in text
    disable = text[text.index('timing_type : "three_state_disable"'):]
    assert 'rise_transition ("scalar")' in disable and 'fall_transition ("scalar")' in disable
    path = tmp_path / "group.lib"
    path.write_text(text)
    assert read_group(path).three_state_capacitance == {"Z": pytest.approx(0.015)}
    with pytest.raises(LibertyError, match="not cell_fall, cell_rise"):
        group_text(tmp_path, delays | {"rise_transition": np.full((2, 2), 1e-10)})


def test_typical_limit_is_the_external_load(tmp_path):
    typical = tmp_path / "typical.lib"
    typical.write_text(f"/* fewer_nodes.liberty characterise: netlist ebufn.spice, corner {CORNER} */\n"
                       'cell ("sky130_fd_sc_hd__ebufn_8") {\n    pin ("Z") {\n        direction : "output";\n'
                       '        three_state : "(TE_B)";\n        capacitance : 0.0150000;\n'
                       "        max_capacitance : 0.4150000;\n    }\n}\n")
    assert typical_max_capacitance(setup(), typical)["Z"] == pytest.approx(0.4e-12)
    typical.write_text(typical.read_text().replace("        capacitance : 0.0150000;\n", ""))
    with pytest.raises(LibertyError, match="three-state pin Z has no capacitance"):
        typical_max_capacitance(setup(), typical)


def plain(tmp_path, name, body, measures):
    """One transient of ebufn_8 written apart from the characteriser's decks."""
    folder = tmp_path / name
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "point.sp").write_text(f"""* ebufn_8 at one point, apart from the characteriser
.lib "{kit('sky130A').models}" tt
.temp 25
.include "{BUFFER.resolve()}"
vpwr VPWR 0 1.8
vpb VPB 0 1.8
vgnd VGND 0 0
vnb VNB 0 0
x1 A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_8
{body}
.end
""")
    result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    assert all(name in found for name in measures), result.stdout + result.stderr
    return {name: float(found[name]) for name in measures}


def ramp_text(start, end, ramp):
    return f"pwl(0 {start} 0.1n {start} {0.1e-9 + ramp:.6e} {end})"


def test_disable_delays_agree_with_a_plain_deck_of_each_level(tmp_path):
    found = measure("ebufn_8", BUFFER, CORNER, [SLEW], [LOAD], work=tmp_path / "work", max_capacitance=0.4e-12,
                    cases=[case_of("three_state_disable", "rise"), case_of("three_state_disable", "fall")])
    ramp = full_ramp(SLEW, kit_header(kit("sky130A"), setup().corner), "rise")
    for edge, level, rail in (("rise", 0.0, 1.8), ("fall", 1.8, 0.0)):
        sign = 1 if edge == "rise" else -1
        hand = plain(tmp_path, edge, f"""va A 0 {level}
vte TE_B 0 {ramp_text(0, 1.8, ramp)}
cz Z 0 {LOAD}
rp Z p {PULL_RESISTANCE}
vp p 0 {rail}
.control
tran 0.25p 2n
meas tran start find v(z) at=0.1n
let target = start + {sign * DISABLE_MOVE * 1.8}
meas tran moved when v(z)=$&target cross=1
meas tran middle when v(te_b)=0.9 cross=1
let delay = moved - middle
print delay
.endc""", ("delay",))
        ours = found.slowest("TE_B", "Z", edge, timing_type="three_state_disable").delay[0, 0]
        assert ours == pytest.approx(hand["delay"], abs=0.5e-12)
    # the two levels differ by far more than the tolerance, so a swapped table would fail
    rise = found.slowest("TE_B", "Z", "rise", timing_type="three_state_disable").delay[0, 0]
    fall = found.slowest("TE_B", "Z", "fall", timing_type="three_state_disable").delay[0, 0]
    assert abs(rise - fall) > 10e-12


def test_enable_from_the_other_rail_agrees_with_an_initial_condition(tmp_path):
    found = measure("ebufn_8", BUFFER, CORNER, [SLEW], [LOAD], work=tmp_path / "work", max_capacitance=0.4e-12,
                    cases=[case_of("three_state_enable", "rise")])
    ramp = full_ramp(SLEW, kit_header(kit("sky130A"), setup().corner), "fall")
    hand = plain(tmp_path, "enable", f"""va A 0 1.8
vte TE_B 0 {ramp_text(1.8, 0, ramp)}
cz Z 0 {LOAD}
.ic v(Z)=0
.tran 0.25p 2n
.meas tran delay trig v(TE_B) val=0.9 fall=1 targ v(Z) val=0.9 rise=1
.meas tran transition trig v(Z) val=0.36 rise=1 targ v(Z) val=1.44 rise=1""", ("delay", "transition"))
    rise = found.slowest("TE_B", "Z", "rise", timing_type="three_state_enable")
    assert rise.delay[0, 0] == pytest.approx(hand["delay"], abs=0.5e-12)
    assert rise.transition[0, 0] == pytest.approx(hand["transition"], abs=0.5e-12)


def test_z_capacitance_agrees_with_a_plain_deck(tmp_path):
    here = setup()
    points = output_points(here, timing_arcs(here.cell), [SLEW, SLEW, SLEW])
    run = plan_capacitance(here, points, tmp_path / "work", {"Z": 0.4e-12})
    found = collect_capacitance(here, run, run_all([run], 1)[0])["Z"]
    ramp = full_ramp(SLEW, here.header, "rise")
    hand = plain(tmp_path, "charge", f"""va A 0 0
vte TE_B 0 1.8
vz Z 0 {ramp_text(0, 1.8, ramp)}
.tran 0.25p 1n
.meas tran charge integ i(vz) from=0.1n to={0.1e-9 + ramp:.6e}""", ("charge",))
    assert found["rise"] == pytest.approx(-hand["charge"] / 1.8, rel=0.01)
    assert found["rise"] == pytest.approx(found["fall"], rel=0.1)


def test_opensta_counts_z_in_the_load_of_its_net(tmp_path):
    groups = [LIB / CORNER / "sky130_fd_sc_hd__ebufn_8.lib", LIB / CORNER / "sky130_fd_sc_hd__inv_1.lib"]
    library = merge(CORNER, groups, tmp_path / "two.lib")
    (tmp_path / "one_net.v").write_text("""module one_net (a, te_b, y);
  input a, te_b;
  output y;
  wire z;
  sky130_fd_sc_hd__ebufn_8 driver (.A(a), .TE_B(te_b), .Z(z));
  sky130_fd_sc_hd__inv_1 sink (.A(z), .Y(y));
endmodule
""")
    (tmp_path / "dcalc.tcl").write_text(f"""read_liberty {library}
read_verilog {tmp_path / 'one_net.v'}
link_design one_net
report_dcalc -from driver/A -to driver/Z -digits 7
""")
    result = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "dcalc.tcl")], capture_output=True,
                            text=True)
    assert "Warning" not in result.stdout + result.stderr
    loads = [float(value) for value in re.findall(r"total_output_net_capacitance = ([0-9.]+)", result.stdout)]
    buffer, inverter = (read_group(group).text for group in groups)
    own = float(re.search(r"three_state.*\n\s*capacitance : ([0-9.]+);", buffer).group(1))
    rise = float(re.search(r"rise_capacitance : ([0-9.]+);", inverter).group(1))
    fall = float(re.search(r"fall_capacitance : ([0-9.]+);", inverter).group(1))
    # the delay and the slew lookups of each edge print the load
    assert loads == pytest.approx([own + rise] * 2 + [own + fall] * 2, abs=1e-7)


BENCH = Path(__file__).resolve().parent.parent / "benches" / "three_state.py"


def bench():
    import importlib.util

    spec = importlib.util.spec_from_file_location("three_state_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_places_a_grid_point_and_one_between():
    from fewer_nodes.liberty.tables import Table

    table = Table(np.array([0.01, 0.04, 0.16]), np.array([0.015, 0.06, 0.24]), np.zeros((3, 3)))
    places = bench().places(table)
    assert places["grid"] == (0.04, 0.06)
    assert places["between"] == (pytest.approx(0.08), pytest.approx(0.12))


def test_bench_external_load_must_stay_positive():
    header = setup().header
    assert bench().external_load(0.0200, 0.0150, header) == pytest.approx(5e-15)
    with pytest.raises(LibertyError, match="leaves no external load"):
        bench().external_load(0.0150, 0.0150, header)


@pytest.mark.parametrize("order", [1, -1])
def test_bench_worst_of_each_kind_in_either_order(order):
    arcs = timing_arcs(setup().cell)
    rows = [{"arc": arcs[0], "ratio": 0.3}, {"arc": arcs[1], "ratio": 0.6}, {"arc": arcs[2], "ratio": 0.2},
            {"arc": arcs[2], "ratio": 0.9}][::order]
    module = bench()
    assert module.worst(rows, False)["ratio"] == 0.6
    assert module.worst(rows, True)["ratio"] == 0.9
    with pytest.raises(LibertyError, match="no table"):
        module.worst(rows[:2] if order == 1 else rows[2:], True)
