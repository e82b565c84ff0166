"""Stripline transient of the full and the reduced network (On Passivity of the Super Node Algorithm, sections IV and VII.A)."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .liberty import ngspice
from .liberty.errors import LibertyError
from .netlist import NetlistError, read_netlist

DECK = Path(__file__).resolve().parent.parent / "benches" / "stripline.sp"
PORTS = ("IN1", "OUT1", "IN2", "OUT2", "OUT3")
STEP = 0.1e-12
STOP = 4e-9
# the paper's stimulus edge, 0 to 100 percent, unless the case file states another in a '* stimulus edge = 5e-10 s' line
PAPER_EDGE = 1e-12
STATED_EDGE = re.compile(r"^\*\s*stimulus edge\s*=")
STATED_EDGE_FORM = re.compile(r"^\*\s*stimulus edge\s*=\s*(\S+)\s*s\s*$")
WAVEFORM = "stripline.txt"
SPAN_TOLERANCE = 1e-6


class PlaybackError(Exception):
    pass


@dataclass(frozen=True)
class Playback:
    peak_volts: float
    difference_volts: float
    difference_time: float
    error_percent: float
    samples: int


def subcircuit(path, subckt=None):
    try:
        netlist = read_netlist(path, subckt, passive=False)
    except NetlistError as error:
        raise PlaybackError(str(error)) from None
    if tuple(port.upper() for port in netlist.ports) != PORTS:
        found = " ".join(netlist.ports) or "no ports"
        raise PlaybackError(f"{path}: .subckt {netlist.name} has {found}, not the stripline ports {' '.join(PORTS)}")
    return netlist


def stated_edge(path):
    """The stimulus edge in seconds that a case file states, or the paper's."""
    found = []
    for line in Path(path).read_text().splitlines():
        if not STATED_EDGE.match(line.strip()):
            continue
        match = STATED_EDGE_FORM.match(line.strip())
        try:
            edge = float(match.group(1)) if match else math.nan
        except ValueError:
            edge = math.nan
        if not edge > 0:
            raise PlaybackError(f"{path}: the line {line.strip()!r} is not '* stimulus edge = T s' with T positive")
        found.append(edge)
    if len(found) > 1:
        raise PlaybackError(f"{path}: the stimulus edge is stated {len(found)} times")
    return found[0] if found else PAPER_EDGE


def deck(netlist, step=STEP, stop=STOP, edge=PAPER_EDGE):
    nodes = dict(zip((port.lower() for port in PORTS), netlist.ports))
    return DECK.read_text().format(netlist=Path(netlist.source).resolve(), subckt=netlist.name, edge=f"{edge:.6g}",
                                   step=f"{step:.6g}", stop=f"{stop:.6g}", waveform=WAVEFORM, **nodes)


def read_waveform(path, stop=STOP):
    """Time and voltage columns of a wrdata file that covers 0 to stop."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlaybackError(f"{path}: cannot read the waveform ({error.strerror})") from None

    times, values, numbers = [], [], []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            time, value = (float(word) for word in line.split())
        except ValueError:
            raise PlaybackError(f"{path}:{number}: {line.strip()!r} is not a time and a voltage") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise PlaybackError(f"{path}:{number}: {line.strip()!r} is not finite")
        if times and time < times[-1]:
            raise PlaybackError(f"{path}:{number}: the time {time:g} s runs back from {times[-1]:g} s")
        times.append(time)
        values.append(value)
        numbers.append(number)

    # span of the run
    if not times:
        raise PlaybackError(f"{path}: the waveform is empty")
    tolerance = SPAN_TOLERANCE * stop
    if abs(times[0]) > tolerance:
        raise PlaybackError(f"{path}:{numbers[0]}: the waveform starts at {times[0]:g} s, not at 0")
    if times[-1] < stop - tolerance:
        raise PlaybackError(f"{path}:{numbers[-1]}: the waveform ends at {times[-1]:g} s, before the run's {stop:g} s")
    return np.array(times), np.array(values)


def worst_difference(times, full, reduced_times, reduced):
    """Largest |reduced - full| on the full waveform's times, and the time where it falls."""
    times, full = np.asarray(times, dtype=float), np.asarray(full, dtype=float)
    reduced_times, reduced = np.asarray(reduced_times, dtype=float), np.asarray(reduced, dtype=float)
    if times.ndim != 1 or times.size == 0 or full.shape != times.shape:
        raise PlaybackError(f"the full waveform has {times.size} times and {full.size} voltages")
    if reduced_times.ndim != 1 or reduced_times.size == 0 or reduced.shape != reduced_times.shape:
        raise PlaybackError(f"the reduced waveform has {reduced_times.size} times and {reduced.size} voltages")

    tolerance = SPAN_TOLERANCE * (times[-1] - times[0])
    if abs(reduced_times[0] - times[0]) > tolerance or abs(reduced_times[-1] - times[-1]) > tolerance:
        raise PlaybackError(f"the reduced waveform covers {reduced_times[0]:g} s to {reduced_times[-1]:g} s, "
                            f"the full one {times[0]:g} s to {times[-1]:g} s")

    difference = np.abs(np.interp(times, reduced_times, reduced) - full)
    worst = int(np.argmax(difference))
    return float(difference[worst]), float(times[worst])


def playback(full_netlist, reduced_netlist, folder, subckt=None):
    netlists = {"full": subcircuit(full_netlist, subckt), "reduced": subcircuit(reduced_netlist, subckt)}
    edge = stated_edge(full_netlist)

    waveforms = {}
    for side, netlist in netlists.items():
        run_folder = Path(folder) / side
        # a run that writes no waveform must not pass on one left by an earlier run
        (run_folder / WAVEFORM).unlink(missing_ok=True)
        try:
            ngspice.run(ngspice.Run(f"{side} netlist {netlist.source}", run_folder, deck(netlist, edge=edge)))
        except LibertyError as error:
            raise PlaybackError(str(error)) from error
        waveforms[side] = read_waveform(run_folder / WAVEFORM)

    # comparison
    times, full = waveforms["full"]
    peak = float(np.max(np.abs(full)))
    if peak == 0:
        raise PlaybackError(f"{full_netlist}: the full response stays at 0 V, so the error has no scale")
    difference, time = worst_difference(times, full, *waveforms["reduced"])
    return Playback(peak, difference, time, 100 * difference / peak, len(times))
