# ============================================================================
# mirror.py    Stack, strips and drawing of the mirror adder cells
# ============================================================================

import math
from dataclasses import dataclass, field

import klayout.db as db

from vela_carry import kit, platform, spec
from vela_carry.layout import row


GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


# ----------------------------------------------------------------------------
# Vertical stack
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Stack:
    n_bottom:    float
    n_top:       float
    p_bottom:    float
    p_top:       float
    n_low:       tuple      # contact row at the bottom of the NMOS, y1 y2
    n_high:      tuple      # contact row at the top of the NMOS
    p_low:       tuple
    p_high:      tuple
    vss_rail:    float      # top of the VSS rail
    vdd_rail:    float      # bottom of the VDD rail
    vss_strap:   float      # top of a strap from the VSS rail
    vdd_strap:   float      # bottom of a strap from the VDD rail
    landing:     tuple      # Metal1 of a Via1, long side and short side
    level_1:     tuple      # gate contacts next to the NMOS
    level_2:     tuple      # pin landings between the two
    level_3:     tuple      # gate contacts next to the PMOS


def stack(rules, template, nmos_w, pmos_w, landing):
    contact = rules["Cnt.a"]
    enclosure = rules["Cnt.c"]
    endcap = rules["M1.c1"]
    space = rules["M1.b"]

    n_bottom = snap(max(template.psd_tie[1] + rules["pSD.j"],
                        template.ptap[1] + rules["Act.b"],
                        template.ptap[1] + rules["Gat.d"] + rules["Gat.c"]))
    p_top = snap(min(template.psd_pmos[1] - rules["pSD.i"],
                     template.ntap[0] - rules["Act.b"],
                     template.ntap[0] - rules["Gat.d"] - rules["Gat.c"]))
    n_top = snap(n_bottom + nmos_w)
    p_bottom = snap(p_top - pmos_w)

    # Wells and implants of the row
    nwell_bottom = template.nwell[0]
    psd_bottom = template.psd_pmos[0]
    problems = []
    if n_top + rules["NW.d"] > nwell_bottom + 1e-9:
        problems.append("NMOS too close to the NWell (NW.d)")
    if n_top + rules["pSD.j"] > psd_bottom + 1e-9:
        problems.append("NMOS gate too close to pSD (pSD.j)")
    if p_bottom - rules["NW.c"] < nwell_bottom - 1e-9:
        problems.append("PMOS not enclosed by the NWell (NW.c)")
    if p_bottom - rules["pSD.i"] < psd_bottom - 1e-9:
        problems.append("PMOS gate not enclosed by pSD (pSD.i)")

    n_low = (snap(n_bottom + enclosure), snap(n_bottom + enclosure + contact))
    n_high = (snap(n_top - enclosure - contact), snap(n_top - enclosure))
    p_low = (snap(p_bottom + enclosure), snap(p_bottom + enclosure + contact))
    p_high = (snap(p_top - enclosure - contact), snap(p_top - enclosure))
    vss_strap = snap(n_low[1] + endcap)
    vdd_strap = snap(p_high[0] - endcap)
    if n_high[0] - vss_strap < space - 1e-9 or p_low[1] > vdd_strap - space + 1e-9:
        problems.append("a device is too narrow for a strap and a run beside it")

    level_1 = (snap(n_top + rules["Cnt.e"]), snap(n_top + rules["Cnt.e"] + contact))
    level_3 = (snap(p_bottom - rules["Cnt.e"] - contact), snap(p_bottom - rules["Cnt.e"]))
    level_2 = (snap(level_1[1] + space), snap(level_3[0] - space))
    if level_1[0] - n_high[1] < space - 1e-9 or p_low[0] - level_3[1] < space - 1e-9:
        problems.append("gate contacts too close to the diffusion runs")
    if level_2[1] - level_2[0] < landing[1] - 1e-9:
        problems.append(f"middle landing {level_2[1] - level_2[0]:.3f} um is below a via landing")
    if problems:
        raise ValueError("stack: " + "; ".join(problems))

    return Stack(n_bottom, n_top, p_bottom, p_top, n_low, n_high, p_low, p_high,
                 template.vss_rail[1], template.vdd_rail[0], vss_strap, vdd_strap, tuple(landing),
                 level_1, level_2, level_3)


