import pytest

from fewer_nodes.extraction.kit import Kit
from fewer_nodes.liberty.arcs import cases, sensitising_states, timing_arcs
from fewer_nodes.liberty.cells import Cell, Output, area, cell
from fewer_nodes.liberty.errors import LibertyError
from fewer_nodes.liberty.function import Function

A221OI = cell("a221oi_1")


def test_function_precedence_and_forms():
    # xor binds tighter than and, which binds tighter than or
    xor_and = Function("A ^ B & C")
    assert xor_and({"A": 1, "B": 0, "C": 1}) == 1
    assert xor_and({"A": 1, "B": 1, "C": 1}) == 0
    assert Function("A | B & C")({"A": 0, "B": 1, "C": 0}) == 0
    assert Function("A B + C")({"A": 1, "B": 1, "C": 0}) == 1
    assert Function("A' * !B")({"A": 0, "B": 0}) == 1
    assert Function("(A + 1) & 0")({"A": 1}) == 0
    assert Function("(!A1&!B1&!C1) | (!A2&C1)").support() == ("A1", "B1", "C1", "A2")


@pytest.mark.parametrize("text", ["(A&B", "A&", "A # B", "", "A)"])
def test_garbled_function_fails(text):
    with pytest.raises(LibertyError, match="function"):
        Function(text)


def test_function_without_value_fails():
    with pytest.raises(LibertyError, match="no value for B"):
        Function("A&B")({"A": 1})


def test_a221oi_side_states():
    function = A221OI.output("Y").function
    a1 = sensitising_states(function, "A1", A221OI.inputs)
    assert [dict(state) for state, _ in a1] == [
        {"A2": 1, "B1": 0, "B2": 0, "C1": 0},
        {"A2": 1, "B1": 0, "B2": 1, "C1": 0},
        {"A2": 1, "B1": 1, "B2": 0, "C1": 0},
    ]
    assert {sense for _, sense in a1} == {"negative_unate"}
    c1 = sensitising_states(function, "C1", A221OI.inputs)
    assert len(c1) == 9
    for state, _ in c1:
        values = dict(state)
        assert not (values["A1"] and values["A2"]) and not (values["B1"] and values["B2"])


def test_a221oi_arcs_and_cases():
    arcs = timing_arcs(A221OI)
    assert [(arc.related_pin, len(arc.states), arc.sense, arc.when) for arc in arcs] == [
        ("A1", 3, "negative_unate", None), ("A2", 3, "negative_unate", None),
        ("B1", 3, "negative_unate", None), ("B2", 3, "negative_unate", None),
        ("C1", 9, "negative_unate", None),
    ]
    found = cases(arcs)
    assert len(found) == 42
    assert {(case.input_edge, case.output_edge) for case in found} == {("rise", "fall"), ("fall", "rise")}


def test_inv_1_has_one_empty_state():
    arcs = timing_arcs(cell("sky130_fd_sc_hd__inv_1"))
    assert [(arc.related_pin, arc.pin, arc.states, arc.sense) for arc in arcs] == [("A", "Y", ((),), "negative_unate")]
    assert cases(arcs)[0].label() == "arc A rise to Y fall, side state none"


def test_non_unate_arc_splits_by_sense_with_when():
    xor = Cell("xor2_test", ("A", "B"), (Output("X", "A^B"),))
    arcs = [arc for arc in timing_arcs(xor) if arc.related_pin == "A"]
    assert [(arc.sense, arc.when) for arc in arcs] == [("positive_unate", "(!B)"), ("negative_unate", "(B)")]
    assert cases(arcs)[0].output_edge == "rise" and cases(arcs)[-1].output_edge == "rise"


def test_input_without_effect_and_unknown_pin_fail():
    with pytest.raises(LibertyError, match="never changes"):
        timing_arcs(Cell("odd", ("A", "B"), (Output("X", "A | (B & !B)"),)))
    with pytest.raises(LibertyError, match="not inputs"):
        timing_arcs(Cell("odd", ("A",), (Output("X", "A & C"),)))


def test_three_state_arcs_of_ebufn_8():
    arcs = timing_arcs(cell("ebufn_8"))
    assert [(arc.related_pin, arc.sense, arc.timing_type) for arc in arcs] == [
        ("A", "positive_unate", "combinational"),
        ("TE_B", "negative_unate", "three_state_enable"),
        ("TE_B", "positive_unate", "three_state_disable")]
    assert arcs[0].states == ((("TE_B", 0),),)
    found = [(case.input_edge, case.output_edge, case.state) for case in cases(arcs[1:])]
    # enable: Z leaves high impedance for the level of A; disable: 0 to Z is the rise table, 1 to Z the fall
    assert found == [("fall", "fall", (("A", 0),)), ("fall", "rise", (("A", 1),)),
                     ("rise", "rise", (("A", 0),)), ("rise", "fall", (("A", 1),))]
    assert arcs[1].kinds() == ("delay", "transition") and arcs[2].kinds() == ("delay",)


def test_active_high_enable_swaps_the_edges():
    arcs = timing_arcs(Cell("ebuf_test", ("A", "TE"), (Output("Z", "A", "!TE"),)))
    enable, disable = arcs[1:]
    assert (enable.sense, enable.input_edge(), disable.sense, disable.input_edge()) == (
        "positive_unate", "rise", "negative_unate", "fall")
    assert arcs[0].states == ((("TE", 1),),)


