# ============================================================================
# vc_fa_mirror_x1.py    Layout plan of the mirror full adder
# ============================================================================

import sys

from vela_carry.layout import mirror, row
from vela_carry.layout.canvas import Canvas

CELL = "vc_fa_mirror_x1"


def plan(rules, stack):
    # Series strip S SNinv A B CI CONsum, parallel strip A B CI, carry strip A B CI B A COinv
    series_gap = mirror.snap(rules["Gat.b"] + rules["Cnt.a"] / 2 + rules["Cnt.d"] - rules["Gat.a"] / 2)
    series = ["contact", series_gap, mirror.staggered_gap(rules, stack), "contact"]
    parallel = ["contact", "contact"]
    carry = ["contact", "contact", "contact", series_gap, "contact"]
    return [series, parallel, carry], [mirror.break_width(rules), rules["Act.b"]]


def build(path, kit_paths=None):
    canvas = Canvas(CELL, kit_paths)
    rules = canvas.rules
    _, stack = mirror.base_stack(canvas)
    frame, (series, parallel, carrying) = mirror.strips(canvas, stack, *plan(rules, stack))
    space = rules["M1.b"]

    # Carry stage as vc_maj3_x1 draws it
    mirror.carry_nodes(carrying)

    # Sum stage rails
    series.vss_tap(1)
    series.vdd_tap(1)
    for region in (1, 3):
        parallel.vss_tap(region)
        parallel.vdd_tap(region)

    # Node z below carry_n crosses the first break on the inner rows
    reach = parallel.half_contact + parallel.endcap
    for inner in (stack.n_high, stack.p_low):
        series.diffusion_contact(5, inner)
        parallel.join(inner, [0, 2])
        parallel.wire(series.strip.regions[5] - reach, inner[0], parallel.strip.regions[0], inner[1])

    # Inputs, one level each
    a_xs, a_bar = mirror.input_net([(series, 1), (parallel, 0), (carrying, 0), (carrying, 4)], stack.level_1)
    b_xs, b_bar = mirror.input_net([(series, 2), (parallel, 1), (carrying, 1), (carrying, 3)], stack.level_3)
    _, c_bar = mirror.input_net([(series, 3), (parallel, 2), (carrying, 2)], stack.level_2)
    a_pin = mirror.landing(series, min(a_xs), stack.level_1)
    b_pin = mirror.landing(carrying, max(b_xs), stack.level_3)

    # Carry node from its own region on Metal2 along the rail-side NMOS row, over the parallel
    # strip to the carry_n gate's contact in the first break
    clearance, _ = mirror.side_margin(canvas, stack)
    carry_out = mirror.output_inverter(carrying, {"riser_left": a_bar[2] + space}, gate=5, region=6,
                                       side=frame.width - clearance)
    pad_x = mirror.snap((series.strip.right + parallel.strip.left) / 2)
    mirror.gate_to_break(series, 4, pad_x, stack.level_2, stack.n_low)
    tap_x = series.strip.regions[5]
    series.wire(tap_x - stack.landing[0] / 2, stack.n_low[0], pad_x + reach, stack.n_low[1])
    carrying.diffusion_contact(3, stack.n_low)
    carrying.tie(3, stack.n_low, stack.n_high)
    mirror.metal2_link(canvas, rules, stack.n_low, tap_x, carrying.strip.regions[3])

    # Sum node from the series strip to the riser at the sum inverter
    sum_out, riser_left = mirror.output_inverter_left(series, gate=0, region=0, side=clearance)
    riser_right = a_pin[0] - space
    series.wire(riser_left, stack.n_high[0], riser_right, stack.p_low[1])
    for inner in (stack.n_high, stack.p_low):
        series.diffusion_contact(4, inner)
        series.wire(riser_left, inner[0], series.strip.regions[4] + series.half_contact + series.endcap, inner[1])

    # Input landings along the middle level
    sides = (clearance, frame.width - clearance)
    a_wide = mirror.widen(canvas, a_pin, stack.level_2, sides)
    b_wide = mirror.widen(canvas, b_pin, stack.level_2, sides)

    # Pins
    row.rail_pins(canvas, frame)
    row.pin(canvas, "A", [a_bar, a_pin, a_wide], label_at=((a_pin[0] + a_pin[2]) / 2, (a_pin[1] + a_pin[3]) / 2))
    row.pin(canvas, "B", [b_bar, b_pin, b_wide], label_at=((b_pin[0] + b_pin[2]) / 2, (b_pin[1] + b_pin[3]) / 2))
    row.pin(canvas, "CI", [c_bar])
    row.pin(canvas, "S", sum_out)
    row.pin(canvas, "CO", carry_out["X"])
    canvas.write(path)
    return frame


if __name__ == "__main__":
    made = build(sys.argv[1])
    print(f"{CELL}: {made.sites} sites, {made.width:.2f} x {made.height:.2f} um")
