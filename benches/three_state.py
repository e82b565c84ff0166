"""Three-state bench: every table of a three-state cell's group at one corner against ngspice of the full
extraction, at one grid point and one point between, with the external load set to index_2 less the
output's own capacitance, as OpenSTA reads the table. The disable tables, which the sign-off does not
simulate, have a figure of their own.
"""

import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fewer_nodes.extraction.kit import KitError  # noqa: E402
from fewer_nodes.liberty.arcs import DISABLE, timing_arcs  # noqa: E402
from fewer_nodes.liberty.bench import cell_bench_parser, checked  # noqa: E402
from fewer_nodes.liberty.characterise import typical_max_capacitance  # noqa: E402
from fewer_nodes.liberty.decks import make_setup  # noqa: E402
from fewer_nodes.liberty.errors import LibertyError  # noqa: E402
from fewer_nodes.liberty.grid import TYPICAL_CORNER  # noqa: E402
from fewer_nodes.liberty.library import read_group  # noqa: E402
from fewer_nodes.liberty.measure import run_points  # noqa: E402
from fewer_nodes.liberty.refine import bound_ratio  # noqa: E402
from fewer_nodes.liberty.tables import read_table  # noqa: E402
from fewer_nodes.liberty.writer import TABLES  # noqa: E402
from fewer_nodes.spice.errors import SimulationError  # noqa: E402
from fewer_nodes.spice.ngspice import cost  # noqa: E402


def places(table):
    """The middle grid point and the geometric middle of the interval above it, in the table's units."""
    row, column = len(table.index_1) // 2, len(table.index_2) // 2
    between = (math.sqrt(table.index_1[row] * table.index_1[row + 1]),
               math.sqrt(table.index_2[column] * table.index_2[column + 1]))
    return {"grid": (float(table.index_1[row]), float(table.index_2[column])), "between": between}


def planned_tables(setup, group):
    """(arc, table name, output edge, kind, table) of every table the group holds for the cell's arcs."""
    found = []
    for arc in timing_arcs(setup.cell):
        for name, edge, kind in TABLES:
            if kind in arc.kinds():
                table = read_table(group, arc.pin, arc.related_pin, name, arc.when, arc.timing_type)
                found.append((arc, name, edge, kind, table))
    return found


def external_load(index_2, own, header):
    load = (index_2 - own) * header.capacitance_scale
    if load <= 0:
        raise LibertyError(f"index_2 {index_2} less the output's own {own} leaves no external load")
    return load


def compare(setup, group, work, jobs, reference_loads):
    """Each table's reading at its two places against the slowest state that ngspice gives there."""
    header = setup.header
    own = read_group(group).three_state_capacitance
    tables = planned_tables(setup, group)
    wanted = {}
    for arc, name, edge, kind, table in tables:
        if arc.pin not in own:
            raise LibertyError(f"{group}: three-state pin {arc.pin} has no capacitance")
        for place, (slew, index_2) in places(table).items():
            point = (slew * header.time_scale, external_load(index_2, own[arc.pin], header))
            for case in arc.cases():
                if case.output_edge == edge:
                    wanted[(case,) + point] = None
    found, _ = run_points(setup, "three-state", list(wanted), work, jobs, reference_loads)

    rows = []
    for arc, name, edge, kind, table in tables:
        for place, (slew, index_2) in places(table).items():
            point = (slew * header.time_scale, external_load(index_2, own[arc.pin], header))
            figures = [found[(case,) + point] for case in arc.cases() if case.output_edge == edge]
            delay, transition = max(figures, key=lambda each: each[0])
            truth = delay if kind == "delay" else transition
            read = table.read(slew, index_2) * header.time_scale
            rows.append({"arc": arc, "table": name, "place": place, "slew": point[0], "load": point[1],
                         "read": read, "truth": truth, "ratio": float(bound_ratio([read], [truth])[0])})
    return rows, len(wanted)


def worst(rows, disable):
    chosen = [row for row in rows if (row["arc"].timing_type == DISABLE) == disable]
    if not chosen:
        raise LibertyError("no table of that kind to compare")
    return max(chosen, key=lambda row: row["ratio"])


def describe(row):
    arc = row["arc"]
    return (f"{arc.related_pin} to {arc.pin} {arc.timing_type} {row['table']} at the {row['place']} point "
            f"(slew {row['slew'] * 1e12:.2f} ps, external load {row['load'] * 1e15:.3f} fF): "
            f"{row['read'] * 1e12:.2f} ps against {row['truth'] * 1e12:.2f} ps, {row['ratio']:.3f} of the bound")


def main(argv=None):
    parser = cell_bench_parser(__doc__)
    parser.add_argument("--group", default="lib/{corner}/{cell}.lib")
    parser.add_argument("--typical", default=f"lib/{TYPICAL_CORNER}/{{cell}}.lib")
    arguments = checked(parser, argv)
    cell = arguments.cell
    work = Path(arguments.work or tempfile.mkdtemp(prefix="three-state-")) / f"three-state-{cell}"
    try:
        setup = make_setup(cell, arguments.full, arguments.corner, "sky130A", arguments.header)
        group = arguments.group.format(corner=arguments.corner, cell=cell)
        references = typical_max_capacitance(setup, arguments.typical.format(cell=cell))
        rows, transients = compare(setup, group, work, arguments.jobs, references)
        enabled, disabled = worst(rows, False), worst(rows, True)
    except (LibertyError, SimulationError, KitError) as error:
        print(f"three-state: {cell} at {arguments.corner}: {error}", file=sys.stderr)
        return 1
    name = cell.split("__", 1)[-1]
    print(f"# {cell} at {arguments.corner}: {len(rows)} readings of {group}, {transients} transients of "
          f"{arguments.full}")
    for row in rows:
        print(f"# {describe(row)}")
    print(f"# worst driven: {describe(enabled)}")
    print(f"# worst disable: {describe(disabled)}")
    print(cost(f"{cell} at {arguments.corner}"))
    print(f"three_state_ratio_{name} = {enabled['ratio']:.6f}")
    print(f"disable_ratio_{name} = {disabled['ratio']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
