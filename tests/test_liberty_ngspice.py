import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from fewer_nodes.extraction.kit import kit
from fewer_nodes.liberty import grid, refine
from fewer_nodes.liberty.arcs import cases, timing_arcs
from fewer_nodes.liberty.characterise import characterise
from fewer_nodes.liberty.decks import make_setup
from fewer_nodes.liberty.library import read_group
from fewer_nodes.liberty.maxcap import search
from fewer_nodes.liberty.measure import measure
from fewer_nodes.liberty.tables import read_table

INVERTER = Path(__file__).parent / "cases" / "liberty_inv_1.spice"
CORNER = "tt_025C_1v80"


def plain_deck(folder, load, ramp):
    """Both edges of inv_1 in one transient with a fixed 1 ps step, measured at 50, 20 and 80 percent."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    fall_end, rise_start = 0.1e-9 + ramp, 0.1e-9 + ramp + 4e-9
    (folder / "point.sp").write_text(f"""* inv_1 at one point, apart from the characteriser
.lib "{kit('sky130A').models}" tt
.temp 25
.include "{INVERTER.resolve()}"
vpwr VPWR 0 1.8
vpb VPB 0 1.8
vgnd VGND 0 0
vnb VNB 0 0
va A 0 pwl(0 1.8 0.1n 1.8 {fall_end:.6e} 0 {rise_start:.6e} 0 {rise_start + ramp:.6e} 1.8)
x1 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1
cload Y 0 {load:.6e}
.tran 1p {rise_start + ramp + 4e-9:.6e}
.meas tran rise_delay trig v(A) val=0.9 fall=1 targ v(Y) val=0.9 rise=1
.meas tran rise_transition trig v(Y) val=0.36 rise=1 targ v(Y) val=1.44 rise=1
.meas tran fall_delay trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1
.meas tran fall_transition trig v(Y) val=1.44 fall=1 targ v(Y) val=0.36 fall=1
.end
""")
    result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    names = ("rise_delay", "rise_transition", "fall_delay", "fall_transition")
    assert all(name in found for name in names), result.stdout + result.stderr
    return {name: float(found[name]) for name in names}


def typical_group(tmp_path):
    """A typical group of inv_1 that gives the load index its 130 fF."""
    typical = tmp_path / "typical.lib"
    typical.write_text(f"/* fewer_nodes.liberty characterise: netlist inv.spice, corner {CORNER} */\n"
                       'cell ("sky130_fd_sc_hd__inv_1") {\n    pin ("Y") {\n        direction : "output";\n'
                       "        max_capacitance : 0.1300000;\n    }\n}\n")
    return typical


def test_small_characterisation_agrees_with_plain_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(grid, "SLEW_COUNT", 2)
    monkeypatch.setattr(grid, "LOAD_COUNT", 2)
    # a 2 x 2 grid over the whole range misses at its midpoint, and this test reads the nodes
    monkeypatch.setattr(refine, "CHECK_ROUNDS", 0)
    typical = typical_group(tmp_path)
    lines = []
    group = characterise("inv_1", INVERTER, CORNER, tmp_path / "out", jobs=2, work=tmp_path / "work",
                         max_cap_from=typical, log=lines.append)
    # the screen runs both edges at the one screening node that a 2 x 2 grid has, then the other three nodes
    assert any("planned 2 screening transients" in line and "(8 transients with every state)" in line
               for line in lines)
    assert read_group(group).templates == {"delay_2x2": ("delay", 2, 2)}
    record = json.loads(group.with_suffix(".json").read_text())
    assert record["runs"]["delay"] == {"transients": 8, "processes": 4}
    assert record["screen"] == {"states": 2, "carried": 2, "screened": 0, "groups_run_again": [],
                                "first_grid_transients": 8, "saved": 0}
    assert record["loads_pf"]["Y"] == [0.0005, 0.13]
    tables = {}
    text = group.read_text()
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        block = text[text.index(f"{name} ("):]
        values = re.search(r'values \("([^"]*)", \\\s*"([^"]*)"\)', block)
        tables[name] = float(values.group(2).split(",")[1]) * 1e-9
    plain = plain_deck(tmp_path / "plain", 0.13e-12, 1.5e-9 / 0.6)
    assert tables["cell_rise"] == pytest.approx(plain["rise_delay"], rel=0.01)
    assert tables["rise_transition"] == pytest.approx(plain["rise_transition"], rel=0.01)
    assert tables["cell_fall"] == pytest.approx(plain["fall_delay"], rel=0.01)
    assert tables["fall_transition"] == pytest.approx(plain["fall_transition"], rel=0.01)

    # the function the reduction bench calls takes the same path as the tables
    found = measure("inv_1", INVERTER, CORNER, [grid.SLEW_LAST], [0.13e-12], work=tmp_path / "bench",
                    max_capacitance=0.13e-12)
    assert (found.transients, found.processes) == (2, 1)
    rise = found.slowest("A", "Y", "rise")
    fall = found.slowest("A", "Y", "fall")
    assert rise.states == ((),) and rise.delay.shape == (1, 1)
    assert rise.delay[0, 0] == pytest.approx(tables["cell_rise"], abs=1e-15)
    assert fall.transition[0, 0] == pytest.approx(tables["fall_transition"], abs=1e-15)


def test_max_capacitance_gives_the_limit_transition(tmp_path):
    setup = make_setup("inv_1", INVERTER, CORNER)
    searches, transients, processes = search(setup, cases(timing_arcs(setup.cell)), tmp_path / "work",
                                             log=lambda line: None)
    assert processes <= 4 and transients >= 4
    load = searches["Y"].max_capacitance
    plain = plain_deck(tmp_path / "plain", load, grid.SLEW_LAST / 0.6)
    slowest = max(plain["rise_transition"], plain["fall_transition"])
    assert slowest == pytest.approx(grid.MAX_TRANSITION, rel=0.02)


def test_midpoint_record_agrees_with_a_plain_deck_and_the_written_table(tmp_path, monkeypatch):
    # a grid narrow enough that its one midpoint reads within the bound, so the group is written
    monkeypatch.setattr(grid, "SLEW_FIRST", 0.1e-9)
    monkeypatch.setattr(grid, "SLEW_LAST", 0.2e-9)
    monkeypatch.setattr(grid, "SLEW_COUNT", 2)
    monkeypatch.setattr(grid, "LOAD_FIRST", 0.05e-12)
    monkeypatch.setattr(grid, "LOAD_COUNT", 2)
    monkeypatch.setattr(refine, "CHECK_ROUNDS", 1)
    typical = typical_group(tmp_path)
    group = characterise("inv_1", INVERTER, CORNER, tmp_path / "out", jobs=2, work=tmp_path / "work",
                         max_cap_from=typical, log=lambda line: None)
    record = json.loads(group.with_suffix(".json").read_text())
    assert record["left_out"] == []
    checks = record["arcs"][0]["checks"]
    assert len(checks) == 1
    point = checks[0]
    assert (point["slew_ns"], point["load_pf"]) == (pytest.approx(0.1414214), pytest.approx(0.0806226))

    plain = plain_deck(tmp_path / "plain", point["load_pf"] * 1e-12, point["slew_ns"] * 1e-9 / 0.6)
    names = {"cell_rise": "rise_delay", "rise_transition": "rise_transition", "cell_fall": "fall_delay",
             "fall_transition": "fall_transition"}
    for table, plain_name in names.items():
        read, truth = point["read_ns_ngspice_ns"][table]
        assert truth * 1e-9 == pytest.approx(plain[plain_name], rel=0.01)
        written = read_table(group, "Y", "A", table).read(point["slew_ns"], point["load_pf"])
        assert read == pytest.approx(written, abs=2e-6)
        assert point["ratios"][table] == pytest.approx(abs(read - truth) / max(0.05 * truth, 0.002), abs=1e-3)
