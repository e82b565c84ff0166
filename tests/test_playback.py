import pytest

from fewer_nodes.spice.playback import PlaybackError, playback, read_waveform, stated_edge, worst_difference

SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
ROUT_OHMS = 50.0
STRIP_OHMS = 1.0
FEED_OHMS = 100.0
PLATEAU = (1e-12, 1.001e-9)

BENCH = """* bench source = IN1 50
* bench load = OUT1 0 50
* bench load = IN2 OUT2 50
* bench observe = IN2 OUT2
"""

STRIPS = BENCH + """* lower strip with the upper one fed from IN1
.subckt strips IN1 OUT1 IN2 OUT2 OUT3
r1 IN1 OUT1 {strip}
r2 IN1 IN2 {feed}
r3 OUT2 0 {ground}
r4 OUT3 0 1k
.ends
"""

APART = BENCH + """* upper strip grounded, apart from the lower one
.subckt strips IN1 OUT1 IN2 OUT2 OUT3
r1 IN1 OUT1 1
r2 IN2 0 100
r3 OUT2 0 100
r4 OUT3 0 1k
.ends
"""


def strips(folder, name, ground):
    path = folder / name
    path.write_text(STRIPS.format(strip=STRIP_OHMS, feed=FEED_OHMS, ground=ground))
    return path


def plateau(ground):
    """v(IN2) - v(OUT2) for a 1 V source, solved by hand."""
    lower = STRIP_OHMS + LOAD_OHMS
    upper = FEED_OHMS + ROUT_OHMS + ground
    both = lower * upper / (lower + upper)
    in1 = both / (SOURCE_OHMS + both)
    return in1 * ROUT_OHMS / upper


# worst difference

@pytest.mark.parametrize("reduced, time", [([0.5, 0.0, 0.0, -0.2], 0.0), ([0.2, 0.0, 0.0, -0.5], 3.0)])
def test_worst_difference_picks_the_larger(reduced, time):
    difference, at = worst_difference([0, 1, 2, 3], [0, 0, 0, 0], [0, 1, 2, 3], reduced)
    assert difference == pytest.approx(0.5)
    assert at == time


def test_worst_difference_interpolates_the_reduced_waveform():
    difference, at = worst_difference([0, 1, 2], [0, 0, 0], [0, 2], [0, 1])
    assert (difference, at) == (pytest.approx(1.0), 2.0)


def test_reduced_waveform_short_of_the_span_fails():
    with pytest.raises(PlaybackError, match="reduced waveform covers"):
        worst_difference([0, 1, 2, 3], [0, 1, 1, 0], [0, 1, 2], [0, 1, 1])


# waveform files

@pytest.mark.parametrize("text, where", [("0 0\nabc\n4e-9 0\n", "stripline.txt:2: 'abc'"),
                                         ("0 0\n2e-9 nan\n4e-9 0\n", "stripline.txt:2: .* not finite"),
                                         ("0 0\n2e-9 0\n", "stripline.txt:2: .* ends at"),
                                         ("", "stripline.txt: .* empty")])