def test_odd_three_state_outputs_fail():
    with pytest.raises(LibertyError, match="both in its function and its three_state"):
        timing_arcs(Cell("odd", ("A", "TE_B"), (Output("Z", "A & TE_B", "TE_B"),)))
    with pytest.raises(LibertyError, match="never driven"):
        timing_arcs(Cell("odd", ("A", "TE_B"), (Output("Z", "A", "TE_B | !TE_B"),)))
    with pytest.raises(LibertyError, match="driven in 3 states"):
        timing_arcs(Cell("odd", ("A", "E1", "E2"), (Output("Z", "A", "E1 & E2"),)))
    with pytest.raises(LibertyError, match="not inputs"):
        timing_arcs(Cell("odd", ("A",), (Output("Z", "A", "OE"),)))


def test_unknown_cell_fails():
    with pytest.raises(LibertyError, match="not described"):
        cell("nand9_1")


def lef_kit(tmp_path, text):
    found = Kit("testkit", "sky130_fd_sc_hd", tmp_path)
    found.lef.parent.mkdir(parents=True)
    found.lef.write_text(text)
    return found


def test_area_from_lef(tmp_path):
    found = lef_kit(tmp_path, "MACRO sky130_fd_sc_hd__inv_1\n  CLASS CORE ;\n  SIZE 1.500 BY 2.000 ;\n"
                              "END sky130_fd_sc_hd__inv_1\n")
    assert area(found, cell("inv_1")) == 3.0


@pytest.mark.parametrize("text, reason", [
    ("MACRO sky130_fd_sc_hd__inv_1\n  CLASS CORE ;\nEND sky130_fd_sc_hd__inv_1\n", "no SIZE"),
    ("MACRO sky130_fd_sc_hd__inv_2\n  SIZE 1 BY 2 ;\nEND sky130_fd_sc_hd__inv_2\n", "no MACRO"),
    ("MACRO sky130_fd_sc_hd__inv_1\n  SIZE 1.5 BY ;\nEND sky130_fd_sc_hd__inv_1\n", "no SIZE"),
])
def test_area_missing_or_garbled_fails(tmp_path, text, reason):
    with pytest.raises(LibertyError, match=reason):
        area(lef_kit(tmp_path, text), cell("inv_1"))


def senses(name):
    """{(related pin, output): senses} of a described cell, from its function alone."""
    found = {}
    for arc in timing_arcs(cell(name)):
        found.setdefault((arc.related_pin, arc.pin), []).append(arc.sense)
    return found


def test_xnor3_every_pin_has_both_senses():
    assert senses("xnor3_1") == {(pin, "X"): ["positive_unate", "negative_unate"] for pin in ("A", "B", "C")}
    arcs = [arc for arc in timing_arcs(cell("xnor3_1")) if arc.related_pin == "A"]
    # X = !(A ^ B ^ C): A rises X where B ^ C is 1
    assert [(arc.sense, arc.when, len(arc.states)) for arc in arcs] == [
        ("positive_unate", "(!B&C) | (B&!C)", 2), ("negative_unate", "(!B&!C) | (B&C)", 2)]


def test_mux4_data_pins_have_one_sense_and_selects_both():
    found = senses("mux4_2")
    assert {pin: found[(pin, "X")] for pin in ("A0", "A1", "A2", "A3")} == {
        pin: ["positive_unate"] for pin in ("A0", "A1", "A2", "A3")}
    assert found[("S0", "X")] == found[("S1", "X")] == ["positive_unate", "negative_unate"]
    arcs = {(arc.related_pin, arc.sense): arc for arc in timing_arcs(cell("mux4_2"))}
    # A0 passes with both selects low, whatever the other data pins hold
    assert {tuple(value for name, value in state if name in ("S0", "S1")) for state in arcs[("A0", "positive_unate")].states} == {(0, 0)}
    assert len(arcs[("A0", "positive_unate")].states) == 8
    # S0 switches X between two data pins that differ: 8 states of each sense
    assert len(arcs[("S0", "positive_unate")].states) == len(arcs[("S0", "negative_unate")].states) == 8
    assert arcs[("A0", "positive_unate")].when is None


def test_fa_2_has_two_outputs_carry_positive_and_sum_both():
    found = senses("fa_2")
    assert {key: value for key, value in found.items() if key[1] == "COUT"} == {
        (pin, "COUT"): ["positive_unate"] for pin in ("A", "B", "CIN")}
    assert {key: value for key, value in found.items() if key[1] == "SUM"} == {
        (pin, "SUM"): ["positive_unate", "negative_unate"] for pin in ("A", "B", "CIN")}
    # the carry follows A only where B and CIN differ
    carry = next(arc for arc in timing_arcs(cell("fa_2")) if (arc.related_pin, arc.pin) == ("A", "COUT"))
    assert [dict(state) for state in carry.states] == [{"B": 0, "CIN": 1}, {"B": 1, "CIN": 0}]


@pytest.mark.parametrize("name, count", [("xnor3_1", 24), ("mux4_2", 128), ("fa_2", 36)])
def test_central_cells_case_counts(name, count):
    # every arc, sensitising side state and input edge
    assert len(cases(timing_arcs(cell(name)))) == count


def test_cell_with_a_garbled_function_fails():
    with pytest.raises(LibertyError, match="function"):
        timing_arcs(Cell("garbled", ("A", "B"), (Output("X", "(A & B"),)))


def test_cell_the_kit_does_not_have_fails():
    with pytest.raises(LibertyError, match="nokit is not described"):
        cell("nokit")
