"""Stripline cases after On Passivity of the Super Node Algorithm, sections IV and VII.A."""

import argparse
import math
from pathlib import Path

import numpy as np
from scipy.special import ellipk

WIDTH = 1e-3
LENGTH = 15e-3
THICKNESS = 35e-6
RESISTIVITY = 1.72e-8
GAP = 0.5e-3
PERMITTIVITY = 4.4
HEIGHT = 0.8e-3
GMD_FACTOR = 0.2235

MU0 = 4e-7 * math.pi
LIGHT = 299792458.0
EPSILON0 = 1.0 / (MU0 * LIGHT**2)
FREE_SPACE_IMPEDANCE = MU0 * LIGHT

SEGMENTS = {"stripline_coarse": 4, "stripline_fine": 16, "stripline_indefinite": 4}
F_MAX = {"stripline_coarse": 4e9, "stripline_fine": 1e9, "stripline_indefinite": 2e9}
PORTS = ("IN1", "OUT1", "IN2", "OUT2", "OUT3")
REASONS = {
    "stripline_coarse": "f_max is set near the mesh's first resonance so that the reduced model follows the paper's "
                        "1 ps stimulus; at this band the paper's mesh is too coarse for any node to be eliminated, "
                        "which the fine mesh is for.",
    "stripline_fine": "f_max is set low enough that the promotion loop eliminates most of the mesh's nodes; "
                      "the stimulus's 1 ps edges put much of the output's spectrum above it.",
    "stripline_indefinite": "half the coarse case's f_max, where the paper's mesh still keeps every node, so that "
                            "a fit of six poles can be chosen whose E is indefinite while it meets the admittance "
                            "limit.",
}
# a fit that a case states instead of the order loop: poles, match points on the negative real axis in rad/s,
# and why
FITS = {
    "stripline_indefinite": (6, (31652, 134395, 327885, 66936097, 71107527, 86403428, 605707984),
                             "chosen by its pole count and match points so that its E has a negative eigenvalue "
                             "and its unenforced transient grows; the passivity test must catch it and "
                             "enforcement repair it"),
}
# the stimulus's edge, 0 to 100 percent, where a case states one other than the paper's 1 ps, and why
EDGES = {
    "stripline_indefinite": (250e-12, "the edge's knee, 0.5 over its 10 to 90 percent time, lies near f_max, "
                                      "so the stimulus stays within the band that the model is fitted over"),
}
HERE = Path(__file__).resolve().parent
# the circuit of benches/stripline.sp on the ports: the lower strip driven through 50 ohm and loaded in 50 ohm,
# the upper strip bridged by 50 ohm, across which the response is read
BENCH = ("* bench source = IN1 50", "* bench load = OUT1 0 50", "* bench load = IN2 OUT2 50",
         "* bench observe = IN2 OUT2")


class CaseError(Exception):
    pass


# partial inductance

def filament_term(x, distance):
    return x * np.arcsinh(x / distance) - np.hypot(x, distance)


def partial_inductance(first_length, second_length, offset, distance):
    """Mutual partial inductance of two parallel filaments at the given distance.

    The second starts offset metres along the axis past the start of the first.
    With a bar's own geometric mean distance it gives the bar's self inductance.
    """
    g = filament_term
    total = (g(offset + second_length, distance) - g(offset + second_length - first_length, distance)
             - g(offset, distance) + g(offset - first_length, distance))
    return MU0 / (4 * math.pi) * total


def own_distance(width=WIDTH, thickness=THICKNESS):
    return GMD_FACTOR * (width + thickness)


def inductance_matrix(segments, length=LENGTH, width=WIDTH, thickness=THICKNESS, pitch=WIDTH + GAP):
    """Partial inductances of both strips, strip 1 segments first; pitch is the centre distance."""
    piece = length / segments
    branches = [(strip, number * piece) for strip in (1, 2) for number in range(segments)]
    matrix = np.empty((len(branches), len(branches)))
    for row, (strip, start) in enumerate(branches):
        for column, (other, other_start) in enumerate(branches):
            distance = own_distance(width, thickness) if strip == other else pitch
            matrix[row, column] = partial_inductance(piece, piece, other_start - start, distance)
    check_positive_definite(matrix)
    return matrix


