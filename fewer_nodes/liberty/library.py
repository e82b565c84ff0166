"""One library for a corner, merged from cell groups."""

import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ..extraction.kit import kit as find_kit
from ..extraction.kit import parse_corner
from .cells import POWERED
from .errors import LibertyError
from .header import kit_header
from .writer import GENERATOR, TEMPLATE_VARIABLES

FIRST_LINE = re.compile(rf"^/\* {re.escape(GENERATOR)}: netlist (\S+), corner (\S+) \*/$")
TEMPLATE = re.compile(r"^(\w+?)_(\d+)(?:x(\d+))?$")


@dataclass
class Group:
    path: Path
    name: str
    corner: str
    netlist: str
    text: str
    pg_pins: dict
    max_capacitance: dict
    templates: dict
    three_state_capacitance: dict


def unquote(value):
    return str(value).strip('"')


def read_group(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no cell group at {path}")
    text = path.read_text()
    first = FIRST_LINE.match(text.split("\n", 1)[0])
    if not first:
        raise LibertyError(f"{path}: does not start with the comment of {GENERATOR}")
    try:
        library = parse_liberty(f"library (group) {{\n{text}\n}}\n")
    except Exception as error:
        raise LibertyError(f"{path}: does not parse ({error})") from error
    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise LibertyError(f"{path}: holds {len(cells)} cell groups, not 1")
    cell = cells[0]

    pg_pins = {unquote(pin.args[0]): unquote(pin["pg_type"]) for pin in cell.get_groups("pg_pin")}
    max_capacitance = {unquote(pin.args[0]): float(pin["max_capacitance"])
                       for pin in cell.get_groups("pin") if pin.get("max_capacitance") is not None}
    three_state_capacitance = {unquote(pin.args[0]): float(pin["capacitance"]) for pin in cell.get_groups("pin")
                               if pin.get("three_state") is not None and pin.get("capacitance") is not None}
    templates = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in timing.groups:
                name = unquote(table.args[0]) if table.args else ""
                if name == "scalar":
                    continue
                shape = TEMPLATE.match(name)
                if not shape or shape.group(1) not in TEMPLATE_VARIABLES:
                    raise LibertyError(f"{path}: table {table.group_name} uses unknown template {name!r}")
                rows = len(table.get_array("index_1")[0])
                columns = len(table.get_array("index_2")[0]) if table.get("index_2") is not None else None
                expected = (int(shape.group(2)), int(shape.group(3)) if shape.group(3) else None)
                if (rows, columns) != expected or (columns is None) != (len(TEMPLATE_VARIABLES[shape.group(1)]) == 1):
                    raise LibertyError(f"{path}: table {table.group_name} is {rows} x {columns}, not as {name}")
                templates[name] = (shape.group(1), rows, columns)
    return Group(path, unquote(cell.args[0]), first.group(2), first.group(1), text, pg_pins, max_capacitance,
                 templates, three_state_capacitance)


def number(value):
    return f"{value:g}"


def header_lines(name, header):
    conditions = header.operating_conditions
    scale, unit = header.capacitive_load_unit
    lines = [f'library ("{name}") {{',
             '    technology ("cmos");',
             '    delay_model : "table_lookup";',
             f'    time_unit : "{header.time_unit}";']
    lines += [f'    {unit_name} : "{value}";' for unit_name, value in header.units.items()]
    lines.append(f'    capacitive_load_unit ({number(scale)}, "{unit}");')
    for edge in ("rise", "fall"):
        lines += [f"    input_threshold_pct_{edge} : {number(header.input_threshold[edge])};",
                  f"    output_threshold_pct_{edge} : {number(header.output_threshold[edge])};",
                  f"    slew_lower_threshold_pct_{edge} : {number(header.slew_lower[edge])};",
                  f"    slew_upper_threshold_pct_{edge} : {number(header.slew_upper[edge])};"]
    lines += [f"    slew_derate_from_library : {number(header.slew_derate)};",
              f"    nom_process : {number(header.nom_process)};",
              f"    nom_voltage : {number(header.nom_voltage)};",
              f"    nom_temperature : {number(header.nom_temperature)};",
              f'    operating_conditions ("{conditions.name}") {{',
              f"        process : {number(conditions.process)};",
              f"        voltage : {number(conditions.voltage)};",
              f"        temperature : {number(conditions.temperature)};",
              "    }",
              f'    default_operating_conditions : "{conditions.name}";']
    return lines


def merge(corner, groups, out, kit_name="sky130A"):
    corner = parse_corner(corner)
    header = kit_header(find_kit(kit_name), corner)
    read = [read_group(path) for path in groups]
    names = {}
    for group in read:
        if group.corner != corner.name:
            raise LibertyError(f"{group.path}: is for corner {group.corner}, not {corner.name}")
        if group.name in names:
            raise LibertyError(f"{group.name} is in both {names[group.name]} and {group.path}")
        names[group.name] = group.path

    supplies = {}
    templates = {}
    for group in read:
        for pin, pg_type in group.pg_pins.items():
            voltage = header.nom_voltage if pg_type in POWERED else 0.0
            if supplies.get(pin, voltage) != voltage:
                raise LibertyError(f"{group.path}: pg_pin {pin} is {pg_type}, unlike in the other groups")
            supplies[pin] = voltage
        templates.update(group.templates)

    lines = header_lines(f"fewer_nodes__{corner.name}", header)
    lines += [f'    voltage_map ("{pin}", {number(supplies[pin])});' for pin in sorted(supplies)]
    for name in sorted(templates):
        kind, rows, columns = templates[name]
        variables = TEMPLATE_VARIABLES[kind]
        lines += [f'    lu_table_template ("{name}") {{']
        lines += [f"        variable_{number + 1} : {variable};" for number, variable in enumerate(variables)]
        lines.append(f'        index_1 ("{", ".join(str(index + 1) for index in range(rows))}");')
        if columns is not None:
            lines.append(f'        index_2 ("{", ".join(str(index + 1) for index in range(columns))}");')
        lines.append("    }")
    for group in sorted(read, key=lambda group: group.name):
        lines += ["    " + line if line else line for line in group.text.rstrip("\n").split("\n")]
    lines.append("}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
