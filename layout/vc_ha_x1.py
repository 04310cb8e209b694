# ============================================================================
# vc_ha_x1.py    Layout plan of the half adder
# ============================================================================

import math
import sys

from vela_carry.layout import half, mirror, row
from vela_carry.layout.canvas import Canvas

CELL = "vc_ha_x1"


def landing_between(drawer, bar, left, right, toward):
    # The middle level carries nand_out, so an input landing grows off its bar into the
    # free stretch of the diffusion row beside it, between the runs that end at left and right.
    long_side, short_side = drawer.stack.landing
    space = drawer.rules["M1.b"]
    low, high = max(left + space, bar[0]), min(right - space, bar[2])
    if high - low < long_side - 1e-9:
        raise ValueError(f"{CELL}: no room for a landing between {left:.3f} and {right:.3f} um")
    x = mirror.snap((low + high - long_side) / 2)
    if toward == "down":
        return drawer.wire(x, bar[3] - short_side, x + long_side, bar[3])
    return drawer.wire(x, bar[1], x + long_side, bar[1] + short_side)


def build(path, kit_paths=None):
    canvas = Canvas(CELL, kit_paths)
    rules = canvas.rules
    template, stack = mirror.base_stack(canvas)

    # Sum strip, Activ space, carry strip, centred in the fewest sites
    gap = rules["Act.b"]
    length = mirror.strip_length(rules, half.SUM_GAPS) + gap + mirror.strip_length(rules, half.CARRY_GAPS)
    clearance, margin = mirror.side_margin(canvas, stack)
    sites = math.ceil((length + 2 * max(half.side(rules, template), margin)) / template.site.width - 1e-9)
    frame = row.frame(canvas, sites)
    sum_strip = mirror.strip(rules, mirror.snap((frame.width - length) / 2), half.SUM_GAPS)
    carry_strip = mirror.strip(rules, mirror.snap(sum_strip.right + gap), half.CARRY_GAPS)
    summing = mirror.Drawer(canvas, stack, sum_strip)
    carrying = mirror.Drawer(canvas, stack, carry_strip)
    summing.devices()
    carrying.devices()

    # Stages
    sums = half.sum_stage(summing, clearance)

    # The nand_out riser contact leans towards the B pad on the highest level, so it takes the lowest
    carries = half.carry_stage(carrying, stack.level_1, frame.width - clearance)

    # Inputs across the Activ space, A on the lowest level and B on the highest
    _, a_bar = mirror.input_net([(summing, 2), (carrying, 0)], stack.level_1)
    _, b_bar = mirror.input_net([(summing, 3), (carrying, 1)], stack.level_3)
    a_pin = landing_between(summing, a_bar, sums["sum_low"][2], carries["nand_low"][0], toward="down")
    b_pin = landing_between(summing, b_bar, sums["sum_high"][2], carries["nand_high"][0], toward="up")

    # nand_out along the middle level from its riser to the sum strip
    summing.wire(sums["nand_out"][0], stack.level_2[0], carries["nand_out"][2], stack.level_2[1])

    # Input landings along their own rows
    sides = (clearance, frame.width - clearance)
    a_wide = mirror.widen(canvas, a_pin, (a_pin[1], a_pin[3]), sides)
    b_wide = mirror.widen(canvas, b_pin, (b_pin[1], b_pin[3]), sides)

    # Pins
    row.rail_pins(canvas, frame)
    row.pin(canvas, "A", [a_wide, a_pin, a_bar])
    row.pin(canvas, "B", [b_wide, b_pin, b_bar])
    row.pin(canvas, "S", sums["S"])
    row.pin(canvas, "CO", carries["CO"])
    canvas.write(path)
    return frame


if __name__ == "__main__":
    made = build(sys.argv[1])
    print(f"{CELL}: {made.sites} sites, {made.width:.2f} x {made.height:.2f} um")