def check_positive_definite(matrix):
    try:
        np.linalg.cholesky(matrix)
    except np.linalg.LinAlgError:
        least = np.linalg.eigvalsh(matrix)[0]
        raise CaseError(f"the partial inductance matrix is not positive definite "
                        f"(least eigenvalue {least:.3e} H)") from None


# capacitance per length

def single_strip(width=WIDTH, height=HEIGHT, permittivity=PERMITTIVITY):
    """Effective permittivity and impedance of a thin microstrip, after Hammerstad and Jensen."""
    u = width / height
    a = (1 + math.log((u**4 + (u / 52) ** 2) / (u**4 + 0.432)) / 49
         + math.log(1 + (u / 18.1) ** 3) / 18.7)
    b = 0.564 * ((permittivity - 0.9) / (permittivity + 3)) ** 0.053
    effective = (permittivity + 1) / 2 + (permittivity - 1) / 2 * (1 + 10 / u) ** (-a * b)
    shape = 6 + (2 * math.pi - 6) * math.exp(-((30.666 / u) ** 0.7528))
    air = FREE_SPACE_IMPEDANCE / (2 * math.pi) * math.log(shape / u + math.sqrt(1 + (2 / u) ** 2))
    return effective, air / math.sqrt(effective)


def ground_capacitance(width=WIDTH, height=HEIGHT, permittivity=PERMITTIVITY):
    effective, impedance = single_strip(width, height, permittivity)
    return math.sqrt(effective) / (LIGHT * impedance)


def coupling_capacitance(width=WIDTH, gap=GAP, height=HEIGHT, permittivity=PERMITTIVITY):
    """Mutual capacitance of two coupled microstrips, half the odd less the even mode capacitance.

    The mode capacitances are those of Garg and Bahl, Characteristics of Coupled
    Microstriplines; the gap term in air is the coplanar-strips conformal map.
    """
    effective, _ = single_strip(width, height, permittivity)
    plate = EPSILON0 * permittivity * width / height
    fringe = (ground_capacitance(width, height, permittivity) - plate) / 2
    shield = math.exp(-0.1 * math.exp(2.33 - 2.53 * width / height))
    fringe_even = (fringe / (1 + shield * height / gap * math.tanh(8 * gap / height))
                   * (permittivity / effective) ** 0.25)
    modulus = gap / (gap + 2 * width)
    gap_air = EPSILON0 * ellipk(1 - modulus**2) / ellipk(modulus**2)
    gap_dielectric = (EPSILON0 * permittivity / math.pi * math.log(1 / math.tanh(math.pi * gap / (4 * height)))
                      + 0.65 * fringe * (0.02 * math.sqrt(permittivity) * height / gap + 1 - permittivity**-2))
    even = plate + fringe + fringe_even
    odd = plate + fringe + gap_air + gap_dielectric
    return (odd - even) / 2


def shorted_resonance(length=LENGTH):
    """Half-wave resonance of one strip with both ends to the plane, from its per-length L and C.

    The inductance is the whole strip's partial self inductance per length and the
    capacitance counts the coupling as if the other strip were held at the plane,
    so the figure errs low.
    """
    inductance = partial_inductance(length, length, 0.0, own_distance()) / length
    capacitance = ground_capacitance() + coupling_capacitance()
    return 1 / (2 * length * math.sqrt(inductance * capacitance))


# netlist

