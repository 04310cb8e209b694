# ============================================================================
# vc_ha_x1.py    Layout plan of the half adder
# ============================================================================

import math
import sys

from vela_carry.layout import half, mirror, row
from vela_carry.layout.canvas import Canvas

CELL = "vc_ha_x1"


def landing_between(drawer, left, right, level, toward):
    # The middle level carries CO, so an input landing grows off its bar into the free
    # stretch of the diffusion row beside it, between the runs that end at left and right.
    long_side, short_side = drawer.stack.landing
    if right - left < long_side + 2 * drawer.rules["M1.b"] - 1e-9:
        raise ValueError(f"{CELL}: no room for a landing between {left:.3f} and {right:.3f} um")
    x = mirror.snap((left + right - long_side) / 2)
    if toward == "down":
        return drawer.wire(x, level[1] - short_side, x + long_side, level[1])
    return drawer.wire(x, level[0], x + long_side, level[0] + short_side)


def build(path, kit_paths=None):
    canvas = Canvas(CELL, kit_paths)
    rules = canvas.rules
    template, stack = mirror.base_stack(canvas)

    # Sum strip, Activ space, carry strip; what the sites leave over goes to the CO end
    ends = half.ends(rules)
    side = half.side(rules, template)
    gap = rules["Act.b"]
    length = (mirror.strip_length(rules, half.SUM_GAPS) + ends.sum_end + gap
              + mirror.strip_length(rules, half.CARRY_GAPS) + ends.carry_end)
    sites = math.ceil((length + 2 * side) / template.site.width - 1e-9)
    frame = row.frame(canvas, sites)
    spare = mirror.snap(frame.width - 2 * side - length)
    sum_strip = half.lengthened(mirror.strip(rules, side + ends.sum_end, half.SUM_GAPS), left=ends.sum_end)
    carry_strip = half.lengthened(mirror.strip(rules, mirror.snap(sum_strip.right + gap), half.CARRY_GAPS),
                                  right=ends.carry_end + spare)
    summing = mirror.Drawer(canvas, stack, sum_strip)
    carrying = mirror.Drawer(canvas, stack, carry_strip)
    summing.devices()
    carrying.devices()

    # Stages
    sums = half.sum_stage(summing)
    carries = half.carry_stage(carrying, ends.lean)
    nor_low, nor_high = sums["nor_out"]
    nand_low, nand_high = carries["nand_out"]

    # Inputs across the Activ space, A inside B
    _, a_bar = mirror.input_net([(summing, 3), (carrying, 0)], stack.level_1)
    _, b_bar = mirror.input_net([(summing, 2), (carrying, 1)], stack.level_3)
    a_pin = landing_between(summing, nor_low[2], nand_low[0], stack.level_1, toward="down")
    b_pin = landing_between(summing, nor_high[2], nand_high[0], stack.level_3, toward="up")

    # CO from its wall back along the middle level to its gate beside the S wall
    co_wall, = carries["CO"]
    co_x = summing.gate_contact(0, stack.level_2)
    co_y = (stack.level_2[0] + stack.level_2[1]) / 2
    reach = summing.half_contact + summing.endcap
    co_contact = summing.wire(co_x - summing.half_wire, co_y - reach, co_x + summing.half_wire, co_y + reach)
    co_wire = summing.wire(co_x - summing.half_wire, stack.level_2[0], co_wall[2], stack.level_2[1])

    # Pins
    row.rail_pins(canvas, frame)
    row.pin(canvas, "A", [a_pin, a_bar])
    row.pin(canvas, "B", [b_pin, b_bar])
    row.pin(canvas, "S", sums["S"])
    row.pin(canvas, "CO", [co_wall, co_wire, co_contact])
    canvas.write(path)
    return frame


if __name__ == "__main__":
    made = build(sys.argv[1])
    print(f"{CELL}: {made.sites} sites, {made.width:.2f} x {made.height:.2f} um")
