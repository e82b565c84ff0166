import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import pending_keys

from fewer_nodes.extraction.kit import kit, parse_corner
from fewer_nodes.liberty.arcs import timing_arcs
from fewer_nodes.liberty.cells import cell
from fewer_nodes.liberty.errors import LibertyError
from fewer_nodes.liberty.header import kit_header
from fewer_nodes.liberty.library import merge, read_group
from fewer_nodes.liberty.writer import TABLES, Timing, cell_group, write_group

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def header():
    return kit_header(kit("sky130A"), parse_corner(CORNER))


def group_text(name, header, corner=CORNER, offset=0.0):
    described = cell(name)
    slews = (10e-12, 0.1e-9, 1.5e-9)
    loads = (0.5e-15, 5e-15, 30e-15)
    rows, columns = np.meshgrid(np.arange(3), np.arange(3), indexing="ij")
    timings = []
    for number, arc in enumerate(timing_arcs(described)):
        tables = {table: (offset + 0.01 * number + 0.1 * index + 0.02 * rows + 0.003 * columns + 0.001) * 1e-9
                  for index, (table, _, _) in enumerate(TABLES)}
        timings.append(Timing(arc.related_pin, arc.pin, arc.sense, arc.when, slews, loads, tables))
    capacitances = {pin: {"rise": 2.5e-15, "fall": 2.3e-15} for pin in described.inputs}
    max_capacitances = {output.name: 30e-15 for output in described.outputs}
    return cell_group(f"sky130_fd_sc_hd__{name}", described, 4.5, capacitances, max_capacitances, timings,
                      header, f"build/reduced/sky130_fd_sc_hd__{name}.spice", corner)


def write(tmp_path, name, header, **options):
    return write_group(tmp_path / "groups", f"sky130_fd_sc_hd__{name}", group_text(name, header, **options),
                       {"cell": name})


