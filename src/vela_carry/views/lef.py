# ============================================================================
# lef.py    LEF abstract of a row cell and its coverage check
# ============================================================================

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from vela_carry import command, kit

POWER_PINS   = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS   = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
PIN_LAYER    = "Metal1"
UPPER_LAYERS = ("Metal2",)
QUARTERS     = 4            # steps of via_sites to a layout unit
USAGE        = ("usage: python -m vela_carry.views.lef CELL GDS CDL OUT, "
                "or python -m vela_carry.views.lef check CELL GDS LEF")


class LefError(kit.KitError):
    pass


@dataclass
class PinAbstract:
    name:       str
    direction:  str
    use:        str
    rects:      list
    gate_area:  float = 0.0
    diff_area:  float = 0.0


@dataclass
class CellAbstract:
    name:   str
    width:  float
    height: float
    site:   str
    pins:   list
    obstructions: list
    upper:  dict = None     # layer to obstruction boxes above the pin layer


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def pin_directions(cdl_path, cell):
    text = Path(cdl_path).read_text(errors="replace")
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    info = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M | re.I)
    if not header or not info:
        raise LefError(f"{cdl_path} has no .subckt {cell} with a .PININFO line")
    order = header.group(1).split()
    directions = {}
    for item in info.group(1).split():
        name, _, kind = item.partition(":")
        if kind not in DIRECTIONS:
            raise LefError(f"{cdl_path}: pin {name} has direction '{kind}'")
        directions[name] = DIRECTIONS[kind]
    if set(order) != set(directions):
        raise LefError(f"{cdl_path}: .PININFO does not name the pins of .subckt {cell}")
    return order, directions


def boxes_of(region):
    result = []
    for polygon in region.each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            if db.Polygon(box).area() != part.area():
                raise LefError(f"a Metal1 shape at {box} is not made of rectangles")
            result.append(box)
    return result


def open_cell(gds_path, cell_name):
    if not Path(gds_path).is_file():
        raise LefError(f"{gds_path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"{gds_path} cannot be read, {error}") from None
    if not layout.has_cell(cell_name):
        raise LefError(f"{gds_path} has no cell {cell_name}")
    return layout, layout.cell(cell_name)


def read_labels(layout, cell, kit_paths):
    labels = {}
    text_layer = layout.layer(*kit.layer(PIN_LAYER, "text", kit_paths))
    for shape in cell.shapes(text_layer).each():
        if shape.is_text():
            labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)
    return labels


def touched_metal(metal, point):
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return metal.interacting(probe)


def abstract(gds_path, cdl_path, cell_name, kit_paths=None):
    kit_paths = kit_paths or kit.paths()
    layout, cell = open_cell(gds_path, cell_name)
    scale = layout.dbu

    def region(name, purpose="drawing"):
        return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name, purpose, kit_paths)))).merged()

    metal = region(PIN_LAYER)
    contacts = region("Cont")
    poly = region("GatPoly")
    active = region("Activ")
    gates = active & poly
    diffusion = active - poly
    boundary = region("prBoundary", "boundary")
    if boundary.count() != 1:
        raise LefError(f"{cell_name} needs one prBoundary, has {boundary.count()}")
    frame = boundary.bbox()

    # Labels on the Metal1 text layer name the nets
    labels = read_labels(layout, cell, kit_paths)

    order, directions = pin_directions(cdl_path, cell_name)
    site = kit.read_site(kit_paths.lef)
    pins = []
    claimed = db.Region()
    for name in order:
        if name not in labels:
            raise LefError(f"{cell_name}: pin {name} has no label on Metal1")
        net = db.Region()
        for point in labels[name]:
            touched = touched_metal(metal, point)
            if touched.is_empty():
                raise LefError(f"{cell_name}: label {name} is not on Metal1")
            net += touched
        net.merge()
        if not (claimed & net).is_empty():
            raise LefError(f"{cell_name}: pin {name} shares metal with another pin")
        claimed += net

        pin_contacts = contacts.interacting(net)
        gate_area = gates.interacting(poly.interacting(pin_contacts)).area() * scale * scale
        diff_area = diffusion.interacting(pin_contacts).area() * scale * scale
        use = POWER_PINS.get(name, "SIGNAL")
        pins.append(PinAbstract(name, directions[name], use, boxes_of(net),
                                gate_area if directions[name] == "INPUT" else 0.0,
                                diff_area if directions[name] == "OUTPUT" else 0.0))

    obstructions = boxes_of(metal - claimed)
    upper = {}
    for name in UPPER_LAYERS:
        shapes = region(name)
        if not shapes.is_empty():
            upper[name] = boxes_of(shapes)
    width = frame.width() * scale
    height = frame.height() * scale
    if abs(height - site.height) > 1e-6:
        raise LefError(f"{cell_name} is {height} um high, {site.name} is {site.height}")
    return CellAbstract(cell_name, width, height, site.name, pins, obstructions, upper), scale


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def rect_line(box, scale):
    return (f"        RECT {number(box.left * scale)} {number(box.bottom * scale)} "
            f"{number(box.right * scale)} {number(box.top * scale)} ;")


