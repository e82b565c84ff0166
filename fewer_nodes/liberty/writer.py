"""Cell group and its JSON record."""

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .arcs import TABLES
from .errors import LibertyError

GENERATOR = "fewer_nodes.liberty characterise"
TEMPLATE_VARIABLES = {"delay": ("input_net_transition", "total_output_net_capacitance"),
                      "constraint": ("related_pin_transition", "constrained_pin_transition"),
                      "width": ("related_pin_transition",)}


@dataclass
class Check:
    """A constraint or pulse-width group of an input pin; tables map rise_constraint or fall_constraint to
    (index_1, index_2 or None, values) in seconds."""

    pin: str
    related_pin: str
    timing_type: str
    tables: dict
    when: str | None = None


@dataclass
class Timing:
    related_pin: str
    pin: str
    sense: str
    when: str | None
    slews: tuple
    loads: tuple
    tables: dict
    timing_type: str = "combinational"


def template_name(kind, rows, columns=None):
    if kind not in TEMPLATE_VARIABLES or (columns is None) != (len(TEMPLATE_VARIABLES[kind]) == 1):
        raise LibertyError(f"no table template kind {kind} of {rows} x {columns}")
    return f"{kind}_{rows}" if columns is None else f"{kind}_{rows}x{columns}"


def number(value, digits):
    text = f"{value:.{digits}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def row(values, digits):
    return ", ".join(number(value, digits) for value in values)


def first_line(netlist, corner):
    return f"/* {GENERATOR}: netlist {netlist}, corner {corner} */"


def table_lines(name, timing, values, header):
    template = template_name("delay", len(timing.slews), len(timing.loads))
    values = np.asarray(values, dtype=float) / header.time_scale
    if values.shape != (len(timing.slews), len(timing.loads)) or not np.isfinite(values).all():
        raise LibertyError(f"{timing.related_pin} to {timing.pin} {name}: table is not "
                           f"{len(timing.slews)} x {len(timing.loads)} finite values")
    indent = " " * 16
    rows = [f'"{row(line, 6)}"' for line in values]
    separator = ", \\\n" + indent + " " * 8
    lines = [f'            {name} ("{template}") {{',
             f'{indent}index_1 ("{row([slew / header.time_scale for slew in timing.slews], 7)}");',
             f'{indent}index_2 ("{row([load / header.capacitance_scale for load in timing.loads], 7)}");',
             f"{indent}values ({separator.join(rows)});",
             "            }"]
    return lines


def check_lines(check, header):
    """A constraint or pulse-width timing group of an input pin."""
    lines = ["        timing () {", f'            related_pin : "{check.related_pin}";',
             f'            timing_type : "{check.timing_type}";']
    if check.when:
        lines.append(f'            when : "{check.when}";')
    heading = len(lines)
    indent = " " * 16
    for name in ("rise_constraint", "fall_constraint"):
        if name not in check.tables:
            continue
        index_1, index_2, values = check.tables[name]
        values = np.asarray(values, dtype=float) / header.time_scale
        shape = (len(index_1),) if index_2 is None else (len(index_1), len(index_2))
        if values.shape != shape or not np.isfinite(values).all():
            raise LibertyError(f"{check.pin} {check.timing_type} {name}: table is not {shape} finite values")
        kind = "width" if index_2 is None else "constraint"
        template = template_name(kind, *shape)
        lines += [f'            {name} ("{template}") {{',
                  f'{indent}index_1 ("{row([value / header.time_scale for value in index_1], 7)}");']
        if index_2 is None:
            lines.append(f'{indent}values ("{row(values, 6)}");')
        else:
            separator = ", \\\n" + indent + " " * 8
            rows = [f'"{row(line, 6)}"' for line in values]
            lines += [f'{indent}index_2 ("{row([value / header.time_scale for value in index_2], 7)}");',
                      f"{indent}values ({separator.join(rows)});"]
        lines.append("            }")
    if len(lines) == heading:
        raise LibertyError(f"{check.pin} {check.timing_type}: no rise or fall constraint")
    return lines + ["        }"]


