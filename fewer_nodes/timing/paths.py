"""Timed paths: OpenSTA over the written SPEF against ngspice on the full extractions and full nets."""

import json
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ..extraction.kit import kit as find_kit
from ..extraction.kit import parse_corner
from ..liberty.decks import subckt_ports
from ..liberty.grid import full_ramp
from ..liberty.header import kit_header
from ..spice.ngspice import SPICEINIT

TIE_PASSES = 3
STEP = 1e-12
POWER = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
STA_SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "paths.tcl"
SDF_SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "read_sdf.tcl"
WARNING = re.compile(r"^(Warning|Error)\b", re.M)
FLIP = {"rise": "fall", "fall": "rise"}


class PathError(Exception):
    pass


@dataclass
class Timing:
    """Arrival and slew at each stage's input and output pin, in seconds, and each driver's load in farads."""

    delay: float
    stages: list = field(default_factory=list)


def load_path(path):
    path = Path(path)
    try:
        found = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise PathError(f"cannot read the path design {path} ({error})") from error
    for key in ("corner", "top", "verilog", "input", "output", "input_slew_ns", "output_load_pf", "stages", "nets"):
        if key not in found:
            raise PathError(f"{path}: the path design has no {key}")
    return found


def stage_edges(stages, input_edge):
    """The input edge of each stage, from the path's input edge through each stage's sense."""
    edges = []
    for stage in stages:
        edges.append(input_edge)
        input_edge = input_edge if stage["sense"] == "positive_unate" else FLIP[input_edge]
    return edges, input_edge


# side inputs

def read_states(folder, cell):
    path = Path(folder) / f"{cell}.states.json"
    try:
        return json.loads(path.read_text())["tables"]
    except (OSError, ValueError, KeyError) as error:
        raise PathError(f"no side-state record of {cell} at {path} ({error})") from error


def state_table(tables, stage, input_edge):
    found = [table for table in tables
             if (table["related_pin"], table["pin"], table["sense"], table["input_edge"])
             == (stage["input"], stage["output"], stage["sense"], input_edge)]
    if len(found) != 1:
        raise PathError(f"{stage['instance']} ({stage['cell']}): {len(found)} recorded tables of {stage['input']} "
                        f"{input_edge} to {stage['output']} {stage['sense']}, where one belongs")
    return found[0]


def nearest(index, value):
    return min(range(len(index)), key=lambda position: abs(math.log(value / index[position])))


def slowest_state(table, slew_ns=None, load_pf=None):
    """The side state that the table holds at the node nearest the point, or at most nodes where no point is
    given."""
    slowest = table["slowest"]
    if slew_ns is None:
        counts = {}
        for row in slowest:
            for state in row:
                counts[state] = counts.get(state, 0) + 1
        chosen = max(sorted(counts), key=counts.get)
    else:
        if not (slew_ns > 0 and load_pf > 0):
            raise PathError(f"cannot look a state up at slew {slew_ns} ns and load {load_pf} pF")
        chosen = slowest[nearest(table["slews_ns"], slew_ns)][nearest(table["loads_pf"], load_pf)]
    return table["states"][chosen]


def tie_levels(path, states_folder, input_edge, points=None):
    """Each side input's level: the state that its stage's table holds at that stage's point (slew in ns,
    load in pF), or at most nodes before the points are known."""
    edges, _ = stage_edges(path["stages"], input_edge)
    levels = {}
    for number, (stage, edge) in enumerate(zip(path["stages"], edges)):
        table = state_table(read_states(states_folder, stage["cell"]), stage, edge)
        point = points[number] if points else (None, None)
        state = slowest_state(table, *point)
        for pin, port in stage["ties"].items():
            if pin not in state:
                raise PathError(f"{stage['instance']} ({stage['cell']}): the recorded state {state} gives no level "
                                f"for side input {pin}")
            levels[port] = int(state[pin])
    return levels


# OpenSTA

def section(text, name):
    match = re.search(rf"^{name} begin$(.*?)^{name} end$", text, re.M | re.S)
    if not match:
        raise PathError(f"the OpenSTA report has no {name} section")
    return match.group(1)