def box_order(box):
    return (box.bottom, box.left, box.top, box.right)


def render(cell, scale, command):
    lines = [
        f"# {cell.name}.lef    LEF abstract of {cell.name}",
        f"# Generated by `{command}` from the cell's GDS; do not edit.",
        "",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {number(cell.width)} BY {number(cell.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {cell.site} ;",
    ]
    for pin in cell.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        elif pin.direction == "INPUT":
            lines += ["    ANTENNAMODEL OXIDE1 ;",
                      f"      ANTENNAGATEAREA {number(pin.gate_area)} LAYER Metal1 ;"]
        elif pin.direction == "OUTPUT":
            lines.append(f"    ANTENNADIFFAREA {number(pin.diff_area)} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [rect_line(box, scale) for box in sorted(pin.rects, key=box_order)]
        lines += ["    END", f"  END {pin.name}"]
    layers = [(PIN_LAYER, cell.obstructions)] + sorted((cell.upper or {}).items())
    if any(boxes for _, boxes in layers):
        lines.append("  OBS")
        for name, boxes in layers:
            if boxes:
                lines.append(f"    LAYER {name} ;")
                lines += [rect_line(box, scale).replace("        ", "      ", 1)
                          for box in sorted(boxes, key=box_order)]
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Reading a LEF
# ----------------------------------------------------------------------------

def read_lef(lef_path, cell_name):
    try:
        return kit.read_macro(lef_path, cell_name)
    except kit.KitError as error:
        raise LefError(str(error)) from error


def rect_region(rects, scale):
    return db.Region([db.DBox(rect.x1, rect.y1, rect.x2, rect.y2).to_itype(scale) for rect in rects]).merged()


# ----------------------------------------------------------------------------
# Coverage
# ----------------------------------------------------------------------------

@dataclass
class Coverage:
    cell:      str
    uncovered: list     # Metal1 under no PIN or OBS rect, um
    stray:     dict     # pin to the metal of its net outside its own rects, um
    foreign:   dict     # pin to the other metal under its rects, um
    unplaced:  list     # pins with no label on Metal1
    upper:     dict = None  # layer above Metal1 to its shapes under no PIN or OBS rect, um

    @property
    def clean(self):
        return not (self.uncovered or self.stray or self.foreign or self.unplaced or self.upper)

    def faults(self):
        lines = [f"{self.cell}: Metal1 {shape} is under no PIN or OBS rect" for shape in self.uncovered]
        for name, shapes in self.stray.items():
            lines += [f"{self.cell}: pin {name} metal {shape} is outside its rects" for shape in shapes]
        for name, shapes in self.foreign.items():
            lines += [f"{self.cell}: pin {name} rects cover metal {shape} of another net" for shape in shapes]
        lines += [f"{self.cell}: pin {name} has no label on Metal1" for name in self.unplaced]
        for name, shapes in (self.upper or {}).items():
            lines += [f"{self.cell}: {name} {shape} is under no PIN or OBS rect" for shape in shapes]
        return lines


def uncovered(gds_path, lef_path, cell_name, kit_paths=None):
    kit_paths = kit_paths or kit.paths()
    layout, cell = open_cell(gds_path, cell_name)
    macro = read_lef(lef_path, cell_name)
    scale = layout.dbu
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(PIN_LAYER, "drawing", kit_paths)))).merged()

    def region_of(rects):
        return rect_region(rects, scale)

    def shapes_of(region):
        return [polygon.to_dtype(scale) for polygon in region.merged().each()]

    # Union of every PIN and OBS rect
    pin_cover = {name: region_of(pin.rects.get(PIN_LAYER, [])) for name, pin in macro.pins.items()}
    cover = region_of(macro.obstructions.get(PIN_LAYER, []))
    for region in pin_cover.values():
        cover += region

    # Each pin against the net its label names
    labels = read_labels(layout, cell, kit_paths)
    stray = {}
    foreign = {}
    unplaced = []
    for name, own in pin_cover.items():
        net = db.Region()
        for point in labels.get(name, []):
            net += touched_metal(metal, point)
        if net.is_empty():
            unplaced.append(name)
            continue
        outside = shapes_of(net - own)
        if outside:
            stray[name] = outside
        other = shapes_of((metal & own) - net)
        if other:
            foreign[name] = other

    # Layers above the pins, which carry obstructions only
    upper = {}
    for name in UPPER_LAYERS:
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name, "drawing", kit_paths)))).merged()
        covered = region_of(macro.obstructions.get(name, []))
        for pin in macro.pins.values():
            covered += region_of(pin.rects.get(name, []))
        exposed = shapes_of(drawn - covered)
        if exposed:
            upper[name] = exposed

    return Coverage(cell_name, shapes_of(metal - cover), stray, foreign, unplaced, upper)


