# ============================================================================
# half.py    Sum and carry strips of the half adder
# ============================================================================

from vela_carry.layout.mirror import side_wall, snap, snap_up

SUM_GAPS    = ["contact"] * 3      # gates sum_n, nand_out, A, B
CARRY_GAPS  = ["contact"] * 2      # gates A, B, nand_out


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def side(rules, template):
    # pSD.c counts from the kit's pSD edge just past the cell side, so the PMOS ends
    # may have to sit deeper than half of Act.b.
    return snap_up(max(rules["Act.b"] / 2,
                       rules["pSD.c"] - template.psd_pmos[2],
                       rules["NW.c"] - template.nwell[2]))


def riser_offset(rules):
    # An output wall, M1.b and a wire put the riser of the gate beside the wall off the
    # gate's centre, away from the wall. The contact pad must still touch the gate and keep
    # Gat.b from the next one.
    to_gate = rules["Cnt.a"] / 2 + rules["Cnt.f"] + rules["Gat.a"] / 2
    pad = rules["Cnt.a"] / 2 + rules["Cnt.d"]
    offset = snap(max(rules["M1.a"] + rules["M1.b"] - to_gate, 0.0))
    if offset - pad > rules["Gat.a"] / 2 - 1e-9:
        raise ValueError("half: a riser contact beside an output wall leaves its gate")
    if 2 * to_gate - rules["Gat.a"] / 2 - offset - pad < rules["Gat.b"] - 1e-9:
        raise ValueError("half: a riser contact beside an output wall is too close to the next gate")
    return offset


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def wall(drawer, region, side):
    # Output contacts on all four rows under a bar that reaches out to the side clearance
    stack_ = drawer.stack
    x = drawer.strip.regions[region]
    for row in (stack_.n_low, stack_.n_high, stack_.p_low, stack_.p_high):
        drawer.diffusion_contact(region, row)
    return side_wall(drawer, x, side, drawer.half_wire)


def riser(drawer, gate, toward, level):
    # Metal1 from the inner NMOS row to the inner PMOS row, on a contact of the gate
    # beside an output wall, leaning away from the wall
    offset = riser_offset(drawer.rules)
    x = drawer.gate_contact(gate, level, offset=offset if toward == "right" else -offset)
    stack_ = drawer.stack
    return drawer.wire(x - drawer.half_wire, stack_.n_high[0], x + drawer.half_wire, stack_.p_low[1])


def run_to(drawer, region, row, x):
    # Contact of one region and its run out to x
    at = drawer.diffusion_contact(region, row)
    reach = drawer.half_contact + drawer.endcap
    return drawer.wire(min(at - reach, x), row[0], max(at + reach, x), row[1])


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

def sum_stage(drawer, side):
    # Gates    sum_n nand_out A B
    # NMOS     S VSS sum_shared sum_n sum_shared
    # PMOS     S VDD sum_n sum_stack VDD
    stack_ = drawer.stack
    reach = drawer.half_contact + drawer.endcap

    # Rails
    drawer.vss_tap(1)
    drawer.vdd_tap(1)
    drawer.vdd_tap(4)

    # S wall at the cell side
    s_wall = wall(drawer, 0, side)

    # sum_n joins its two stacks only at the riser, so nand_out reaches its own gate from the right
    sum_riser = riser(drawer, 0, toward="right", level=stack_.level_1)
    sum_low = run_to(drawer, 3, stack_.n_high, sum_riser[0])
    sum_high = run_to(drawer, 2, stack_.p_low, sum_riser[0])

    # sum_shared beneath the sum_n contact
    drawer.run(stack_.n_low, 2, 4)

    # The nand_out pad sits on the highest level, since the sum_n pad beside it leans
    # towards it and is on the lowest. Its drop meets the middle level.
    x = drawer.gate_contact(1, stack_.level_3)
    nand_drop = drawer.wire(x - reach, stack_.level_2[0], x + reach, stack_.level_3[1])
    return {"S": s_wall, "nand_out": nand_drop, "sum_low": sum_low, "sum_high": sum_high}


def carry_stage(drawer, level, side):
    # Gates    A B nand_out
    # NMOS     nand_out nand_stack VSS CO
    # PMOS     VDD nand_out VDD CO
    stack_ = drawer.stack

    # Rails
    drawer.vdd_tap(0)
    drawer.vss_tap(2)
    drawer.vdd_tap(2)

    # CO wall at the cell side
    co_wall = wall(drawer, 3, side)

    # nand_out from both stacks to its riser
    nand_riser = riser(drawer, 2, toward="left", level=level)
    nand_low = run_to(drawer, 0, stack_.n_high, nand_riser[2])
    nand_high = run_to(drawer, 1, stack_.p_low, nand_riser[2])
    return {"CO": co_wall, "nand_out": nand_riser, "nand_low": nand_low, "nand_high": nand_high}
