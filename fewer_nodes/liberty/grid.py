"""Table indices, input ramps and transient windows."""

TYPICAL_CORNER = "tt_025C_1v80"
MAX_TRANSITION = 1.5e-9
SLEW_FIRST, SLEW_LAST, SLEW_COUNT = 10e-12, 1.5e-9, 7
LOAD_FIRST, LOAD_COUNT = 0.5e-15, 7
DIGITS = 7
RAMP_START = 20e-12
STEPS_PER_TRANSITION = 40
SETTLE_TRANSITIONS = 20
SETTLE_TIME = 1e-9


def rounded(value, unit):
    return round(value / unit, DIGITS) * unit


def geometric(first, last, count, unit):
    ratio = (last / first) ** (1.0 / (count - 1))
    return tuple(rounded(first * ratio**index, unit) for index in range(count))


def slew_index(header):
    return geometric(SLEW_FIRST, SLEW_LAST, SLEW_COUNT, header.time_scale)


def load_index(max_capacitance, header):
    return geometric(LOAD_FIRST, max_capacitance, LOAD_COUNT, header.capacitance_scale)


def full_ramp(slew, header, edge):
    """0 to 100 percent time of a straight ramp whose table slew is slew.

    Liberty scales a table transition by slew_derate_from_library to get the time between the
    slew thresholds, and the ramp is stretched from that span to the full swing.
    """
    return slew * header.slew_derate / header.slew_fraction(edge)


def expected_transition(ramp, load, reference_load):
    """A short guess of the output transition, from which the time step follows.

    reference_load is a load at which the cell reaches about MAX_TRANSITION, so the guess scales
    with load from there. A slow input stretches the output too, hence the ramp term.
    """
    return 10e-12 + MAX_TRANSITION * load / reference_load + 0.05 * ramp


def window(ramp, load, reference_load):
    """Time step and stop time; the deck ends each transient early once the output has switched."""
    transition = expected_transition(ramp, load, reference_load)
    step = transition / STEPS_PER_TRANSITION
    stop = RAMP_START + ramp + SETTLE_TIME + SETTLE_TRANSITIONS * transition
    return step, stop
