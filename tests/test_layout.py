# ============================================================================
# test_layout.py    Row template, stack and gates of the drawn cells
# ============================================================================

import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from vela_carry import kit, spec
from vela_carry.layout import mirror
from vela_carry.layout.canvas import Canvas

ROOT = Path(__file__).resolve().parents[1]
CELLS = tomllib.loads((ROOT / "signoff" / "vela_carry.toml").read_text())["library"]["cells"]


def built(*targets):
    done = subprocess.run(["make", *targets], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return [ROOT / target for target in targets]


class Edited:
    # Kit rules with some values replaced
    def __init__(self, **values):
        self.rules = kit.rules()
        self.values = {key.replace("_", "."): value for key, value in values.items()}

    def __getitem__(self, name):
        return self.values.get(name, None) or self.rules[name]


# ----------------------------------------------------------------------------
# Drawn cells against the kit's row
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_cell_row_equals_kit_row(cell):
    gds, lef = built(f"build/gds/{cell}.gds", f"build/lef/{cell}.lef")
    paths = kit.paths()
    assert kit.read_row(paths.lef, lef, gds, cell, paths) == kit.row_template()


@pytest.mark.parametrize("cell", CELLS)
def test_gates_are_straight_rectangles(cell):
    gds, = built(f"build/gds/{cell}.gds")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    region = lambda name: db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()
    gates = region("GatPoly") & region("Activ")
    base = spec.load().base
    rules = kit.rules()
    heights = {round(base.nmos_w_um, 3), round(base.pmos_w_um, 3)}
    assert gates.count() > 0
    for gate in gates.each():
        assert gate.is_box(), f"gate at {gate.bbox()} is not a rectangle"
        box = gate.bbox()
        assert box.width() * layout.dbu == pytest.approx(rules["Gat.a"])
        assert round(box.height() * layout.dbu, 3) in heights


@pytest.mark.parametrize("cell", CELLS)
def test_cell_is_whole_sites(cell):
    lef, = built(f"build/lef/{cell}.lef")
    macro = kit.read_macro(lef, cell)
    site = kit.read_site(kit.paths().lef)
    assert macro.height == pytest.approx(site.height)
    assert macro.width / site.width == pytest.approx(round(macro.width / site.width))


# ----------------------------------------------------------------------------
# Vertical stack
# ----------------------------------------------------------------------------

def make_stack(nmos, pmos, rules=None):
    landing = kit.read_via_landing(kit.paths().tech_lef)
    return mirror.stack(rules or kit.rules(), kit.row_template(), nmos, pmos, landing)


def test_stack_of_the_base_widths():
    base = spec.load().base
    stack = make_stack(base.nmos_w_um, base.pmos_w_um)
    assert stack.n_top - stack.n_bottom == pytest.approx(base.nmos_w_um)
    assert stack.p_top - stack.p_bottom == pytest.approx(base.pmos_w_um)


@pytest.mark.parametrize("pmos, fits", [(0.95, True), (0.955, False)])
def test_middle_landing_limit(pmos, fits):
    # Three landing levels between the devices need 1.17 um, leaving 1.65 um for both widths
    if fits:
        stack = make_stack(0.70, pmos)
        assert stack.level_2[1] - stack.level_2[0] == pytest.approx(0.21)
    else:
        with pytest.raises(ValueError, match="via landing"):
            make_stack(0.70, pmos)


@pytest.mark.parametrize("nmos, fits", [(0.69, True), (0.685, False)])
def test_strap_and_run_limit(nmos, fits):
    if fits:
        make_stack(nmos, 0.94)
    else:
        with pytest.raises(ValueError, match="strap and a run"):
            make_stack(nmos, 0.94)


def test_nmos_bottom_takes_the_largest_bound():
    assert make_stack(0.70, 0.94).n_bottom == pytest.approx(0.18 + 0.30)
    assert make_stack(0.69, 0.69, Edited(Act_b=0.40)).n_bottom == pytest.approx(0.15 + 0.40)
    assert make_stack(0.69, 0.69, Edited(pSD_j=0.20)).n_bottom == pytest.approx(0.15 + 0.07 + 0.18)


def test_pmos_top_takes_the_smallest_bound():
    assert make_stack(0.70, 0.94).p_top == pytest.approx(3.60 - 0.30)
    assert make_stack(0.69, 0.69, Edited(Act_b=0.40)).p_top == pytest.approx(3.63 - 0.40)
    assert make_stack(0.69, 0.69, Edited(pSD_i=0.20)).p_top == pytest.approx(3.63 - 0.07 - 0.18)


# ----------------------------------------------------------------------------
# Strip along the row
# ----------------------------------------------------------------------------

def test_strip_length_by_hand():
    # Two contacted ends, six gates, four contacted regions and one open gap
    gaps = ["contact", "contact", "contact", 0.265, "contact"]
    end = 0.07 + 0.16 + 0.11
    inner = 0.11 + 0.16 + 0.11
    assert mirror.strip_length(kit.rules(), gaps) == pytest.approx(2 * end + 6 * 0.13 + 4 * inner + 0.265)


@pytest.mark.parametrize("gap, fits", [(0.18, True), (0.175, False)])
def test_open_gap_limit(gap, fits):
    if fits:
        mirror.strip(kit.rules(), 0.0, [gap])
    else:
        with pytest.raises(ValueError, match="Gat.b"):
            mirror.strip(kit.rules(), 0.0, [gap])


def test_strip_end_below_drain_extension_fails():
    with pytest.raises(ValueError, match="Act.c"):
        mirror.strip(Edited(Act_c=0.345), 0.0, ["contact"])


# ----------------------------------------------------------------------------
# Gaps of the full adder strips
# ----------------------------------------------------------------------------

def pad_distance(gap, rules, stack):
    # Corner to corner between contact pads on neighbouring levels of two gates
    pad = rules["Cnt.a"] + 2 * rules["Cnt.d"]
    across = gap + rules["Gat.a"] - pad
    rise = (stack.level_2[0] + stack.level_2[1]) / 2 - (stack.level_1[0] + stack.level_1[1]) / 2 - pad
    return (across ** 2 + rise ** 2) ** 0.5


def test_staggered_gap_by_hand():
    # Pads 0.30 um apart in height by 0.07 um need 0.166 um across, so 0.336 um of open gap
    rules = kit.rules()
    stack = make_stack(0.70, 0.94)
    assert mirror.staggered_gap(rules, stack) == pytest.approx(0.34)


@pytest.mark.parametrize("lower, upper", [(0.10, 0.05), (0.05, 0.10)])
def test_staggered_gap_takes_the_nearer_pair_of_levels(lower, upper):
    # Pads 0.30 um tall on levels whose centres sit 0.30 um plus the given rise apart
    rules = kit.rules()
    stack = make_stack(0.70, 0.94)
    centre = 1.40
    level = lambda y: (round(y - 0.08, 4), round(y + 0.08, 4))
    staggered = stack.__class__(**{**stack.__dict__, "level_1": level(centre),
                                   "level_2": level(centre + 0.30 + lower),
                                   "level_3": level(centre + 0.60 + lower + upper)})
    across = (0.18 ** 2 - 0.05 ** 2) ** 0.5
    assert mirror.staggered_gap(rules, staggered) == pytest.approx(mirror.snap_up(0.30 + across - 0.13))


@pytest.mark.parametrize("gap, clear", [(0.34, True), (0.335, False)])
def test_staggered_gap_limit(gap, clear):
    rules = kit.rules()
    stack = make_stack(0.70, 0.94)
    assert (pad_distance(gap, rules, stack) >= rules["Gat.b"] - 1e-9) == clear


def test_break_width_by_hand():
    # A contact of 0.16 um with Cnt.e of 0.14 um to both strips
    assert mirror.break_width(kit.rules()) == pytest.approx(0.16 + 2 * 0.14)


def test_break_width_takes_the_largest_bound():
    assert mirror.break_width(Edited(Cnt_e=0.20)) == pytest.approx(0.16 + 2 * 0.20)
    assert mirror.break_width(Edited(Gat_d=0.20)) == pytest.approx(0.30 + 2 * 0.20)
    assert mirror.break_width(Edited(Act_b=0.90)) == pytest.approx(0.90)


# Activ margin at a side with an output wall: the pin clearance of 0.22 um, a 0.21 um landing and
# one 0.06 um phase step of the Metal2 tracks, less the contact and its Activ enclosure
WALL_MARGIN = 0.22 + 0.21 + 0.06 - 0.07 - 0.16


def test_side_margin_by_hand():
    canvas = Canvas("margin")
    _, stack = mirror.base_stack(canvas)
    clearance, margin = mirror.side_margin(canvas, stack)
    assert clearance == pytest.approx(0.145 + 0.18 - 0.105)
    assert margin == pytest.approx(WALL_MARGIN)


def test_full_adder_width_by_hand():
    # Series strip of 5 gates, parallel strip of 3, carry strip of 6, the contact's break, the
    # plain break, and the wall margin at each side
    end = 0.07 + 0.16 + 0.11
    contacted = 0.11 + 0.16 + 0.11
    series = 2 * end + 5 * 0.13 + 2 * contacted + 0.265 + 0.34
    parallel = 2 * end + 3 * 0.13 + 2 * contacted
    carry = 2 * end + 6 * 0.13 + 4 * contacted + 0.265
    total = series + 0.44 + parallel + 0.21 + carry + 2 * WALL_MARGIN
    assert 18 * 0.48 < total <= 19 * 0.48

    lef, = built("build/lef/vc_fa_mirror_x1.lef")
    assert kit.read_macro(lef, "vc_fa_mirror_x1").width == pytest.approx(19 * 0.48)


def test_three_times_width_by_hand():
    # Every region contacted: 15 gates on the series strip, 9 on the parallel strip, 18 on the
    # carry strip
    end = 0.07 + 0.16 + 0.11
    contacted = 0.11 + 0.16 + 0.11
    series = 2 * end + 15 * 0.13 + 14 * contacted
    parallel = 2 * end + 9 * 0.13 + 8 * contacted
    carry = 2 * end + 18 * 0.13 + 17 * contacted
    total = series + 0.44 + parallel + 0.21 + carry + 2 * WALL_MARGIN
    assert 48 * 0.48 < total <= 49 * 0.48

    lef, = built("build/lef/vc_fa_mirror_ts.lef")
    assert kit.read_macro(lef, "vc_fa_mirror_ts").width == pytest.approx(49 * 0.48)


# ----------------------------------------------------------------------------
# Walls and landings at the cell side
# ----------------------------------------------------------------------------

def probe_drawer():
    canvas = Canvas("probe")
    _, stack = mirror.base_stack(canvas)
    made = mirror.strip(canvas.rules, 1.0, ["contact"])
    return mirror.Drawer(canvas, stack, made)


def test_wall_reaches_a_side_at_its_contact():
    drawer = probe_drawer()
    x = drawer.strip.regions[0]
    walls = mirror.side_wall(drawer, x, x - 0.08, 0.13)
    assert [(wall[0], wall[2]) for wall in walls] == [pytest.approx((x - 0.08, x + 0.13))]


def test_wall_with_its_contact_past_the_side_fails():
    drawer = probe_drawer()
    x = drawer.strip.regions[0]
    with pytest.raises(ValueError, match="past the side clearance"):
        mirror.side_wall(drawer, x, x - 0.08 + 0.005, 0.2)


def test_wall_below_a_landing_fails():
    # 0.205 um between the side and the far edge, one grid step below the 0.21 um landing
    drawer = probe_drawer()
    x = drawer.strip.regions[0]
    with pytest.raises(ValueError, match="below a via landing"):
        mirror.side_wall(drawer, x, x - 0.08, 0.125)


@pytest.mark.parametrize("width, pieces", [(0.30, 1), (0.305, 3)])
def test_wall_past_the_wide_metal_width_keeps_it_beside_the_risers(width, pieces):
    # M1.e counts lines wider than 0.30 um, so a wider wall is wide only at the rail-side rows
    drawer = probe_drawer()
    x = drawer.strip.regions[0]
    walls = mirror.side_wall(drawer, x, x + 0.08 - width, 0.08)
    assert len(walls) == pieces
    assert walls[0][2] - walls[0][0] == pytest.approx(min(width, 0.30))
    if pieces == 3:
        stack = drawer.stack
        assert (walls[1][3], walls[2][1]) == pytest.approx((stack.n_high[0], stack.p_low[1]))


def test_landing_widens_to_m1b_from_its_neighbours():
    drawer = probe_drawer()
    canvas = drawer.canvas
    canvas.box("Metal1", 0.0, 1.0, 0.5, 1.3)
    canvas.box("Metal1", 3.0, 1.0, 3.4, 1.3)
    landing = canvas.box("Metal1", 1.0, 1.05, 1.29, 1.26)
    wide = mirror.widen(canvas, landing, (1.05, 1.26), (0.22, 5.0))
    assert wide == pytest.approx((0.5 + 0.18, 1.05, 3.0 - 0.18, 1.26))


def test_landing_widens_to_the_side_clearance():
    drawer = probe_drawer()
    landing = drawer.canvas.box("Metal1", 1.0, 1.05, 1.29, 1.26)
    assert mirror.widen(drawer.canvas, landing, (1.05, 1.26), (0.22, 2.0)) == pytest.approx((0.22, 1.05, 2.0, 1.26))


def test_landing_keeps_clear_of_metal_just_outside_its_band():
    # Metal that ends M1.b below the band does not stop it; 0.005 um higher it does
    drawer = probe_drawer()
    canvas = drawer.canvas
    canvas.box("Metal1", 0.4, 0.5, 0.6, 1.05 - 0.18)
    canvas.box("Metal1", 2.0, 0.5, 2.2, 1.05 - 0.175)
    landing = canvas.box("Metal1", 1.0, 1.05, 1.29, 1.26)
    assert mirror.widen(canvas, landing, (1.05, 1.26), (0.22, 5.0)) == pytest.approx((0.22, 1.05, 2.0 - 0.18, 1.26))


def test_landing_past_the_side_clearance_fails():
    drawer = probe_drawer()
    landing = drawer.canvas.box("Metal1", 0.2, 1.05, 0.49, 1.26)
    with pytest.raises(ValueError, match="past the side clearance"):
        mirror.widen(drawer.canvas, landing, (1.05, 1.26), (0.22, 5.0))
