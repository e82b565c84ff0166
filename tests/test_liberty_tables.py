import numpy as np
import pytest

from fewer_nodes.liberty.errors import LibertyError
from fewer_nodes.liberty.tables import bilinear, read_table

# corners all differ and the table is not bilinear as a whole, so the wrong cell gives a wrong value
SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0]
VALUES = [[1.0, 3.0, 8.0],
          [2.0, 7.0, 11.0],
          [5.0, 6.0, 13.0]]


@pytest.mark.parametrize("slew, load, expected", [
    (1.5, 12.0, 2.2),       # first cell, off the grid in both indices
    (3.0, 35.0, 9.25),      # last interval of both indices
    (3.5, 26.0, 7.5),       # last slew interval, unequal weights
    (1.25, 50.0, 8.75),     # on the last load, between slews
    (4.0, 50.0, 13.0),      # the last node itself
    (2.0, 20.0, 7.0),
])
def test_bilinear_between_points_by_hand(slew, load, expected):
    assert bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(expected, abs=1e-12)


def test_bilinear_with_indices_swapped_reads_another_value():
    swapped = np.transpose(VALUES)
    assert bilinear(SLEWS, SLEWS, swapped, 1.5, 3.5) != pytest.approx(bilinear(SLEWS, SLEWS, VALUES, 1.5, 3.5))


@pytest.mark.parametrize("slew, load", [(0.99, 20.0), (4.01, 20.0), (2.0, 9.9), (2.0, 50.1)])
def test_bilinear_outside_the_table_fails(slew, load):
    with pytest.raises(LibertyError, match="outside"):
        bilinear(SLEWS, LOADS, VALUES, slew, load)


@pytest.mark.parametrize("slews, loads, values, message", [
    ([1.0, 1.0, 4.0], LOADS, VALUES, "increasing"),
    ([1.0, 2.0], LOADS, VALUES, "is not 2 x 3"),
    (SLEWS, LOADS, [[1.0, 3.0, 8.0], [2.0, np.nan, 11.0], [5.0, 6.0, 13.0]], "finite"),
    ([1.0], [10.0], [[1.0]], "two or more"),
])
def test_bilinear_garbled_table_fails(slews, loads, values, message):
    with pytest.raises(LibertyError, match=message):
        bilinear(slews, loads, values, 1.0, 10.0)


GROUP = """/* fewer_nodes.liberty characterise: netlist x.spice, corner tt_025C_1v80 */
cell ("sky130_fd_sc_hd__inv_1") {
    pin ("Y") {
        direction : "output";
        timing () {
            related_pin : "A";
            cell_rise ("delay_3x3") {
                index_1 ("1, 2, 4");
                index_2 ("10, 20, 50");
                values ("1, 3, 8", "2, 7, 11", "5, 6, 13");
            }
        }
    }
}
"""


def test_read_table_of_a_group(tmp_path):
    path = tmp_path / "group.lib"
    path.write_text(GROUP)
    table = read_table(path, "Y", "A", "cell_rise")
    assert table.values.tolist() == VALUES
    assert table.read(3.0, 35.0) == pytest.approx(9.25)


@pytest.mark.parametrize("text, message", [
    (GROUP.replace('related_pin : "A"', 'related_pin : "B"'), "0 tables"),
    (GROUP.replace('"5, 6, 13"', '"5, 6"'), "garbled"),
    (GROUP.replace(', "5, 6, 13"', ''), "values are"),
    (GROUP.replace('"5, 6, 13"', '"5, 6, x"'), "garbled|parse"),
    (GROUP.replace("timing () {", "timing () {\n related_pin : \"A\";\n cell_rise (\"d\") { values (\"1\"); }\n}\ntiming () {"),
     "2 tables"),
])
def test_read_table_missing_or_garbled_fails(tmp_path, text, message):
    path = tmp_path / "group.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match=message):
        read_table(path, "Y", "A", "cell_rise")


def test_read_table_without_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty"):
        read_table(tmp_path / "none.lib", "Y", "A", "cell_rise")


def test_one_index_table_off_the_grid_and_in_its_last_interval():
    from fewer_nodes.liberty.tables import linear

    index, values = [0.01, 0.12, 1.5], [0.15, 0.19, 0.44]
    assert linear(index, values, 0.12) == pytest.approx(0.19)
    assert linear(index, values, 0.065) == pytest.approx(0.15 + 0.04 * 0.5)
    # the last interval holds its own upper end
    assert linear(index, values, 1.5) == pytest.approx(0.44)
    assert linear(index, values, 0.81) == pytest.approx(0.19 + 0.25 * 0.5)
    with pytest.raises(LibertyError, match="outside"):
        linear(index, values, 1.6)
    with pytest.raises(LibertyError, match="finite values"):
        linear(index, [0.15, float("nan"), 0.44], 0.5)
