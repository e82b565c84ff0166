"""Terminated responses of a port admittance: the scattering matrix with a 50 ohm reference, and the circuit
that a case's bench puts on its ports."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REFERENCE_OHMS = 50.0
# an entry of S is held to a share of its own size, or of the largest entry of its row where it is smaller
ROW_FLOOR = 0.01
BENCH_LINE = re.compile(r"^\*\s*bench\s+(\w+)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


@dataclass
class Bench:
    """A source behind a resistance into one port, resistors between ports or to ground (None), and the
    port pairs whose voltage is observed."""

    source: tuple
    loads: list = field(default_factory=list)
    observed: list = field(default_factory=list)

    def pins(self):
        found = [self.source[0]] + [pin for first, second, _ in self.loads for pin in (first, second)]
        found += [pin for first, second in self.observed for pin in (first, second)]
        return [pin for pin in found if pin is not None]


def ground(word):
    return None if word == "0" else word


def positive(value, line, path):
    try:
        number = float(value)
    except ValueError:
        raise BenchError(f"{path}: {line!r} gives {value!r} where a resistance belongs") from None
    if not number > 0:
        raise BenchError(f"{path}: {line!r} gives a resistance that is not positive")
    return number


def read_bench(path, ports):
    """The bench a case states in its '* bench source = IN1 50', '* bench load = OUT1 0 50' and
    '* bench observe = IN2 OUT2' lines, or None where it states none."""
    sources, loads, observed = [], [], []
    for line in Path(path).read_text().splitlines():
        match = BENCH_LINE.match(line.strip())
        if not match:
            continue
        kind, words = match.group(1), match.group(2).split()
        if kind == "source" and len(words) == 2:
            sources.append((words[0], positive(words[1], line, path)))
        elif kind == "load" and len(words) == 3:
            loads.append((words[0], ground(words[1]), positive(words[2], line, path)))
        elif kind == "observe" and len(words) == 2:
            observed.append((words[0], ground(words[1])))
        else:
            raise BenchError(f"{path}: {line.strip()!r} is not a bench source, load or observe line")
    if not (sources or loads or observed):
        return None
    if len(sources) != 1 or not observed:
        raise BenchError(f"{path}: a bench needs one source and an observed pair, not {len(sources)} and "
                         f"{len(observed)}")
    bench = Bench(sources[0], loads, observed)
    unknown = sorted(set(bench.pins()) - set(ports))
    if unknown:
        raise BenchError(f"{path}: the bench names {', '.join(unknown)}, which are not ports")
    return bench


def scattering(admittance, reference=REFERENCE_OHMS):
    """S = (I + Z0 Y)^-1 (I - Z0 Y)."""
    identity = np.eye(admittance.shape[0])
    return np.linalg.solve(identity + reference * admittance, identity - reference * admittance)


def scattering_error(exact, model, reference=REFERENCE_OHMS):
    """Worst |S_model - S| of an entry over max(|S| of that entry, ROW_FLOOR times its row's largest)."""
    wanted, found = scattering(exact, reference), scattering(model, reference)
    scale = np.maximum(np.abs(wanted), ROW_FLOOR * np.abs(wanted).max(axis=1, keepdims=True))
    scale = np.where(scale > 0, scale, np.inf)
    return float(np.max(np.abs(found - wanted) / scale))


def response(admittance, ports, bench):
    """Voltage of each observed pair for 1 V behind the source resistance, from the port admittance."""
    position = {port: index for index, port in enumerate(ports)}
    matrix = np.array(admittance, dtype=complex)
    current = np.zeros(len(ports), dtype=complex)
    for first, second, ohms in bench.loads:
        stamp(matrix, position[first], position.get(second), 1.0 / ohms)
    port, ohms = bench.source
    stamp(matrix, position[port], None, 1.0 / ohms)
    current[position[port]] = 1.0 / ohms
    voltages = np.linalg.solve(matrix, current)
    return np.array([voltages[position[first]] - (voltages[position[second]] if second else 0.0)
                     for first, second in bench.observed])


def stamp(matrix, first, second, conductance):
    matrix[first, first] += conductance
    if second is not None:
        matrix[second, second] += conductance
        matrix[first, second] -= conductance
        matrix[second, first] -= conductance


def response_error(exact, model):
    """Worst |H_model - H| over the sweep of each observed pair, over that pair's own peak |H| in the sweep;
    both are [frequency, pair] arrays."""
    exact, model = np.asarray(exact), np.asarray(model)
    peaks = np.abs(exact).max(axis=0)
    if not np.all(peaks > 0):
        raise BenchError("an observed pair has no response in the band")
    return float((np.abs(model - exact).max(axis=0) / peaks).max())
