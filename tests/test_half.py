# ============================================================================
# test_half.py    Strip plan of the half adder, summed by hand
# ============================================================================

import subprocess
from pathlib import Path

import pytest

from vela_carry import kit
from vela_carry.layout import half

from test_layout import Edited

ROOT = Path(__file__).resolve().parents[1]
CELL = "vc_ha_x1"


def built_lef():
    target = f"build/lef/{CELL}.lef"
    done = subprocess.run(["make", target], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return ROOT / target


# ----------------------------------------------------------------------------
# Sides
# ----------------------------------------------------------------------------

def test_side_takes_the_psd_enclosure():
    # pSD.c of 0.18 um from the kit's pSD edge 0.07 um past the side
    assert half.side(kit.rules(), kit.row_template()) == pytest.approx(0.18 - 0.07)


def test_side_takes_the_largest_bound():
    template = kit.row_template()
    assert half.side(Edited(Act_b=0.40), template) == pytest.approx(0.20)
    assert half.side(Edited(NW_c=0.50), template) == pytest.approx(0.50 - template.nwell[2])


# ----------------------------------------------------------------------------
# Risers beside the output walls
# ----------------------------------------------------------------------------

def test_riser_offset_by_hand():
    # A wire and M1.b from the wall, against 0.255 um from the region centre to the gate centre
    assert half.riser_offset(kit.rules()) == pytest.approx(0.16 + 0.18 - 0.255)


def test_riser_centred_when_the_wall_is_far():
    assert half.riser_offset(Edited(Cnt_f=0.20)) == 0.0


@pytest.mark.parametrize("space, problem", [
    (0.30, "next gate"),
    (0.32, "leaves its gate"),
])
def test_riser_offset_limits(space, problem):
    # A pad of 0.30 um at 0.205 um keeps only 0.09 um from the next gate, and at 0.225 um
    # it no longer reaches its own
    with pytest.raises(ValueError, match=problem):
        half.riser_offset(Edited(M1_b=space))


# ----------------------------------------------------------------------------
# Cell width
# ----------------------------------------------------------------------------

def test_half_adder_width_by_hand():
    # Strips of four and three gates with every region contacted, Act.b between them, and at
    # both sides the margin of an output wall (0.22 + 0.21 + 0.06 - 0.07 - 0.16 um)
    end = 0.07 + 0.16 + 0.11
    contacted = 0.11 + 0.16 + 0.11
    sum_strip = 2 * end + 4 * 0.13 + 3 * contacted
    carry_strip = 2 * end + 3 * 0.13 + 2 * contacted
    total = sum_strip + 0.21 + carry_strip + 2 * 0.26
    assert 10 * 0.48 < total <= 11 * 0.48
    assert kit.read_macro(built_lef(), CELL).width == pytest.approx(11 * 0.48)


def test_no_plan_fits_nine_sites():
    # Four NMOS nets have odd degree, so every plan of the fourteen devices needs two strips.
    # Only nand_stack over sum_stack can share an open gap, so four of the five inner gaps
    # stay contacted and the least open gap is Gat.b.
    end = 0.07 + 0.16 + 0.11
    contacted = 0.11 + 0.16 + 0.11
    least = 4 * end + 7 * 0.13 + 4 * contacted + 0.18 + 0.21 + 2 * 0.11
    assert least > 9 * 0.48
