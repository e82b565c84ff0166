"""Reduction of the large RC cases against their own benchmark transient, on one thread, outside CI."""

import os

# one thread for the reduction as for ngspice, set before numpy loads its libraries
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

import argparse  # noqa: E402
import json  # noqa: E402
import re  # noqa: E402
import resource  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from pathlib import Path  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fewer_nodes.reduction import reduce as reduction  # noqa: E402
from fewer_nodes.spice import netlist as spice  # noqa: E402
from fewer_nodes.spice.ngspice import SPICEINIT  # noqa: E402

# the reduction must cost under a tenth of the full transient, in under 2 GB
RATIO = 10.0
BYTES = 2 * 1024 ** 3
DELAY_SHARE = 0.9
SETTLED = 0.01
UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
TIME = r"(\S+) (ps|ns|us)"
STIMULUS = re.compile(rf"^\* benchmark stimulus: (\S+) ramps from 0 to (\S+) V in {TIME},")
STEP = re.compile(rf"^\* benchmark step: {TIME}, largest step {TIME},")
STOP = re.compile(rf"^\* benchmark stop: {TIME}, after (\S+), the last sink to settle,")
MEASURED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")
# ngspice is started from a fresh interpreter, because a child forked from this process would count this
# process's memory in its own peak
LAUNCHER = """import os, sys
child = os.fork()
if child == 0:
    os.execvp("ngspice", ["ngspice", "-b", "deck.sp"])
_, status, usage = os.wait4(child, 0)
open("peak_kb", "w").write(str(usage.ru_maxrss))
sys.exit(os.waitstatus_to_exitcode(status))
"""


class BenchmarkError(Exception):
    pass


def seconds(number, unit, where):
    try:
        return float(number) * UNITS[unit]
    except ValueError:
        raise BenchmarkError(f"{where}: cannot read the time {number} {unit}") from None


