import re
import shutil
from pathlib import Path

import pytest

from fewer_nodes.extraction.kit import kit
from fewer_nodes.liberty.cells import area, cell
from fewer_nodes.liberty.library import merge
from fewer_nodes.timing import mapping
from fewer_nodes.timing.mapping import MappingError, map_library, prove

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "tt_025C_1v80"
TWO_GATES = ROOT / "tests" / "cases" / "two_gates.v"
TOPS = (("two_gates", False),)

pytestmark = pytest.mark.skipif(shutil.which("yosys") is None or shutil.which("sta") is None,
                                reason="yosys and sta are needed")


def library(tmp_path, *names):
    groups = [ROOT / "lib" / TYPICAL / f"sky130_fd_sc_hd__{name}.lib" for name in names]
    return merge(TYPICAL, groups, tmp_path / f"{'_'.join(names)}.lib")


def test_two_gates_map_onto_the_mapping_cells_and_are_proven(tmp_path):
    (result,) = map_library(library(tmp_path, "inv_1", "buf_1", "nand2_1"), "three", tmp_path / "out",
                            design=TWO_GATES, tops=TOPS)
    assert result.mapped and result.cells == 2
    # two nand2_1, by the area of the kit's LEF
    assert result.area == pytest.approx(2 * area(kit(), cell("nand2_1")), abs=1e-3)
    assert 0 < result.longest_ns < 1


@pytest.mark.parametrize("names, lacking", [
    (("inv_1",), "sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__nand2_1"),
    (("inv_1", "nand2_1"), "sky130_fd_sc_hd__buf_1;"),
    (("buf_1", "nand2_1"), "sky130_fd_sc_hd__inv_1;"),
])
def test_library_that_cannot_map_is_a_miss_naming_what_it_lacks(tmp_path, names, lacking):
    (result,) = map_library(library(tmp_path, *names), "few", tmp_path / "out", design=TWO_GATES, tops=TOPS)
    assert not result.mapped
    assert result.line().startswith("mapping few two_gates: miss: the library lacks ")
    assert lacking in result.line() and "ABC" in result.line()


def test_registered_top_without_a_flip_flop_is_not_mapped(tmp_path):
    results = map_library(library(tmp_path, "inv_1", "buf_1", "nand2_1"), "three", tmp_path / "out")
    assert [(result.top, result.mapped) for result in results] == [("datapath", True),
                                                                    ("datapath_registered", False)]
    assert "lacks sky130_fd_sc_hd__dfrtp_1" in results[1].line()


def test_registered_top_maps_onto_dfrtp_1_and_is_proven(tmp_path):
    results = map_library(library(tmp_path, "inv_1", "buf_1", "nand2_1", "dfrtp_1"), "four", tmp_path / "out")
    assert [(result.top, result.mapped) for result in results] == [("datapath", True), ("datapath_registered", True)]
    netlist = (tmp_path / "out" / "four_datapath_registered.v").read_text()
    # every output of the design is registered on its own flop
    assert len(re.findall(r"^\s*sky130_fd_sc_hd__dfrtp_1\s", netlist, re.M)) == 11
    assert 0 < results[1].longest_ns < 2


def test_equivalence_fails_on_a_mapped_netlist_with_one_cell_swapped(tmp_path):
    liberty = library(tmp_path, "inv_1", "buf_1", "nand2_1")
    map_library(liberty, "three", tmp_path / "out", design=TWO_GATES, tops=TOPS)
    netlist = tmp_path / "out" / "three_two_gates.v"
    prove(liberty, "two_gates", netlist, design=TWO_GATES)

    # a deliberate test bug: the first nand2_1 becomes an inv_1 of its A input, on a copy
    swapped = tmp_path / "swapped.v"
    text, count = re.subn(r"sky130_fd_sc_hd__nand2_1 (\S+) \(\s*\.A\(([^)]*)\),\s*\.B\([^)]*\),\s*\.Y\(([^)]*)\)\s*\);",
                          r"sky130_fd_sc_hd__inv_1 \1 (.A(\2), .Y(\3));", netlist.read_text(), count=1)
    assert count == 1
    swapped.write_text(text)
    with pytest.raises(MappingError, match="not proven equal"):
        prove(liberty, "two_gates", swapped, design=TWO_GATES)


def test_stat_report_without_figures_fails():
    with pytest.raises(MappingError, match="no cell count or area"):
        mapping.stat_figures("nothing here\n")
    assert mapping.stat_figures("        2    7.507 cells\n   Chip area for module '\\\\two_gates': 7.507200\n") == (
        2, 7.5072)


def test_yosys_failure_other_than_abc_is_an_error():
    with pytest.raises(MappingError, match="Yosys failed: ERROR: Assertion failed"):
        mapping.classify("tt", "datapath", 1, "ERROR: Assertion failed: selection is not empty\n",
                         ["sky130_fd_sc_hd__inv_1"], mapping.MAPPING_CELLS)


def test_abc_failure_on_a_library_with_every_mapping_cell_is_an_error():
    with pytest.raises(MappingError, match="Yosys failed: ERROR: ABC failed"):
        mapping.classify("tt", "datapath", 1, "ERROR: ABC failed with status B\n", list(mapping.MAPPING_CELLS),
                         mapping.MAPPING_CELLS)
