# ============================================================================
# test_pin_access.py    Tests of the pin access report and its kit facts
# ============================================================================

import pytest

from vela_carry import kit, platform
from vela_carry.views import pin_access
from vela_carry.views.pin_access import Grid, PinAccessError

ROOT      = pin_access.ROOT
PROBES    = ROOT / "tests" / "cases" / "pin_access_cells.lef"
CELLS     = ["vc_maj3_x1", "vc_fa_mirror_x1", "vc_fa_mirror_ts", "vc_ha_x1"]
PLATFORM  = Grid("platform", 0.42, 0.0)
LEF_GRID  = Grid("lef", 0.48, 0.0)
NUMBERS   = ["none", "one", "two", "three", "four", "five", "six"]


def vias():
    return kit.read_via_pads(kit.paths().tech_lef)


def probe(cell, pin, needed=0.22):
    macro = kit.read_macro(PROBES, cell)
    return pin_access.report_pin(cell, macro, pin, vias(), PLATFORM, LEF_GRID, 0.48, needed)


# ----------------------------------------------------------------------------
# Kit and platform facts
# ----------------------------------------------------------------------------

def test_via_pads_of_the_kit():
    # Via1 is 0.19 um with Metal1 enclosures of 0.05 and 0.01 um, or 0.05 on all sides
    pads = sorted((pad.half_x, pad.half_y) for pad in vias())
    assert pads == [(0.105, 0.145), (0.145, 0.105), (0.145, 0.145)]


