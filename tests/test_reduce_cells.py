from pathlib import Path

import pytest

from fewer_nodes.reduction import reduce as reduction
from fewer_nodes.spice import netlist as spice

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


def test_written_netlist_has_the_model_admittance_in_ngspice(tmp_path):
    """One column of the model's port admittance at 20 GHz against an ngspice AC run of the written netlist."""
    import subprocess

    import numpy as np

    from fewer_nodes.spice import netlist as spice_netlist
    from fewer_nodes.reduction import network as nets, passivity
    from fewer_nodes.reduction.model import reduce_rc
    from fewer_nodes.reduction.supernodes import choose

    path = FIXTURES / "sky130_fd_sc_hd__inv_1.spice"
    network = nets.assemble(spice.read_netlist(path), "VNB")
    model = reduce_rc(network, choose(network, reduction.CELL_F_MAX).nodes)
    reduced, _ = reduction.reduce_netlist(path)
    ports = network.ports
    position = {node: place for place, node in enumerate(model.nodes)}
    conductance, capacitance = model.matrices()
    frequency = 20e9
    expected = passivity.port_admittance(conductance, capacitance, [position[port] for port in ports],
                                         2 * np.pi * frequency)[:, ports.index("Y")]

    lines = ["* written inv_1 at one frequency", f".subckt passive VNB {' '.join(ports)}"]
    lines += [f"{item.name} {item.nodes[0]} {item.nodes[1]} {item.value!r}" for item in reduced.elements]
    lines += [".ends", f"x1 0 {' '.join(f'p{number}' for number in range(len(ports)))} passive"]
    lines += [f"v{number} p{number} 0 dc 0 ac {1 if port == 'Y' else 0}" for number, port in enumerate(ports)]
    lines += [".control", "set numdgt=15", f"ac lin 1 {frequency:g} {frequency:g}"]
    for number in range(len(ports)):
        lines += [f"let re{number} = real(-i(v{number}))", f"let im{number} = imag(-i(v{number}))",
                  f"print re{number} im{number}"]
    lines += [".endc", ".end", ""]
    (tmp_path / "ac.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0][:2] in ("re", "im"):
            values[words[0]] = float(words[2])
    measured = np.array([values[f"re{number}"] + 1j * values[f"im{number}"] for number in range(len(ports))])
    assert np.abs(expected).max() > 0
    assert np.allclose(measured, expected, rtol=1e-6, atol=1e-9 * np.abs(expected).max())
