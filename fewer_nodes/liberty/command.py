"""characterise, library, refinement and bounds subcommands."""

from pathlib import Path

from .characterise import characterise
from .library import merge
from .record import add_bounds
from .refinement import report


def run_characterise(args):
    characterise(args.cell, args.netlist, args.corner, args.out, jobs=args.jobs, work=args.work,
                 spice_header=args.header, max_cap_from=args.max_cap_from, kit_name=args.kit,
                 constraints_from=args.constraints_from)
    return 0


def run_library(args):
    path = merge(args.corner, args.groups, args.out, kit_name=args.kit)
    print(f"wrote {path} from {len(args.groups)} cell groups")
    return 0


def run_refinement(args):
    text = report(args.folder, f"fewer-nodes refinement {args.folder}")
    if args.out:
        Path(args.out).write_text(text)
    else:
        print(text, end="")
    return 0


def run_bounds(args):
    for record in args.records:
        print(f"wrote {add_bounds(record, args.out)}")
    return 0


def register(subparsers):
    parser = subparsers.add_parser("characterise", help="characterise one cell at one corner into a cell group")
    parser.add_argument("cell", help="cell name, e.g. a221oi_1")
    parser.add_argument("--netlist", required=True, help="SPICE file holding the cell's subcircuit")
    parser.add_argument("--corner", required=True, help="corner, e.g. tt_025C_1v80")
    parser.add_argument("--out", required=True, help="folder for CELL.lib and CELL.json")
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice processes")
    parser.add_argument("--work", help="folder for the ngspice runs (default build/work/liberty/CORNER/CELL)")
    parser.add_argument("--header", help="SPICE file with models and temperature, in place of the kit's")
    parser.add_argument("--max-cap-from", help="typical corner's cell group, whose max_capacitance sets the loads")
    parser.add_argument("--constraints-from", help="a flop's committed states file at the same corner, whose "
                        "constraint bounds its searches start from (default: each kind's whole range)")
    parser.add_argument("--kit", default="sky130A")
    parser.set_defaults(func=run_characterise)

    parser = subparsers.add_parser("library", help="merge cell groups into the library of a corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, help="library file to write")
    parser.add_argument("groups", nargs="*", help="cell group files; none gives a library without cells")
    parser.add_argument("--kit", default="sky130A")
    parser.set_defaults(func=run_library)

    parser = subparsers.add_parser("refinement", help="table of the index points added and the midpoint checks")
    parser.add_argument("folder", help="folder of CORNER/CELL.json records, e.g. build/cells")
    parser.add_argument("--out", help="Markdown file to write (default: standard output)")
    parser.set_defaults(func=run_refinement)

    parser = subparsers.add_parser("bounds", help="add a flop's constraint bounds from its characterisation "
                                   "record to the states file beside its group")
    parser.add_argument("records", nargs="+", help="records CORNER/CELL.json of the characteriser, e.g. in build/cells")
    parser.add_argument("--out", required=True, help="folder of the group and its states file, e.g. lib/CORNER")
    parser.set_defaults(func=run_bounds)
