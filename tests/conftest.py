import os
import re
import subprocess
from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def pending_keys():
    keys = set()
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def listed_miss(name):
    """A failing case that stays in: it must stand on signoff/pending as miss:NAME, and fails once it passes."""
    key = f"miss:{name}"
    if key not in pending_keys():
        raise AssertionError(f"{key} is not on signoff/pending")
    return pytest.mark.xfail(strict=True, reason=f"{key}, listed on signoff/pending")


def plain_flop(folder, netlist, subckt, ports, sources, ramp, models):
    """A flop in one ngspice deck written apart from the characteriser's: the supplies, each source of sources
    (pin to a level in volts or a list of (time, volts) breakpoints), a clock pulse at 0.1 ns that stores the
    data pins' first levels, a clock edge at 3 ns of the given ramp, and 0.5 fF on Q. Returns Q at 4.9 ns and
    the clock-to-Q delay at half the supply, or None where Q does not cross."""
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    lines = [f"* {subckt} at one data time", f'.lib "{models}" tt', ".temp 25", f'.include "{Path(netlist).resolve()}"',
             "vpwr VPWR 0 1.8", "vpb VPB 0 1.8", "vgnd VGND 0 0", "vnb VNB 0 0",
             f"vclk CLK 0 pwl(0 0 0.1n 0 0.12n 1.8 0.6n 1.8 0.62n 0 3n 0 {3e-9 + ramp:.6e} 1.8)"]
    for pin, source in sources.items():
        if isinstance(source, list):
            source = "pwl(" + " ".join(f"{time:.6e} {value}" for time, value in source) + ")"
        lines.append(f"v{pin.lower()} {pin} 0 {source}")
    lines += [f"x1 {' '.join(ports)} {subckt}", "cq Q 0 0.5f", ".tran 1p 5n", ".meas tran q_end find v(q) at=4.9n",
              ".meas tran delay trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 cross=1 td=3n", ".end", ""]
    (folder / "point.sp").write_text("\n".join(lines))
    output = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1")).stdout
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", output, re.M))
    assert "q_end" in found, output
    return float(found["q_end"]), float(found["delay"]) if "delay" in found else None


def edge(cross, ramp, before, after):
    """Breakpoints of a straight ramp centred on cross."""
    return [(cross - ramp / 2, before), (cross + ramp / 2, after)]


def flop_timings(slews, loads):
    """A flop's clock and clear arcs, each table 2 x 2 over slews and loads, for tests of its group."""
    from fewer_nodes.liberty.writer import Timing

    table = [[3e-10, 4e-10], [5e-10, 6e-10]]
    return [Timing("CLK", "Q", "non_unate", None, slews, loads,
                   {name: table for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")},
                   "rising_edge"),
            Timing("RESET_B", "Q", "positive_unate", None, slews, loads, {"cell_fall": table, "fall_transition": table},
                   "clear")]
