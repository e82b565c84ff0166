import time
from pathlib import Path

import pytest

from fewer_nodes.cli import main
from fewer_nodes.reduction import reduce as reduction

CASES = Path(__file__).resolve().parent / "cases"
FIXTURES = Path(__file__).resolve().parent / "fixtures"

# each broken header: the text replaced in the ladder case, and the line the error must name
BROKEN = {
    "f_max missing": ("* f_max = 1.5e10 Hz\n", "", ":9: a netlist without devices is a case"),
    "net missing": ("* net ladder P Q\n", "", ":9: no '\\* net' line"),
    "pin missing": ("* pin Q u_sink1/A I\n", "", ":5: port Q of net ladder has no pin line"),
    "f_max garbled": ("* f_max = 1.5e10 Hz", "* f_max = fast Hz", ":2: the f_max line"),
    "f_max without its unit": ("* f_max = 1.5e10 Hz", "* f_max = 1.5e10", ":2: the f_max line"),
    "net garbled": ("* net ladder P Q", "* net ladder", ":5: a net line needs"),
    "pin garbled": ("* pin Q u_sink1/A I", "* pin Q u_sink1/A", ":7: a pin line reads"),
}


def broken_copy(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("broken", BROKEN)
def test_case_with_a_missing_or_garbled_header_line_fails_at_once(tmp_path, broken):
    old, new, reason = BROKEN[broken]
    path = broken_copy(tmp_path, CASES / "rc_ladder.spice", old, new)
    started = time.perf_counter()
    with pytest.raises(reduction.ReductionError, match=f"^{path}{reason}"):
        reduction.reduce_netlist(path)
    assert time.perf_counter() - started < 1.0


@pytest.mark.parametrize("broken", ["f_max missing", "pin missing"])
def test_failed_header_writes_nothing(tmp_path, capsys, broken):
    old, new, reason = BROKEN[broken]
    path = broken_copy(tmp_path, CASES / "rc_ladder.spice", old, new)
    assert main(["reduce", str(path), "--build", str(tmp_path / "build")]) == 1
    assert str(path) in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_large_case_without_a_pin_line_fails_before_it_is_read(tmp_path):
    path = broken_copy(tmp_path, CASES / "rc_tree_20k.spice", "* pin sink9 u_sink9/B1 I\n", "")
    started = time.perf_counter()
    with pytest.raises(reduction.ReductionError, match="port sink9 of net tree has no pin line"):
        reduction.reduce_netlist(path)
    assert time.perf_counter() - started < 1.0


def test_cell_keeps_the_default_f_max():
    assert reduction.case_header(FIXTURES / "sky130_fd_sc_hd__inv_1.spice") == (reduction.CELL_F_MAX, None)


def test_case_with_inductance_needs_no_net_or_pin_lines():
    assert reduction.case_header(CASES / "stripline_coarse.spice") == (4e9, None)


@pytest.mark.parametrize("name", ["rc_ladder", "coupled_wires_2", "path_tt_n1"])
def test_rc_case_header_names_its_nets_and_pins(name):
    f_max, header = reduction.case_header(CASES / f"{name}.spice")
    assert f_max == 1.5e10
    assert header["nets"] and set(header["pins"]) == {port for ports in header["nets"].values() for port in ports}


def test_stated_f_max_yields_to_the_command_line():
    assert reduction.case_header(CASES / "rc_ladder.spice", 2e9)[0] == 2e9