def side_margin(canvas, stack_):
    # Clearance of pin metal from the cell side, and the Activ margin at a side that leaves
    # an output wall room for a Via1 landing across at least one phase of the Metal2 tracks
    rules = canvas.rules
    clearance = kit.pin_clearance(canvas.kit)
    metal2 = platform.read_tracks(platform.find().make_tracks)["Metal2"]
    step = kit.phase_step(metal2.x_pitch / kit.DBU_PER_UM, kit.read_site(canvas.kit.lef).width)
    margin = snap_up(clearance + stack_.landing[1] + step - rules["Cnt.c"] - rules["Cnt.a"])
    return clearance, max(margin, rules["Act.b"] / 2)


def base_stack(canvas):
    # Row template and the stack of the base widths
    template = kit.row_template(canvas.kit.root)
    sizes = spec.load().base
    landing = kit.read_via_landing(canvas.kit.tech_lef)
    return template, stack(canvas.rules, template, sizes.nmos_w_um, sizes.pmos_w_um, landing)


# ----------------------------------------------------------------------------
# Strip of gates along the row
# ----------------------------------------------------------------------------

@dataclass
class Strip:
    left:     float
    gates:    list = field(default_factory=list)     # gate centres
    regions:  list = field(default_factory=list)     # diffusion region centres
    right:    float = 0.0


def strip(rules, left, gaps):
    # gaps names each diffusion region in turn: "contact", or a width in um
    gate = rules["Gat.a"]
    contact = rules["Cnt.a"]
    to_gate = rules["Cnt.f"]
    end = rules["Cnt.c"] + contact + to_gate
    if end < rules["Act.c"] - 1e-9:
        raise ValueError("strip: a contacted end is shorter than Act.c")
    result = Strip(left)
    result.regions.append(snap(left + rules["Cnt.c"] + contact / 2))
    x = snap(left + end)
    for gap in gaps:
        result.gates.append(snap(x + gate / 2))
        x = snap(x + gate)
        if gap == "contact":
            result.regions.append(snap(x + to_gate + contact / 2))
            x = snap(x + 2 * to_gate + contact)
        else:
            if gap < rules["Gat.b"] - 1e-9:
                raise ValueError(f"strip: open gap {gap} is below Gat.b")
            result.regions.append(snap(x + gap / 2))
            x = snap(x + gap)
    result.gates.append(snap(x + gate / 2))
    x = snap(x + gate)
    result.regions.append(snap(x + to_gate + contact / 2))
    result.right = snap(x + end)
    return result


def strip_length(rules, gaps):
    return strip(rules, 0.0, gaps).right