def read_benchmark(path):
    """Driver, rail, ramp, step, largest step, stop and slowest sink of the case's benchmark lines."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.startswith("* benchmark "):
            continue
        where = f"{path}:{number}"
        for key, form in (("stimulus", STIMULUS), ("step", STEP), ("stop", STOP)):
            if line.startswith(f"* benchmark {key}:"):
                match = form.match(line)
                if not match or key in found:
                    raise BenchmarkError(f"{where}: cannot read the benchmark {key} line {line!r}"
                                         if not match else f"{where}: a second benchmark {key} line")
                found[key] = (where, match.groups())
                break
        else:
            raise BenchmarkError(f"{where}: unknown benchmark line {line!r}")
    missing = [key for key in ("stimulus", "step", "stop") if key not in found]
    if missing:
        raise BenchmarkError(f"{path}: no benchmark {' or '.join(missing)} line")

    where, (driver, rail, ramp, ramp_unit) = found["stimulus"]
    try:
        rail = float(rail)
    except ValueError:
        raise BenchmarkError(f"{where}: cannot read the rail {rail} V") from None
    bench = {"driver": driver, "rail": rail, "ramp": seconds(ramp, ramp_unit, where)}
    where, (step, step_unit, largest, largest_unit) = found["step"]
    bench.update(step=seconds(step, step_unit, where), largest=seconds(largest, largest_unit, where))
    where, (stop, stop_unit, slowest) = found["stop"]
    bench.update(stop=seconds(stop, stop_unit, where), slowest=slowest)
    return bench


def deck(netlist_path, netlist, bench):
    ports = netlist.ports
    sinks = [port for port in ports if port != bench["driver"]]
    lines = [f"* benchmark transient of {netlist.name}", f".include {Path(netlist_path).resolve()}",
             f"x1 {' '.join(ports)} {netlist.name}",
             f"vstimulus {bench['driver']} 0 pwl(0 0 {bench['ramp']:.6g} {bench['rail']:.6g})",
             # only the ports are kept, since every node of a large net over every step fills gigabytes
             ".control", f"save {' '.join(f'v({port})' for port in ports)}",
             f"tran {bench['step']:.6g} {bench['stop']:.6g} 0 {bench['largest']:.6g}"]
    for sink in sinks:
        lines.append(f"meas tran delay_{sink} trig v({bench['driver']}) val={bench['rail'] / 2:.6g} rise=1 "
                     f"targ v({sink}) val={DELAY_SHARE * bench['rail']:.6g} rise=1")
        # one step before the stop, since a measure at the last point can fall outside the run
        lines.append(f"meas tran final_{sink} find v({sink}) at={bench['stop'] - bench['step']:.6g}")
    lines += ['echo "end of measures"', ".endc", ".end", ""]
    return "\n".join(lines), sinks


def transient(netlist_path, bench, folder):
    """Wall time, peak memory and measures of one ngspice transient of a netlist, on one thread."""
    netlist = spice.read_netlist(netlist_path)
    text, sinks = deck(netlist_path, netlist, bench)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    (folder / "peak_kb").unlink(missing_ok=True)
    started = time.perf_counter()
    with open(folder / "ngspice.out", "w") as out, open(folder / "ngspice.err", "w") as err:
        run = subprocess.run([sys.executable, "-c", LAUNCHER], cwd=folder, stdout=out, stderr=err,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
    wall = time.perf_counter() - started
    output = (folder / "ngspice.out").read_text()
    if run.returncode != 0 or "end of measures" not in output.splitlines() or not (folder / "peak_kb").exists():
        raise BenchmarkError(f"{netlist.name}: ngspice did not finish the transient, see {folder}")
    values = {}
    for line in output.splitlines():
        match = MEASURED.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    delays, finals = {}, {}
    for sink in sinks:
        for kind, found in (("delay", delays), ("final", finals)):
            if f"{kind}_{sink}".lower() not in values:
                raise BenchmarkError(f"{netlist.name}: no {kind} measure at {sink}, see {folder / 'ngspice.out'}")
            found[sink] = values[f"{kind}_{sink}".lower()]
    # ru_maxrss is in kilobytes on Linux
    peak = int((folder / "peak_kb").read_text()) * 1024
    return {"seconds": wall, "peak_bytes": peak, "delays": delays, "finals": finals}


def benchmark(case, build):
    bench = read_benchmark(case)
    started = time.perf_counter()
    reduced, report = reduction.reduce_netlist(case)
    spent = time.perf_counter() - started
    own_peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss * 1024
    reduction.write(reduced, report, build)
    name = report["name"]
    full = transient(case, bench, build / "benchmark" / name / "full")
    model = transient(build / "reduced" / f"{name}.spice", bench, build / "benchmark" / name / "reduced")

    unsettled = [sink for sink, value in full["finals"].items() if abs(value - bench["rail"]) > SETTLED * bench["rail"]]
    if unsettled:
        raise BenchmarkError(f"{case}: {', '.join(unsettled)} has not settled within {SETTLED:.0%} of the rail "
                             f"by the stated stop, {bench['stop']:g} s")
    ordered = sorted(full["delays"], key=full["delays"].get)
    shown = [ordered[0], ordered[len(ordered) // 2], ordered[-1]]
    return {
        "case": str(case), "name": name, "bench": bench,
        "counts": {"full": report["counts"]["full"], "reduced": report["counts"]["reduced"]},
        "super_nodes": report["super_nodes"], "promotion_passes": report["promotion_passes"],
        "islands": report["islands"],
        "reduction_seconds": spent, "reduction_peak_bytes": own_peak,
        "full": full, "reduced": model,
        "reduction_ratio": full["seconds"] / spent, "speed_up": full["seconds"] / model["seconds"],
        "delay_errors": {sink: (model["delays"][sink] - full["delays"][sink]) / full["delays"][sink]
                         for sink in shown},
    }


def printed(record):
    counts, islands = record["counts"], record["islands"]
    full, model = record["full"], record["reduced"]
    lines = [f"# {record['name']}: elements {counts['full']['elements']} -> {counts['reduced']['elements']}, "
             f"{record['promotion_passes']} promotion passes, islands settled by "
             + ", ".join(f"{how} {count}" for how, count in islands["settled"].items()),
             f"reduction_seconds = {record['reduction_seconds']:.2f}",
             f"full_transient_seconds = {full['seconds']:.2f}",
             f"reduced_transient_seconds = {model['seconds']:.2f}",
             f"full_transient_over_reduction = {record['reduction_ratio']:.2f}  (budget at least {RATIO:g}, "
             f"{'met' if record['reduction_ratio'] >= RATIO else 'missed'})",
             f"full_transient_over_reduced = {record['speed_up']:.2f}",
             f"peak_memory_gb = {record['reduction_peak_bytes'] / 1024 ** 3:.3f} reduction, "
             f"{full['peak_bytes'] / 1024 ** 3:.3f} full transient, {model['peak_bytes'] / 1024 ** 3:.3f} reduced "
             f"transient  (budget {BYTES / 1024 ** 3:g}, "
             f"{'met' if record['reduction_peak_bytes'] <= BYTES else 'missed'})"]
    for sink, error in record["delay_errors"].items():
        lines.append(f"delay_90_{sink} = {full['delays'][sink] * 1e12:.2f} ps full, "
                     f"{model['delays'][sink] * 1e12:.2f} ps reduced, error {error:+.3e}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="+")
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    build = Path(arguments.build)
    failed = False
    for case in arguments.cases:
        try:
            record = benchmark(case, build)
        except (BenchmarkError, reduction.ReductionError, spice.NetlistError) as error:
            print(f"scale: {error}", file=sys.stderr)
            failed = True
            continue
        (build / "benchmark").mkdir(parents=True, exist_ok=True)
        (build / "benchmark" / f"{record['name']}.json").write_text(json.dumps(record, indent=1) + "\n")
        print(printed(record), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
