"""Invariants bench: DC conductance and total grounded capacitance of every port, from ngspice runs
of the written reduced network and of the full extraction, both with the devices removed."""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fewer_nodes.reduction.reduce import cell_datum, relative_error  # noqa: E402
from fewer_nodes.spice import netlist as spice  # noqa: E402
from fewer_nodes.spice import ngspice  # noqa: E402
from fewer_nodes.spice.errors import SimulationError  # noqa: E402

AC_FREQUENCY = 1e6
RESULT = re.compile(r"^(g|c)(\d+) = ([-+0-9.eE]+)$")


class BenchError(Exception):
    pass


def ports_of(netlist, datum):
    ports = list(netlist.ports)
    for device in netlist.devices:
        ports += device.nodes
    return [port for port in dict.fromkeys(ports) if port != datum]


def passive_deck(netlist, ports, datum):
    """A deck that measures, for each port, Y(0)_ii and the row sum of Y'(0) with the devices removed."""
    lines = [f"* invariants of {netlist.name}", f".subckt passive {' '.join([datum, *ports])}"]
    for item in netlist.elements:
        value = item.value if item.kind == "K" else f"{item.value:.12g}"
        lines.append(f"{item.name} {item.nodes[0]} {item.nodes[1]} {value}")
    lines.append(".ends")
    lines.append(f"x1 0 {' '.join(f'p{number}' for number in range(len(ports)))} passive")
    lines += [f"v{number} p{number} 0 dc 0 ac 1" for number in range(len(ports))]
    lines += [".control", "set numdgt=15"]
    for number in range(len(ports)):
        # each op's plot is destroyed once printed, because a deck that keeps them all slows as they pile up
        lines += [f"alter v{number} dc=1", "op", f"let g{number} = -i(v{number})", f"print g{number}", "destroy all",
                  f"alter v{number} dc=0"]
    lines.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
    for number in range(len(ports)):
        lines.append(f"let c{number} = imag(-i(v{number})) / (2 * pi * {AC_FREQUENCY:g})")
        lines.append(f"print c{number}")
    lines += [f'echo "{ngspice.END_OF_POINTS}"', ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(deck, folder, count):
    return parse(ngspice.run(ngspice.Run(f"invariants deck in {folder}", folder, deck)), count, folder)


def parse(text, count, where):
    values = {"g": {}, "c": {}}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            kind, number, value = match.groups()
            values[kind][int(number)] = float(value)
    for kind in values:
        missing = [number for number in range(count) if number not in values[kind]]
        if missing:
            raise BenchError(f"{where}: no {kind}{missing[0]} in the ngspice output ({len(missing)} missing)")
    return np.array([values["g"][number] for number in range(count)]), \
        np.array([values["c"][number] for number in range(count)])


def without_layout_parameters(netlist):
    """Devices that lack nrd=0 nrs=0 or a positive sa and sb."""
    missing = []
    for device in netlist.devices:
        params = device.params
        try:
            ok = (float(params["nrd"]) == 0 and float(params["nrs"]) == 0
                  and float(params["sa"]) > 0 and float(params["sb"]) > 0)
        except (KeyError, ValueError):
            ok = False
        if not ok:
            missing.append(device.name)
    return missing


def measure(full_path, reduced_path, folder):
    full = spice.read_netlist(full_path)
    reduced = spice.read_netlist(reduced_path)
    if reduced.name != full.name or reduced.ports != full.ports:
        raise BenchError(f"{reduced_path}: subcircuit {reduced.name} ({' '.join(reduced.ports)}) does not "
                         f"match {full.name} ({' '.join(full.ports)})")
    datum = cell_datum(full) or "0"
    ports = ports_of(full, datum)
    full_g, full_c = run_deck(passive_deck(full, ports, datum), folder / "full", len(ports))
    reduced_g, reduced_c = run_deck(passive_deck(reduced, ports, datum), folder / "reduced", len(ports))
    before, after = full.counts(), reduced.counts()
    return {
        "ports": len(ports),
        "dc_conductance_error": relative_error(reduced_g, full_g),
        "grounded_capacitance_error": relative_error(reduced_c, full_c),
        "element_ratio": after["elements"] / before["elements"],
        "node_ratio": after["nodes"] / before["nodes"],
        "counts": (before, after),
        "devices": len(full.devices) + len(reduced.devices),
        "without_layout_parameters": [f"full {name}" for name in without_layout_parameters(full)]
        + [f"reduced {name}" for name in without_layout_parameters(reduced)],
        "values": (full_g, full_c, reduced_g, reduced_c),
    }


def short_name(cell):
    return cell.split("__", 1)[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--full", default="build/extracted/{cell}.spice")
    parser.add_argument("--reduced", default="build/reduced/{cell}.spice")
    parser.add_argument("--work", help="run folder (default: a fresh temporary folder)")
    arguments = parser.parse_args(argv)
    work = Path(arguments.work or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="invariants-"))
    failed = False
    lacking = 0
    for cell in arguments.cells:
        name = short_name(cell)
        try:
            result = measure(arguments.full.format(cell=cell), arguments.reduced.format(cell=cell), work / name)
        except (BenchError, SimulationError, spice.NetlistError) as error:
            print(f"invariants: {cell}: {error}", file=sys.stderr)
            failed = True
            continue
        before, after = result["counts"]
        print(f"# {cell}: {result['ports']} ports, elements {before['elements']} -> {after['elements']}, "
              f"nodes {before['nodes']} -> {after['nodes']}")
        print(f"dc_conductance_error_{name} = {result['dc_conductance_error']:.6e}")
        print(f"grounded_capacitance_error_{name} = {result['grounded_capacitance_error']:.6e}")
        print(f"element_ratio_{name} = {result['element_ratio']:.6f}")
        print(f"node_ratio_{name} = {result['node_ratio']:.6f}")
        missing = result["without_layout_parameters"]
        lacking += len(missing)
        print(f"# {cell}: {result['devices']} device lines, {len(missing)} without nrd=0 nrs=0 sa sb"
              + (f" ({', '.join(missing[:6])})" if missing else ""))
    if failed:
        return 1
    print(ngspice.cost(f"{len(arguments.cells)} cells"))
    print(f"devices_without_layout_parameters = {lacking}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