def cell_group(subckt, cell, area, capacitances, max_capacitances, timings, header, netlist, corner, left_out=(),
               max_transition=None, checks=()):
    """Liberty cell group; capacitances in farads by input and edge, max_capacitances by output, the timing
    groups left out, each with its reason, max_transition in seconds on every input, and the constraint
    groups of the inputs."""
    scale = header.capacitance_scale
    lines = [first_line(netlist, corner), f'cell ("{subckt}") {{']
    lines += [f"    /* left out: {label}: {reason} */" for label, reason in left_out]
    lines.append(f"    area : {number(area, 6)};")
    if cell.flop:
        flop = cell.flop
        lines += [f'    ff ("{flop.state[0]}", "{flop.state[1]}") {{', f'        clocked_on : "{flop.clocked_on}";',
                  f'        next_state : "{flop.next_state}";', f'        clear : "{flop.clear}";', "    }"]
    for pin, pg_type in cell.power_pins:
        lines += [f'    pg_pin ("{pin}") {{', f'        pg_type : "{pg_type}";',
                  f'        voltage_name : "{pin}";', "    }"]
    power = next(pin for pin, pg_type in cell.power_pins if pg_type == "primary_power")
    ground = next(pin for pin, pg_type in cell.power_pins if pg_type == "primary_ground")
    for pin in cell.inputs:
        if pin not in capacitances or set(capacitances[pin]) != {"rise", "fall"}:
            raise LibertyError(f"{cell.name}: no rise and fall capacitance for {pin}")
        rise, fall = capacitances[pin]["rise"], capacitances[pin]["fall"]
        lines += [f'    pin ("{pin}") {{', '        direction : "input";']
        if cell.flop and pin == cell.flop.clocked_on:
            lines.append("        clock : true;")
        lines += [f"        capacitance : {number((rise + fall) / 2 / scale, 7)};",
                  f"        rise_capacitance : {number(rise / scale, 7)};",
                  f"        fall_capacitance : {number(fall / scale, 7)};"]
        if max_transition is not None:
            lines.append(f"        max_transition : {number(max_transition / header.time_scale, 7)};")
        lines += [f'        related_ground_pin : "{ground}";', f'        related_power_pin : "{power}";']
        for check in (check for check in checks if check.pin == pin):
            lines += check_lines(check, header)
        lines.append("    }")
    for output in cell.outputs:
        lines += [f'    pin ("{output.name}") {{', '        direction : "output";',
                  f'        function : "{output.function}";']
        if output.three_state:
            if set(capacitances.get(output.name, {})) != {"rise", "fall"}:
                raise LibertyError(f"{cell.name}: no capacitance for three-state output {output.name}")
            own = sum(capacitances[output.name].values()) / 2
            lines += [f'        three_state : "{output.three_state}";',
                      f"        capacitance : {number(own / scale, 7)};"]
        lines += [f"        max_capacitance : {number(max_capacitances[output.name] / scale, 7)};",
                  f'        related_ground_pin : "{ground}";',
                  f'        related_power_pin : "{power}";']
        for timing in (timing for timing in timings if timing.pin == output.name):
            lines += ["        timing () {", f'            related_pin : "{timing.related_pin}";',
                      f'            timing_sense : "{timing.sense}";',
                      f'            timing_type : "{timing.timing_type}";']
            if timing.when:
                lines.append(f'            when : "{timing.when}";')
            disable = timing.timing_type == "three_state_disable"
            edges = [edge for name, edge, kind in TABLES if kind == "delay" and name in timing.tables]
            expected = {name for name, edge, kind in TABLES if edge in edges and (kind == "delay" or not disable)}
            if not edges or set(timing.tables) != expected:
                raise LibertyError(f"{timing.related_pin} to {timing.pin} {timing.timing_type}: tables "
                                   f"{', '.join(sorted(timing.tables))}, not {', '.join(sorted(expected))}")
            for name, edge, _ in TABLES:
                if name in timing.tables:
                    lines += table_lines(name, timing, timing.tables[name], header)
                elif edge in edges:
                    # a disabled output has no slew of its own, and OpenSTA warns on a disable arc without one
                    lines += [f'            {name} ("scalar") {{', '                values ("0");', "            }"]
            lines.append("        }")
        lines.append("    }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_group(out, subckt, text, record):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    group = out / f"{subckt}.lib"
    group.write_text(text)
    (out / f"{subckt}.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return group