def strips(canvas, stack_, plans, breaks):
    # Strips along the row with the given breaks between them, centred in the fewest sites
    rules = canvas.rules
    template = kit.row_template(canvas.kit.root)
    length = sum(strip_length(rules, gaps) for gaps in plans) + sum(breaks)
    _, margin = side_margin(canvas, stack_)
    sites = math.ceil((length + 2 * margin) / template.site.width - 1e-9)
    frame = row.frame(canvas, sites)
    left = snap((frame.width - length) / 2)
    drawers = []
    for gaps, gap in zip(plans, list(breaks) + [0.0]):
        made = strip(rules, left, gaps)
        drawers.append(Drawer(canvas, stack_, made))
        drawers[-1].devices()
        left = snap(made.right + gap)
    return frame, drawers


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Drawer:

    def __init__(self, canvas, stack_, strip_):
        self.canvas = canvas
        self.rules = canvas.rules
        self.stack = stack_
        self.strip = strip_
        self.half_contact = self.rules["Cnt.a"] / 2
        self.half_wire = self.rules["M1.a"] / 2
        self.endcap = self.rules["M1.c1"]

    def devices(self):
        canvas, stack_, strip_ = self.canvas, self.stack, self.strip
        canvas.box("Activ", strip_.left, stack_.n_bottom, strip_.right, stack_.n_top)
        canvas.box("Activ", strip_.left, stack_.p_bottom, strip_.right, stack_.p_top)
        half_gate = self.rules["Gat.a"] / 2
        end = self.rules["Gat.c"]
        for gate in strip_.gates:
            canvas.box("GatPoly", gate - half_gate, stack_.n_bottom - end,
                       gate + half_gate, stack_.p_top + end)

    def diffusion_contact(self, region, row):
        x = self.strip.regions[region]
        y = (row[0] + row[1]) / 2
        self.canvas.contact(x, y)
        return x

    def vss_tap(self, region):
        x = self.diffusion_contact(region, self.stack.n_low)
        self.canvas.box("Metal1", x - self.half_wire, self.stack.vss_rail, x + self.half_wire, self.stack.vss_strap)

    def vdd_tap(self, region):
        x = self.diffusion_contact(region, self.stack.p_high)
        self.canvas.box("Metal1", x - self.half_wire, self.stack.vdd_strap, x + self.half_wire, self.stack.vdd_rail)

    def run(self, row, first, last, right=None):
        # Contacts at both ends of a horizontal run, with end caps along it
        x1 = self.diffusion_contact(first, row)
        x2 = self.diffusion_contact(last, row) if last is not None else None
        left = x1 - self.half_contact - self.endcap
        end = right if right is not None else x2 + self.half_contact + self.endcap
        return self.canvas.box("Metal1", left, row[0], end, row[1])

    def gate_contact(self, gate, level, offset=0.0):
        x = self.strip.gates[gate] + offset
        self.poly_contact(x, (level[0] + level[1]) / 2)
        return x

    def poly_contact(self, x, y):
        pad = self.half_contact + self.rules["Cnt.d"]
        self.canvas.box("GatPoly", x - pad, y - pad, x + pad, y + pad)
        self.canvas.contact(x, y)

    def via_down(self, region, row):
        # Contact, Metal1 landing and Via1 of a region on one row
        # On a rail-side row the landing grows by the end caps in height, on a gap-side row it
        # stays within Via1's enclosure so that it keeps M1.b from the landing levels
        rules = self.rules
        via = rules["V1.a"] / 2
        pad_y = via + rules["V1.c"]
        if row in (self.stack.n_low, self.stack.p_high):
            pad_y = max(pad_y, (row[1] - row[0]) / 2 + self.endcap)
        pad_x = max(via + rules["V1.c1"], snap_up(rules["M1.d"] / (4 * pad_y)))
        y = (row[0] + row[1]) / 2
        x = self.diffusion_contact(region, row)
        self.canvas.box("Metal1", x - pad_x, y - pad_y, x + pad_x, y + pad_y)
        self.canvas.box("Via1", x - via, y - via, x + via, y + via)
        return x, y

    def metal2_bar(self, row, regions, reach=()):
        # Regions of one row joined by a Metal2 bar, which may reach on to further x
        xs = [self.via_down(region, row)[0] for region in regions]
        return metal2_run(self.canvas, self.rules, (row[0] + row[1]) / 2, xs + list(reach))

    def join(self, row, regions):
        # Contacts of several regions of one node and the run between them
        xs = [self.diffusion_contact(region, row) for region in regions]
        reach = self.half_contact + self.endcap
        return self.canvas.box("Metal1", min(xs) - reach, row[0], max(xs) + reach, row[1])

    def tie(self, region, lower, upper):
        # Metal1 between the contacts of one region on two rows, so the node does not lean on diffusion
        x = self.strip.regions[region]
        return self.wire(x - self.half_wire, lower[1], x + self.half_wire, upper[0])

    def bridge(self, first, last, level):
        # Gates of neighbouring fingers tied by poly across the gap
        half_gate = self.rules["Gat.a"] / 2
        y = (level[0] + level[1]) / 2
        return self.canvas.box("GatPoly", self.strip.gates[first] - half_gate, y - half_gate,
                               self.strip.gates[last] + half_gate, y + half_gate)

    def wall(self, region, side=None):
        # Output region contacted on all four rows and joined across the gap, out to the
        # side clearance when the wall stands at a side of the cell
        stack_ = self.stack
        for row in (stack_.n_low, stack_.n_high, stack_.p_low, stack_.p_high):
            self.diffusion_contact(region, row)
        half = stack_.landing[1] / 2
        x = self.strip.regions[region]
        if side is not None:
            return side_wall(self, x, side, half)
        return [self.wire(x - half, stack_.n_low[0] - self.endcap, x + half, stack_.p_high[1] + self.endcap)]

    def wire(self, x1, y1, x2, y2):
        return self.canvas.box("Metal1", x1, y1, x2, y2)


def side_wall(drawer, x, side, inner):
    # Output wall from the contacts at x out to the side clearance, inner um past x on the far
    # side. Beside the risers, whose run along it is longer than M1.e counts, the wall keeps
    # to the M1.e width, and it takes its full width only in the bands of the rail-side rows.
    rules, stack_ = drawer.rules, drawer.stack
    bottom, top = stack_.n_low[0] - drawer.endcap, stack_.p_high[1] + drawer.endcap
    if side < x:
        full = (side, x + inner)
        outward = x - drawer.half_contact - side
    else:
        full = (x - inner, side)
        outward = side - x - drawer.half_contact
    if outward < -1e-9:
        raise ValueError(f"wall: the contact at {x:.3f} um lies past the side clearance at {side:.3f} um")
    if full[1] - full[0] < stack_.landing[1] - 1e-9:
        raise ValueError(f"wall: {full[1] - full[0]:.3f} um at {x:.3f} um is below a via landing")
    wide = rules["M1.e.w"]
    narrow = (max(full[0], full[1] - wide), full[1]) if side < x else (full[0], min(full[1], full[0] + wide))
    rects = [drawer.wire(narrow[0], bottom, narrow[1], top)]
    if narrow != full:
        rects.append(drawer.wire(full[0], bottom, full[1], stack_.n_high[0]))
        rects.append(drawer.wire(full[0], stack_.p_low[1], full[1], top))
    return rects