def test_via_pads_of_a_file_without_vias_fail(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text("LAYER Metal1\n  TYPE ROUTING ;\nEND Metal1\n")
    with pytest.raises(kit.KitError, match="no single-cut Via1"):
        kit.read_via_pads(path)


def test_via_pad_off_centre_fails(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text("VIA Via1_odd DEFAULT\n  LAYER Metal1 ;\n    RECT -0.1 -0.1 0.2 0.1 ;\n"
                    "  LAYER Via1 ;\n    RECT -0.095 -0.095 0.095 0.095 ;\nEND Via1_odd\n")
    with pytest.raises(kit.KitError, match="off its centre"):
        kit.read_via_pads(path)


def test_edge_reach_of_the_kit_is_and2_input():
    # sg13g2_and2_1 draws its A pin 0.105 um from its left side
    assert kit.edge_reach(kit.paths().lef) == pytest.approx(0.105)
    assert kit.edge_reach(kit.paths().lef, ("sg13g2_and2_1",)) == pytest.approx(0.105)


@pytest.mark.parametrize("cell, least", [("reach_left_second", 0.12), ("reach_right_first", 0.11)])
def test_edge_reach_takes_the_least_in_either_order(cell, least):
    assert kit.edge_reach(PROBES, (cell,)) == pytest.approx(least)


def test_edge_reach_of_two_cells_takes_the_lesser():
    assert kit.edge_reach(PROBES, ("reach_left_second", "reach_right_first")) == pytest.approx(0.11)
    assert kit.edge_reach(PROBES, ("reach_right_first", "reach_left_second")) == pytest.approx(0.11)


def test_pin_clearance_by_hand():
    # Widest Via1 pad half of 0.145 um, M1.b of 0.18 um, less the kit's reach of 0.105 um
    assert kit.pin_clearance(kit.paths()) == pytest.approx(0.145 + 0.18 - 0.105)


def test_platform_tracks_of_metal2():
    assert pin_access.read_platform_grid(platform.find().make_tracks) == Grid("platform", 0.42, 0.0)


def test_garbled_make_tracks_fails(tmp_path):
    path = tmp_path / "make_tracks.tcl"
    path.write_text("make_tracks Metal2 -x_offset 0.0 -y_pitch 0.42\n")
    with pytest.raises(platform.PlatformError, match="cannot read"):
        pin_access.read_platform_grid(path)


def test_make_tracks_without_metal2_fails(tmp_path):
    path = tmp_path / "make_tracks.tcl"
    path.write_text("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48\n")
    with pytest.raises(PinAccessError, match="no Metal2 tracks"):
        pin_access.read_platform_grid(path)


def test_missing_make_tracks_fails(tmp_path):
    with pytest.raises(platform.PlatformError, match="missing"):
        pin_access.read_platform_grid(tmp_path / "make_tracks.tcl")


def test_platform_without_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(platform.PlatformError, match="FLOW_HOME"):
        platform.find()


def test_lef_grid_of_metal2():
    assert pin_access.read_lef_grid(kit.paths().tech_lef) == Grid("lef", 0.48, 0.0)


def test_phase_step_and_the_seven_phases():
    assert kit.phase_step(0.42, 0.48) == pytest.approx(0.06)
    assert pin_access.phases(PLATFORM, 0.48) == [0.0, 0.36, 0.3, 0.24, 0.18, 0.12, 0.06]


# ----------------------------------------------------------------------------
# Positions and clearance
# ----------------------------------------------------------------------------

def test_wall_just_wide_enough_takes_one_track():
    # A 0.21 um wall centred at 0.48 um holds the 0.21 um pad there, on the LEF grid and at the
    # phase whose first track lies 0.06 um past the origin
    found = probe("wall_on_track", "Y")
    assert found.lef_grid == [0.48]
    assert [len(positions) for positions in found.phases] == [0, 0, 0, 0, 0, 0, 1]


def test_wall_just_too_narrow_takes_none():
    found = probe("wall_too_narrow", "Y")
    assert found.lef_grid == []
    assert not any(found.phases)
    assert any("no Via1 position on the platform" in problem for problem in pin_access.problems([found]))


@pytest.mark.parametrize("pin", ["A", "Y"])
def test_edge_clearance_limit(pin):
    assert not any("cell side" in problem for problem in pin_access.problems([probe("edge_at_limit", pin)]))
    assert any("cell side" in problem for problem in pin_access.problems([probe("edge_past_limit", pin)]))


def test_kit_cells_take_a_track_on_the_lef_grid():
    # Every pin of these kit cells holds a Via1 on a 0.48 um Metal2 track
    paths = kit.paths()
    for cell in ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21o_1"):
        macro = kit.read_macro(paths.lef, cell)
        for name in macro.pins:
            if name in pin_access.POWER_PINS:
                continue
            found = pin_access.report_pin(cell, macro, name, vias(), PLATFORM, LEF_GRID, 0.48, 0.0)
            assert found.lef_grid, f"{cell} {name}"


def test_missing_lef_fails(tmp_path, capsys):
    status = pin_access.main(["vc_maj3_x1", "--lef-dir", str(tmp_path), "--out", str(tmp_path / "report.txt")])
    assert status == 2
    assert "vc_maj3_x1.lef is missing" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Library cells
# ----------------------------------------------------------------------------

def test_library_pins_keep_clear_and_take_a_track(tmp_path):
    reports = pin_access.report(CELLS, ROOT / "build" / "lef")
    assert pin_access.problems(reports) == []
    assert {(pin.cell, pin.pin) for pin in reports} >= {("vc_fa_mirror_x1", "S"), ("vc_ha_x1", "CO")}


def pending_row(key):
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.split(maxsplit=1)[:1] == [key]:
            return line
    return None


def test_pins_short_of_every_phase_follow_their_pending_row():
    # Pins with positions at fewer than seven phases are a listed miss; the row goes with the last
    reports = pin_access.report(CELLS, ROOT / "build" / "lef")
    short = [pin for pin in reports if not all(pin.phases)]
    row = pending_row("case:output_track_access")
    if not short:
        assert row is None, "no pin is short of a phase, so case:output_track_access must go"
        return
    assert row is not None, "pins short of a phase stand in no pending row"
    for pin in short:
        covered = sum(1 for positions in pin.phases if positions)
        assert pin.cell in row and f" at {NUMBERS[covered]}" in row, f"{pin.cell} {pin.pin} at {covered}"
