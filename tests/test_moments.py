import re

import numpy as np
import pytest

from fewer_nodes.reduction import moments, network as nets
from fewer_nodes.spice import netlist as spice
from fewer_nodes.spice import ngspice

LADDER = """* three-section RC ladder
.subckt ladder P Q
R1 P n1 100
R2 n1 n2 200
R3 n2 Q 300
C1 n1 0 1f
C2 n2 0 2f
C3 Q 0 3f
.ends
"""
NETS = {"w": ["P", "Q"]}
PINS = {"P": ("u_drv", "Y", "O"), "Q": ("u_load", "A", "I")}


@pytest.fixture
def ladder(tmp_path):
    path = tmp_path / "ladder.spice"
    path.write_text(LADDER)
    return nets.assemble(spice.read_netlist(path), ports=["P", "Q"])


def test_elmore_and_second_moment_by_hand(ladder):
    # m1 = 100 (6f) + 200 (5f) + 300 (3f) = 2.5 ps; m2 = sum of shared R C_k m1_k = 5.52e-24 s^2
    (sink,) = moments.sink_moments(ladder, NETS, PINS)
    assert sink.elmore == pytest.approx(2.5e-12, rel=1e-12)
    assert sink.second == pytest.approx(100 * 1e-15 * 0.6e-12 + 300 * 2e-15 * 1.6e-12 + 600 * 3e-15 * 2.5e-12,
                                        rel=1e-12)
    assert sink.d2m == pytest.approx(np.log(2) * 6.25e-24 / np.sqrt(5.52e-24), rel=1e-12)


def test_d2m_against_an_ngspice_step_response(ladder, tmp_path):
    # ngspice node names ignore case, so the ladder's P and Q are p and q here
    deck = "\n".join(["* ladder step", "v1 p 0 pwl(0 0 1e-16 1)", *LADDER.splitlines()[2:8],
                      ".control", "tran 1e-15 20p 0 1e-15", "meas tran delay when v(q)=0.5 rise=1",
                      f'echo "{ngspice.END_OF_POINTS}"', ".endc", ".end", ""])
    output = ngspice.run(ngspice.Run("ladder step", tmp_path / "run", deck))
    delay = float(re.search(r"^delay\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE).group(1))
    (sink,) = moments.sink_moments(ladder, NETS, PINS)
    assert sink.d2m == pytest.approx(delay, rel=0.02)


def test_quiet_neighbour_loads_the_driven_net(tmp_path):
    # a 1 fF coupling to a net held at 0 adds R (1f) to the sink's Elmore delay
    path = tmp_path / "pair.spice"
    path.write_text("* pair\n.subckt pair A B X Y\nR1 A B 100\nC1 B 0 1f\nR2 X Y 100\nC2 Y 0 1f\nCc B Y 1f\n.ends\n")
    network = nets.assemble(spice.read_netlist(path))
    found = moments.sink_moments(network, {"a": ["A", "B"], "x": ["X", "Y"]},
                                 {"A": ("u1", "Y", "O"), "B": ("u2", "A", "I"), "X": ("u3", "Y", "O"),
                                  "Y": ("u4", "A", "I")})
    assert [item.elmore for item in found] == pytest.approx([2e-13, 2e-13], rel=1e-12)


@pytest.mark.parametrize("order", [(1.0, 1.1), (1.1, 1.0)])
def test_differences_keep_their_sign_whichever_is_larger(order):
    full_delay, reduced_delay = order
    full = [moments.SinkMoments("w", "Q", full_delay, 1.0)]
    reduced = [moments.SinkMoments("w", "Q", reduced_delay, 1.0)]
    (row,) = moments.compare(full, reduced)
    assert row["elmore_error"] == pytest.approx(reduced_delay / full_delay - 1)


def test_net_with_two_drivers_fails(ladder):
    with pytest.raises(nets.NetworkError, match="2 drivers"):
        moments.sink_moments(ladder, NETS, {"P": ("u_drv", "Y", "O"), "Q": ("u_load", "Y", "O")})


def test_sink_missing_from_the_reduced_network_fails():
    with pytest.raises(nets.NetworkError, match="missing"):
        moments.compare([moments.SinkMoments("w", "Q", 1.0, 1.0)], [])