def parse_sta(text, path):
    """Arrivals, slews and loads along the reported path, after the checks that the report must pass."""
    warnings = WARNING.findall(text)
    if warnings:
        lines = [line for line in text.splitlines() if WARNING.match(line)]
        raise PathError(f"OpenSTA complained: {lines[0]}" + (f" and {len(lines) - 1} more" if len(lines) > 1 else ""))
    annotation = section(text, "annotation")
    drivers = [path["input"]] + [f"{stage['instance']}/{stage['output']}" for stage in path["stages"]]
    listed = re.search(r"Found (\d+) unannotated drivers\.(.*?)Found (\d+) partially", annotation, re.S)
    if not listed:
        raise PathError("the annotation report cannot be read")
    unannotated = listed.group(2).split()
    missing = [driver for driver in drivers if driver in unannotated]
    if missing or listed.group(3) != "0":
        raise PathError(f"path nets without parasitics: {', '.join(missing) or listed.group(3) + ' partly'}")
    ranges = section(text, "ranges").strip()
    if ranges:
        raise PathError(f"pins outside the library's ranges: {' '.join(ranges.split()[:12])}")
    try:
        report = json.loads(section(text, "path"))
        points = report["checks"][0]["source_path"]
    except (ValueError, KeyError, IndexError) as error:
        raise PathError(f"the path report cannot be read ({error})") from error
    by_pin = {point["pin"]: point for point in points}
    timing = Timing(delay=float(by_pin.get(path["output"], {}).get("arrival", float("nan"))))
    for stage in path["stages"]:
        into, out = f"{stage['instance']}/{stage['input']}", f"{stage['instance']}/{stage['output']}"
        if into not in by_pin or out not in by_pin:
            raise PathError(f"the reported path does not run through {into} to {out}")
        try:
            timing.stages.append({"instance": stage["instance"], "input_arrival": float(by_pin[into]["arrival"]),
                                  "input_slew": float(by_pin[into]["slew"]),
                                  "output_arrival": float(by_pin[out]["arrival"]),
                                  "output_slew": float(by_pin[out]["slew"]),
                                  "load": float(by_pin[out]["capacitance"])})
        except (KeyError, TypeError, ValueError) as error:
            raise PathError(f"the path report gives no arrival, slew or load at {into} to {out} ({error})") from error
    if not math.isfinite(timing.delay):
        raise PathError(f"the reported path does not reach {path['output']}")
    return timing


def run_sta(path, library, spef, levels, input_edge, work, sdf=None):
    environment = dict(os.environ, LIBERTY=str(Path(library).resolve()), VERILOG=str(Path(path["verilog"]).resolve()),
                       TOP=path["top"], SPEF=" ".join(str(Path(file).resolve()) for file in spef),
                       CASES=" ".join(f"{port} {level}" for port, level in sorted(levels.items())),
                       INPUT=path["input"], OUTPUT=path["output"], INPUT_SLEW=str(path["input_slew_ns"]),
                       OUTPUT_LOAD=str(path["output_load_pf"]), EDGE=input_edge)
    if sdf:
        environment["SDF"] = str(Path(sdf).resolve())
    result = run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], environment, work, "OpenSTA")
    timing = parse_sta(result, path)
    if sdf:
        Path(sdf).write_text(six_value_sdf(Path(sdf).read_text(), three_state_delays(section(result, "three-state"))))
    return timing


THREE_STATE = ("0Z", "Z1", "1Z", "Z0")
IOPATH = re.compile(r"^(\s*\(IOPATH (\S+) (\S+) \([^()]*\) \([^()]*\))(\)\s*)$")
INSTANCE = re.compile(r"^\s*\(INSTANCE (\S*)\)\s*$")


