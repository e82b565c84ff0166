"""Cell group and its JSON record."""

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import LibertyError

GENERATOR = "fewer_nodes.liberty characterise"
TEMPLATE_VARIABLES = {"delay": ("input_net_transition", "total_output_net_capacitance")}
TABLES = (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "transition"),
          ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "transition"))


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


def template_name(kind, rows, columns):
    if kind not in TEMPLATE_VARIABLES:
        raise LibertyError(f"no table template kind {kind}")
    return f"{kind}_{rows}x{columns}"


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


def cell_group(subckt, cell, area, capacitances, max_capacitances, timings, header, netlist, corner, left_out=(),
               max_transition=None):
    """Liberty cell group; capacitances in farads by input and edge, max_capacitances by output, the timing
    groups left out, each with its reason, and max_transition in seconds on every input."""
    scale = header.capacitance_scale
    lines = [first_line(netlist, corner), f'cell ("{subckt}") {{']
    lines += [f"    /* left out: {label}: {reason} */" for label, reason in left_out]
    lines.append(f"    area : {number(area, 6)};")
    for pin, pg_type in cell.power_pins:
        lines += [f'    pg_pin ("{pin}") {{', f'        pg_type : "{pg_type}";',
                  f'        voltage_name : "{pin}";', "    }"]
    power = next(pin for pin, pg_type in cell.power_pins if pg_type == "primary_power")
    ground = next(pin for pin, pg_type in cell.power_pins if pg_type == "primary_ground")
    for pin in cell.inputs:
        if pin not in capacitances or set(capacitances[pin]) != {"rise", "fall"}:
            raise LibertyError(f"{cell.name}: no rise and fall capacitance for {pin}")
        rise, fall = capacitances[pin]["rise"], capacitances[pin]["fall"]
        lines += [f'    pin ("{pin}") {{', '        direction : "input";',
                  f"        capacitance : {number((rise + fall) / 2 / scale, 7)};",
                  f"        rise_capacitance : {number(rise / scale, 7)};",
                  f"        fall_capacitance : {number(fall / scale, 7)};"]
        if max_transition is not None:
            lines.append(f"        max_transition : {number(max_transition / header.time_scale, 7)};")
        lines += [
                  f'        related_ground_pin : "{ground}";',
                  f'        related_power_pin : "{power}";', "    }"]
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
            expected = {name for name, _, kind in TABLES if kind == "delay" or not disable}
            if set(timing.tables) != expected:
                raise LibertyError(f"{timing.related_pin} to {timing.pin} {timing.timing_type}: tables "
                                   f"{', '.join(sorted(timing.tables))}, not {', '.join(sorted(expected))}")
            for name, _, _ in TABLES:
                if name in timing.tables:
                    lines += table_lines(name, timing, timing.tables[name], header)
                else:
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
