"""Terminated transient of the full and the reduced network, with the circuit that the case's bench puts on its
ports (On Passivity of the Super Node Algorithm, sections IV and VII.A, for the striplines)."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice
from .bench import BenchError, read_bench
from .errors import SimulationError
from .netlist import NetlistError, read_netlist

DECK = Path(__file__).resolve().parents[2] / "benches" / "terminated.sp"
STEP = 0.1e-12
STOP = 4e-9
# the paper's stimulus edge, 0 to 100 percent, unless the case file states another in a '* stimulus edge = 5e-10 s' line
PAPER_EDGE = 1e-12
STATED_EDGE = re.compile(r"^\*\s*stimulus edge\s*=")
STATED_EDGE_FORM = re.compile(r"^\*\s*stimulus edge\s*=\s*(\S+)\s*s\s*$")
WAVEFORM = "observed{number}.txt"
SPAN_TOLERANCE = 1e-6


class PlaybackError(Exception):
    pass


@dataclass(frozen=True)
class Observed:
    """One observed pair: its full peak, and the worst difference of the reduced response from the full one."""

    label: str
    peak_volts: float
    difference_volts: float
    difference_time: float

    def own_percent(self):
        return 100 * self.difference_volts / self.peak_volts


@dataclass(frozen=True)
class Playback:
    peak_volts: float
    difference_volts: float
    difference_time: float
    error_percent: float
    samples: int
    observed: tuple = ()
    edge: float = PAPER_EDGE


def subcircuit(path, subckt=None):
    try:
        return read_netlist(path, subckt, passive=False)
    except NetlistError as error:
        raise PlaybackError(str(error)) from None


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


def node(pin):
    return "0" if pin is None else pin.lower()


def deck(netlist, bench, step=STEP, stop=STOP, edge=PAPER_EDGE):
    loads = [f"rload{number} {node(first)} {node(second)} {ohms:.6g}"
             for number, (first, second, ohms) in enumerate(bench.loads)]
    outputs = []
    for number, (first, second) in enumerate(bench.observed):
        across = f"v({node(first)})" + (f" - v({node(second)})" if second else "")
        outputs += [f"let observed{number} = {across}",
                    f"wrdata {WAVEFORM.format(number=number)} observed{number}"]
    return DECK.read_text().format(netlist=Path(netlist.source).resolve(), subckt=netlist.name, edge=f"{edge:.6g}",
                                   step=f"{step:.6g}", stop=f"{stop:.6g}", source=node(bench.source[0]),
                                   source_ohms=f"{bench.source[1]:.6g}", loads="\n".join(loads),
                                   ports=" ".join(node(port) for port in netlist.ports), outputs="\n".join(outputs))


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


def playback(full_netlist, reduced_netlist, folder, subckt=None, edge=None):
    """The bench's transient of both netlists, with the stimulus edge the case states or edge where given; the
    figure is the worst difference over the observed pairs, in percent of the largest full peak among them, and
    each pair is also given against its own peak."""
    netlists = {"full": subcircuit(full_netlist, subckt), "reduced": subcircuit(reduced_netlist, subckt)}
    if [port.upper() for port in netlists["reduced"].ports] != [port.upper() for port in netlists["full"].ports]:
        raise PlaybackError(f"{reduced_netlist}: .subckt {netlists['reduced'].name} has "
                            f"{' '.join(netlists['reduced'].ports) or 'no ports'}, not the full netlist's "
                            f"{' '.join(netlists['full'].ports)}")
    try:
        bench = read_bench(full_netlist, netlists["full"].ports)
    except BenchError as error:
        raise PlaybackError(str(error)) from None
    if bench is None:
        raise PlaybackError(f"{full_netlist}: the case states no bench to play back")
    if edge is None:
        edge = stated_edge(full_netlist)
    elif not edge > 0:
        raise PlaybackError(f"the stimulus edge {edge:g} s is not positive")

    waveforms = {}
    for side, netlist in netlists.items():
        run_folder = Path(folder) / side
        # a run that writes no waveform must not pass on one left by an earlier run
        for number in range(len(bench.observed)):
            (run_folder / WAVEFORM.format(number=number)).unlink(missing_ok=True)
        try:
            ngspice.run(ngspice.Run(f"{side} netlist {netlist.source}", run_folder, deck(netlist, bench, edge=edge)))
        except SimulationError as error:
            raise PlaybackError(str(error)) from error
        waveforms[side] = [read_waveform(run_folder / WAVEFORM.format(number=number))
                           for number in range(len(bench.observed))]

    # comparison
    observed = []
    for number, (first, second) in enumerate(bench.observed):
        times, full = waveforms["full"][number]
        peak = float(np.max(np.abs(full)))
        if peak == 0:
            raise PlaybackError(f"{full_netlist}: the full response across {first} and {second or 0} stays at 0 V, "
                                "so the error has no scale")
        difference, time = worst_difference(times, full, *waveforms["reduced"][number])
        observed.append(Observed(f"{first} to {second or 0}", peak, difference, time))
    peak = max(pair.peak_volts for pair in observed)
    worst = max(observed, key=lambda pair: pair.difference_volts)
    return Playback(peak, worst.difference_volts, worst.difference_time, 100 * worst.difference_volts / peak,
                    len(waveforms["full"][0][0]), tuple(observed), edge)
