import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from fewer_nodes.reduction.network import assemble
from fewer_nodes.spice.netlist import read_netlist

GENERATOR = Path(__file__).parent / "cases" / "striplines.py"
spec = importlib.util.spec_from_file_location("striplines", GENERATOR)
striplines = importlib.util.module_from_spec(spec)
spec.loader.exec_module(striplines)

MU0 = 4e-7 * math.pi
F_MAX_LINE = re.compile(r"^\* f_max = (\S+) Hz$", re.MULTILINE)


@pytest.mark.parametrize("length", [striplines.LENGTH / 4, striplines.LENGTH])
def test_bar_self_inductance_against_rosa(length):
    sides = striplines.WIDTH + striplines.THICKNESS
    rosa = MU0 * length / (2 * math.pi) * (math.log(2 * length / sides) + 0.5 + 0.2235 * sides / length)
    own = striplines.partial_inductance(length, length, 0.0, striplines.own_distance())
    assert own == pytest.approx(rosa, rel=0.01)


def test_far_bars_against_filament_formula():
    length, distance = 1e-3, 20e-3
    grover = MU0 / (2 * math.pi) * (length * math.asinh(length / distance)
                                   - math.hypot(length, distance) + distance)
    assert striplines.partial_inductance(length, length, 0.0, distance) == pytest.approx(grover, rel=1e-9)

    first, second, offset, distance = 1e-3, 2e-3, 5e-3, 30e-3
    centres = math.hypot(distance, offset + second / 2 - first / 2)
    dipole = MU0 * first * second / (4 * math.pi * centres)
    assert striplines.partial_inductance(first, second, offset, distance) == pytest.approx(dipole, rel=0.01)


def test_coarse_case_reads_and_assembles():
    netlist = read_netlist(GENERATOR.parent / "stripline_coarse.spice")
    counts = netlist.counts()
    assert (counts["R"], counts["L"], counts["K"], counts["C"]) == (8, 8, 28, 15)
    assert netlist.ports == ["IN1", "OUT1", "IN2", "OUT2", "OUT3"]

    network = assemble(netlist)
    assert network.datum == "0"
    assert network.L.toarray() == pytest.approx(striplines.inductance_matrix(4), rel=1e-5)


def test_generator_writes_the_same_bytes(tmp_path):
    first = striplines.write_case("stripline_coarse", 4, 1e9, tmp_path / "first").read_bytes()
    second = striplines.write_case("stripline_coarse", 4, 1e9, tmp_path / "second").read_bytes()
    assert first == second


@pytest.mark.parametrize("name", sorted(striplines.SEGMENTS))
def test_committed_case_matches_generator(tmp_path, name):
    fresh = striplines.write_case(name, striplines.SEGMENTS[name], striplines.F_MAX[name], tmp_path)
    assert (GENERATOR.parent / f"{name}.spice").read_bytes() == fresh.read_bytes()


@pytest.mark.parametrize("name", sorted(striplines.SEGMENTS))
def test_f_max_line(name):
    text = (GENERATOR.parent / f"{name}.spice").read_text()
    values = F_MAX_LINE.findall(text)
    assert len(values) == 1
    assert float(values[0]) == striplines.F_MAX[name]


def test_inductance_not_positive_definite_is_refused():
    with pytest.raises(striplines.CaseError, match="not positive definite"):
        striplines.inductance_matrix(4, pitch=1e-6)
    with pytest.raises(striplines.CaseError):
        striplines.check_positive_definite(np.array([[1.0, 1.2], [1.2, 1.0]]) * 1e-9)
