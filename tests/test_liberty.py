# ============================================================================
# test_liberty.py    Tests of the Liberty reader and its tables
# ============================================================================

import re

import pytest

from vela_carry import kit, liberty
from vela_carry.liberty import LibertyError

EDGE = 1e-9

SMALL = r"""/* ======================================================================
   Two tables on one buffer
   ====================================================================== */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.02, 0.04");
  }
  cell (buffer) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ( \
            "1.0, 2.0, 4.0", \
            "3.0, 5.0, 9.0" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.2, 0.4");
          index_2 ("0.01, 0.03, 0.05");
          values ("9, 8, 7", \
                  "6, 5, 4");
        }
      }
    }
  }
}
"""


def small():
    return liberty.parse(SMALL)


def timing():
    return small().child("cell", "buffer").child("pin", "Y").children("timing")[0]


def rise():
    return liberty.table(timing().children("cell_rise")[0], small())


def fall():
    return liberty.table(timing().children("cell_fall")[0], small())


def edited(old, new):
    assert old in SMALL, f"'{old}' is not in the small Liberty"
    return SMALL.replace(old, new, 1)


# ----------------------------------------------------------------------------
# Groups and attributes
# ----------------------------------------------------------------------------

def test_group_tree():
    library = small()
    assert (library.kind, library.name) == ("library", "small")
    assert [group.kind for group in library.groups] == ["lu_table_template", "cell"]
    cell = library.child("cell", "buffer")
    assert [pin.name for pin in cell.children("pin")] == ["A", "Y"]
    assert cell.number("area") == 5.4432
    pin = cell.child("pin", "Y")
    assert pin.text("direction") == "output"
    assert pin.text("function") == "A"
    group = pin.children("timing")[0]
    assert group.names == () and group.name == ""
    assert [child.kind for child in group.groups] == ["cell_rise", "cell_fall"]


def test_simple_attributes_lose_quotes():
    library = small()
    assert library.text("time_unit") == "1ns"
    assert library.child("cell", "buffer").child("pin", "A").number("capacitance") == 0.002


def test_complex_attributes():
    library = small()
    assert library.text("capacitive_load_unit") == ["1", "pf"]
    template = library.child("lu_table_template", "delay_2x3")
    assert template.text("index_1") == ["0.1, 0.3"]
    assert template.text("index_2") == ["0.01, 0.02, 0.04"]


def test_line_continuations():
    groups = timing().groups
    assert groups[0].text("values") == ["1.0, 2.0, 4.0", "3.0, 5.0, 9.0"]
    assert groups[1].text("values") == ["9, 8, 7", "6, 5, 4"]


def test_missing_child_and_attribute_fail():
    library = small()
    with pytest.raises(LibertyError, match="inverter"):
        library.child("cell", "inverter")
    with pytest.raises(LibertyError, match="leakage"):
        library.child("cell", "buffer").text("cell_leakage_power")
    with pytest.raises(LibertyError, match="not a number"):
        library.child("cell", "buffer").child("pin", "Y").number("function")


def test_read_equals_parse(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL)
    assert liberty.read(path) == small()


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_indices_from_template():
    table = rise()
    assert table.index_1 == (0.1, 0.3)
    assert table.index_2 == (0.01, 0.02, 0.04)
    assert table.values == ((1.0, 2.0, 4.0), (3.0, 5.0, 9.0))


def test_own_indices_override_template():
    table = fall()
    assert table.index_1 == (0.2, 0.4)
    assert table.index_2 == (0.01, 0.03, 0.05)


def test_table_without_template_fails():
    with pytest.raises(LibertyError, match="index_1"):
        liberty.table(timing().children("cell_rise")[0])


@pytest.mark.parametrize("first, second, value", [
    (0.1, 0.01, 1.0),
    (0.1, 0.04, 4.0),
    (0.3, 0.02, 5.0),
    (0.3, 0.04, 9.0),
])
def test_entry_and_at_on_grid(first, second, value):
    assert rise().entry(first, second) == value
    assert rise().at(first, second) == pytest.approx(value)


@pytest.mark.parametrize("first, second, value", [
    # Halfway along index_2 on each row, 1.5 and 4.0, then a quarter along index_1
    (0.15, 0.015, 2.125),
    (0.3,  0.03,  7.0),
    (0.2,  0.01,  2.0),
    (0.2,  0.03,  5.0),
])
def test_at_between_points(first, second, value):
    assert rise().at(first, second) == pytest.approx(value)


@pytest.mark.parametrize("first, second", [
    (0.1 - EDGE, 0.02),
    (0.3 + EDGE, 0.02),
    (0.2,        0.01 - EDGE),
    (0.2,        0.04 + EDGE),
])
def test_at_past_edge_fails(first, second):
    with pytest.raises(LibertyError, match="outside"):
        rise().at(first, second)


@pytest.mark.parametrize("first, second", [(0.2, 0.02), (0.1, 0.03), (0.3 + EDGE, 0.04)])
def test_entry_off_grid_fails(first, second):
    with pytest.raises(LibertyError, match="not on index"):
        rise().entry(first, second)


