from pathlib import Path

import pytest

from fewer_nodes import netlist as spice, reduce as reduction

FIXTURES = Path(__file__).resolve().parent / "fixtures"
CELLS = ["sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__sdfrtp_4"]


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_cell_reduces_without_growth(cell):
    path = FIXTURES / f"{cell}.spice"
    original = spice.read_netlist(path)
    reduced, report = reduction.reduce_netlist(path)
    assert reduced.ports == original.ports
    assert [device.text() for device in reduced.devices] == [device.text() for device in original.devices]
    before, after = report["counts"]["full"], report["counts"]["reduced"]
    assert after["elements"] <= before["elements"]
    assert after["nodes"] <= before["nodes"]
    assert report["passivity"]["passive"]
    assert report["moments"]["dc_conductance"] < 1e-9
    assert report["moments"]["grounded_capacitance"] < 1e-9
    assert min(item.value for item in reduced.elements) > 0


def test_cell_datum_is_vnb():
    original = spice.read_netlist(FIXTURES / "sky130_fd_sc_hd__inv_1.spice")
    assert reduction.cell_datum(original) == "VNB"


def test_report_names_counts_and_verdict(tmp_path):
    reduced, report = reduction.reduce_netlist(FIXTURES / "sky130_fd_sc_hd__inv_1.spice")
    reduction.write(reduced, report, tmp_path)
    text = (tmp_path / "reports" / "sky130_fd_sc_hd__inv_1.md").read_text()
    assert "| elements |" in text and "| nodes |" in text
    assert "Passivity: passive" in text
    assert (tmp_path / "reports" / "sky130_fd_sc_hd__inv_1.json").is_file()
    assert (tmp_path / "reduced" / "sky130_fd_sc_hd__inv_1.spice").is_file()