def three_state_delays(text):
    """{(instance, from pin, to pin): {transition: (min, max)}} from the report's three-state lines."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 6 or words[3] not in THREE_STATE:
            raise PathError(f"garbled three-state delay line {line!r}")
        try:
            delays = (float(words[4]), float(words[5]))
        except ValueError:
            raise PathError(f"garbled three-state delay line {line!r}") from None
        arcs = found.setdefault(tuple(words[:3]), {})
        if words[3] in arcs:
            raise PathError(f"two {words[3]} delays of {words[0]} {words[1]} to {words[2]}")
        arcs[words[3]] = delays
    for (instance, source, target), arcs in found.items():
        if set(arcs) != set(THREE_STATE):
            raise PathError(f"{instance} {source} to {target} has the three-state delays "
                            f"{', '.join(sorted(arcs))}, not all of {', '.join(THREE_STATE)}")
    return found


def six_value_sdf(text, delays):
    """The SDF with each three-state IOPATH in SDF's order 01 10 0Z Z1 1Z Z0."""
    lines, instance, done = [], None, set()
    for line in text.splitlines():
        named = INSTANCE.match(line)
        if named:
            instance = named.group(1)
        path = IOPATH.match(line)
        key = (instance, path.group(2), path.group(3)) if path else None
        if key in delays:
            values = " ".join(f"({low:.6f}::{high:.6f})" for low, high in (delays[key][each] for each in THREE_STATE))
            line = f"{path.group(1)} {values}{path.group(4)}"
            done.add(key)
        lines.append(line)
    missing = sorted(set(delays) - done)
    if missing:
        raise PathError(f"the SDF has no two-value IOPATH for the three-state arc {' '.join(missing[0])}")
    return "\n".join(lines) + "\n"


def read_back_sdf(path, library, sdf, work):
    """OpenSTA's complaints when it reads the written SDF onto the same netlist."""
    environment = dict(os.environ, LIBERTY=str(Path(library).resolve()), VERILOG=str(Path(path["verilog"]).resolve()),
                       TOP=path["top"], SDF=str(Path(sdf).resolve()))
    return sdf_complaints(run(["sta", "-no_init", "-no_splash", "-exit", str(SDF_SCRIPT)], environment, work,
                              "OpenSTA"))


def sdf_complaints(text):
    """Warnings of an SDF read-back and the arcs its annotated delay report leaves out."""
    complaints = [line for line in text.splitlines() if WARNING.match(line)]
    totals = re.findall(r"^-+\n\s+(\d+)\s+(\d+)\s+(\d+)\s*$", text, re.M)
    if not totals:
        raise PathError("the annotated delay report of the SDF cannot be read")
    total, annotated, missing = (int(value) for value in totals[-1])
    if missing or annotated != total:
        complaints.append(f"{missing} of {total} arcs not annotated from the SDF")
    return complaints


def run(command, environment, work, tool):
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, cwd=work)
    except FileNotFoundError as error:
        raise PathError(f"{tool} is not installed ({error})") from error
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise PathError(f"{tool} exited with {result.returncode}: {text.strip().splitlines()[-1:]}")
    return text


# ngspice

def node(instance, pin):
    return f"{instance}_{pin}".lower()


def spice_deck(path, levels, input_edge, models, corner_name, stop, kit_name="sky130A", root="."):
    """A transistor-level deck of the path: full extractions, full nets, the input ramp and the load."""
    root = Path(root)
    kit = find_kit(kit_name)
    corner = parse_corner(corner_name)
    header = kit_header(kit, corner)
    vdd = corner.voltage
    ramp = full_ramp(path["input_slew_ns"] * header.time_scale, header, input_edge)
    start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    # the port reaches its delay threshold at time zero in OpenSTA; here at the ramp's crossing
    origin = 50e-12

    cells = sorted({stage["cell"] for stage in path["stages"]} | {load["cell"] for load in path.get("loads", [])})
    lines = [f"* {path['top']}, {input_edge} input at {corner_name}", models]
    lines += [f'.include "{(root / "build" / "extracted" / f"{cell}.spice").resolve()}"' for cell in cells]
    lines += [f'.include "{(root / net["netlist"]).resolve()}"' for net in path["nets"]]
    lines += ["", f"vpwr vpwr 0 {vdd:g}",
              f"vin {path['input']} 0 pwl(0 {start:g} {origin:.6e} {start:g} {origin + ramp:.6e} {end:g})"]
    lines += [f"v{port} {port} 0 {vdd * level:g}" for port, level in sorted(levels.items())]

    pins = {}
    for stage in path["stages"]:
        for pin, port in stage["ties"].items():
            pins[stage["instance"], pin] = port
    for stage in path["stages"]:
        lines.append(instance_line(stage["instance"], stage["cell"], pins, root))
    for load in path.get("loads", []):
        lines.append(instance_line(load["instance"], load["cell"], pins, root))
    for net in path["nets"]:
        lines.append(net_line(net, root))
    lines.append(f"cload {path['output']} 0 {path['output_load_pf'] * 1e-12:.6e}")

    # delay and slew thresholds of the corner's Liberty header, as the characteriser takes them
    edges, output_edge = stage_edges(path["stages"], input_edge)

    def level(percent):
        return f"{vdd * percent / 100.0:.6g}"

    measures = [f".meas tran input_mid when v({path['input']})={level(header.input_threshold[input_edge])} "
                f"{input_edge}=1",
                f".meas tran output_mid when v({path['output']})={level(header.output_threshold[output_edge])} "
                f"{output_edge}=1"]
    for stage, edge in zip(path["stages"], edges):
        out_edge = edge if stage["sense"] == "positive_unate" else FLIP[edge]
        into, out = node(stage["instance"], stage["input"]), node(stage["instance"], stage["output"])
        low, high = header.slew_lower[out_edge], header.slew_upper[out_edge]
        first, last = (low, high) if out_edge == "rise" else (high, low)
        measures += [f".meas tran {stage['instance']}_in when v({into})={level(header.input_threshold[edge])} "
                     f"{edge}=1",
                     f".meas tran {stage['instance']}_out when v({out})={level(header.output_threshold[out_edge])} "
                     f"{out_edge}=1",
                     f".meas tran {stage['instance']}_first when v({out})={level(first)} {out_edge}=1",
                     f".meas tran {stage['instance']}_last when v({out})={level(last)} {out_edge}=1"]
    return "\n".join(lines + ["", f".tran {STEP:.3e} {stop:.6e}"] + measures + [".end"]) + "\n"


