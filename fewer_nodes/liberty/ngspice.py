"""ngspice runs, each in its own folder, on a pool of workers."""

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .errors import LibertyError

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
END_OF_POINTS = "end of points"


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
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise LibertyError(f"{job.name}: ngspice is not installed ({error})") from error
    (folder / "ngspice.out").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)
    if result.returncode != 0:
        first = next((line.strip() for line in result.stderr.splitlines() if line.strip()), "no message")
        raise LibertyError(f"{job.name}: ngspice exited with {result.returncode} ({first}), "
                           f"see {folder / 'ngspice.err'}")
    if END_OF_POINTS not in result.stdout.splitlines():
        raise LibertyError(f"{job.name}: ngspice stopped before the end of its points, see {folder / 'ngspice.out'}")
    return result.stdout


def run_all(runs, jobs):
    """stdout of every run, in the order given."""
    if jobs < 1:
        raise LibertyError(f"jobs must be at least 1, not {jobs}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run, job) for job in runs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
