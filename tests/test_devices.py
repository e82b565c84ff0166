import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from fewer_nodes.extraction import devices
from fewer_nodes.extraction.kit import kit
from fewer_nodes.spice import netlist as spice
from fewer_nodes.studies import onresistance

ROOT = Path(__file__).resolve().parent.parent
DRIVER = ROOT / "extract" / "extract.sh"
KIT = "sky130_fd_sc_hd__"
UNIT = 0.005
CORNER = "tt_025C_1v80"

# a221oi_1 gates as (gate net, polarity): (gate left edge, gate right edge, diffusion start, diffusion end),
# read off the layout's scnmos, scpmoshvt, ndiff and pdiff rects; every strip of these gates is alike
A221OI_1 = {
    ("C1", "n"): (79, 109, 27, 329),
    ("B2", "n"): (174, 204, 27, 329),
    ("B1", "n"): (247, 277, 27, 329),
    ("A1", "n"): (435, 465, 383, 617),
    ("A2", "n"): (526, 556, 383, 617),
    ("C1", "p"): (79, 109, 27, 329),
    ("B2", "p"): (163, 193, 27, 329),
    ("B1", "p"): (247, 277, 27, 329),
    ("A1", "p"): (435, 465, 383, 617),
    ("A2", "p"): (526, 556, 383, 617),
}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    project = tmp_path_factory.mktemp("extract")
    cells = [KIT + name for name in ("a221oi_1", "inv_1", "sdfrtp_4", "ebufn_8")]
    environment = {key: value for key, value in os.environ.items() if key not in ("KIT", "REFERENCE_CDL")}
    result = subprocess.run([str(DRIVER), *cells], cwd=project, env=dict(environment, PYTHON=sys.executable),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return project / "build"


def layout(cell):
    return kit().mag(KIT + cell)


def polarity(device):
    return "n" if "nfet" in device.model else "p"


def test_a221oi_1_sa_sb_from_layout(extracted):
    netlist = spice.read_netlist(extracted / "extracted" / f"{KIT}a221oi_1.spice")
    seen = set()
    for device in netlist.devices:
        key = (device.nodes[1].split(".")[0], polarity(device))
        left, right, start, end = A221OI_1[key]
        expected = ((left - start) * UNIT, (end - right) * UNIT)
        written = tuple(float(device.params.get(name, "nan")) for name in ("sa", "sb"))
        assert written == pytest.approx(expected, abs=1e-6), f"layout parameters differ on {key}"
        seen.add(key)
    assert seen == set(A221OI_1)


def test_sdfrtp_4_gate_of_three_diffusion_ends(extracted):
    cell = KIT + "sdfrtp_4"
    netlist = spice.read_netlist(extracted / "extracted" / f"{cell}.spice")
    found = devices.layout_parameters(netlist, devices.read_layout(layout("sdfrtp_4")),
                                      devices.read_placements(extracted / "magic" / cell / f"{cell}.res.ext"))
    name = next(name for name, stress in found.items() if (stress.gate.x0, stress.gate.y0) == (1467, 47))
    stress = found[name]
    assert (stress.gate.x0 * UNIT, stress.gate.y0 * UNIT) == pytest.approx((7.335, 0.235))
    assert len({(left, right) for _, left, right in stress.strips}) == 3
    assert stress.sa == pytest.approx(0.659, abs=5e-4)
    assert stress.sb == pytest.approx(0.577, abs=5e-4)
    device = next(device for device in netlist.devices if device.name == name)
    assert float(device.params["sa"]) == pytest.approx(stress.sa, rel=1e-5), "layout parameters differ"
    assert float(device.params["sb"]) == pytest.approx(stress.sb, rel=1e-5), "layout parameters differ"


def test_ebufn_8_identical_fingers_each_get_their_own_gate(extracted):
    cell = KIT + "ebufn_8"
    netlist = spice.read_netlist(extracted / "extracted" / f"{cell}.spice")
    found = devices.layout_parameters(netlist, devices.read_layout(layout("ebufn_8")),
                                      devices.read_placements(extracted / "magic" / cell / f"{cell}.res.ext"))
    assert len(found) == len(netlist.devices) == 38
    assert len({stress.gate for stress in found.values()}) == 38
    by_nets = {}
    for device in netlist.devices:
        nets = (device.model, *sorted(node.split(".")[0] for node in device.nodes))
        by_nets.setdefault(nets, []).append(device.name)
    assert max(len(names) for names in by_nets.values()) >= 6
    assert max(max(stress.sa, stress.sb) for stress in found.values()) > 5


def test_every_device_has_nrd_nrs_zero(extracted):
    for cell in ("a221oi_1", "inv_1", "sdfrtp_4", "ebufn_8"):
        for device in spice.read_netlist(extracted / "extracted" / f"{KIT}{cell}.spice").devices:
            assert (device.params.get("nrd"), device.params.get("nrs")) == ("0", "0"), "access resistance counted twice"


@pytest.mark.parametrize("device", ["X0", "X1"])
def test_inv_1_on_resistance_is_channel_plus_extracted_resistors(extracted, tmp_path, device):
    path = onresistance.measure(extracted / "extracted" / f"{KIT}inv_1.spice", device, CORNER, tmp_path)
    assert path.series > 100
    assert onresistance.agrees(path), f"on-resistance of {device} is {path.difference:+.2%} from the hand sum"


@pytest.mark.parametrize("device", ["X0", "X1"])
def test_on_resistance_fails_where_access_resistance_is_counted_twice(extracted, tmp_path, device):
    text = (extracted / "extracted" / f"{KIT}inv_1.spice").read_text()
    before = tmp_path / "before.spice"
    before.write_text(text.replace(" nrd=0 nrs=0", ""))
    path = onresistance.measure(before, device, CORNER, tmp_path / "run")
    assert path.difference > 0.05
    assert not onresistance.agrees(path)


@pytest.mark.parametrize("difference, agrees", [(0.0199, True), (0.0201, False), (-0.0201, False)])
def test_on_resistance_limit(difference, agrees):
    path = onresistance.OnPath("X0", "Y", "VGND", 1000.0 * (1 + difference), 800.0, 200.0)
    assert onresistance.agrees(path) == agrees


def test_effective_resistance_of_parallel_and_series_resistors():
    netlist = spice.Netlist("n", ["A"], [spice.Element("R0", ("A", "m"), 100.0), spice.Element("R1", ("m", "t"), 300.0),
                                         spice.Element("R2", ("m", "t"), 600.0)])
    assert onresistance.effective_resistance(netlist, "A", "t") == pytest.approx(300.0)
    assert onresistance.effective_resistance(netlist, "t", "A") == pytest.approx(300.0)
    with pytest.raises(onresistance.ResistanceError, match="not joined"):
        onresistance.effective_resistance(netlist, "A", "VGND.t0")


def test_on_resistance_of_missing_device_fails(extracted, tmp_path):
    with pytest.raises(onresistance.ResistanceError, match="no device X9"):
        onresistance.measure(extracted / "extracted" / f"{KIT}inv_1.spice", "X9", CORNER, tmp_path)


def test_on_resistance_of_a_cell_with_more_inputs_fails(extracted, tmp_path):
    with pytest.raises(onresistance.ResistanceError, match="would float"):
        onresistance.measure(extracted / "extracted" / f"{KIT}a221oi_1.spice", "X9", CORNER, tmp_path)
    with pytest.raises(onresistance.ResistanceError, match="not on a pin's net"):
        onresistance.measure(extracted / "extracted" / f"{KIT}a221oi_1.spice", "X0", CORNER, tmp_path)


def test_garbled_ngspice_current_fails():
    with pytest.raises(onresistance.ResistanceError, match="no current"):
        onresistance.read_current("current = nan\n", "test")
    with pytest.raises(onresistance.ResistanceError, match="no current"):
        onresistance.read_current("Error: no such vector\n", "test")


# synthetic layouts, in units of 5 nm

def write_layout(path, layers, tech="sky130A", scale="1 2"):
    lines = ["magic", f"tech {tech}", f"magscale {scale}"]
    for layer, rects in layers.items():
        lines.append(f"<< {layer} >>")
        lines += [f"rect {x0} {y0} {x1} {y1}" for x0, y0, x1, y1 in rects]
    lines.append("<< end >>")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_vertical_channel_is_measured_along_y(tmp_path):
    found = devices.read_layout(write_layout(tmp_path / "v.mag", {
        "scnmos": [(0, 100, 100, 130)],
        "ndiff": [(0, 40, 100, 100), (0, 130, 100, 300)],
    }))
    stress = devices.stress(found, "n", (0, 100), "test")
    assert (stress.sa, stress.sb) == pytest.approx((60 * UNIT, 170 * UNIT))
    assert (stress.width, stress.length) == pytest.approx((100 * UNIT, 30 * UNIT))


@pytest.mark.parametrize("short, long_", [(40, 200), (200, 40)])
def test_irregular_diffusion_by_the_width_weighted_rule(tmp_path, short, long_):
    # the left diffusion ends at two distances, one over each half of the width, in both orders
    found = devices.read_layout(write_layout(tmp_path / "i.mag", {
        "scnmos": [(300, 0, 330, 100)],
        "ndiff": [(300 - short, 0, 300, 50), (300 - long_, 50, 300, 100), (330, 0, 382, 100)],
    }))
    stress = devices.stress(found, "n", (300, 0), "test")
    half = 15
    expected = 1.0 / (0.5 / (short + half) + 0.5 / (long_ + half)) - half
    assert stress.sa == pytest.approx(expected * UNIT)
    assert stress.sb == pytest.approx(52 * UNIT)
    assert stress.sa < (short + long_) / 2 * UNIT


def test_distance_runs_across_a_neighbouring_gate(tmp_path):
    found = devices.read_layout(write_layout(tmp_path / "g.mag", {
        "scnmos": [(100, 0, 130, 100), (200, 0, 230, 100)],
        "ndiff": [(48, 0, 100, 100), (130, 0, 200, 100), (230, 0, 282, 100)],
    }))
    first, second = devices.stress(found, "n", (100, 0), "t"), devices.stress(found, "n", (200, 0), "t")
    assert (first.sa, first.sb) == pytest.approx((52 * UNIT, 152 * UNIT))
    assert (second.sa, second.sb) == pytest.approx((152 * UNIT, 52 * UNIT))


def test_gate_that_is_not_a_rectangle_fails(tmp_path):
    found = devices.read_layout(write_layout(tmp_path / "l.mag", {
        "scnmos": [(100, 0, 130, 100), (100, 100, 160, 130)],
        "ndiff": [(48, 0, 100, 130), (130, 0, 182, 100)],
    }))
    with pytest.raises(devices.DeviceError, match="not a rectangle"):
        devices.stress(found, "n", (100, 0), "test")


def test_corner_outside_every_gate_fails(tmp_path):
    found = devices.read_layout(write_layout(tmp_path / "o.mag", {
        "scnmos": [(100, 0, 130, 100)], "ndiff": [(48, 0, 100, 100), (130, 0, 182, 100)]}))
    with pytest.raises(devices.DeviceError, match="lies in 0 gate shapes"):
        devices.stress(found, "n", (50, 0), "test")
    with pytest.raises(devices.DeviceError, match="lies in 0 gate shapes"):
        devices.stress(found, "p", (100, 0), "test")


@pytest.mark.parametrize("sa, sb, fits", [(0.26, 0.26, True), (0.2601, 0.26, False), (0.26, 0.2601, False)])
def test_sa_sb_past_the_diffusion_fail(sa, sb, fits):
    if fits:
        devices.check_extent(sa, sb, 0.26, 0.26, "test")
    else:
        with pytest.raises(devices.DeviceError, match="do not fit the diffusion"):
            devices.check_extent(sa, sb, 0.26, 0.26, "test")


def inv_1_parts(extracted):
    cell = KIT + "inv_1"
    netlist = spice.read_netlist(extracted / "magic" / cell / f"{cell}.coupled.spice")
    text = (extracted / "magic" / cell / f"{cell}.res.ext").read_text()
    return netlist, text


def test_device_matching_no_line_fails(extracted, tmp_path):
    netlist, text = inv_1_parts(extracted)
    placements = tmp_path / "p.res.ext"
    placements.write_text(re.sub(r'"Y\.t0"', '"Y.t9"', text))
    with pytest.raises(devices.DeviceError, match="matches 0 device lines"):
        devices.layout_parameters(netlist, devices.read_layout(layout("inv_1")), devices.read_placements(placements))


def test_device_matching_two_lines_fails(extracted, tmp_path):
    netlist, text = inv_1_parts(extracted)
    placements = tmp_path / "p.res.ext"
    device_lines = [line for line in text.splitlines() if line.startswith("device")]
    placements.write_text(text + device_lines[0] + "\n")
    with pytest.raises(devices.DeviceError, match="matches 2 device lines"):
        devices.layout_parameters(netlist, devices.read_layout(layout("inv_1")), devices.read_placements(placements))


def test_gate_of_another_size_fails(extracted, tmp_path):
    netlist, text = inv_1_parts(extracted)
    changed = spice.Netlist(netlist.name, netlist.ports, netlist.elements,
                            [spice.Device(device.name, device.nodes, device.model, {**device.params, "w": "0.64"})
                             for device in netlist.devices])
    placements = tmp_path / "p.res.ext"
    placements.write_text(text)
    with pytest.raises(devices.DeviceError, match="not w=0.64"):
        devices.layout_parameters(changed, devices.read_layout(layout("inv_1")), devices.read_placements(placements))


@pytest.mark.parametrize("line, message", [
    ("device msubckt sky130_fd_pr__nfet_01v8 120 47\n", "garbled device line"),
    ('device msubckt sky130_fd_pr__nfet_01v8 120 47 121 48 "A.t0"\n', "fewer than three terminals"),
])
def test_garbled_placements_fail(tmp_path, line, message):
    placements = tmp_path / "p.res.ext"
    placements.write_text("scale 1000 1 500000\n" + line)
    with pytest.raises(devices.DeviceError, match=message):
        devices.read_placements(placements)


def test_missing_placements_fail(tmp_path):
    with pytest.raises(devices.DeviceError, match="cannot read"):
        devices.read_placements(tmp_path / "absent.res.ext")
    (tmp_path / "empty.res.ext").write_text("scale 1000 1 500000\n")
    with pytest.raises(devices.DeviceError, match="no device lines"):
        devices.read_placements(tmp_path / "empty.res.ext")


@pytest.mark.parametrize("layers, message, tech", [
    ({"scnmos": [(0, 0, 0, 10)]}, "no area", "sky130A"),
    ({"scnmos": [(0, 0, 30, 10)]}, "no known unit", "nokit"),
    ({"scnmosfoo": [(0, 0, 30, 10)]}, "not known", "sky130A"),
])
def test_garbled_layout_fails(tmp_path, layers, message, tech):
    with pytest.raises(devices.DeviceError, match=message):
        devices.read_layout(write_layout(tmp_path / "g.mag", layers, tech=tech))


def test_layout_rect_with_three_numbers_fails(tmp_path):
    path = tmp_path / "r.mag"
    path.write_text("magic\ntech sky130A\nmagscale 1 2\n<< ndiff >>\nrect 0 0 10\n")
    with pytest.raises(devices.DeviceError, match="garbled rect"):
        devices.read_layout(path)


def test_reader_takes_sa_with_a_unit_suffix_as_metres(tmp_path):
    path = tmp_path / "d.spice"
    path.write_text("* d\n.subckt d a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.26u sb=0.3 nrd=0\n.ends\n")
    device = spice.read_netlist(path).devices[0]
    assert (device.params["sa"], device.params["sb"], device.params["nrd"]) == ("0.26", "0.3", "0")
