# ============================================================================
# vc_maj3_x1.py    Layout plan of the majority cell
# ============================================================================

import sys

from vela_carry.layout import mirror, row
from vela_carry.layout.canvas import Canvas

CELL  = "vc_maj3_x1"
SITES = 8


def build(path, kit_paths=None):
    canvas = Canvas(CELL, kit_paths)
    rules = canvas.rules
    frame = row.frame(canvas, SITES)

    # Strip A B C B A X with the series gap just wide enough for the A contact
    series_gap = mirror.snap(rules["Gat.b"] + rules["Cnt.a"] / 2 + rules["Cnt.d"] - rules["Gat.a"] / 2)
    gaps = ["contact", "contact", "contact", series_gap, "contact"]
    length = mirror.strip_length(rules, gaps)
    left = mirror.snap((frame.width - length) / 2)
    _, stack = mirror.base_stack(canvas)
    strip = mirror.strip(rules, left, gaps)

    drawer = mirror.Drawer(canvas, stack, strip)
    drawer.devices()
    carry = mirror.carry_stage(drawer)
    clearance, _ = mirror.side_margin(canvas, stack)
    output = mirror.output_inverter(drawer, carry, gate=5, region=6, side=frame.width - clearance)

    # Input landings along the middle level, B first since it lies between the others
    sides = (clearance, frame.width - clearance)
    for name in ("B", "A", "C"):
        carry[name].append(mirror.widen(canvas, carry[name][-1], stack.level_2, sides))

    # Pins
    row.rail_pins(canvas, frame)
    for name in ("A", "B", "C"):
        row.pin(canvas, name, carry[name])
    row.pin(canvas, "X", output["X"])
    canvas.write(path)
    return frame


if __name__ == "__main__":
    made = build(sys.argv[1])
    print(f"{CELL}: {made.sites} sites, {made.width:.2f} x {made.height:.2f} um")
