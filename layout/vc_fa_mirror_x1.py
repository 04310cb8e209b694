# ============================================================================
# vc_fa_mirror_x1.py    Layout plan of the mirror full adder
# ============================================================================

import sys

from vela_carry.layout import mirror, row
from vela_carry.layout.canvas import Canvas

CELL = "vc_fa_mirror_x1"


def plan(rules, stack):
    # Sum strip S SNinv A B CI A B CI CONsum, carry strip A B CI B A COinv
    series_gap = mirror.snap(rules["Gat.b"] + rules["Cnt.a"] / 2 + rules["Cnt.d"] - rules["Gat.a"] / 2)
    sum_gaps = ["contact", series_gap, mirror.staggered_gap(rules, stack), "contact", "contact", "contact",
                "contact"]
    carry_gaps = ["contact", "contact", "contact", series_gap, "contact"]
    return sum_gaps, carry_gaps


def build(path, kit_paths=None):
    canvas = Canvas(CELL, kit_paths)
    rules = canvas.rules
    _, stack = mirror.base_stack(canvas)
    frame, summing, carrying = mirror.two_strips(canvas, stack, *plan(rules, stack))
    sum_strip, carry_strip = summing.strip, carrying.strip
    space = rules["M1.b"]

    # Carry stage, its inner node y joined on Metal2 so that the carry node can run left
    mirror.carry_nodes(carrying, y_on_metal2=True)

    # Sum stage rails and inner nodes, z on the outer rows
    for region in (1, 8):
        summing.vss_tap(region)
        summing.vdd_tap(region)
    summing.run(stack.n_low, 5, 7)
    summing.run(stack.p_high, 5, 7)

    # Inputs, one level each
    a_xs, a_bar = mirror.input_net([(summing, 1), (summing, 4), (carrying, 0), (carrying, 4)], stack.level_1)
    b_xs, b_bar = mirror.input_net([(summing, 2), (summing, 5), (carrying, 1), (carrying, 3)], stack.level_3)
    c_xs, c_bar = mirror.input_net([(summing, 3), (summing, 6), (carrying, 2)], stack.level_2)
    a_pin = mirror.landing(summing, min(a_xs), stack.level_1)
    b_pin = mirror.landing(carrying, max(b_xs), stack.level_3)

    # Carry node from its riser at the carry output back to the sum gate in the break
    carry_out = mirror.output_inverter(carrying, {"riser_left": a_bar[2] + space}, gate=5, region=6)
    pad_x = mirror.snap((sum_strip.right + carry_strip.left) / 2)
    mirror.gate_to_break(summing, 7, pad_x, stack.level_2, stack.n_high)
    carrying.wire(pad_x - carrying.half_contact - carrying.endcap, stack.n_high[0],
                  carry_strip.regions[3], stack.n_high[1])

    # Sum node from both strips of the parallel group to the riser at the sum inverter
    sum_out, riser_left = mirror.output_inverter_left(summing, gate=0, region=0)
    riser_right = a_pin[0] - space
    summing.wire(riser_left, stack.n_high[0], riser_right, stack.p_low[1])
    for inner in (stack.n_high, stack.p_low):
        summing.run(inner, 4, 6)
        summing.wire(riser_left, inner[0], sum_strip.regions[4], inner[1])

    # Pins
    row.rail_pins(canvas, frame)
    row.pin(canvas, "A", [a_bar, a_pin], label_at=((a_pin[0] + a_pin[2]) / 2, (a_pin[1] + a_pin[3]) / 2))
    row.pin(canvas, "B", [b_bar, b_pin], label_at=((b_pin[0] + b_pin[2]) / 2, (b_pin[1] + b_pin[3]) / 2))
    row.pin(canvas, "CI", [c_bar])
    row.pin(canvas, "S", [sum_out])
    row.pin(canvas, "CO", carry_out["X"])
    canvas.write(path)
    return frame


if __name__ == "__main__":
    made = build(sys.argv[1])
    print(f"{CELL}: {made.sites} sites, {made.width:.2f} x {made.height:.2f} um")