def instance_line(instance, cell, ties, root):
    ports = subckt_ports(root / "build" / "extracted" / f"{cell}.spice", cell)
    nodes = [POWER.get(port) or ties.get((instance, port)) or node(instance, port) for port in ports]
    return f"x{instance} {' '.join(nodes)} {cell}"


def net_line(net, root):
    netlist = root / net["netlist"]
    text = netlist.read_text()
    ports = subckt_ports(netlist, netlist.stem)
    pins = dict(re.findall(r"^\* pin (\S+) (\S+) [IO]$", text, re.M))
    nodes = []
    for port in ports:
        if port not in pins:
            raise PathError(f"{netlist}: port {port} has no pin line")
        instance, _, pin = pins[port].rpartition("/")
        nodes.append(node(instance, pin) if instance else pin)
    return f"x{net['name']} {' '.join(nodes)} {netlist.stem}"


def run_spice(deck, work):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "path.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "path.sp"], cwd=work, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError as error:
        raise PathError(f"ngspice is not installed ({error})") from error
    (work / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PathError(f"ngspice exited with {result.returncode}, see {work / 'ngspice.out'}")
    return result.stdout


def parse_spice(text, path):
    """Path delay and each stage's delays and slews from the measures, in seconds; any failed measure is an
    error."""
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        values[name.lower()] = float(value)
    failed = re.findall(r"^\s*(\w+)\s*=\s*failed", text, re.M | re.I)
    wanted = ["input_mid", "output_mid"] + [f"{stage['instance']}_{kind}".lower() for stage in path["stages"]
                                             for kind in ("in", "out", "first", "last")]
    missing = [name for name in wanted if name not in values]
    if failed or missing:
        raise PathError(f"ngspice measures failed: {', '.join(failed + missing)}")
    timing = Timing(delay=values["output_mid"] - values["input_mid"])
    for stage in path["stages"]:
        key = stage["instance"].lower()
        timing.stages.append({"instance": stage["instance"],
                              "input_arrival": values[f"{key}_in"] - values["input_mid"],
                              "output_arrival": values[f"{key}_out"] - values["input_mid"],
                              "output_slew": values[f"{key}_last"] - values[f"{key}_first"]})
    return timing


# figures

def path_error(sta, spice):
    """OpenSTA's path delay against ngspice's, in percent of ngspice's."""
    if not (math.isfinite(sta) and math.isfinite(spice) and spice > 0):
        raise PathError(f"cannot compare path delays {sta!r} and {spice!r}")
    return 100.0 * (sta - spice) / spice


def worst(errors):
    """The error of largest size over every edge, with its edge."""
    if not errors:
        raise PathError("no path error to take the worst of")
    edge = max(sorted(errors), key=lambda each: abs(errors[each]))
    return edge, errors[edge]