def carry_nodes(drawer):
    # Gates A B C B A on the first five columns, regions y VSS y COn x VSS
    stack_ = drawer.stack

    # Rails to the parallel pair and the series pair
    for region in (1, 5):
        drawer.vss_tap(region)
        drawer.vdd_tap(region)

    # Inner node y and y' around the rail contact
    drawer.run(stack_.n_high, 0, 2)
    drawer.run(stack_.p_low, 0, 2)


def carry_stage(drawer):
    stack_ = drawer.stack
    half = drawer.half_contact
    endcap = drawer.endcap
    landing = stack_.landing[0] / 2
    space = drawer.rules["M1.b"]
    carry_nodes(drawer)

    # Inputs
    a_left = drawer.gate_contact(0, stack_.level_1)
    a_right = drawer.gate_contact(4, stack_.level_1)
    a_bar = drawer.wire(a_left - half - endcap, stack_.level_1[0], a_right + half + endcap, stack_.level_1[1])
    a_pin = drawer.wire(a_left - landing, stack_.level_1[0], a_left + landing, stack_.level_2[1])

    b_left = drawer.gate_contact(1, stack_.level_3)
    b_right = drawer.gate_contact(3, stack_.level_3)
    b_bar = drawer.wire(b_left - half - endcap, stack_.level_3[0], b_right + half + endcap, stack_.level_3[1])
    b_pin = drawer.wire(b_left - landing, stack_.level_2[0], b_left + landing, stack_.level_3[1])

    # The C landing is stretched towards column 4 to meet the Metal1 area rule
    c_x = drawer.gate_contact(2, stack_.level_2)
    c_width = drawer.rules["M1.d"] / (stack_.level_2[1] - stack_.level_2[0])
    c_pin = drawer.wire(c_x - landing, stack_.level_2[0], c_x - landing + snap_up(max(c_width, 2 * landing)),
                        stack_.level_2[1])

    # Carry node runs to a riser past the A contact
    riser_left = a_bar[2] + space
    return {
        "A":          [a_bar, a_pin],
        "B":          [b_bar, b_pin],
        "C":          [c_pin],
        "riser_left": riser_left,
    }


def output_inverter(drawer, carry, gate, region, side):
    # Inverter on the last column, driven from the carry node riser
    stack_, strip_ = drawer.stack, drawer.strip
    half = drawer.half_contact
    space = drawer.rules["M1.b"]

    output = side_wall(drawer, strip_.regions[region], side, drawer.half_wire)
    for row in (stack_.n_low, stack_.n_high, stack_.p_low, stack_.p_high):
        drawer.diffusion_contact(region, row)

    input_x = output[0][0] - space - half
    drawer.gate_contact(gate, stack_.level_3, offset=input_x - strip_.gates[gate])
    riser_right = input_x + half
    drawer.run(stack_.n_high, 3, None, right=riser_right)
    drawer.run(stack_.p_low, 3, None, right=riser_right)
    drawer.wire(carry["riser_left"], stack_.n_high[0], riser_right, stack_.p_low[1])
    return {"X": output}


def output_inverter_left(drawer, gate, region, side):
    # Inverter on the first column, its input contact beside the output for a riser on its right
    stack_, strip_ = drawer.stack, drawer.strip
    half = drawer.half_contact
    space = drawer.rules["M1.b"]

    output = side_wall(drawer, strip_.regions[region], side, drawer.half_wire)
    for row in (stack_.n_low, stack_.n_high, stack_.p_low, stack_.p_high):
        drawer.diffusion_contact(region, row)

    input_x = output[0][2] + space + half
    drawer.gate_contact(gate, stack_.level_3, offset=input_x - strip_.gates[gate])
    return output, input_x - half


def via_stack(canvas, rules, x, y):
    # Via1 on the least Metal1 landing that encloses it, end caps along the row
    via = rules["V1.a"] / 2
    canvas.box("Metal1", x - via - rules["V1.c1"], y - via - rules["V1.c"],
               x + via + rules["V1.c1"], y + via + rules["V1.c"])
    canvas.box("Via1", x - via, y - via, x + via, y + via)


