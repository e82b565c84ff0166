"""ngspice runs, each in its own folder, on a pool of workers."""

import os
import resource
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .errors import SimulationError

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
END_OF_POINTS = "end of points"


# ngspice processes started by this process, for the cost line of a bench
STARTED = {"processes": 0}
STARTED_LOCK = threading.Lock()


@dataclass
class Run:
    name: str
    folder: Path
    deck: str
    points: list = field(default_factory=list)


def run(job):
    folder = Path(job.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(job.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with STARTED_LOCK:
        STARTED["processes"] += 1
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimulationError(f"{job.name}: ngspice is not installed ({error})") from error
    (folder / "ngspice.out").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)
    if result.returncode != 0:
        first = next((line.strip() for line in result.stderr.splitlines() if line.strip()), "no message")
        raise SimulationError(f"{job.name}: ngspice exited with {result.returncode} ({first}), "
                           f"see {folder / 'ngspice.err'}")
    if END_OF_POINTS not in result.stdout.splitlines():
        raise SimulationError(f"{job.name}: ngspice stopped before the end of its points, see {folder / 'ngspice.out'}")
    return result.stdout


def run_all(runs, jobs):
    """stdout of every run, in the order given."""
    if jobs < 1:
        raise SimulationError(f"jobs must be at least 1, not {jobs}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run, job) for job in runs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def cost(label, processes=0):
    """A comment line with the ngspice processes that this process started (and processes more that it ran
    itself) and the CPU time of it and of every child it waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (f"# {label}: {STARTED['processes'] + processes} ngspice processes, CPU user "
            f"{own.ru_utime + children.ru_utime:.1f} s, system {own.ru_stime + children.ru_stime:.1f} s")
