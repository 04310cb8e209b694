# ============================================================================
# half.py    Sum and carry strips of the half adder
# ============================================================================

from dataclasses import dataclass

from vela_carry.layout.mirror import Strip, snap, snap_up

SUM_GAPS    = ["contact"] * 3
CARRY_GAPS  = ["contact"] * 2


@dataclass(frozen=True)
class Ends:
    sum_end:    float       # added beyond the S contacts of the sum strip
    carry_end:  float       # added beyond the CO contacts of the carry strip
    lean:       float       # least offset of the nand_out contacts from their gate


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def ends(rules):
    half = rules["Cnt.a"] / 2
    half_wire = rules["M1.a"] / 2
    pad = half + rules["Cnt.d"]
    space = rules["M1.b"]
    capped = half + rules["M1.c1"]
    to_region = rules["Gat.a"] / 2 + rules["Cnt.f"] + half

    # S wall and CO contact, a wire each and a space
    sum_end = snap_up(max(2 * half_wire + space - to_region, 0.0))

    # The nand_out contacts lean towards the B contact until Gat.b or M1.b stops them
    lean = snap(max(rules["Gat.b"] + 2 * pad, space + 2 * capped) - 2 * to_region)
    if lean + pad < rules["Gat.a"] / 2:
        raise ValueError("half: a leaning nand_out pad would leave its gate")
    carry_end = snap_up(max(half_wire + space + capped + lean - to_region, 0.0))
    return Ends(sum_end, carry_end, lean)


def side(rules, template):
    # pSD.c counts from the kit's pSD edge just past the cell side, so the PMOS ends
    # may have to sit deeper than half of Act.b.
    return snap_up(max(rules["Act.b"] / 2,
                       rules["pSD.c"] - template.psd_pmos[2],
                       rules["NW.c"] - template.nwell[2]))


def lengthened(strip_, left=0.0, right=0.0):
    # End contacts move out with the diffusion ends, away from the outer gates
    regions = list(strip_.regions)
    regions[0] = snap(regions[0] - left)
    regions[-1] = snap(regions[-1] + right)
    return Strip(snap(strip_.left - left), list(strip_.gates), regions, snap(strip_.right + right))


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def wall(drawer, region, rows, bottom, top, toward):
    # Output contacts of one region under a landing-wide bar, widened towards the cell side
    x = drawer.strip.regions[region]
    for row in rows:
        drawer.diffusion_contact(region, row)
    width = drawer.stack.landing[1]
    if toward == "left":
        return drawer.wire(x + drawer.half_wire - width, bottom, x + drawer.half_wire, top)
    return drawer.wire(x - drawer.half_wire, bottom, x - drawer.half_wire + width, top)


def link(drawer, x, low, high):
    # The CO wire takes the middle level across the cell, so a node joins its NMOS and
    # PMOS through its own gate poly: contacts on levels 1 and 3, risers at low and high.
    stack_ = drawer.stack
    reach = drawer.half_contact + drawer.endcap
    width = 2 * drawer.half_wire
    for level in (stack_.level_1, stack_.level_3):
        drawer.poly_contact(x, (level[0] + level[1]) / 2)
        drawer.wire(x - reach, level[0], x + reach, level[1])
    drawer.wire(low, stack_.n_high[0], low + width, stack_.level_1[1])
    drawer.wire(high, stack_.level_3[0], high + width, stack_.p_low[1])


def run_to(drawer, region, row, x):
    # Contact of one region and its run out to x
    at = drawer.diffusion_contact(region, row)
    reach = drawer.half_contact + drawer.endcap
    return drawer.wire(min(at - reach, x), row[0], max(at + reach, x), row[1])


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

def sum_stage(drawer):
    # Gates CO nor_out B A; NMOS regions VSS S VSS nor_out VSS, PMOS S sum_stack VDD nor_stack nor_out
    stack_ = drawer.stack
    space = drawer.rules["M1.b"]
    reach = drawer.half_contact + drawer.endcap

    # Rails
    for region in (0, 2, 4):
        drawer.vss_tap(region)
    drawer.vdd_tap(2)

    # S wall at the cell side, its NMOS contacts one region in
    top = stack_.p_high[1] + drawer.endcap
    s_wall = wall(drawer, 0, (stack_.p_low, stack_.p_high), stack_.n_high[0], top, toward="left")
    s_run = run_to(drawer, 1, stack_.n_high, s_wall[0])
    s_x = drawer.diffusion_contact(1, stack_.n_low)
    drawer.wire(s_x - drawer.half_wire, stack_.n_low[0] - drawer.endcap, s_x + drawer.half_wire, stack_.n_high[1])

    # nor_out over its gate, the NMOS riser clear of the S run
    x = drawer.strip.gates[1]
    low = s_x + reach + space
    high = x - drawer.half_wire
    link(drawer, x, low, high)
    nor_low = run_to(drawer, 3, stack_.n_high, low)
    nor_high = run_to(drawer, 4, stack_.p_low, high)
    return {"S": [s_wall, s_run], "nor_out": (nor_low, nor_high)}


def carry_stage(drawer, lean):
    # Gates A B nand_out; NMOS regions nand_out nand_stack VSS CO, PMOS VDD nand_out VDD CO
    stack_, strip_ = drawer.stack, drawer.strip
    space = drawer.rules["M1.b"]
    reach = drawer.half_contact + drawer.endcap

    # Rails
    drawer.vdd_tap(0)
    drawer.vss_tap(2)
    drawer.vdd_tap(2)

    # CO wall at the cell side
    rows = (stack_.n_low, stack_.n_high, stack_.p_low, stack_.p_high)
    bottom, top = stack_.n_low[0] - drawer.endcap, stack_.p_high[1] + drawer.endcap
    co_wall = wall(drawer, 3, rows, bottom, top, toward="right")

    # nand_out over its gate, as near to it as the wall allows
    gate = strip_.gates[2]
    x = snap(min(gate, co_wall[0] - space - reach))
    if x < gate + lean - 1e-9:
        raise ValueError("half: the CO wall leaves no room for the nand_out contacts")
    riser = x - drawer.half_wire
    link(drawer, x, riser, riser)
    nand_low = run_to(drawer, 0, stack_.n_high, riser + 2 * drawer.half_wire)
    nand_high = run_to(drawer, 1, stack_.p_low, riser + 2 * drawer.half_wire)
    return {"CO": [co_wall], "nand_out": (nand_low, nand_high)}
