"""Reduction of the 100 x 100 RC mesh against the budget of 60 s and 2 GB, outside CI."""

import argparse
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fewer_nodes import reduce as reduction  # noqa: E402

SECONDS = 60.0
BYTES = 2 * 1024 ** 3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("case")
    arguments = parser.parse_args(argv)
    started = time.perf_counter()
    try:
        reduced, report = reduction.reduce_netlist(arguments.case)
    except reduction.ReductionError as error:
        print(f"mesh_scale: {error}", file=sys.stderr)
        return 1
    seconds = time.perf_counter() - started

    # ru_maxrss is in kilobytes on Linux
    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss * 1024
    before, after = report["counts"]["full"], report["counts"]["reduced"]
    print(f"# {report['name']}: elements {before['elements']} -> {after['elements']}, nodes {before['nodes']} -> "
          f"{after['nodes']}, {report['super_nodes_total']} super nodes, {report['promotion_passes']} promotion passes")
    print(f"reduction_seconds = {seconds:.2f}  (budget {SECONDS:.0f}, {'met' if seconds <= SECONDS else 'over'})")
    print(f"peak_memory_gb = {peak / 1024 ** 3:.2f}  (budget {BYTES / 1024 ** 3:.0f}, "
          f"{'met' if peak <= BYTES else 'over'})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