def node_names(strip, segments):
    names = [f"s{strip}_{number}" for number in range(segments + 1)]
    if strip == 1:
        names[0], names[-1] = "IN1", "OUT1"
    else:
        names[0], names[segments // 2], names[-1] = "IN2", "OUT3", "OUT2"
    return names


def number(value):
    mantissa, exponent = f"{value:.6e}".split("e")
    return f"{float(mantissa):g}e{int(exponent)}"


def stated_lines(name):
    lines = []
    if name in FITS:
        order, points, reason = FITS[name]
        lines += [f"* fit = {order} poles at {' '.join(str(point) for point in points)} rad/s",
                  f"* fit reason: {reason}"]
    if name in EDGES:
        edge, reason = EDGES[name]
        lines += [f"* stimulus edge = {number(edge)} s", f"* stimulus edge reason: {reason}"]
    return lines


def case_lines(name, segments, f_max):
    if segments < 2 or segments % 2:
        raise CaseError(f"{name}: {segments} segments; OUT3 needs an even count of at least 2")
    piece = LENGTH / segments
    matrix = inductance_matrix(segments)
    resistance = RESISTIVITY * piece / (WIDTH * THICKNESS)
    ground = ground_capacitance() * piece
    coupling = coupling_capacitance() * piece
    resonance = shorted_resonance()
    nodes = {strip: node_names(strip, segments) for strip in (1, 2)}
    shares = [0.5 if position in (0, segments) else 1.0 for position in range(segments + 1)]

    lines = [
        f"* {name}: two parallel printed striplines over a ground plane, {segments} segments a strip",
        "* after On Passivity of the Super Node Algorithm for EM Modeling of Interconnect Systems, sections IV and VII.A",
        f"* strips {WIDTH * 1e3:g} mm wide and {LENGTH * 1e3:g} mm long, {THICKNESS * 1e6:g} um copper, "
        f"{GAP * 1e3:g} mm apart, on {HEIGHT * 1e3:g} mm FR-4 of relative permittivity {PERMITTIVITY:g}",
        f"* f_max = {number(f_max)} Hz",
        f"* f_max reason: {REASONS[name]}",
        *stated_lines(name),
        f"* first resonance with the ports shorted: {resonance / 1e9:.2f} GHz "
        "(half wave, per-length partial L and C)",
        "* stimulus in the paper: 50 ohm source, 1 ns pulse with 1 ps edges",
        *BENCH,
        "* written by tests/cases/striplines.py, not edited by hand",
        "",
        f".subckt {name} {' '.join(PORTS)}",
    ]

    inductors = []
    for strip in (1, 2):
        lines.append(f"* strip {strip} segments")
        for segment in range(1, segments + 1):
            left, right = nodes[strip][segment - 1], nodes[strip][segment]
            middle = f"s{strip}_{segment}_m"
            inductor = f"L{strip}_{segment}"
            inductors.append(inductor)
            lines.append(f"R{strip}_{segment} {left} {middle} {resistance:.6e}")
            lines.append(f"{inductor} {middle} {right} {matrix[len(inductors) - 1, len(inductors) - 1]:.6e}")

    lines.append("* capacitance to the plane")
    for strip in (1, 2):
        for position, node in enumerate(nodes[strip]):
            lines.append(f"CG{strip}_{position} {node} 0 {ground * shares[position]:.6e}")

    lines.append("* coupling capacitance")
    for position, share in enumerate(shares):
        lines.append(f"CC_{position} {nodes[1][position]} {nodes[2][position]} {coupling * share:.6e}")

    lines.append("* mutual inductance")
    for row, first in enumerate(inductors):
        for column in range(row + 1, len(inductors)):
            factor = matrix[row, column] / math.sqrt(matrix[row, row] * matrix[column, column])
            lines.append(f"K{first}_{inductors[column]} {first} {inductors[column]} {factor:.6e}")

    lines.append(".ends")
    return lines


def write_case(name, segments, f_max, folder):
    path = Path(folder) / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(case_lines(name, segments, f_max)) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the stripline case netlists.")
    parser.add_argument("--out", default=str(HERE), help="folder for the .spice files")
    arguments = parser.parse_args(argv)
    try:
        for name, segments in SEGMENTS.items():
            print(write_case(name, segments, F_MAX[name], arguments.out))
    except CaseError as error:
        raise SystemExit(f"striplines: {error}") from None


if __name__ == "__main__":
    main()