def metal2_run(canvas, rules, y, xs):
    # Metal2 at height y over the vias at xs, with end caps past the outer ones
    via = rules["V1.a"] / 2
    half = max(rules["Mn.a"] / 2, via + rules["M2.c"])
    return canvas.box("Metal2", min(xs) - via - rules["M2.c1"], y - half, max(xs) + via + rules["M2.c1"], y + half)


def metal2_link(canvas, rules, row_, first, last):
    # Two points of one row joined on Metal2, each through a Via1 on a landing of its own
    y = (row_[0] + row_[1]) / 2
    for x in (first, last):
        via_stack(canvas, rules, x, y)
    return metal2_run(canvas, rules, y, [first, last])


def break_width(rules):
    # A gate contact between two strips keeps Cnt.e and Gat.d from both
    pad = rules["Cnt.a"] + 2 * rules["Cnt.d"]
    return snap_up(max(rules["Act.b"], rules["Cnt.a"] + 2 * rules["Cnt.e"], pad + 2 * rules["Gat.d"]))


def gate_to_break(drawer, gate, x, level, row):
    # Poly from a gate beside a strip break to a contact in the break at a diffusion row
    half_gate = drawer.rules["Gat.a"] / 2
    x_gate = drawer.strip.gates[gate]
    y_level = (level[0] + level[1]) / 2
    y_row = (row[0] + row[1]) / 2
    drawer.canvas.box("GatPoly", x_gate - half_gate, y_level - half_gate, x + half_gate, y_level + half_gate)
    drawer.canvas.box("GatPoly", x - half_gate, y_row, x + half_gate, y_level + half_gate)
    drawer.poly_contact(x, y_row)


def staggered_gap(rules, stack_):
    # Open gap between two gates whose contacts sit on neighbouring levels
    pad = rules["Cnt.a"] / 2 + rules["Cnt.d"]
    centres = [(level[0] + level[1]) / 2 for level in (stack_.level_1, stack_.level_2, stack_.level_3)]
    rise = min(upper - lower for lower, upper in zip(centres, centres[1:])) - 2 * pad
    across = math.sqrt(max(rules["Gat.b"] ** 2 - max(rise, 0.0) ** 2, 0.0))
    return snap_up(2 * pad + across - rules["Gat.a"])


def input_net(pads, level):
    # Gate contacts of one input on one level, joined by a bar
    xs = [drawer.gate_contact(gate, level) for drawer, gate in pads]
    drawer = pads[0][0]
    reach = drawer.half_contact + drawer.endcap
    return xs, drawer.wire(min(xs) - reach, level[0], max(xs) + reach, level[1])


def landing(drawer, x, level):
    # Via landing from a bar on level 1 or 3 across the middle level
    stack_ = drawer.stack
    half = stack_.landing[0] / 2
    bottom = min(level[0], stack_.level_2[0])
    top = max(level[1], stack_.level_2[1])
    return drawer.wire(x - half, bottom, x + half, top)


def widen(canvas, rect, band, sides):
    # Stretch a pin landing along one band towards the nearest other metal, so that it offers
    # Via1 positions at more phases of the Metal2 tracks; call it after every other shape
    space = canvas.rules["M1.b"]
    scale = 1.0 / canvas.dbu(1.0)
    landing = db.Region(db.Box(*(canvas.dbu(value) for value in rect)))
    others = canvas.region("Metal1").not_interacting(landing).decompose_trapezoids_to_region()
    left, right = sides
    for piece in others.each():
        box = piece.bbox()
        x1, y1, x2, y2 = (value * scale for value in (box.left, box.bottom, box.right, box.top))
        if y2 + space <= band[0] + 1e-9 or y1 - space >= band[1] - 1e-9:
            continue
        if x2 <= rect[0] + 1e-9:
            left = max(left, x2 + space)
        elif x1 >= rect[2] - 1e-9:
            right = min(right, x1 - space)
        else:
            raise ValueError(f"widen: metal at {x1:.3f}, {y1:.3f} um meets the landing's band")
    if rect[0] < sides[0] - 1e-9 or rect[2] > sides[1] + 1e-9:
        raise ValueError("widen: the landing lies past the side clearance")
    left = min(snap_up(left), rect[0])
    right = max(round(math.floor(right / GRID + 1e-6) * GRID, 4), rect[2])
    return canvas.box("Metal1", left, band[0], right, band[1])
