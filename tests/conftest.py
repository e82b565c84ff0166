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


def plain_flop(folder, netlist, subckt, ports, runs, ramp, models):
    """A flop in one ngspice deck written apart from the characteriser's, with one transient for each run of runs
    (a name to its sources, each pin to a level in volts or a list of (time, volts) breakpoints): the supplies,
    a clock pulse at 0.1 ns that stores the data pins' first levels, a clock edge at 3 ns of the given ramp, and
    0.5 fF on Q. Every run sets the same pins. Returns, for each run, Q at 4.9 ns and the clock-to-Q delay at
    half the supply, or None where Q does not cross."""
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")

    def breakpoints(source):
        points = source if isinstance(source, list) else [(0, source)]
        return " ".join(f"{time:.6e} {value}" for time, value in points)

    first = next(iter(runs.values()))
    lines = [f"* {subckt} at one data time", f'.lib "{models}" tt', ".temp 25", f'.include "{Path(netlist).resolve()}"',
             "vpwr VPWR 0 1.8", "vpb VPB 0 1.8", "vgnd VGND 0 0", "vnb VNB 0 0",
             f"vclk CLK 0 pwl(0 0 0.1n 0 0.12n 1.8 0.6n 1.8 0.62n 0 3n 0 {3e-9 + ramp:.6e} 1.8)"]
    lines += [f"v{pin.lower()} {pin} 0 pwl({breakpoints(source)})" for pin, source in first.items()]
    lines += [f"x1 {' '.join(ports)} {subckt}", "cq Q 0 0.5f", ".control"]
    for name, sources in runs.items():
        assert sources.keys() == first.keys(), f"run {name} sets other pins"
        lines += [f"alter @v{pin.lower()}[pwl] = [ {breakpoints(source)} ]" for pin, source in sources.items()]
        lines += ["tran 1p 5n", "meas tran q_end find v(q) at=4.9n",
                  "meas tran delay trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 cross=1 td=3n",
                  f'echo "run {name} q_end $&q_end delay $&delay"', "destroy all"]
    lines += [".endc", ".end", ""]
    (folder / "point.sp").write_text("\n".join(lines))
    output = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1")).stdout
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["run"] and words[1] in runs:
            values = dict(zip(words[2::2], words[3::2]))
            assert re.match(r"^[-+0-9.eE]+$", values.get("q_end", "")), output
            delay = values.get("delay", "")
            found[words[1]] = float(values["q_end"]), float(delay) if re.match(r"^[-+0-9.eE]+$", delay) else None
    assert found.keys() == runs.keys(), output
    return found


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
