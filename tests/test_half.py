# ============================================================================
# test_half.py    Strip plan of the half adder, summed by hand
# ============================================================================

import subprocess
from pathlib import Path

import pytest

from vela_carry import kit
from vela_carry.layout import half, mirror

from test_layout import Edited

ROOT = Path(__file__).resolve().parents[1]
CELL = "vc_ha_x1"


def built_lef():
    target = f"build/lef/{CELL}.lef"
    done = subprocess.run(["make", target], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return ROOT / target


# ----------------------------------------------------------------------------
# Ends and sides
# ----------------------------------------------------------------------------

def test_ends_by_hand():
    # Gate centre to end contact centre is 0.255 um on a plain end
    ends = half.ends(kit.rules())
    assert ends.sum_end == pytest.approx(0.16 + 0.18 - 0.255)
    assert ends.lean == pytest.approx(0.18 + 0.30 - 0.51)
    assert ends.carry_end == pytest.approx(0.08 + 0.18 + 0.13 + ends.lean - 0.255)


def test_side_takes_the_psd_enclosure():
    # pSD.c of 0.18 um from the kit's pSD edge 0.07 um past the side
    assert half.side(kit.rules(), kit.row_template()) == pytest.approx(0.18 - 0.07)


def test_side_takes_the_largest_bound():
    template = kit.row_template()
    assert half.side(Edited(Act_b=0.40), template) == pytest.approx(0.20)
    assert half.side(Edited(NW_c=0.50), template) == pytest.approx(0.50 - template.nwell[2])


@pytest.mark.parametrize("rule, value, lean", [
    ("Gat_b", 0.30, 0.30 + 0.30 - 0.51),
    ("M1_b",  0.30, 0.30 + 0.26 - 0.51),
])
def test_lean_takes_the_larger_space(rule, value, lean):
    # Poly pads 0.30 um wide against contact Metal1 0.26 um wide with end caps
    assert half.ends(Edited(**{rule: value})).lean == pytest.approx(lean)


def test_lengthened_strip_keeps_its_gates():
    rules = kit.rules()
    plain = mirror.strip(rules, 1.0, half.CARRY_GAPS)
    longer = half.lengthened(plain, left=0.1, right=0.2)
    assert longer.gates == plain.gates
    assert longer.regions[1:-1] == plain.regions[1:-1]
    assert longer.regions[0] - longer.left == pytest.approx(plain.regions[0] - plain.left)
    assert longer.right - longer.regions[-1] == pytest.approx(plain.right - plain.regions[-1])
    assert longer.right - longer.left == pytest.approx(plain.right - plain.left + 0.3)


# ----------------------------------------------------------------------------
# Cell width
# ----------------------------------------------------------------------------

def test_half_adder_width_by_hand():
    # Strips of four and three gates, their longer outer ends, Act.b between them and both sides
    end = 0.07 + 0.16 + 0.11
    contacted = 0.11 + 0.16 + 0.11
    sum_strip = 2 * end + 4 * 0.13 + 3 * contacted + 0.085
    carry_strip = 2 * end + 3 * 0.13 + 2 * contacted + 0.105
    total = sum_strip + 0.21 + carry_strip + 2 * 0.11
    assert 9 * 0.48 < total <= 10 * 0.48
    assert kit.read_macro(built_lef(), CELL).width == pytest.approx(10 * 0.48)
