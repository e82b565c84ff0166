import argparse
import sys

from . import reduce as reduction
from .kit import KitError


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
    liberty_command.register(commands)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    from .liberty.errors import LibertyError

    arguments = parser().parse_args(argv)
    arguments.raw = argv[1:]
    try:
        return arguments.func(arguments)
    except (KitError, LibertyError) as error:
        print(f"fewer-nodes {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
