"""Paths bench: each path design of the corner timed by OpenSTA over the written SPEF and run in ngspice on the
full extractions and full nets, for a rising and a falling input, and its SDF written and read back."""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fewer_nodes.extraction.kit import KitError  # noqa: E402
from fewer_nodes.extraction.kit import kit as find_kit  # noqa: E402
from fewer_nodes.extraction.kit import parse_corner  # noqa: E402
from fewer_nodes.liberty.decks import model_lines  # noqa: E402
from fewer_nodes.liberty.errors import LibertyError  # noqa: E402
from fewer_nodes.spice.ngspice import cost  # noqa: E402
from fewer_nodes.timing.paths import (TIE_PASSES, PathError, load_path, parse_spice, path_error, read_back_sdf,
                                      run_spice, run_sta, spice_deck, tie_levels, worst)

EDGES = ("rise", "fall")
CELL = re.compile(r'^\s*cell\s*\(\s*"?[^")\s]+"?\s*\)', re.M)
# the ngspice window: the OpenSTA delay this many times over, and a settling margin
WINDOW_FACTOR = 2.0
WINDOW_MARGIN = 2e-9


def points(timing):
    return [(stage["input_slew"] * 1e9, stage["load"] * 1e12) for stage in timing.stages]


def settled_sta(path, library, spef, states, edge, work, sdf=None):
    """OpenSTA with every side input at the state its table holds at the stage's own point, which the first
    run finds; the SDF, where asked for, is the settled run's."""
    levels = tie_levels(path, states, edge)
    for _ in range(TIE_PASSES):
        timing = run_sta(path, library, spef, levels, edge, work, sdf=sdf)
        chosen = tie_levels(path, states, edge, points(timing))
        if chosen == levels:
            return levels, timing
        levels = chosen
    raise PathError(f"{path['top']} {edge}: the side inputs' states did not settle in {TIE_PASSES} OpenSTA runs")


def stage_lines(tag, edge, sta, spice):
    lines = []
    for ours, theirs in zip(sta.stages, spice.stages):
        delay = ours["output_arrival"] - ours["input_arrival"]
        measured = theirs["output_arrival"] - theirs["input_arrival"]
        lines.append(f"#   {tag} {edge} {ours['instance']}: delay {delay * 1e12:.2f} ps against {measured * 1e12:.2f} ps, "
                     f"slew {ours['output_slew'] * 1e12:.2f} ps against {theirs['output_slew'] * 1e12:.2f} ps, "
                     f"load {ours['load'] * 1e15:.3f} fF")
    return lines


def wire_share(path, sta, case="rc_wire_li1"):
    """The long wire's delay over the delay of the stage that drives it, in percent."""
    for number, net in enumerate(path["nets"]):
        if net["case"] == case and 0 < number < len(path["stages"]):
            driver, sink = sta.stages[number - 1], sta.stages[number]
            return 100.0 * (sink["input_arrival"] - driver["output_arrival"]) / (
                driver["output_arrival"] - driver["input_arrival"])
    raise PathError(f"{path['top']} has no stage-to-stage net of the case {case}")


def bench(design, corner, library, states, models, work):
    path = load_path(design)
    tag = path["top"].removeprefix("path_")
    spef = [Path("build/spef") / f"{Path(net['netlist']).stem}.spef" for net in path["nets"]]
    missing = [str(file) for file in spef if not file.is_file()]
    if missing:
        raise PathError(f"{path['top']}: no SPEF {', '.join(missing)} (make interconnect)")
    errors, shares, lines = {}, [], []
    sdf = Path(work) / tag / f"{path['top']}.sdf"
    for edge in EDGES:
        folder = Path(work) / tag / edge
        folder.mkdir(parents=True, exist_ok=True)
        levels, sta = settled_sta(path, library, spef, states, edge, folder, sdf if edge == EDGES[-1] else None)
        stop = WINDOW_FACTOR * sta.delay + WINDOW_MARGIN
        deck = spice_deck(path, levels, edge, models, corner, stop)
        spice = parse_spice(run_spice(deck, folder / "ngspice"), path)
        errors[edge] = path_error(sta.delay, spice.delay)
        shares.append(wire_share(path, sta))
        lines.append(f"# {tag} {edge}: OpenSTA {sta.delay * 1e12:.2f} ps, ngspice {spice.delay * 1e12:.2f} ps, "
                     f"{errors[edge]:+.2f} percent; ties {' '.join(f'{port}={level}' for port, level in sorted(levels.items()))}")
        lines += stage_lines(tag, edge, sta, spice)

    complaints = read_back_sdf(path, library, sdf, Path(work) / tag)
    lines += [f"# {tag} SDF: {complaint}" for complaint in complaints]
    edge, error = worst(errors)
    lines += [f"# {tag}: worst path error at the {edge} input",
              f"path_error_pct_{tag} = {abs(error):.4f}",
              f"long_wire_share_pct_{tag} = {min(shares):.2f}",
              f"sdf_complaints_{tag} = {len(complaints)}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--libdir", default="build/lib")
    parser.add_argument("--designs", default="tests/cases")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.corner:
        parser.error("the corner comes from --corner or from signoff")
    corner = arguments.corner
    work = Path(arguments.work or tempfile.mkdtemp(prefix="paths-"))
    designs = []
    for design in sorted(Path(arguments.designs).glob("path_*.json")):
        if load_path(design)["corner"] == corner:
            designs.append(design)
    try:
        library = Path(arguments.libdir) / f"fewer_nodes__{corner}.lib"
        if not library.is_file():
            raise PathError(f"no library at {library}")
        cells = CELL.findall(library.read_text())
        if not designs:
            if cells:
                raise PathError(f"no path design for the {len(cells)} cells of {library}")
            print(f"# no path design at {corner}, whose library holds no cell")
            return 0
        models = (f'.include "{Path(arguments.header).resolve()}"' if arguments.header
                  else model_lines(find_kit(), parse_corner(corner)))
        for design in designs:
            for line in bench(design, corner, library.resolve(), Path("lib") / corner, models, work):
                print(line)
        # one ngspice run of each design for each input edge
        print(cost(f"paths at {corner}", len(designs) * len(EDGES)))
    except (PathError, LibertyError, KitError) as error:
        print(f"paths: {corner}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