def test_least_and_greatest():
    # Values rise through the rise table and fall through the fall table
    assert (rise().least, rise().greatest) == (1.0, 9.0)
    assert (fall().least, fall().greatest) == (4.0, 9.0)


# ----------------------------------------------------------------------------
# Garbled Liberty
# ----------------------------------------------------------------------------

def test_empty_text_fails():
    with pytest.raises(LibertyError):
        liberty.parse("")


def test_unclosed_group_fails():
    text = SMALL.rstrip()
    assert text.endswith("}")
    with pytest.raises(LibertyError, match="'}'"):
        liberty.parse(text[:-1])


def test_unclosed_quote_fails():
    with pytest.raises(LibertyError):
        liberty.parse(edited('time_unit : "1ns";', 'time_unit : "1ns;'))


def test_text_after_library_fails():
    with pytest.raises(LibertyError, match="after the library"):
        liberty.parse(SMALL + "cell (spare) {\n}\n")


def test_text_that_ends_after_a_complex_attribute_fails():
    with pytest.raises(LibertyError, match="does not start with a library group"):
        liberty.parse("library (x)")


def test_text_that_ends_inside_parentheses_fails():
    with pytest.raises(LibertyError, match=r"ends where '\)' is expected"):
        liberty.parse("library (x")


def test_first_group_not_library_fails():
    with pytest.raises(LibertyError, match="library group"):
        liberty.parse(edited("library (small)", "cell (small)"))


@pytest.mark.parametrize("old, new", [
    ('"3.0, 5.0, 9.0" \\', '"3.0, 5.0, 9.0", "7.0, 8.0, 9.0" \\'),
    ('"3.0, 5.0, 9.0" \\', '"3.0, 5.0" \\'),
    ('"1.0, 2.0, 4.0", \\', '"1.0, 2.0, 4.0, 8.0", \\'),
    ('"1.0, 2.0, 4.0", \\\n            "3.0, 5.0, 9.0" \\', '"1.0, 2.0, 4.0" \\'),
])
def test_values_of_wrong_shape_fail(old, new):
    library = liberty.parse(edited(old, new))
    group = library.child("cell", "buffer").child("pin", "Y").children("timing")[0].children("cell_rise")[0]
    with pytest.raises(LibertyError, match="rows of"):
        liberty.table(group, library)


@pytest.mark.parametrize("old, new", [
    ('"3.0, 5.0, 9.0"', '"3.0, five, 9.0"'),
    ('"3.0, 5.0, 9.0"', '"3.0, 5.0.1, 9.0"'),
    ('index_2 ("0.01, 0.02, 0.04")', 'index_2 ("0.01, 0.02, -")'),
])
def test_non_numbers_fail(old, new):
    library = liberty.parse(edited(old, new))
    group = library.child("cell", "buffer").child("pin", "Y").children("timing")[0].children("cell_rise")[0]
    with pytest.raises(LibertyError, match="not a list of numbers"):
        liberty.table(group, library)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        liberty.read(tmp_path / "absent.lib")


def test_continuation_inside_quotes():
    library = liberty.parse(edited('"1.0, 2.0, 4.0", \\', '"1.0, \\\n             2.0, 4.0", \\'))
    group = library.child("cell", "buffer").child("pin", "Y").children("timing")[0].children("cell_rise")[0]
    assert liberty.table(group, library) == rise()


def test_continuation_with_crlf():
    library = liberty.parse(SMALL.replace("\n", "\r\n"))
    group = library.child("cell", "buffer").child("pin", "Y").children("timing")[0].children("cell_rise")[0]
    assert liberty.table(group, library) == rise()


def test_error_names_its_line():
    text = edited("    area : 5.4432;", "    area : 5.4432;\n    area 5.4432;")
    line = text[:text.index("area 5.4432")].count("\n") + 1
    with pytest.raises(LibertyError, match=rf"line {line}:"):
        liberty.parse(text)


# ----------------------------------------------------------------------------
# Kit Liberty
# ----------------------------------------------------------------------------

def kit_inverter_entry(text):
    """Index values and the second entry of the second row of the sg13g2_inv_1 cell_rise"""
    after = text.split("cell (sg13g2_inv_1)", 1)[1].split("cell_rise (", 1)[1]
    first = float(re.search(r'index_1 \("([^"]*)"', after).group(1).split(",")[1])
    second = float(re.search(r'index_2 \("([^"]*)"', after).group(1).split(",")[1])
    rows = re.search(r"values \((.*?)\);", after, re.S).group(1)
    value = float(re.findall(r'"([^"]*)"', rows)[1].split(",")[1])
    return first, second, value


def test_kit_inverter_entry():
    path = kit.paths().liberty("typ_1p20V_25C")
    first, second, value = kit_inverter_entry(path.read_text())
    library = liberty.read(path)
    timing = library.child("cell", "sg13g2_inv_1").child("pin", "Y").children("timing")[0]
    table = liberty.table(timing.children("cell_rise")[0], library)
    assert table.entry(first, second) == value