# ----------------------------------------------------------------------------
# Via access
# ----------------------------------------------------------------------------

def via_sites(lef_path, cell_name, kit_paths=None):
    # Centres, per signal pin and in quarter units of the layout, where a Via1 lies wholly on the
    # pin's Metal1 and its Metal2 keeps Mn.b from every other Metal2 rect of the cell. The kit's
    # Via1 variants turn either metal, so every pairing of the two footprints counts.
    kit_paths = kit_paths or kit.paths()
    macro = read_lef(lef_path, cell_name)
    space = kit.rules(kit_paths.root)["Mn.b"]
    lower = kit.read_via_landing(kit_paths.tech_lef, layer=PIN_LAYER)
    upper = kit.read_via_landing(kit_paths.tech_lef, layer=UPPER_LAYERS[0])
    scale = 1.0 / kit.DBU_PER_UM
    quarter = db.ICplxTrans(QUARTERS, 0, False, 0, 0)

    def quarters(value):
        return int(round(value * QUARTERS / scale))

    def region(rects):
        return rect_region(rects, scale).transformed(quarter)

    # A centre that just fits leaves a line without area, so the pin shrinks and the other
    # Metal2 grows by one quarter less than the limit. Every limit falls on an even quarter, so
    # the two margins together leave an area only where a centre fits, on the 5 nm grid or off it.
    sites = {}
    for name, pin in macro.pins.items():
        if pin.use != "SIGNAL":
            continue
        metal1 = region(pin.rects.get(PIN_LAYER, []))
        metal2 = region(macro.obstructions.get(UPPER_LAYERS[0], []))
        for other in macro.pins.values():
            if other is not pin:
                metal2 += region(other.rects.get(UPPER_LAYERS[0], []))
        centres = db.Region()
        for m1x, m1y in (lower, lower[::-1]):
            inside = metal1.sized(1 - quarters(m1x / 2), 1 - quarters(m1y / 2), 2)
            for m2x, m2y in (upper, upper[::-1]):
                keep_out = metal2.sized(quarters(m2x / 2 + space) - 1, quarters(m2y / 2 + space) - 1, 2)
                centres += inside - keep_out
        sites[name] = centres.merged()
    return sites


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def check(cell_name, gds_path, lef_path):
    coverage = uncovered(gds_path, lef_path, cell_name)
    for line in coverage.faults():
        print(f"{lef_path}: {line}")
    return 0 if coverage.clean else 1


def write(cell_name, gds_path, cdl_path, out_path):
    cell, scale = abstract(gds_path, cdl_path, cell_name)
    source = f"python -m vela_carry.views.lef {cell_name} build/gds/{cell_name}.gds cdl/{cell_name}.cdl"
    Path(out_path).write_text(render(cell, scale, source))
    return 0


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    if len(arguments) != 4:
        print(USAGE, file=sys.stderr)
        return command.STATUS
    try:
        if arguments[0] == "check":
            return check(*arguments[1:])
        return write(*arguments)
    except (kit.KitError, *command.FILE_ERRORS) as error:
        return command.stop("lef", error)


if __name__ == "__main__":
    sys.exit(main())
