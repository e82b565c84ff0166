import os
import subprocess
import sys
from pathlib import Path

from fewer_nodes.extraction.kit import kit

ROOT = Path(__file__).resolve().parent.parent
DRIVER = ROOT / "extract" / "extract.sh"
CASES = ROOT / "tests" / "cases"
INV = "sky130_fd_sc_hd__inv_1"


def run(project, *cells, **environment):
    env = {key: value for key, value in os.environ.items() if key not in ("KIT", "REFERENCE_CDL")}
    env.update(PYTHON=sys.executable, **environment)
    return subprocess.run([str(DRIVER), *cells], cwd=project, env=env, capture_output=True, text=True)


def subckt_pins(path, cell):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise AssertionError(f"{path} has no .subckt {cell}")


def test_extraction_keeps_kit_port_order(tmp_path):
    result = run(tmp_path, INV)
    assert result.returncode == 0, result.stderr
    extracted = tmp_path / "build" / "extracted" / f"{INV}.spice"
    assert subckt_pins(extracted, INV) == subckt_pins(kit().cdl, INV)
    assert subckt_pins(tmp_path / "build" / "lvs" / f"{INV}.spice", INV) == subckt_pins(kit().cdl, INV)
    text = extracted.read_text()
    assert "\nR" in text and "\nC" in text


def test_lvs_passes_on_inv_1(tmp_path):
    result = run(tmp_path, INV)
    assert result.returncode == 0, result.stderr
    report = (tmp_path / "build" / "lvs" / f"{INV}.out").read_text()
    assert "Final result: Circuits match uniquely." in report
    assert "Property errors" not in report


def test_reference_in_another_port_order_fails(tmp_path):
    pins = subckt_pins(kit().cdl, INV)
    reference = tmp_path / "reversed.cdl"
    reference.write_text(f".SUBCKT {INV} {' '.join(reversed(pins))}\n"
                         "MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15\n"
                         "MMIP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15\n"
                         f".ENDS {INV}\n")
    result = run(tmp_path, INV, REFERENCE_CDL=str(reference))
    assert result.returncode != 0
    assert f"has ports {' '.join(pins)} where the CDL has {' '.join(reversed(pins))}" in result.stderr
    assert not (tmp_path / "build" / "extracted" / f"{INV}.spice").exists()


def test_lvs_fails_on_width_mismatch(tmp_path):
    result = run(tmp_path, INV, REFERENCE_CDL=str(CASES / f"{INV}_wide_nfet.cdl"))
    assert result.returncode != 0
    assert INV in result.stderr and "LVS mismatch" in result.stderr
    assert "Property errors were found" in result.stderr
    assert not (tmp_path / "build" / "extracted" / f"{INV}.spice").exists()


def test_pin_missing_from_reference_fails(tmp_path):
    reference = tmp_path / "missing_pin.cdl"
    reference.write_text(f".SUBCKT {INV} A VGND VNB VPB VPWR\n"
                         "MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15\n"
                         "MMIP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15\n"
                         f".ENDS {INV}\n")
    result = run(tmp_path, INV, REFERENCE_CDL=str(reference))
    assert result.returncode != 0
    assert f"extract: {INV}: layout ports A VGND VNB VPB VPWR Y do not match" in result.stderr


def test_reference_without_cell_fails(tmp_path):
    reference = tmp_path / "garbled.cdl"
    reference.write_text(".SUBCKT sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ENDS\n")
    result = run(tmp_path, INV, REFERENCE_CDL=str(reference))
    assert result.returncode != 0
    assert f"has no .subckt {INV}" in result.stderr


def test_missing_layout_fails(tmp_path):
    result = run(tmp_path, "sky130_fd_sc_hd__nocell")
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__nocell" in result.stderr
    assert not (tmp_path / "build" / "extracted" / "sky130_fd_sc_hd__nocell.spice").exists()


def test_first_failure_stops_the_run(tmp_path):
    result = run(tmp_path, "sky130_fd_sc_hd__nocell", INV)
    assert result.returncode != 0
    assert not (tmp_path / "build" / "extracted" / f"{INV}.spice").exists()


def test_unknown_kit_fails(tmp_path):
    result = run(tmp_path, INV, KIT="nokit")
    assert result.returncode != 0
    assert "nokit" in result.stderr


def test_missing_pdk_root_fails(tmp_path):
    result = run(tmp_path, INV, PDK_ROOT="")
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
