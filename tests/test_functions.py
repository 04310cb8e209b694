# ============================================================================
# test_functions.py    Tests of the cell function table
# ============================================================================

import pytest

from vela_carry import functions
from vela_carry.functions import FunctionError


def kit_text(tmp_path, body):
    path = tmp_path / "nokit.lib"
    path.write_text("library (nokit) {\n" + body + "}\n")
    return path


def test_own_cell_comes_from_the_table():
    assert functions.of("vc_ha_x1") == {"S": "A^B", "CO": "A&B"}


def test_kit_cell_comes_from_the_kit_liberty():
    assert functions.of("sg13g2_nand2_1") == {"Y": "!(A*B)"}


def test_unknown_cell_fails():
    with pytest.raises(FunctionError, match="vc_nokit_x1 has no function"):
        functions.of("vc_nokit_x1")


def test_kit_output_without_function_fails(tmp_path):
    path = kit_text(tmp_path, "cell (sg13g2_nokit) {\n pin (Y) { direction : output; }\n}\n")
    with pytest.raises(FunctionError, match="output Y of sg13g2_nokit has no function"):
        functions.kit_functions("sg13g2_nokit", path)


def test_kit_cell_without_output_fails(tmp_path):
    path = kit_text(tmp_path, "cell (sg13g2_nokit) {\n pin (A) { direction : input; }\n}\n")
    with pytest.raises(FunctionError, match="sg13g2_nokit has no output pin"):
        functions.kit_functions("sg13g2_nokit", path)


def test_missing_and_garbled_kit_liberty_fail(tmp_path):
    with pytest.raises(FunctionError, match="is missing"):
        functions.kit_functions("sg13g2_inv_1", tmp_path / "absent.lib")
    path = tmp_path / "garbled.lib"
    path.write_text("library (nokit) {\n cell (sg13g2_inv_1) {\n")
    with pytest.raises(FunctionError):
        functions.kit_functions("sg13g2_inv_1", path)
