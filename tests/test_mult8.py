# ============================================================================
# test_mult8.py    Placement map, RTL and final netlist of mult8
# ============================================================================

import re
import shutil
from collections import Counter
from pathlib import Path

import pytest

from vela_carry.block import mult8
from vela_carry.block.mult8 import MapError

ROOT     = Path(__file__).resolve().parents[1]
FINAL    = ROOT / "build" / "mult8" / "results" / "ihp-sg13g2" / "mult8" / "base" / "6_final.v"
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\(", re.M)


def map_text(**changes):
    rows = {
        "first": ["vc_ha_x1"] * 7,
        "save":  [["vc_fa_mirror_x1"] * 7 for _ in range(6)],
        "final": ["vc_ha_x1"] + ["vc_fa_mirror_ts"] * 6,
        "carry": "vc_maj3_x1",
    }
    rows.update(changes)
    lines = []
    for key, value in rows.items():
        if value is None:
            continue
        lines.append(f"{key} = {value!r}".replace("'", '"'))
    return "\n".join(lines) + "\n"


def write_map(tmp_path, text):
    path = tmp_path / "map.toml"
    path.write_text(text)
    return path


def evaluate(cells, pairs):
    # Every operand pair at once, one bit of a Python integer for each pair
    count = len(pairs)
    mask = (1 << count) - 1
    nets = {}
    for bit in range(mult8.BITS):
        nets[f"a[{bit}]"] = sum(((left >> bit) & 1) << index for index, (left, _) in enumerate(pairs))
        nets[f"b[{bit}]"] = sum(((right >> bit) & 1) << index for index, (_, right) in enumerate(pairs))
    for instance in cells:
        pins = instance.pins
        value = {pin: nets.get(net) for pin, net in pins.items()}
        if instance.cell == mult8.AND_CELL:
            nets[pins["X"]] = value["A"] & value["B"]
        elif instance.cell == mult8.FLOP_CELL:
            nets[pins["Q"]] = value["D"]
        elif "X" in pins:
            a, b, c = value["A"], value["B"], value["C"]
            nets[pins["X"]] = (a & b) | (a & c) | (b & c)
        else:
            carry_in = value.get("CI", 0)
            a, b = value["A"], value["B"]
            if pins["S"]:
                nets[pins["S"]] = a ^ b ^ carry_in
            if pins["CO"]:
                nets[pins["CO"]] = ((a & b) | (a & carry_in) | (b & carry_in)) & mask
    products = [0] * count
    for bit in range(2 * mult8.BITS):
        word = nets[f"p[{bit}]"]
        for index in range(count):
            products[index] |= ((word >> index) & 1) << bit
    return products


def netlist_adders(path):
    text = Path(path).read_text()
    return {name.lstrip("\\"): cell for cell, name in INSTANCE.findall(text) if cell.startswith("vc_")}


def map_adders(array):
    return {instance.name: instance.cell for instance in mult8.instances(array) if instance.cell.startswith("vc_")}


def differences(expected, found):
    lines = []
    for name in sorted(set(expected) | set(found)):
        if name not in found:
            lines.append(f"{name}: {expected[name]} of the map is missing")
        elif name not in expected:
            lines.append(f"{name}: {found[name]} is not in the map")
        elif expected[name] != found[name]:
            lines.append(f"{name}: {found[name]} where the map has {expected[name]}")
    return lines


# ----------------------------------------------------------------------------
# Map
# ----------------------------------------------------------------------------

def test_committed_map_places_every_row_cell():
    array = mult8.read_map()
    placed = Counter(map_adders(array).values())
    assert placed == {"vc_ha_x1": 8, "vc_fa_mirror_x1": 42, "vc_fa_mirror_ts": 6, "vc_maj3_x1": 1}


def test_unplaced_row_cell_fails_with_its_name(tmp_path):
    path = write_map(tmp_path, map_text(final=["vc_ha_x1"] + ["vc_fa_mirror_x1"] * 6))
    with pytest.raises(MapError, match="row cell vc_fa_mirror_ts .* not placed"):
        mult8.read_map(path)


def test_half_adder_at_full_position_fails(tmp_path):
    save = [["vc_fa_mirror_x1"] * 7 for _ in range(6)]
    save[2][4] = "vc_ha_x1"
    with pytest.raises(MapError, match=r"save\[2\]\[4\] needs a full adder"):
        mult8.read_map(write_map(tmp_path, map_text(save=save)))


def test_full_adder_at_half_position_fails(tmp_path):
    path = write_map(tmp_path, map_text(final=["vc_fa_mirror_ts"] * 7))
    with pytest.raises(MapError, match=r"final\[0\] needs a half adder"):
        mult8.read_map(path)


def test_cell_that_the_library_does_not_list_fails(tmp_path):
    library = tmp_path / "library.toml"
    library.write_text('[library]\ncells = ["vc_maj3_x1", "vc_fa_mirror_x1", "vc_ha_x1"]\n')
    with pytest.raises(MapError, match=r"final\[1\] names vc_fa_mirror_ts, which \[library\] cells does not list"):
        mult8.read_map(write_map(tmp_path, map_text()), library)


def test_kit_cell_in_the_map_fails(tmp_path):
    path = write_map(tmp_path, map_text(carry="sg13g2_a21o_1"))
    with pytest.raises(MapError, match="sg13g2_a21o_1, which is not a cell of this library"):
        mult8.read_map(path)


@pytest.mark.parametrize("length", [6, 8])
def test_row_of_wrong_length_fails(tmp_path, length):
    path = write_map(tmp_path, map_text(first=["vc_ha_x1"] * length))
    with pytest.raises(MapError, match="first must list 7 cells"):
        mult8.read_map(path)


def test_missing_carry_row_fails(tmp_path):
    save = [["vc_fa_mirror_x1"] * 7 for _ in range(5)]
    with pytest.raises(MapError, match="save must hold 6"):
        mult8.read_map(write_map(tmp_path, map_text(save=save)))


def test_unknown_key_fails(tmp_path):
    path = write_map(tmp_path, map_text() + 'spare = "vc_ha_x1"\n')
    with pytest.raises(MapError, match="unknown key spare"):
        mult8.read_map(path)


def test_garbled_map_stops_with_one_line(tmp_path, capsys):
    path = write_map(tmp_path, "first = [\"vc_ha_x1\"\n")
    assert mult8.main(["--map", str(path), "--out", str(tmp_path / "out.v")]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and str(path) in error
    assert not (tmp_path / "out.v").exists()


def test_missing_library_configuration_fails(tmp_path):
    with pytest.raises(MapError, match="no \\[library\\] cells"):
        mult8.read_map(mult8.MAP, tmp_path / "absent.toml")


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

def test_array_multiplies_every_operand_pair():
    cells = mult8.instances(mult8.read_map())
    pairs = [(left, right) for left in range(256) for right in range(256)]
    assert evaluate(cells, pairs) == [left * right for left, right in pairs]


def test_array_counts_follow_the_plan():
    cells = Counter(instance.cell for instance in mult8.instances(mult8.read_map()))
    assert cells[mult8.AND_CELL] == 64 and cells[mult8.FLOP_CELL] == 16


def test_wrong_carry_cell_input_is_caught_by_the_evaluation():
    cells = mult8.instances(mult8.read_map())
    carry = next(instance for instance in cells if instance.name == "u_carry")
    carry.pins["C"] = carry.pins["A"]
    pairs = [(left, right) for left in range(256) for right in range(256)]
    assert evaluate(cells, pairs) != [left * right for left, right in pairs]


# ----------------------------------------------------------------------------
# Final netlist
# ----------------------------------------------------------------------------

def test_final_netlist_holds_the_map_cell_by_cell():
    assert FINAL.is_file(), f"{FINAL} is missing; make mult8 builds it"
    expected = map_adders(mult8.read_map())
    assert differences(expected, netlist_adders(FINAL)) == []


def test_netlist_with_a_swapped_adder_differs(tmp_path):
    expected = {"u_first_0": "vc_ha_x1", "u_final_1": "vc_fa_mirror_ts"}
    found = {"u_first_0": "vc_ha_x1", "u_final_1": "vc_fa_mirror_x1"}
    assert differences(expected, found) == ["u_final_1: vc_fa_mirror_x1 where the map has vc_fa_mirror_ts"]
    assert differences(found, expected) == ["u_final_1: vc_fa_mirror_ts where the map has vc_fa_mirror_x1"]


def test_netlist_missing_or_adding_an_adder_differs():
    expected = {"u_first_0": "vc_ha_x1", "u_carry": "vc_maj3_x1"}
    found = {"u_first_0": "vc_ha_x1"}
    assert differences(expected, found) == ["u_carry: vc_maj3_x1 of the map is missing"]
    assert differences(found, expected) == ["u_carry: vc_maj3_x1 is not in the map"]


def test_netlist_reader_takes_escaped_names(tmp_path):
    path = tmp_path / "final.v"
    path.write_text("module mult8 (a);\n vc_ha_x1 \\u_first_0  (.A(x));\n sg13g2_buf_1 input1 (.A(a));\nendmodule\n")
    assert netlist_adders(path) == {"u_first_0": "vc_ha_x1"}
