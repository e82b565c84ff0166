"""Arguments of the benches that the sign-off runs for one cell at each corner."""

import argparse
import os


def cell_bench_parser(description):
    """The cell, and the corner, full netlist, models, work folder and workers, from the sign-off's environment
    where the command line gives none."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cell")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--full", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "2")))
    return parser


def checked(parser, argv=None):
    arguments = parser.parse_args(argv)
    if not arguments.corner or not arguments.full:
        parser.error("the corner and the full netlist come from --corner and --full or from signoff")
    return arguments
