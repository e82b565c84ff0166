"""Two coupled lossy lines, each a ladder of equal R-L segments with capacitance to ground and between the
lines, and a port at each end of each line, at three f_max."""

import argparse
from pathlib import Path

HERE = Path(__file__).resolve().parent
SEGMENTS = 20
RESISTANCE = 0.5
INDUCTANCE = 0.5e-9
COUPLING = 0.3
GROUND = 0.2e-12
MUTUAL = 0.04e-12
F_MAX = {"coupled_lines_1ghz": 1e9, "coupled_lines_2ghz": 2e9, "coupled_lines_4ghz": 4e9}
PORTS = ("IN1", "OUT1", "IN2", "OUT2")
# the transient's edge, 0 to 100 percent, is 0.35 over f_max, so that its spectrum stays within the band
EDGE_SHARE = 0.35
SOURCE_OHMS = 50.0


def node_names(line):
    names = [f"n{line}_{position}" for position in range(SEGMENTS + 1)]
    names[0], names[-1] = f"IN{line}", f"OUT{line}"
    return names


def number(value):
    return f"{value:.6e}"


def case_lines(name, f_max):
    nodes = {line: node_names(line) for line in (1, 2)}
    # each segment's capacitance is shared by its two ends
    shares = [0.5 if position in (0, SEGMENTS) else 1.0 for position in range(SEGMENTS + 1)]
    lines = [
        f"* {name}: two coupled lossy lines of {SEGMENTS} segments each, a port at each end of each line",
        f"* a segment: {RESISTANCE:g} ohm and {INDUCTANCE * 1e9:g} nH, k = {COUPLING:g} to the facing segment, "
        f"{GROUND * 1e12:g} pF to ground and {MUTUAL * 1e12:g} pF to the other line",
        f"* f_max = {number(f_max)} Hz",
        "* f_max reason: one of three bands, 1, 2 and 4 GHz, over which the promotion loop and the terminated "
        "responses are tested",
        f"* stimulus edge = {number(EDGE_SHARE / f_max)} s",
        "* stimulus edge reason: 0.35 over f_max, so that the edge's spectrum stays within the band",
        f"* bench source = IN1 {SOURCE_OHMS:g}",
        *(f"* bench load = {port} 0 {SOURCE_OHMS:g}" for port in PORTS[1:]),
        *(f"* bench observe = {port} 0" for port in PORTS),
        "* written by tests/cases/coupled_lines.py, not edited by hand",
        "",
        f".subckt {name} {' '.join(PORTS)}",
    ]
    for line in (1, 2):
        lines.append(f"* line {line}")
        for segment in range(1, SEGMENTS + 1):
            left, right = nodes[line][segment - 1], nodes[line][segment]
            middle = f"m{line}_{segment}"
            lines += [f"R{line}_{segment} {left} {middle} {number(RESISTANCE)}",
                      f"L{line}_{segment} {middle} {right} {number(INDUCTANCE)}"]
    lines.append("* capacitance to ground")
    for line in (1, 2):
        for position, node in enumerate(nodes[line]):
            lines.append(f"CG{line}_{position} {node} 0 {number(GROUND * shares[position])}")
    lines.append("* capacitance between the lines")
    for position, share in enumerate(shares):
        lines.append(f"CC_{position} {nodes[1][position]} {nodes[2][position]} {number(MUTUAL * share)}")
    lines.append("* coupling of facing segments")
    for segment in range(1, SEGMENTS + 1):
        lines.append(f"K_{segment} L1_{segment} L2_{segment} {COUPLING:g}")
    lines.append(".ends")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the coupled-line case netlists.")
    parser.add_argument("--out", default=str(HERE), help="folder for the .spice files")
    arguments = parser.parse_args(argv)
    for name, f_max in F_MAX.items():
        path = Path(arguments.out) / f"{name}.spice"
        path.write_text("\n".join(case_lines(name, f_max)) + "\n")
        print(path)


if __name__ == "__main__":
    main()