def test_group_is_deterministic_and_reads_back(tmp_path, header):
    assert group_text("a221oi_1", header) == group_text("a221oi_1", header)
    path = write(tmp_path, "a221oi_1", header)
    text = path.read_text()
    assert text.splitlines()[0] == ("/* fewer_nodes.liberty characterise: netlist "
                                    "build/reduced/sky130_fd_sc_hd__a221oi_1.spice, corner tt_025C_1v80 */")
    assert path.with_suffix(".json").is_file()
    group = read_group(path)
    assert group.name == "sky130_fd_sc_hd__a221oi_1" and group.corner == CORNER
    assert group.pg_pins == {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
    assert group.max_capacitance == {"Y": pytest.approx(0.03)}
    assert group.templates == {"delay_3x3": ("delay", 3, 3)}
    order = [text.index(word) for word in ("area :", "pg_pin (", 'pin ("A1")', "direction :", "capacitance :",
                                           "rise_capacitance :", "fall_capacitance :", 'pin ("Y")', "function :",
                                           "max_capacitance :", "timing ()", "related_pin :", "timing_sense :",
                                           "timing_type :", "cell_rise", "rise_transition", "cell_fall",
                                           "fall_transition")]
    assert order == sorted(order)
    assert "values (\"0.001000, 0.004000, 0.007000\", \\\n" in text


def test_table_with_nan_fails(header):
    described = cell("inv_1")
    arc = timing_arcs(described)[0]
    tables = {table: np.full((1, 1), np.nan) for table, _, _ in TABLES}
    timing = Timing(arc.related_pin, arc.pin, arc.sense, None, (1e-11,), (1e-15,), tables)
    with pytest.raises(LibertyError, match="finite"):
        cell_group("sky130_fd_sc_hd__inv_1", described, 1.0, {"A": {"rise": 1e-15, "fall": 1e-15}},
                   {"Y": 1e-14}, [timing], header, "inv.spice", CORNER)


def run_tools(library, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    yosys = subprocess.run(["yosys", "-p", f"read_liberty -lib {library}"], capture_output=True, text=True)
    return sta, yosys


def test_merged_library_reads_in_opensta_and_yosys_without_warning(tmp_path, header):
    groups = [write(tmp_path, "inv_1", header), write(tmp_path, "a221oi_1", header)]
    library = merge(CORNER, groups, tmp_path / "lib" / f"fewer_nodes__{CORNER}.lib")
    text = library.read_text()
    assert text.startswith(f'library ("fewer_nodes__{CORNER}") {{')
    assert text.index("sky130_fd_sc_hd__a221oi_1") < text.index("sky130_fd_sc_hd__inv_1")
    assert 'voltage_map ("VPWR", 1.8);' in text and 'voltage_map ("VGND", 0);' in text
    assert 'lu_table_template ("delay_3x3")' in text
    sta, yosys = run_tools(library, tmp_path)
    assert sta.returncode == 0, sta.stdout + sta.stderr
    assert "warning" not in (sta.stdout + sta.stderr).lower()
    assert "error" not in (sta.stdout + sta.stderr).lower()
    assert yosys.returncode == 0, yosys.stdout + yosys.stderr
    assert "warning" not in (yosys.stdout + yosys.stderr).lower()


def test_opensta_reports_a_broken_library(tmp_path, header):
    library = merge(CORNER, [write(tmp_path, "inv_1", header)], tmp_path / "broken.lib")
    library.write_text(library.read_text().replace('timing_sense : "negative_unate";', 'timing_sense : "sideways";'))
    sta, _ = run_tools(library, tmp_path)
    assert "warning" in (sta.stdout + sta.stderr).lower() or sta.returncode != 0


def test_merge_refuses_wrong_corner_duplicates_and_garbled_groups(tmp_path, header):
    inverter = write(tmp_path, "inv_1", header)
    with pytest.raises(LibertyError, match="not ss_n40C_1v60"):
        merge("ss_n40C_1v60", [inverter], tmp_path / "ss.lib")
    copy = tmp_path / "copy.lib"
    copy.write_text(inverter.read_text())
    with pytest.raises(LibertyError, match="in both"):
        merge(CORNER, [inverter, copy], tmp_path / "twice.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(inverter.read_text().split("\n", 1)[1])
    with pytest.raises(LibertyError, match="does not start with the comment"):
        merge(CORNER, [garbled], tmp_path / "garbled_lib.lib")
    unbalanced = tmp_path / "unbalanced.lib"
    unbalanced.write_text(inverter.read_text().replace("    pin (\"A\") {\n", "    pin (\"A\") \n"))
    with pytest.raises(LibertyError, match="does not parse"):
        read_group(unbalanced)
    with pytest.raises(LibertyError, match="no cell group"):
        merge(CORNER, [tmp_path / "absent.lib"], tmp_path / "absent_lib.lib")


def test_library_without_cells_is_read_with_no_warning(tmp_path):
    library = merge(CORNER, [], tmp_path / "empty.lib")
    text = library.read_text()
    assert text.startswith(f'library ("fewer_nodes__{CORNER}") {{')
    assert "cell (" not in text
    sta, yosys = run_tools(library, tmp_path)
    assert sta.returncode == 0 and yosys.returncode == 0
    assert "warning" not in (sta.stdout + sta.stderr + yosys.stdout + yosys.stderr).lower()


def test_table_that_disagrees_with_its_template_fails(tmp_path, header):
    path = write(tmp_path, "inv_1", header)
    path.write_text(path.read_text().replace('cell_rise ("delay_3x3")', 'cell_rise ("delay_3x4")'))
    with pytest.raises(LibertyError, match="not as delay_3x4"):
        read_group(path)
    path.write_text(path.read_text().replace('cell_rise ("delay_3x4")', 'cell_rise ("power_3x3")'))
    with pytest.raises(LibertyError, match="unknown template"):
        read_group(path)


ROOT = Path(__file__).resolve().parent.parent
LEFT_OUT = re.compile(r"^\s*/\* left out: (\S+): (.*) \*/$", re.M)


def library_cells():
    """Each corner's library cells, as the Makefile lists them."""
    found = {}
    for corner, cells in re.findall(r"^LIBRARY_(\w+) =(.*)$", (ROOT / "Makefile").read_text(), re.M):
        listed = re.fullmatch(r"\s*(?:\$\(addprefix \$\(KIT\)__,([^)]*)\))?\s*", cells)
        assert listed, f"LIBRARY_{corner} is not read: {cells!r}"
        found[corner] = (listed.group(1) or "").split()
    assert found, "no LIBRARY_ lists in the Makefile"
    return found


def test_every_arc_left_out_of_a_library_cell_stands_on_pending():
    keys = {key for key in pending_keys() if key.startswith("leftout:")}
    left_out = set()
    for corner, cells in library_cells().items():
        for name in cells:
            text = (ROOT / "lib" / corner / f"sky130_fd_sc_hd__{name}.lib").read_text()
            left_out |= {f"leftout:{name}/{corner}/{key}" for key, _ in LEFT_OUT.findall(text)}
    assert left_out <= keys, f"not on signoff/pending: {sorted(left_out - keys)}"
    assert keys <= left_out, f"on signoff/pending but not left out: {sorted(keys - left_out)}"


def test_left_out_arc_is_named_in_the_group(header):
    text = cell_group("sky130_fd_sc_hd__inv_1", cell("inv_1"), 4.5, {"A": {"rise": 1e-15, "fall": 1e-15}},
                      {"Y": 30e-15}, [], header, "x.spice", CORNER, [("A-Y-negative_unate", "needs 13 points")])
    assert LEFT_OUT.findall(text) == [("A-Y-negative_unate", "needs 13 points")]
