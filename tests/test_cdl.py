# ============================================================================
# test_cdl.py    Tests of the CDL reader and its checks
# ============================================================================

import re
import shutil
import tomllib

import pytest

from vela_carry import spec
from vela_carry.views import cdl
from vela_carry.views.cdl import CdlError

ROOT       = spec.ROOT
CELL       = "vc_maj3_x1"
COMMITTED  = (ROOT / "cdl" / f"{CELL}.cdl").read_text()
SYMBOL     = ROOT / "xschem" / f"{CELL}.sym"


def replaced(text, pattern, replacement):
    edited, count = re.subn(pattern, replacement, text, flags=re.M)
    assert count == 1, f"{pattern} is not one line of the CDL"
    return edited


def device_edited(text, name, old, new):
    lines = re.findall(rf"^{name} .*$", text, re.M)
    assert len(lines) == 1 and old in lines[0], f"{name} has no single line with {old}"
    return text.replace(lines[0], lines[0].replace(old, new))


def written(tmp_path, text):
    path = tmp_path / f"{CELL}.cdl"
    path.write_text(text)
    return path


def fake_root(tmp_path, text, cell=CELL):
    for folder in ("cdl", "xschem", "spec"):
        (tmp_path / folder).mkdir(parents=True)
    (tmp_path / "cdl" / f"{cell}.cdl").write_text(text)
    shutil.copy(SYMBOL, tmp_path / "xschem" / f"{cell}.sym")
    shutil.copy(ROOT / spec.SPEC_PATH, tmp_path / spec.SPEC_PATH)
    return tmp_path


def one_problem(tmp_path, text, *words):
    problems = cdl.check(CELL, fake_root(tmp_path, text))
    assert len(problems) == 1, problems
    for word in words:
        assert word in problems[0]
    return problems[0]


def read_fails(path, *words):
    with pytest.raises(CdlError) as caught:
        cdl.read_subckt(path, CELL)
    message = str(caught.value)
    for word in (str(path), CELL) + words:
        assert word in message
    return message


# ----------------------------------------------------------------------------
# Committed views
# ----------------------------------------------------------------------------

def test_r7_every_signoff_cell_has_a_clean_cdl():
    with open(ROOT / "signoff" / "vela_carry.toml", "rb") as stream:
        cells = tomllib.load(stream)["library"]["cells"]
    assert cells

    problems = []
    for cell in cells:
        assert (ROOT / "cdl" / f"{cell}.cdl").is_file(), f"cdl/{cell}.cdl is missing"
        problems += cdl.check(cell, ROOT)
    assert problems == []


def test_committed_cdl_reads():
    subckt = cdl.read_subckt(ROOT / "cdl" / f"{CELL}.cdl", CELL)
    assert subckt.pins == ("A", "B", "C", "X", "VDD", "VSS")
    assert subckt.directions == {"A": "I", "B": "I", "C": "I", "X": "O", "VDD": "B", "VSS": "B"}
    assert len(subckt.devices) == 12

    device = next(device for device in subckt.devices if device.name == "MMN1")
    assert device.nodes == ("nmos_shared", "A", "VSS", "VSS")
    assert device.model == "sg13_lv_nmos"
    assert device.w_um == pytest.approx(0.70)
    assert device.l_um == pytest.approx(0.13)
    assert (device.m, device.ng) == (1, 1)


def test_symbol_pins_in_file_order():
    assert cdl.symbol_pins(SYMBOL) == ["A", "B", "C", "X", "VDD", "VSS"]


# ----------------------------------------------------------------------------
# Commented header
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("prefix", ["**", "*"])
def test_r7_commented_header_fails(tmp_path, prefix):
    text = replaced(COMMITTED, r"^\.subckt ", f"{prefix}.subckt ")
    text = replaced(text, r"^\.ends", f"{prefix}.ends")
    message = read_fails(written(tmp_path, text), "commented out", "lvs_netlist")
    assert "no subcircuit" in message


def test_r7_commented_header_fails_check(tmp_path):
    text = replaced(COMMITTED, r"^\.subckt ", "**.subckt ")
    with pytest.raises(CdlError, match="commented out"):
        cdl.check(CELL, fake_root(tmp_path, replaced(text, r"^\.ends", "**.ends")))


# ----------------------------------------------------------------------------
# Problems against symbol and specification
# ----------------------------------------------------------------------------

def test_swapped_pins(tmp_path):
    text = replaced(COMMITTED, r"^(\.subckt \S+) A B C X ", r"\1 X B C A ")
    one_problem(tmp_path, text, "pins X B C A VDD VSS", f"xschem/{CELL}.sym")


@pytest.mark.parametrize("name, old, new", [
    ("MMN1", "w=0.70u", "w=0.695u"),
    ("MMN1", "w=0.70u", "w=0.705u"),
    ("MMP6", "w=0.94u", "w=0.935u"),
    ("MMN6", "m=1",     "m=2"),
])
def test_width_off_base(tmp_path, name, old, new):
    one_problem(tmp_path, device_edited(COMMITTED, name, old, new), name, "width")


@pytest.mark.parametrize("width", ["700n", "0.7e-6", "0.0007m", "0.7000004u"])
def test_base_width_in_other_notations(tmp_path, width):
    text = device_edited(COMMITTED, "MMN1", "w=0.70u", f"w={width}")
    assert cdl.check(CELL, fake_root(tmp_path, text)) == []


def test_length_off_base(tmp_path):
    text = device_edited(COMMITTED, "MMP3", "l=0.13u", "l=0.14u")
    one_problem(tmp_path, text, "MMP3", "length")


def test_foreign_model(tmp_path):
    text = device_edited(COMMITTED, "MMN4", "sg13_lv_nmos", "sg13_hv_nmos")
    one_problem(tmp_path, text, "MMN4", "model", "sg13_hv_nmos")