def test_bad_waveform_fails_naming_the_file_and_line(tmp_path, text, where):
    path = tmp_path / "stripline.txt"
    path.write_text(text)
    with pytest.raises(PlaybackError, match=where):
        read_waveform(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(PlaybackError, match="absent.txt"):
        read_waveform(tmp_path / "absent.txt")


# netlists

def test_missing_netlist_fails(tmp_path):
    full = strips(tmp_path, "full.spice", 100)
    with pytest.raises(PlaybackError, match="absent.spice"):
        playback(full, tmp_path / "absent.spice", tmp_path / "run")


def test_other_ports_fail(tmp_path):
    full = strips(tmp_path, "full.spice", 100)
    other = tmp_path / "other.spice"
    other.write_text(full.read_text().replace("OUT2 OUT3", "OUT3 OUT2", 1))
    with pytest.raises(PlaybackError, match="other.spice.*OUT3 OUT2"):
        playback(full, other, tmp_path / "run")


def test_case_without_a_bench_fails(tmp_path):
    full = strips(tmp_path, "full.spice", 100)
    bare = tmp_path / "bare.spice"
    bare.write_text(full.read_text().replace(BENCH, ""))
    with pytest.raises(PlaybackError, match="states no bench"):
        playback(bare, bare, tmp_path / "run")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(full.read_text().replace("* bench load = OUT1 0 50", "* bench load = OUT1 0"))
    with pytest.raises(PlaybackError, match="not a bench source, load or observe line"):
        playback(garbled, garbled, tmp_path / "run")


# ngspice runs

def test_full_response_at_zero_fails(tmp_path):
    apart = tmp_path / "apart.spice"
    apart.write_text(APART)
    with pytest.raises(PlaybackError, match="apart.spice.*0 V"):
        playback(apart, apart, tmp_path / "run")


def test_netlist_against_itself(tmp_path):
    full = strips(tmp_path, "full.spice", 100)
    result = playback(full, full, tmp_path / "run")
    assert result.peak_volts == pytest.approx(plateau(100), rel=0.01)
    assert result.difference_volts == pytest.approx(0, abs=1e-12)
    assert result.error_percent == pytest.approx(0, abs=1e-9)
    assert result.samples > 4e-9 / 0.1e-12


def test_changed_resistor_gives_the_hand_difference(tmp_path):
    full = strips(tmp_path, "full.spice", 100)
    reduced = strips(tmp_path, "reduced.spice", 200)
    result = playback(full, reduced, tmp_path / "run")
    difference = plateau(100) - plateau(200)
    assert result.difference_volts == pytest.approx(difference, rel=0.01)
    assert result.error_percent == pytest.approx(100 * difference / plateau(100), rel=0.01)
    assert PLATEAU[0] - 1e-15 <= result.difference_time <= PLATEAU[1] + 1e-15
    (pair,) = result.observed
    assert pair.label == "IN2 to OUT2" and pair.own_percent() == pytest.approx(result.error_percent)


def test_each_observed_pair_against_its_own_peak(tmp_path):
    """The quiet pair, OUT2 to ground, is small beside the driven one, so its own-peak error is the larger."""
    full = strips(tmp_path, "full.spice", 100)
    text = full.read_text().replace("* bench observe = IN2 OUT2", "* bench observe = IN1 0\n* bench observe = OUT2 0")
    full.write_text(text)
    reduced = strips(tmp_path, "reduced.spice", 200)
    reduced.write_text(text.replace("r3 OUT2 0 100", "r3 OUT2 0 200"))
    result = playback(full, reduced, tmp_path / "run")
    driven, quiet = result.observed

    def levels(ground):
        """v(IN1) and v(OUT2) for a 1 V source, solved by hand."""
        lower, upper = STRIP_OHMS + LOAD_OHMS, FEED_OHMS + ROUT_OHMS + ground
        in1 = lower * upper / (lower + upper) / (SOURCE_OHMS + lower * upper / (lower + upper))
        return in1, in1 * ground / upper

    (in1, out2), (in1_reduced, out2_reduced) = levels(100), levels(200)
    assert (driven.peak_volts, quiet.peak_volts) == (pytest.approx(in1, rel=0.01), pytest.approx(out2, rel=0.01))
    assert quiet.own_percent() == pytest.approx(100 * (out2_reduced - out2) / out2, rel=0.01)
    assert result.error_percent == pytest.approx(100 * (out2_reduced - out2) / in1, rel=0.01)
    assert quiet.own_percent() > result.error_percent


def test_stimulus_edge_is_the_papers_unless_stated(tmp_path):
    plain = tmp_path / "plain.spice"
    plain.write_text("* f_max = 1e9 Hz\n")
    assert stated_edge(plain) == 1e-12
    stated = tmp_path / "stated.spice"
    stated.write_text("* stimulus edge = 5e-10 s\n* stimulus edge reason: slower\n")
    assert stated_edge(stated) == 5e-10


@pytest.mark.parametrize("text, reason", [
    ("* stimulus edge = fast s\n", "is not"),
    ("* stimulus edge = -1e-10 s\n", "is not"),
    ("* stimulus edge = 1e-10\n", "is not"),
    ("* stimulus edge = 1e-10 s\n* stimulus edge = 2e-10 s\n", "stated 2 times"),
])
def test_garbled_or_repeated_stimulus_edge_fails(tmp_path, text, reason):
    path = tmp_path / "case.spice"
    path.write_text(text)
    with pytest.raises(PlaybackError, match=reason):
        stated_edge(path)
