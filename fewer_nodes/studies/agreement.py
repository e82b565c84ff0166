"""Command line of the kit agreement studies."""

import argparse
import sys
from pathlib import Path

from ..extraction.kit import KitError
from ..liberty.errors import LibertyError
from ..spice.errors import SimulationError
from ..spice.netlist import NetlistError
from .ebufn import ebufn_study
from .ladder import RUNGS, run_rung, rung, write_rung_netlist, write_tables
from .medians import BUILD, CELLS, CORNER, FRESH_GROUPS, AgreementError, figure_table
from .model_sets import models_study


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fewer_nodes.studies.agreement",
                                     description="kit agreement ladder, the ebufn_8 sa, sb study and the model sets")
    commands = parser.add_subparsers(dest="command", required=True)
    ladder = commands.add_parser("ladder", help="rung netlists, groups, libraries, reference tables and the figures")
    ladder.add_argument("--rungs", help="rungs to run, with commas (default: every rung, then the tables)")
    ladder.add_argument("--jobs", type=int, default=4, help="parallel ngspice processes")
    ladder.add_argument("--reuse", action="store_true", help="take groups already characterised in each rung")
    ladder.add_argument("--max-cap-from", default=str(BUILD / "max-cap"),
                        help=f"folder of typical groups that set the loads (copied from {FRESH_GROUPS} if missing)")
    ladder.add_argument("--out", default=str(BUILD))
    ladder.add_argument("--corner", default=CORNER, help="corner of the runs; the loads stay the typical corner's")
    netlists = commands.add_parser("netlists", help="write the rung netlists only")
    netlists.add_argument("--out", default=str(BUILD))
    tables = commands.add_parser("tables", help="figures from the reference tables already kept")
    tables.add_argument("--out", default=str(BUILD))
    figures = commands.add_parser("figures", help="each cell's kit median and signed medians from reference tables")
    figures.add_argument("tables", nargs="+", help="the sign-off's models/reference.CORNER.csv files")
    ebufn = commands.add_parser("ebufn_8", help="ebufn_8 A to Z with layout and with uniform sa, sb")
    ebufn.add_argument("--jobs", type=int, default=4)
    ebufn.add_argument("--out", default=str(BUILD))
    models = commands.add_parser("models", help="the kit's schematics with the continuous and the binned models "
                                               "at the kit's index of every corner")
    models.add_argument("--jobs", type=int, default=3)
    models.add_argument("--reuse", action="store_true", help="take the own tables of the last run's models.json")
    models.add_argument("--out", default=str(BUILD))
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "netlists":
            for each in RUNGS:
                for cell in CELLS:
                    print(write_rung_netlist(each, cell, Path(arguments.out) / each.name / f"{cell}.spice"))
        elif arguments.command == "ladder":
            chosen = [rung(name) for name in arguments.rungs.split(",")] if arguments.rungs else RUNGS
            for each in chosen:
                run_rung(each, CELLS, arguments.out, arguments.jobs, arguments.reuse, arguments.max_cap_from,
                         arguments.corner)
            if not arguments.rungs:
                print(write_tables(arguments.out), end="")
        elif arguments.command == "tables":
            print(write_tables(arguments.out), end="")
        elif arguments.command == "figures":
            print(figure_table(arguments.tables), end="")
        elif arguments.command == "models":
            print(models_study(arguments.out, arguments.jobs, arguments.reuse), end="")
        else:
            print(ebufn_study(arguments.out, arguments.jobs), end="")
    except (AgreementError, NetlistError, LibertyError, SimulationError, KitError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