def test_cell_without_width_rule(tmp_path):
    cell = CELL.replace("_x1", "_x2")
    root = fake_root(tmp_path, COMMITTED.replace(CELL, cell), cell)
    problems = cdl.check(cell, root)
    assert len(problems) == 1 and "no width rule" in problems[0]


# ----------------------------------------------------------------------------
# Unreadable files
# ----------------------------------------------------------------------------

def test_missing_cdl(tmp_path):
    read_fails(tmp_path / f"{CELL}.cdl", "not found")


def test_missing_symbol(tmp_path):
    path = tmp_path / f"{CELL}.sym"
    with pytest.raises(CdlError, match=re.escape(str(path))):
        cdl.symbol_pins(path)


def test_symbol_without_pins(tmp_path):
    path = tmp_path / f"{CELL}.sym"
    path.write_text(re.sub(r"^B 5 .*\n", "", SYMBOL.read_text(), flags=re.M))
    with pytest.raises(CdlError, match="no pins"):
        cdl.symbol_pins(path)


def test_garbled_width(tmp_path):
    text = device_edited(COMMITTED, "MMN2", "w=0.70u", "w=abc")
    read_fails(written(tmp_path, text), "MMN2", "w=abc")


def test_missing_width(tmp_path):
    text = device_edited(COMMITTED, "MMN2", "w=0.70u ", "")
    read_fails(written(tmp_path, text), "MMN2", "no w=")


def test_device_without_model(tmp_path):
    text = device_edited(COMMITTED, "MMP2", "sg13_lv_pmos ", "")
    read_fails(written(tmp_path, text), "MMP2", "cannot parse")


def test_missing_ends(tmp_path):
    read_fails(written(tmp_path, replaced(COMMITTED, r"^\.ends\n", "")), ".ends")


# ----------------------------------------------------------------------------
# Continuation lines
# ----------------------------------------------------------------------------

def test_continuation_lines_are_joined(tmp_path):
    text = replaced(COMMITTED, r"^(\.subckt \S+ A B C) X ", "\\1\n+ X ")
    text = device_edited(text, "MMN1", " l=0.13u", "\n+ l=0.13u\n+")
    subckt = cdl.read_subckt(written(tmp_path, text), CELL)
    assert subckt.pins == ("A", "B", "C", "X", "VDD", "VSS")
    assert len(subckt.devices) == 12

    device = next(device for device in subckt.devices if device.name == "MMN1")
    assert device.l_um == pytest.approx(0.13)
    assert (device.m, device.ng) == (1, 1)
    assert cdl.check(CELL, fake_root(tmp_path / "root", text)) == []


# ----------------------------------------------------------------------------
# Three-times variant
# ----------------------------------------------------------------------------

SIZED = "vc_fa_mirror_ts"
REFERENCE = "vc_fa_mirror_x1"


@pytest.fixture(scope="module")
def sized_text():
    return (ROOT / "cdl" / f"{SIZED}.cdl").read_text()


def sized_problems(tmp_path, text):
    path = tmp_path / f"{SIZED}.cdl"
    path.write_text(text)
    sized = cdl.read_subckt(path, SIZED)
    reference = cdl.read_subckt(ROOT / "cdl" / f"{REFERENCE}.cdl", REFERENCE)
    return cdl.scaled_problems(sized, reference, 3, path.name)


def test_sized_devices_are_three_times_the_x1(tmp_path, sized_text):
    assert sized_problems(tmp_path, sized_text) == []
    sized = cdl.read_subckt(tmp_path / f"{SIZED}.cdl", SIZED)
    assert len(sized.devices) == 28
    assert {device.ng for device in sized.devices} == {3}


def test_sized_widths_meet_the_variant_rule(tmp_path, sized_text):
    root = tmp_path / "root"
    for folder in ("cdl", "xschem", "spec"):
        (root / folder).mkdir(parents=True)
    (root / "cdl" / f"{SIZED}.cdl").write_text(sized_text)
    shutil.copy(ROOT / "xschem" / f"{SIZED}.sym", root / "xschem")
    shutil.copy(ROOT / spec.SPEC_PATH, root / spec.SPEC_PATH)
    assert cdl.check(SIZED, root) == []

    (root / "cdl" / f"{SIZED}.cdl").write_text(device_edited(sized_text, "MMN5", "w=2.10u", "w=0.70u"))
    problems = cdl.check(SIZED, root)
    assert len(problems) == 1 and "MMN5" in problems[0] and "3 times" in problems[0]


@pytest.mark.parametrize("name, old, new, word", [
    ("MMP1",  "w=2.82u", "w=2.815u", "width"),
    ("MMP1",  "w=2.82u", "w=2.825u", "width"),
    ("MMN14", "ng=3",    "ng=2",     "fingers"),
    ("MMN3",  "l=0.13u", "l=0.14u",  "length"),
    ("MMN7",  "nmos_sum_shared A", "nmos_sum_shared B", "MMN7 is"),
])
def test_sized_device_off_three_times(tmp_path, sized_text, name, old, new, word):
    problems = sized_problems(tmp_path, device_edited(sized_text, name, old, new))
    assert len(problems) == 1 and name in problems[0] and word in problems[0], problems


def test_sized_device_missing_fails(tmp_path, sized_text):
    text = re.sub(r"^MMP12 .*\n", "", sized_text, flags=re.M)
    problems = sized_problems(tmp_path, text)
    assert problems == [f"{SIZED}.cdl: MMP12 of {REFERENCE} is missing"]


def test_sized_cdl_missing_fails(tmp_path):
    with pytest.raises(CdlError, match="not found"):
        cdl.read_subckt(tmp_path / f"{SIZED}.cdl", SIZED)
