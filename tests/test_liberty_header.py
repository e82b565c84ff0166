import re
from pathlib import Path

import pytest

from fewer_nodes.extraction.kit import Kit, KitError, kit, parse_corner
from fewer_nodes.liberty.decks import make_setup
from fewer_nodes.liberty.errors import LibertyError
from fewer_nodes.liberty.header import header_text, kit_header, read_header

CASE = Path(__file__).parent / "cases" / "liberty_header.lib"
INVERTER = Path(__file__).parent / "cases" / "liberty_inv_1.spice"


def test_thresholds_units_and_conditions():
    header = read_header(CASE)
    assert header.input_threshold == {"rise": 45.0, "fall": 55.0}
    assert header.output_threshold == {"rise": 40.0, "fall": 60.0}
    assert header.slew_lower == {"rise": 10.0, "fall": 30.0}
    assert header.slew_upper == {"rise": 90.0, "fall": 70.0}
    assert header.slew_derate == 0.5
    assert header.time_scale == 1e-9
    assert header.capacitance_scale == 1e-15
    assert header.units["pulling_resistance_unit"] == "1kohm"
    assert (header.nom_voltage, header.nom_temperature) == (1.6, -40.0)
    assert header.operating_conditions.name == "slow"
    assert header.operating_conditions.voltage == 1.6


def without(name, text):
    lines = [line for line in text.splitlines() if not re.match(rf"\s*{name}\b", line)]
    assert len(lines) < len(text.splitlines())
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name", [
    "slew_upper_threshold_pct_fall", "input_threshold_pct_rise", "slew_derate_from_library", "nom_voltage",
    "time_unit", "capacitive_load_unit", "default_operating_conditions", "leakage_power_unit",
])
def test_missing_attribute_is_named(tmp_path, name):
    broken = tmp_path / "header.lib"
    broken.write_text(without(name, CASE.read_text()))
    with pytest.raises(LibertyError, match=name):
        read_header(broken)


def test_operating_conditions_without_voltage(tmp_path):
    broken = tmp_path / "header.lib"
    broken.write_text(CASE.read_text().replace("        voltage : 1.6;\n", ""))
    with pytest.raises(LibertyError, match="operating_conditions slow has no voltage"):
        read_header(broken)


@pytest.mark.parametrize("old, new, reason", [
    ("input_threshold_pct_rise : 45;", 'input_threshold_pct_rise : "half";', "not a number"),
    ('time_unit : "1ns";', 'time_unit : "1s";', "time_unit"),
    ('capacitive_load_unit (1, "ff");', 'capacitive_load_unit (1, "nf");', "capacitive_load_unit"),
    ("slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : 5;", "slew thresholds for rise"),
    ('default_operating_conditions : "slow";', 'default_operating_conditions : "cold";', "no operating_conditions"),
    ("nom_process : 1;", "nom_process 1;", "does not parse"),
    ("nom_process : 1;", "nom_process : ;", "nom_process is not a number"),
])
def test_garbled_header_fails(tmp_path, old, new, reason):
    broken = tmp_path / "header.lib"
    text = CASE.read_text()
    assert old in text
    broken.write_text(text.replace(old, new))
    with pytest.raises(LibertyError, match=reason):
        read_header(broken)


def test_missing_header_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty"):
        read_header(tmp_path / "absent.lib")


def test_kit_header_of_typical_corner():
    header = kit_header(kit("sky130A"), parse_corner("tt_025C_1v80"))
    assert header.operating_conditions.name == "tt_025C_1v80"
    assert header.slew_upper["rise"] > header.slew_lower["rise"]


def test_kit_not_on_machine_fails():
    with pytest.raises(KitError, match="nokit"):
        make_setup("inv_1", INVERTER, "tt_025C_1v80", kit_name="nokit")


def test_corner_the_kit_lacks_fails():
    with pytest.raises(KitError, match="tt_025C_1v20"):
        make_setup("inv_1", INVERTER, "tt_025C_1v20")
    with pytest.raises(KitError, match="not of the form"):
        make_setup("inv_1", INVERTER, "typical")


@pytest.mark.parametrize("corner, voltage, temperature", [("ss_n40C_1v60", 1.6, -40.0), ("ff_n40C_1v95", 1.95, -40.0)])
def test_kit_header_of_slow_and_fast_corners(corner, voltage, temperature):
    header = kit_header(kit("sky130A"), parse_corner(corner))
    assert header.operating_conditions.name == corner
    assert (header.nom_voltage, header.nom_temperature) == (voltage, temperature)
    assert header.slew_derate > 0


def test_corner_name_not_on_the_machine_fails():
    with pytest.raises(KitError, match="nokit"):
        make_setup("inv_1", INVERTER, "nokit")


def test_corner_whose_shipped_header_lacks_a_threshold_fails(tmp_path):
    shipped = kit("sky130A")
    copy = Kit(shipped.name, shipped.library, tmp_path)
    corner = parse_corner("ss_n40C_1v60")
    header = header_text(shipped.liberty(corner.name))
    assert "output_threshold_pct_fall" in header
    folder = copy.ref / "lib"
    folder.mkdir(parents=True)
    (folder / f"{copy.library}__{corner.name}.lib").write_text(without("output_threshold_pct_fall", header))
    with pytest.raises(LibertyError, match="output_threshold_pct_fall"):
        kit_header(copy, corner)
