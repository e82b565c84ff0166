"""The circuit that a case's bench puts on its ports: a source behind a resistance, loads, and the observed
port pairs, as its header states them."""

import re
from dataclasses import dataclass, field
from pathlib import Path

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
