# ============================================================================
# test_lef.py    Tests of the LEF writer and its coverage check
# ============================================================================

import os
import re
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from vela_carry import kit, spec
from vela_carry.views import lef
from vela_carry.views.lef import LefError

ROOT       = spec.ROOT
CELL       = "vc_maj3_x1"
TOLERANCE  = 1e-4
SIDES      = ("left", "bottom", "right", "top")

# One step of the kit's 5 nm manufacturing grid, the least a RECT edge can move
SHRINK_UM  = 0.005


def library_cells():
    with open(ROOT / "signoff" / "vela_carry.toml", "rb") as stream:
        return tomllib.load(stream)["library"]["cells"]


def built_gds(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    if not path.is_file():
        made = subprocess.run(["make", f"build/gds/{cell}.gds"], cwd=ROOT, capture_output=True, text=True)
        assert made.returncode == 0, f"make build/gds/{cell}.gds failed\n{made.stdout}{made.stderr}"
    assert path.is_file(), f"make did not write {path}"
    return path


def committed_lef(cell=CELL):
    return ROOT / "lef" / f"{cell}.lef"


def committed_cdl(cell=CELL):
    return ROOT / "cdl" / f"{cell}.cdl"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def command_env():
    return {**os.environ, "PYTHONPATH": str(ROOT / "src")}


# ----------------------------------------------------------------------------
# Editing the real LEF
# ----------------------------------------------------------------------------

def pin_block(text, name):
    found = re.search(rf"^  PIN {name}\n.*?^  END {name}\n", text, re.M | re.S)
    assert found, f"PIN {name} is not in the LEF"
    return found.group(0)


def rect_lines(block):
    return [line for line in block.splitlines() if line.strip().startswith("RECT")]


def only_rect(text, name):
    lines = rect_lines(pin_block(text, name))
    assert len(lines) == 1, f"PIN {name} has {len(lines)} rects, the edit needs one"
    return lines[0]


def shrunk(text, name, side, amount):
    line = only_rect(text, name)
    indent = line[:len(line) - len(line.lstrip())]
    left, bottom, right, top = map(float, line.split()[1:5])
    left   += amount if side == "left" else 0
    bottom += amount if side == "bottom" else 0
    right  -= amount if side == "right" else 0
    top    -= amount if side == "top" else 0
    edited = f"{indent}RECT {' '.join(lef.number(value) for value in (left, bottom, right, top))} ;"
    return text.replace(line, edited), (right - left, top - bottom)


def without_obstructions(text):
    pattern = re.compile(r"^  OBS\n.*?^  END\n", re.M | re.S)
    assert len(pattern.findall(text)) == 1
    return pattern.sub("", text)


def without_macro(text, cell=CELL):
    pattern = re.compile(rf"^MACRO {cell}\n.*?^END {cell}\n", re.M | re.S)
    assert len(pattern.findall(text)) == 1
    return pattern.sub("", text)


def moved_rect(text, source, target):
    source_block = pin_block(text, source)
    target_block = pin_block(text, target)
    line = rect_lines(source_block)[0]
    layer = "      LAYER Metal1 ;\n"
    assert target_block.count(layer) == 1
    text = text.replace(source_block, source_block.replace(line + "\n", ""))
    return text.replace(target_block, target_block.replace(layer, layer + line + "\n"))


# ----------------------------------------------------------------------------
# Library cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", library_cells())
def test_committed_lef_covers_metal(cell):
    coverage = lef.uncovered(built_gds(cell), committed_lef(cell), cell)
    assert coverage.clean, "\n".join(coverage.faults())


@pytest.mark.parametrize("cell", library_cells())
def test_written_lef_covers_metal(cell, tmp_path):
    gds = built_gds(cell)
    made, scale = lef.abstract(gds, committed_cdl(cell), cell)
    path = write(tmp_path, f"{cell}.lef", lef.render(made, scale, "test"))
    coverage = lef.uncovered(gds, path, cell)
    assert coverage.clean, "\n".join(coverage.faults())


# ----------------------------------------------------------------------------
# Faults the check must find
# ----------------------------------------------------------------------------

def test_unchanged_rect_passes(tmp_path):
    text = committed_lef().read_text()
    edited, _ = shrunk(text, "C", "top", 0)
    assert edited == text
    coverage = lef.uncovered(built_gds(CELL), write(tmp_path, f"{CELL}.lef", edited), CELL)
    assert coverage.clean, "\n".join(coverage.faults())


@pytest.mark.parametrize("side", SIDES)
def test_rect_shrunk_one_grid_step_fails(tmp_path, side):
    edited, (width, height) = shrunk(committed_lef().read_text(), "C", side, SHRINK_UM)
    coverage = lef.uncovered(built_gds(CELL), write(tmp_path, f"{CELL}.lef", edited), CELL)
    assert not coverage.clean
    assert "C" in coverage.stray

    # The exposed sliver is the full edge, one grid step wide
    edge = height if side in ("left", "right") else width
    exposed = sum(shape.area() for shape in coverage.uncovered)
    assert exposed == pytest.approx(SHRINK_UM * edge, abs=1e-6)


def test_removed_obstructions_fail(tmp_path):
    edited = without_obstructions(committed_lef().read_text())
    coverage = lef.uncovered(built_gds(CELL), write(tmp_path, f"{CELL}.lef", edited), CELL)
    assert coverage.uncovered
    assert not coverage.stray
    assert not coverage.clean


def test_rect_moved_to_other_pin_fails(tmp_path):
    edited = moved_rect(committed_lef().read_text(), "A", "B")
    coverage = lef.uncovered(built_gds(CELL), write(tmp_path, f"{CELL}.lef", edited), CELL)

    # The union of rects is unchanged, so only the per-pin test sees it
    assert not coverage.uncovered
    assert list(coverage.stray) == ["A"]
    assert list(coverage.foreign) == ["B"]
    assert not coverage.clean


def test_check_command(tmp_path):
    gds = built_gds(CELL)
    written = tmp_path / f"{CELL}.lef"
    made = subprocess.run([sys.executable, "-m", "vela_carry.views.lef", CELL, str(gds), str(committed_cdl()),
                           str(written)], env=command_env(), capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    assert written.is_file()

    passed = subprocess.run([sys.executable, "-m", "vela_carry.views.lef", "check", CELL, str(gds), str(written)],
                            env=command_env(), capture_output=True, text=True)
    assert passed.returncode == 0, passed.stdout + passed.stderr

    broken = write(tmp_path, "broken.lef", without_obstructions(written.read_text()))
    failed = subprocess.run([sys.executable, "-m", "vela_carry.views.lef", "check", CELL, str(gds), str(broken)],
                            env=command_env(), capture_output=True, text=True)
    assert failed.returncode == 1
    assert "is under no PIN or OBS rect" in failed.stdout


# ----------------------------------------------------------------------------
# Antenna figures
# ----------------------------------------------------------------------------

# Gate columns on each input, and end and inner drain regions on each output
ANTENNA_COUNTS = {
    "vc_maj3_x1":      ({"A": 2, "B": 2, "C": 1},    {"X": (1, 0)}),
    "vc_fa_mirror_x1": ({"A": 4, "B": 4, "CI": 3},   {"S": (1, 0), "CO": (1, 0)}),
    "vc_fa_mirror_ts": ({"A": 12, "B": 12, "CI": 9}, {"S": (1, 1), "CO": (1, 1)}),
}


def expected_antenna(cell=CELL):
    base = spec.load().base
    rules = kit.rules()
    pair = base.nmos_w_um + base.pmos_w_um
    end_region = rules["Cnt.c"] + rules["Cnt.a"] + rules["Cnt.f"]
    inner_region = rules["Cnt.a"] + 2 * rules["Cnt.f"]
    columns, drains = ANTENNA_COUNTS[cell]
    gate = {name: count * base.length_um * pair for name, count in columns.items()}
    diff = {name: (ends * end_region + inners * inner_region) * pair for name, (ends, inners) in drains.items()}
    return gate, diff


@pytest.mark.parametrize("cell", ANTENNA_COUNTS)
def test_written_antenna_matches_hand_calculation(cell):
    made, _ = lef.abstract(built_gds(cell), committed_cdl(cell), cell)
    pins = {pin.name: pin for pin in made.pins}
    gate, diff = expected_antenna(cell)
    for name, area in gate.items():
        assert pins[name].gate_area == pytest.approx(area, abs=TOLERANCE), name
    for name, area in diff.items():
        assert pins[name].diff_area == pytest.approx(area, abs=TOLERANCE), name


@pytest.mark.parametrize("cell", ANTENNA_COUNTS)
def test_committed_antenna_matches_hand_calculation(cell):
    macro = lef.read_lef(committed_lef(cell), cell)
    gate, diff = expected_antenna(cell)
    for name, area in gate.items():
        assert macro.pins[name].gate_area["Metal1"] == pytest.approx(area, abs=TOLERANCE), name
    for name, area in diff.items():
        assert macro.pins[name].diff_area["Metal1"] == pytest.approx(area, abs=TOLERANCE), name


def test_half_adder_antenna_by_hand():
    # Two gate columns on each input. Each output drains the plain end regions of its
    # inverter, 0.34 um long in both devices.
    macro = lef.read_lef(committed_lef("vc_ha_x1"), "vc_ha_x1")
    pair = 0.70 + 0.94
    end = 0.07 + 0.16 + 0.11
    assert macro.pins["A"].gate_area["Metal1"] == pytest.approx(2 * 0.13 * pair, abs=TOLERANCE)
    assert macro.pins["B"].gate_area["Metal1"] == pytest.approx(2 * 0.13 * pair, abs=TOLERANCE)
    assert macro.pins["S"].diff_area["Metal1"] == pytest.approx(end * pair, abs=TOLERANCE)
    assert macro.pins["CO"].diff_area["Metal1"] == pytest.approx(end * pair, abs=TOLERANCE)


# ----------------------------------------------------------------------------
# Unreadable inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("garble", [
    lambda line: line.replace(" ;", ""),
    lambda line: re.sub(r" \S+ ;$", " ;", line),
    lambda line: line.replace(".", "x", 1),
], ids=["no_semicolon", "three_numbers", "letter_in_number"])
def test_garbled_rect_raises(tmp_path, garble):
    text = committed_lef().read_text()
    line = only_rect(text, "C")
    edited = text.replace(line, garble(line))
    assert edited != text
    path = write(tmp_path, f"{CELL}.lef", edited)
    with pytest.raises(LefError, match=re.escape(str(path))):
        lef.uncovered(built_gds(CELL), path, CELL)


