"""OpenSTA reading a SPEF onto its Verilog design."""

import os
import re
import subprocess
from pathlib import Path

from ..reduction.spef import SpefError, spef_nets

SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "read_spef.tcl"
FOUND = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
DRIVER = re.compile(r"^driver (\S+) net (\S+)$")
COMPLAINT = re.compile(r"\b(Warning|Error)\b")
KEYS = {"unannotated": "unannotated", "partially unannotated": "partially_unannotated"}


def annotation_report(lines, log):
    """Counts and listed drivers of each section of report_parasitic_annotation -report_unannotated."""
    counts, listed, section = {}, {}, None
    for line in lines:
        found = FOUND.match(line)
        if found:
            section = KEYS[found.group(2)]
            counts[section] = int(found.group(1))
            listed[section] = []
            continue
        if section and line.startswith("  "):
            continue
        if section and line.startswith(" ") and line.strip():
            listed[section].append(line.strip())
            continue
        section = None

    if set(counts) != set(KEYS.values()):
        raise SpefError(f"{log}: has no complete parasitic annotation report")
    for section, drivers in listed.items():
        if len(drivers) != counts[section]:
            raise SpefError(f"{log}: counts {counts[section]} {section} drivers but lists {len(drivers)}")
    return counts, listed


def read_in_opensta(liberty, verilog, top, spef, folder, nets=None):
    """Annotation counts of OpenSTA reading spef onto the design; SpefError on any complaint.

    Only the nets named in nets, by default those of the SPEF, must be annotated: the nets from
    the design's input ports to its drivers have no parasitics.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spef = Path(spef).resolve()
    environment = dict(os.environ, LIBERTY=str(Path(liberty).resolve()), VERILOG=str(Path(verilog).resolve()),
                       TOP=top, SPEF=str(spef), OMP_NUM_THREADS="1")
    command = ["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)]
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise SpefError(f"{spef}: OpenSTA (sta) is not installed ({error})") from error
    log = folder / "read_spef.log"
    log.write_text(result.stdout)
    lines = result.stdout.splitlines()

    for number, line in enumerate(lines, 1):
        if COMPLAINT.search(line):
            raise SpefError(f"{spef}: OpenSTA complains at {log}:{number}: {line.strip()}")
    if result.returncode != 0:
        raise SpefError(f"{spef}: OpenSTA exited with {result.returncode}, see {log}")

    counts, listed = annotation_report(lines, log)
    drivers = {}
    for line in lines:
        driver = DRIVER.match(line)
        if driver:
            drivers[driver.group(1)] = driver.group(2)
    case_nets = set(spef_nets(spef) if nets is None else nets)
    for section, pins in listed.items():
        for pin in pins:
            if pin not in drivers:
                raise SpefError(f"{spef}: cannot tell the net of the {section} driver {pin} in {log}")
            if drivers[pin] in case_nets:
                raise SpefError(f"{spef}: net {drivers[pin]} is not fully annotated; OpenSTA lists its driver "
                                f"{pin} as {section.replace('_', ' ')} in {log}")
    missing = case_nets - set(drivers.values())
    if missing:
        raise SpefError(f"{spef}: OpenSTA names no driver of the nets {', '.join(sorted(missing))} in {log}")
    counts["case_nets"] = len(case_nets)
    return counts
