import pytest

from fewer_nodes.liberty import maxcap
from fewer_nodes.liberty.errors import LibertyError
from fewer_nodes.liberty.grid import MAX_TRANSITION
from fewer_nodes.liberty.maxcap import TOLERANCE, Search, secant


def linear(intercept, slope):
    def evaluate(round_number, loads):
        return {pin: [(intercept + slope * load, f"case {round_number}") for load in values]
                for pin, values in loads.items()}
    return evaluate


def test_linear_output_converges_in_two_rounds():
    found = secant(["Y"], linear(0.2e-9, 4e4), "test", 1e-12, log=lambda line: None)
    target = (MAX_TRANSITION - 0.2e-9) / 4e4
    assert found["Y"].max_capacitance == pytest.approx(target, rel=1e-4)
    assert len(found["Y"].loads) == 3


def test_round_limit_just_reached_and_just_missed(monkeypatch):
    monkeypatch.setattr(maxcap, "ROUNDS", 2)
    secant(["Y"], linear(0.2e-9, 4e4), "test", 1e-12, log=lambda line: None)
    monkeypatch.setattr(maxcap, "ROUNDS", 1)
    with pytest.raises(LibertyError, match="test Y: max capacitance search did not come within"):
        secant(["Y"], linear(0.2e-9, 4e4), "test", 1e-12, log=lambda line: None)


def test_tolerance_edge():
    inside = Search("Y")
    inside.add(30e-15, MAX_TRANSITION * (1 + 0.99 * TOLERANCE), "case")
    assert inside.max_capacitance == 30e-15
    outside = Search("Y")
    outside.add(30e-15, MAX_TRANSITION * (1 + 1.01 * TOLERANCE), "case")
    assert outside.max_capacitance is None
    below = Search("Y")
    below.add(30e-15, MAX_TRANSITION * (1 - 1.01 * TOLERANCE), "case")
    assert below.max_capacitance is None


def test_transition_that_does_not_grow_fails():
    with pytest.raises(LibertyError, match="does not grow with load"):
        secant(["Y"], linear(0.5e-9, 0.0), "test", 1e-12, log=lambda line: None)


def test_secant_step_is_bounded_and_uses_last_two_in_either_order():
    growing = Search("Y")
    growing.add(10e-15, 0.2e-9, "case")
    growing.add(20e-15, 0.21e-9, "case")
    assert growing.next_load("test") == pytest.approx(80e-15)
    reversed_order = Search("Y")
    reversed_order.add(40e-15, 1.7e-9, "case")
    reversed_order.add(10e-15, 0.7e-9, "case")
    assert reversed_order.next_load("test") == pytest.approx(10e-15 + 0.8e-9 / (1.0e-9 / 30e-15))


def test_each_output_is_searched():
    def evaluate(round_number, loads):
        slopes = {"COUT": 5e4, "SUM": 3e4}
        return {pin: [(0.1e-9 + slopes[pin] * load, "case") for load in values] for pin, values in loads.items()}

    found = secant(["COUT", "SUM"], evaluate, "test", 1e-12, log=lambda line: None)
    assert found["COUT"].max_capacitance == pytest.approx(1.4e-9 / 5e4, rel=1e-4)
    assert found["SUM"].max_capacitance == pytest.approx(1.4e-9 / 3e4, rel=1e-4)


LOADS = [1e-15, 10e-15, 40e-15]
NS = 1e-9


def test_crossing_between_loads_by_hand():
    # 1.2 ns at 10 fF and 1.8 ns at 40 fF reach 1.5 ns halfway, at 25 fF
    assert maxcap.crossing(LOADS, [0.3 * NS, 1.2 * NS, 1.8 * NS]) == pytest.approx(25e-15)


def test_slew_at_the_last_load_under_the_limit_gives_the_last_load():
    # a fast corner: the slowest slew at the last load is 1.4 ns, short of 1.5 ns
    assert maxcap.crossing(LOADS, [0.3 * NS, 0.9 * NS, 1.4 * NS]) == 40e-15
    assert maxcap.crossing(LOADS, [0.3 * NS, 0.9 * NS, 1.5 * NS]) == pytest.approx(40e-15)
    assert maxcap.crossing(LOADS, [0.3 * NS, 0.9 * NS, 1.5001 * NS]) < 40e-15


def test_slowest_row_sets_the_limit_in_both_orders():
    slow, fast = (LOADS, [0.3 * NS, 1.2 * NS, 1.8 * NS]), (LOADS, [0.2 * NS, 0.6 * NS, 1.4 * NS])
    assert maxcap.table_limits({"Y": [slow, fast]}) == {"Y": pytest.approx(25e-15)}
    assert maxcap.table_limits({"Y": [fast, slow]}) == {"Y": pytest.approx(25e-15)}


@pytest.mark.parametrize("loads, transitions", [
    (LOADS, [0.3 * NS, 1.2 * NS]),
    ([1e-15, 1e-15, 40e-15], [0.3 * NS, 1.2 * NS, 1.8 * NS]),
    ([], []),
])
def test_garbled_transition_row_fails(loads, transitions):
    with pytest.raises(LibertyError, match="increasing loads"):
        maxcap.crossing(loads, transitions)


def test_output_without_rows_fails():
    with pytest.raises(LibertyError, match="no transition row"):
        maxcap.table_limits({"Y": []})