def test_missing_lef_raises(tmp_path):
    path = tmp_path / f"{CELL}.lef"
    with pytest.raises(LefError, match=re.escape(str(path))):
        lef.uncovered(built_gds(CELL), path, CELL)


def test_lef_without_macro_raises(tmp_path):
    path = write(tmp_path, f"{CELL}.lef", without_macro(committed_lef().read_text()))
    with pytest.raises(LefError, match=re.escape(str(path))):
        lef.uncovered(built_gds(CELL), path, CELL)


def test_missing_gds_raises(tmp_path):
    path = tmp_path / f"{CELL}.gds"
    with pytest.raises(LefError, match=re.escape(str(path))):
        lef.uncovered(path, committed_lef(), CELL)


def test_cell_missing_in_gds_raises(tmp_path):
    other = "vc_absent_x1"
    path = write(tmp_path, f"{other}.lef", committed_lef().read_text().replace(CELL, other))
    gds = built_gds(CELL)
    with pytest.raises(LefError, match=re.escape(str(gds))):
        lef.uncovered(gds, path, other)


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def test_writer_needs_pininfo(tmp_path):
    text = committed_cdl().read_text()
    pattern = re.compile(r"^\*\.PININFO.*\n", re.M)
    assert len(pattern.findall(text)) == 1
    path = write(tmp_path, f"{CELL}.cdl", pattern.sub("", text))
    with pytest.raises(LefError, match=re.escape(str(path))):
        lef.abstract(built_gds(CELL), path, CELL)


