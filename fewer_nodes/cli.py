import argparse
import sys

from .extraction.kit import KitError
from .reduction import reduce as reduction


def run_reduce(arguments):
    command = "fewer-nodes reduce " + " ".join(arguments.raw)
    failed = False
    for path in arguments.netlists:
        try:
            reduced, report = reduction.reduce_netlist(path, arguments.f_max, arguments.datum, arguments.subckt,
                                                       command=command)
        except reduction.ReductionError as error:
            print(f"fewer-nodes reduce: {error}", file=sys.stderr)
            failed = True
            continue
        reduction.write(reduced, report, arguments.build)
        before, after = report["counts"]["full"], report["counts"]["reduced"]
        print(f"{report['name']}: elements {before['elements']} -> {after['elements']}, "
              f"nodes {before['nodes']} -> {after['nodes']}, "
              f"{passivity_word(report['passivity']['passive'])}, {report['seconds']:.2f} s")
    return 1 if failed else 0


def run_histograms(arguments):
    from .studies.histograms import write

    cell, folder = arguments.cell, arguments.records
    report = arguments.report or f"{folder}/{cell}.md"
    picture = arguments.plot or f"{folder}/{cell}.errors.png"
    records = write(cell, folder, arguments.corners, report, picture,
                    "fewer-nodes histograms " + " ".join(arguments.raw))
    print(f"{cell}: {' '.join(record['corner'] for _, record in records)} into {report} and {picture}")
    return 0


def passivity_word(passive):
    return {True: "passive", False: "not passive", None: "passivity not tested"}[passive]


def parser():
    from .liberty import command as liberty_command

    top = argparse.ArgumentParser(prog="fewer-nodes", description="Super node reduction and characterisation")
    commands = top.add_subparsers(dest="command", required=True)
    reduce_parser = commands.add_parser("reduce", help="reduce extracted netlists")
    reduce_parser.add_argument("netlists", nargs="+")
    reduce_parser.add_argument("--f-max", type=float,
                               help="maximum frequency in Hz (default: the one the file states, else 100 GHz)")
    reduce_parser.add_argument("--datum", help="datum node (default: 0, else VNB)")
    reduce_parser.add_argument("--subckt", help="subcircuit to read where the file holds several")
    reduce_parser.add_argument("--build", default="build", help="output folder")
    reduce_parser.set_defaults(func=run_reduce)
    histograms_parser = commands.add_parser("histograms", help="delay and slew errors of a reduced cell, "
                                            "from the records of benches/reduction.py")
    histograms_parser.add_argument("cell", help="cell name, e.g. sky130_fd_sc_hd__inv_1")
    histograms_parser.add_argument("--records", default="build/reports", help="folder of CELL.reduction.CORNER.json")
    histograms_parser.add_argument("--corners", nargs="+",
                                   help="corners that must have a record (default: every one found)")
    histograms_parser.add_argument("--report",
                                   help="Markdown report whose section is replaced (default: RECORDS/CELL.md)")
    histograms_parser.add_argument("--plot", help="PNG to write (default: RECORDS/CELL.errors.png)")
    histograms_parser.set_defaults(func=run_histograms)
    liberty_command.register(commands)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    from .liberty.errors import LibertyError
    from .spice.errors import SimulationError

    arguments = parser().parse_args(argv)
    arguments.raw = argv[1:]
    try:
        return arguments.func(arguments)
    except (KitError, LibertyError, SimulationError) as error:
        print(f"fewer-nodes {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
