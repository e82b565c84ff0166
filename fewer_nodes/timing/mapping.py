"""Yosys maps the datapath onto each written library and proves it equal to the RTL, and OpenSTA reports the
mapped netlist's longest path; a library with too few cells is a miss that names the cells it lacks."""

import argparse
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MAP_SCRIPT = ROOT / "synth" / "map.tcl"
PROVE_SCRIPT = ROOT / "synth" / "prove.tcl"
STA_SCRIPT = ROOT / "sta" / "mapped.tcl"
DESIGN = ROOT / "synth" / "datapath.v"
MAPPING_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1")
FLOP = "sky130_fd_sc_hd__dfrtp_1"
# the combinational top, and the registered one where the library holds a flip-flop
TOPS = (("datapath", False), ("datapath_registered", True))
CELL = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', re.M)
WARNING = re.compile(r"^(Warning|Error)\b", re.M)


class MappingError(Exception):
    pass


@dataclass
class Result:
    label: str
    top: str
    mapped: bool
    message: str
    cells: int | None = None
    area: float | None = None
    longest_ns: float | None = None

    def line(self):
        if not self.mapped:
            return f"mapping {self.label} {self.top}: {self.message}"
        return (f"mapping {self.label} {self.top}: {self.cells} cells, area {self.area:.3f} um2, proven equal to "
                f"the RTL; longest path {self.longest_ns:.4f} ns")


def library_cells(liberty):
    text = Path(liberty).read_text()
    return CELL.findall(text), bool(re.search(r"^\s*ff\s*\(", text, re.M))


def lacking(cells, needed):
    return [cell for cell in needed if cell not in cells]


def stat_figures(text):
    """Cell count and area from Yosys's stat -liberty."""
    count = re.findall(r"^\s*(\d+)\s+(?:[\d.]+\s+)?cells\s*$", text, re.M) or re.findall(
        r"Number of cells:\s+(\d+)", text)
    area = re.findall(r"Chip area for (?:top )?module '[^']*':\s+([\d.]+)", text)
    if not count or not area:
        raise MappingError("Yosys's stat report gives no cell count or area")
    return int(count[-1]), float(area[-1])


def classify(label, top, returncode, log, cells, needed):
    """A miss where ABC could not map onto the library, an error for any other failure, else None."""
    if returncode == 0:
        return None
    errors = [line.strip() for line in log.splitlines() if line.startswith("ERROR")]
    message = errors[-1] if errors else "no error line"
    missing = lacking(cells, needed)
    if "ABC" in message and missing:
        return Result(label, top, False, f"miss: the library lacks {', '.join(missing)}; Yosys: {message}")
    raise MappingError(f"mapping {label} {top}: Yosys failed: {message}")


def yosys(script, environment, log):
    environment = dict(os.environ, TMPDIR="/tmp", **environment)
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(log), "-c", str(script)], env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise MappingError(f"yosys is not installed ({error})") from error
    return result.returncode, result.stdout + result.stderr + read(Path(log))


def run_map(liberty, top, out, flops, design=DESIGN):
    return yosys(MAP_SCRIPT, {"LIBERTY": str(Path(liberty).resolve()), "DESIGN": str(Path(design).resolve()),
                              "TOP": top, "OUT": str(Path(out).resolve()), "FLOPS": "1" if flops else "0"},
                 Path(out).with_suffix(".log"))


def prove(liberty, top, mapped, design=DESIGN):
    """Yosys's equivalence proof of the mapped netlist against the RTL; a failure is an error."""
    returncode, log = yosys(PROVE_SCRIPT, {"LIBERTY": str(Path(liberty).resolve()),
                                           "DESIGN": str(Path(design).resolve()), "TOP": top,
                                           "MAPPED": str(Path(mapped).resolve())},
                            Path(mapped).with_suffix(".proof.log"))
    if returncode != 0:
        errors = [line.strip() for line in log.splitlines() if line.startswith("ERROR")]
        raise MappingError(f"{Path(mapped).name} is not proven equal to the RTL: "
                           f"{errors[-1] if errors else 'yosys exited with ' + str(returncode)}")


def read(path):
    return path.read_text() if path.is_file() else ""


def longest_path(liberty, netlist, top, clocked):
    """OpenSTA's longest path through the mapped netlist, in ns; any warning fails."""
    environment = dict(os.environ, LIBERTY=str(Path(liberty).resolve()), NETLIST=str(Path(netlist).resolve()),
                       TOP=top, CLOCK="clock" if clocked else "")
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise MappingError(f"sta is not installed ({error})") from error
    text = result.stdout + result.stderr
    complaints = [line for line in text.splitlines() if WARNING.match(line)]
    if result.returncode != 0 or complaints:
        raise MappingError(f"OpenSTA on the mapped {top}: {(complaints or ['exit ' + str(result.returncode)])[0]}")
    try:
        report = json.loads(text[text.index("{"):text.rindex("}") + 1])
        arrival = max(point["arrival"] for check in report["checks"] for point in check["source_path"])
    except (ValueError, KeyError) as error:
        raise MappingError(f"OpenSTA's path report on the mapped {top} cannot be read ({error})") from error
    return arrival * 1e9


def map_library(liberty, label, out, design=DESIGN, tops=TOPS):
    cells, flops = library_cells(liberty)
    results = []
    for top, registered in tops:
        needed = MAPPING_CELLS + ((FLOP,) if registered else ())
        if registered and not flops:
            results.append(Result(label, top, False, f"not mapped: the library holds no flip-flop "
                                                     f"(it lacks {FLOP})"))
            continue
        netlist = Path(out) / f"{label}_{top}.v"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        returncode, log = run_map(liberty, top, netlist, registered, design)
        missed = classify(label, top, returncode, log, cells, needed)
        if missed:
            results.append(missed)
            continue
        prove(liberty, top, netlist, design)
        count, area = stat_figures(read(Path(f"{netlist}.stat")))
        results.append(Result(label, top, True, "mapped", count, area,
                              longest_path(liberty, netlist, top, registered)))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("libraries", nargs="+", help="merged libraries, build/lib/fewer_nodes__CORNER.lib")
    parser.add_argument("--out", default="build/map")
    arguments = parser.parse_args(argv)
    try:
        for liberty in arguments.libraries:
            label = Path(liberty).stem.removeprefix("fewer_nodes__")
            for result in map_library(liberty, label, arguments.out):
                print(result.line())
    except (MappingError, OSError) as error:
        print(f"mapping: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