def test_pininfo_naming_a_pin_the_subcircuit_lacks_fails(tmp_path):
    path = write(tmp_path, "probe.cdl", ".subckt probe A X VDD VSS\n*.PININFO A:I X:O Z:O VDD:B VSS:B\n.ends\n")
    with pytest.raises(LefError, match=r"\.PININFO does not name the pins of \.subckt probe"):
        lef.pin_directions(path, "probe")


def label_moved_off_metal(source, target, name):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(CELL)
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Metal1")))).merged()

    # Centre of the largest free rectangle in the cell
    free = db.Region(cell.bbox()) - metal
    parts = [part.bbox() for polygon in free.each()
             for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
    spot = max(parts, key=lambda box: box.area()).center()
    assert lef.touched_metal(metal, spot).is_empty()

    text_layer = layout.layer(*kit.layer("Metal1", "text"))
    found = [shape for shape in cell.shapes(text_layer).each()
             if shape.is_text() and shape.text.string == name]
    assert len(found) == 1, f"{source} has {len(found)} labels {name}"
    label = found[0].text
    label.trans = db.Trans(db.Vector(spot.x, spot.y))
    found[0].text = label
    layout.write(str(target))
    return target


def test_writer_rejects_label_off_metal(tmp_path):
    path = label_moved_off_metal(built_gds(CELL), tmp_path / f"{CELL}.gds", "A")
    with pytest.raises(LefError, match="label A is not on Metal1"):
        lef.abstract(path, committed_cdl(), CELL)

    coverage = lef.uncovered(path, committed_lef(), CELL)
    assert coverage.unplaced == ["A"]
    assert not coverage.clean


# ----------------------------------------------------------------------------
# Metal2 obstructions
# ----------------------------------------------------------------------------

METAL2_CELL = "vc_fa_mirror_x1"


def metal2_lines(text):
    block = re.search(r"^    LAYER Metal2 ;\n((?:      RECT .*\n)+)", text, re.M)
    assert block, "the LEF has no Metal2 obstruction"
    return block.group(0), block.group(1).splitlines()


def test_metal2_is_an_obstruction():
    text = committed_lef(METAL2_CELL).read_text()
    _, lines = metal2_lines(text)
    assert len(lines) == 1
    assert lef.uncovered(built_gds(METAL2_CELL), committed_lef(METAL2_CELL), METAL2_CELL).clean


def test_removed_metal2_obstruction_fails(tmp_path):
    text = committed_lef(METAL2_CELL).read_text()
    block, _ = metal2_lines(text)
    path = write(tmp_path, f"{METAL2_CELL}.lef", text.replace(block, ""))
    coverage = lef.uncovered(built_gds(METAL2_CELL), path, METAL2_CELL)
    assert list(coverage.upper) == ["Metal2"]
    assert not coverage.clean
    assert any("Metal2" in line for line in coverage.faults())


@pytest.mark.parametrize("side", SIDES)
def test_metal2_obstruction_one_step_short_fails(tmp_path, side):
    text = committed_lef(METAL2_CELL).read_text()
    _, lines = metal2_lines(text)
    left, bottom, right, top = map(float, lines[0].split()[1:5])
    left   += SHRINK_UM if side == "left" else 0
    bottom += SHRINK_UM if side == "bottom" else 0
    right  -= SHRINK_UM if side == "right" else 0
    top    -= SHRINK_UM if side == "top" else 0
    edited = f"      RECT {' '.join(lef.number(value) for value in (left, bottom, right, top))} ;"
    path = write(tmp_path, f"{METAL2_CELL}.lef", text.replace(lines[0], edited))
    coverage = lef.uncovered(built_gds(METAL2_CELL), path, METAL2_CELL)
    assert not coverage.clean


# ----------------------------------------------------------------------------
# Via access
# ----------------------------------------------------------------------------

def probe_lef(tmp_path, pin_rect, obstruction=None):
    lines = ["MACRO probe", "  CLASS CORE ;", "  SIZE 2 BY 3.78 ;", "  SITE CoreSite ;",
             "  PIN A", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT", "      LAYER Metal1 ;",
             f"        RECT {pin_rect} ;", "    END", "  END A"]
    if obstruction:
        lines += ["  OBS", "    LAYER Metal2 ;", f"      RECT {obstruction} ;", "  END"]
    lines += ["END probe", ""]
    return write(tmp_path, "probe.lef", "\n".join(lines))


@pytest.mark.parametrize("cell", library_cells())
def test_every_signal_pin_takes_a_via(cell):
    sites = lef.via_sites(committed_lef(cell), cell)
    assert sites
    for name, centres in sites.items():
        assert not centres.is_empty(), f"{cell} pin {name} has no place for a Via1"


@pytest.mark.parametrize("rect, fits", [
    ("1 1 1.29 1.21",   True),
    ("1 1 1.289 1.21",  False),
    ("1 1 1.285 1.21",  False),
    ("1 1 1.21 1.29",   True),
    ("1 1 1.21 1.289",  False),
    ("1 1 1.21 1.285",  False),
])
def test_via_landing_limit(tmp_path, rect, fits):
    sites = lef.via_sites(probe_lef(tmp_path, rect), "probe")
    assert (not sites["A"].is_empty()) == fits


@pytest.mark.parametrize("left, clear", [(1.455, True), (1.454, False), (1.45, False)])
def test_via_keeps_metal2_space(tmp_path, left, clear):
    # The only centre is 1.145 um, where the via's Metal2 turned upright (Via1_XY) ends at
    # 1.245 um, so Mn.b puts the nearest obstruction at 1.455 um. One unit nearer, off the
    # 5 nm grid, it leaves 0.209 um.
    sites = lef.via_sites(probe_lef(tmp_path, "1 1 1.29 1.21", f"{left} 0 {left + 0.2:.3f} 3"), "probe")
    assert (not sites["A"].is_empty()) == clear


def test_via_sites_of_a_missing_lef_fail(tmp_path):
    with pytest.raises(LefError, match="missing"):
        lef.via_sites(tmp_path / "nothing.lef", "probe")


def test_via_sites_of_a_garbled_lef_fail(tmp_path):
    path = probe_lef(tmp_path, "1 1 1.29")
    with pytest.raises(LefError, match="cannot read"):
        lef.via_sites(path, "probe")
