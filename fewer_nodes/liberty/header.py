"""Thresholds, units and operating conditions from the header of a shipped Liberty."""

import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from .errors import LibertyError

CELL_GROUP = re.compile(r"^\s*cell\s*\(")
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
TEXT_UNITS = ("voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    voltage: float
    temperature: float


@dataclass(frozen=True)
class Header:
    source: str
    input_threshold: dict
    output_threshold: dict
    slew_lower: dict
    slew_upper: dict
    slew_derate: float
    time_unit: str
    capacitive_load_unit: tuple
    units: dict
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    operating_conditions: OperatingConditions

    @property
    def time_scale(self):
        return TIME_UNITS[self.time_unit]

    @property
    def capacitance_scale(self):
        scale, unit = self.capacitive_load_unit
        return scale * CAPACITANCE_UNITS[unit.lower()]

    def slew_fraction(self, edge):
        return (self.slew_upper[edge] - self.slew_lower[edge]) / 100.0


def header_text(path):
    lines = []
    with open(path) as stream:
        for line in stream:
            if CELL_GROUP.match(line):
                lines.append("}\n")
                break
            lines.append(line)
    return "".join(lines)


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty at {path}")
    try:
        library = parse_liberty(header_text(path))
    except Exception as error:
        raise LibertyError(f"{path.name}: header does not parse ({error})") from error

    def attribute(name, group=library, where="header"):
        value = group.get(name)
        if value is None:
            raise LibertyError(f"{path.name}: {where} has no {name}")
        return value

    def number(name, group=library, where="header"):
        value = attribute(name, group, where)
        try:
            return float(value)
        except (TypeError, ValueError):
            raise LibertyError(f"{path.name}: {where} {name} is not a number ({value})") from None

    def text(name):
        return str(attribute(name)).strip('"')

    def edges(prefix):
        return {edge: number(f"{prefix}_{edge}") for edge in ("rise", "fall")}

    time_unit = text("time_unit")
    if time_unit not in TIME_UNITS:
        raise LibertyError(f"{path.name}: time_unit {time_unit} is not one of {', '.join(TIME_UNITS)}")
    loads = library.get_attributes("capacitive_load_unit")
    if not loads:
        raise LibertyError(f"{path.name}: header has no capacitive_load_unit")
    scale, unit = float(loads[0][0]), str(loads[0][1]).strip('"')
    if unit.lower() not in CAPACITANCE_UNITS:
        raise LibertyError(f"{path.name}: capacitive_load_unit {unit} is not ff or pf")

    default = text("default_operating_conditions")
    groups = [group for group in library.get_groups("operating_conditions")
              if str(group.args[0]).strip('"') == default]
    if not groups:
        raise LibertyError(f"{path.name}: no operating_conditions group {default}")
    where = f"operating_conditions {default}"
    conditions = OperatingConditions(default, number("process", groups[0], where),
                                     number("voltage", groups[0], where),
                                     number("temperature", groups[0], where))

    header = Header(
        source=path.name,
        input_threshold=edges("input_threshold_pct"),
        output_threshold=edges("output_threshold_pct"),
        slew_lower=edges("slew_lower_threshold_pct"),
        slew_upper=edges("slew_upper_threshold_pct"),
        slew_derate=number("slew_derate_from_library"),
        time_unit=time_unit,
        capacitive_load_unit=(scale, unit.lower()),
        units={name: text(name) for name in TEXT_UNITS},
        nom_process=number("nom_process"),
        nom_voltage=number("nom_voltage"),
        nom_temperature=number("nom_temperature"),
        operating_conditions=conditions,
    )
    for edge in ("rise", "fall"):
        if not 0 <= header.slew_lower[edge] < header.slew_upper[edge] <= 100:
            raise LibertyError(f"{path.name}: slew thresholds for {edge} are not 0 <= lower < upper <= 100")
    if header.slew_derate <= 0:
        raise LibertyError(f"{path.name}: slew_derate_from_library {header.slew_derate} is not positive")
    return header


def kit_header(kit, corner):
    header = read_header(kit.liberty(corner.name))
    if abs(header.nom_voltage - corner.voltage) > 1e-9 or abs(header.nom_temperature - corner.temperature) > 1e-9:
        raise LibertyError(f"corner {corner.name}: kit Liberty {header.source} has nom_voltage "
                           f"{header.nom_voltage} and nom_temperature {header.nom_temperature}")
    return header
