# ============================================================================
# vc_fa_mirror_ts.py    Layout plan of the three-times mirror full adder
# ============================================================================

import sys

from vela_carry.layout import mirror, row
from vela_carry.layout.canvas import Canvas

CELL = "vc_fa_mirror_ts"

# Gates of the series strip, the parallel strip and the carry strip, in three fingers each
SERIES_GATES = ["sum_n"] * 3 + ["A"] * 3 + ["B"] * 3 + ["CI"] * 3 + ["carry_n"] * 3
PARALLEL_GATES = ["A", "B", "CI"] * 3
CARRY_GATES = ["A", "B"] * 3 + ["CI"] * 3 + ["B"] * 3 + ["A"] * 3 + ["carry_n"] * 3


def build(path, kit_paths=None):
    canvas = Canvas(CELL, kit_paths)
    rules = canvas.rules
    _, stack = mirror.base_stack(canvas)

    # Three strips contacted in every region; the first break takes the carry_n contact
    plans = [["contact"] * (len(gates) - 1) for gates in (SERIES_GATES, PARALLEL_GATES, CARRY_GATES)]
    frame, (series, parallel, carrying) = mirror.strips(canvas, stack, plans,
                                                        [mirror.break_width(rules), rules["Act.b"]])

    # Rails
    for drawer, regions in ((series, (1, 3, 5)), (parallel, (1, 3, 5, 7, 9)), (carrying, (1, 3, 5, 13, 15, 17))):
        for region in regions:
            drawer.vss_tap(region)
            drawer.vdd_tap(region)

    # Series strip nodes, each on the row its neighbours leave free; sum_n changes rows at
    # region 12, and z runs on across the first break into the parallel strip
    reach = series.half_contact + series.endcap
    for inner, outer in ((stack.n_high, stack.n_low), (stack.p_low, stack.p_high)):
        series.join(inner, [4, 6, 8])
        series.join(outer, [7, 9, 11])
        series.join(inner, [10, 12])
        series.join(outer, [12, 14])
        series.tie(12, *sorted((inner, outer)))
        series.join(inner, [13, 15])
        parallel.join(inner, [0, 2, 4, 6, 8])
        series.wire(series.strip.regions[15], inner[0], parallel.strip.regions[0] - reach, inner[1])

    # Carry strip nodes; the carry node keeps to the rail-side rows
    carrying.join(stack.n_high, [0, 2, 4, 6, 8])
    carrying.join(stack.p_low, [0, 2, 4, 6, 8])
    carrying.join(stack.n_low, [7, 9, 11])
    carrying.join(stack.p_high, [7, 9, 11])
    carrying.join(stack.n_high, [10, 12, 14])
    carrying.join(stack.p_low, [10, 12, 14])

    # Outputs, two walls each, tied on level 1
    level_1 = stack.level_1
    clearance, _ = mirror.side_margin(canvas, stack)
    s_walls = [series.wall(0, side=clearance), series.wall(2)]
    co_walls = [carrying.wall(16), carrying.wall(18, side=frame.width - clearance)]
    s_tie = series.wire(s_walls[0][0][0], level_1[0], s_walls[1][0][2], level_1[1])
    co_tie = carrying.wire(co_walls[0][0][0], level_1[0], co_walls[1][0][2], level_1[1])

    # Inverter gates tied by a poly plate on level 3, contacted over the rail region between fingers
    level_3 = stack.level_3
    s_input = plate(series, 0, 2, 1, level_3)
    co_input = plate(carrying, 15, 17, 17, level_3)

    # Sum node to its inverter on Metal2, and the PMOS half of it to the NMOS half
    sum_bar = series.metal2_bar(stack.n_high, [10], reach=[s_input[0]])
    rise(canvas, rules, s_input[0], sum_bar, s_input[1])
    _, p_sum = series.via_down(10, stack.p_low)
    rise(canvas, rules, series.strip.regions[10], sum_bar, p_sum)

    # Carry node on one Metal2 bar along the rail-side NMOS row, from the sum stage's carry_n
    # contact in the first break to the CO inverter, with its PMOS half on a riser
    pad_x = mirror.snap((series.strip.right + parallel.strip.left) / 2)
    series.bridge(12, 14, stack.level_2)
    mirror.gate_to_break(series, 14, pad_x, stack.level_2, stack.n_low)
    tap_x = series.strip.regions[15]
    series.wire(tap_x - stack.landing[0] / 2, stack.n_low[0], pad_x + reach, stack.n_low[1])
    mirror.via_stack(canvas, rules, tap_x, (stack.n_low[0] + stack.n_low[1]) / 2)
    carry_bar = carrying.metal2_bar(stack.n_low, [11], reach=[tap_x, co_input[0]])
    rise(canvas, rules, co_input[0], carry_bar, co_input[1])
    _, p_carry = carrying.via_down(11, stack.p_high)
    rise(canvas, rules, carrying.strip.regions[11], carry_bar, p_carry)

    # Inputs, one level each, fingers side by side tied by poly
    pads = {"A": [], "B": [], "CI": []}
    levels = {"A": stack.level_1, "B": stack.level_3, "CI": stack.level_2}
    for drawer, gates in ((series, SERIES_GATES), (parallel, PARALLEL_GATES), (carrying, CARRY_GATES)):
        for name, run in runs(gates):
            if name not in pads:
                continue
            if len(run) > 1:
                drawer.bridge(run[0], run[-1], levels[name])
            pads[name].append((drawer, run[len(run) // 2]))
    bars = {name: mirror.input_net(pads[name], levels[name]) for name in pads}
    a_pin = mirror.landing(series, min(bars["A"][0]), stack.level_1)

    # B lands at its first contact, clear of the Metal2 riser of the carry node
    b_pin = mirror.landing(series, min(bars["B"][0]), stack.level_3)

    # Input landings along the middle level
    sides = (clearance, frame.width - clearance)
    a_wide = mirror.widen(canvas, a_pin, stack.level_2, sides)
    b_wide = mirror.widen(canvas, b_pin, stack.level_2, sides)

    # Pins
    row.rail_pins(canvas, frame)
    row.pin(canvas, "A", [bars["A"][1], a_pin, a_wide], label_at=centre(a_pin))
    row.pin(canvas, "B", [bars["B"][1], b_pin, b_wide], label_at=centre(b_pin))
    row.pin(canvas, "CI", [bars["CI"][1]])
    row.pin(canvas, "S", s_walls[0] + s_walls[1] + [s_tie], label_at=centre(s_walls[0][0]))
    row.pin(canvas, "CO", co_walls[0] + co_walls[1] + [co_tie], label_at=centre(co_walls[1][0]))
    canvas.write(path)
    return frame


def runs(gates):
    # Neighbouring gates of one signal, as lists of gate indexes
    found = []
    for index, name in enumerate(gates):
        if found and found[-1][0] == name:
            found[-1][1].append(index)
        else:
            found.append((name, [index]))
    return found


def plate(drawer, first, last, region, level):
    # A solid poly plate over the gates, so that no notch opens between fingers and contact
    rules = drawer.rules
    pad = rules["Cnt.a"] / 2 + rules["Cnt.d"]
    half_gate = rules["Gat.a"] / 2
    y = (level[0] + level[1]) / 2
    gates = drawer.strip.gates
    drawer.canvas.box("GatPoly", gates[first] - half_gate, y - pad, gates[last] + half_gate, y + pad)
    x = drawer.strip.regions[region]
    drawer.canvas.contact(x, y)
    via = rules["V1.a"] / 2
    tall = via + rules["V1.c1"]
    wide = max(via + rules["V1.c"], mirror.snap_up(rules["M1.d"] / (4 * tall)))
    drawer.canvas.box("Metal1", x - wide, y - tall, x + wide, y + tall)
    drawer.canvas.box("Via1", x - via, y - via, x + via, y + via)
    return x, y


def rise(canvas, rules, x, bar, y):
    # Metal2 from a bar to a via at another height, at the via's x
    via = rules["V1.a"] / 2
    half = max(rules["Mn.a"] / 2, via + rules["M2.c"])
    middle = (bar[1] + bar[3]) / 2
    canvas.box("Metal2", x - half, min(middle, y) - via - rules["M2.c1"],
               x + half, max(middle, y) + via + rules["M2.c1"])


def centre(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


if __name__ == "__main__":
    made = build(sys.argv[1])
    print(f"{CELL}: {made.sites} sites, {made.width:.2f} x {made.height:.2f} um")
