# ============================================================================
# kit.py    Facts of the IHP SG13G2 kit, read from its files
# ============================================================================

import json
import math
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

KIT_NAME        = "ihp-sg13g2"
REFERENCE_CELL  = "sg13g2_inv_1"
SITE_NAME       = "CoreSite"
DBU_PER_UM      = 1000

NUMBER          = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RECT_LINE       = re.compile(rf"RECT\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*;")
SIZE_LINE       = re.compile(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;")
LAYER_LINE      = re.compile(r"LAYER\s+(\S+?)\s*;")
ANTENNA_LINE    = re.compile(rf"(ANTENNAGATEAREA|ANTENNADIFFAREA)\s+({NUMBER})(?:\s+LAYER\s+(\S+))?\s*;")


class KitError(Exception):
    pass


class MissingRule(KitError):
    pass


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class KitPaths:
    root: Path

    @property
    def stdcell(self):
        return self.root / "libs.ref" / "sg13g2_stdcell"

    @property
    def lef(self):
        return self.stdcell / "lef" / "sg13g2_stdcell.lef"

    @property
    def tech_lef(self):
        return self.stdcell / "lef" / "sg13g2_tech.lef"

    @property
    def gds(self):
        return self.stdcell / "gds" / "sg13g2_stdcell.gds"

    @property
    def spice(self):
        return self.stdcell / "spice" / "sg13g2_stdcell.spice"

    def liberty(self, corner):
        return self.stdcell / "lib" / f"sg13g2_stdcell_{corner}.lib"

    @property
    def klayout_tech(self):
        return self.root / "libs.tech" / "klayout" / "tech"

    @property
    def layer_properties(self):
        return self.klayout_tech / "sg13g2.lyp"

    @property
    def drc(self):
        return self.klayout_tech / "drc"

    @property
    def tech_rules(self):
        return self.root / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"

    @property
    def default_rules(self):
        return self.drc / "rule_decks" / "sg13g2_tech_default.json"

    @property
    def extra_rules(self):
        return self.drc / "rule_decks" / "sg13g2_maximal.drc"

    @property
    def spiceinit(self):
        return self.root / "libs.tech" / "ngspice" / ".spiceinit"

    @property
    def xschemrc(self):
        return self.root / "libs.tech" / "xschem" / "xschemrc"


def paths(root=None):
    if root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set")
        root = Path(pdk_root) / KIT_NAME
    root = Path(root)
    if not root.is_dir():
        raise KitError(f"kit folder {root} does not exist")
    return KitPaths(root)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

@lru_cache(maxsize=4)
def layer_table(lyp_path):
    text = read_text(lyp_path)
    table = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>([^<]+)</source>", text):
        found = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if found:
            table[name.strip()] = (int(found.group(1)), int(found.group(2)))
    if not table:
        raise KitError(f"no layers read from {lyp_path}")
    return table


def layer(name, purpose="drawing", kit=None):
    key = f"{name}.{purpose}"
    table = layer_table(str((kit or paths()).layer_properties))
    if key not in table:
        raise KitError(f"layer {key} is not in {(kit or paths()).layer_properties}")
    return table[key]


# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Site:
    name:   str
    width:  float
    height: float


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1


@dataclass
class MacroPin:
    name:      str
    direction: str = ""
    use:       str = "SIGNAL"
    rects:     dict = field(default_factory=dict)     # layer to Rect list, um
    gate_area: dict = field(default_factory=dict)     # layer to um2
    diff_area: dict = field(default_factory=dict)     # layer to um2


@dataclass
class Macro:
    name:         str
    path:         Path
    width:        float = 0.0
    height:       float = 0.0
    site:         str = ""
    pins:         dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)  # layer to Rect list, um


def read_site(lef_path, name=SITE_NAME):
    text = read_text(lef_path)
    block = re.search(rf"^\s*SITE\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      text, re.M | re.S)
    if not block:
        raise KitError(f"SITE {name} is not in {lef_path}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", block.group(1))
    if not size:
        raise KitError(f"SITE {name} in {lef_path} has no SIZE")
    return Site(name, float(size.group(1)), float(size.group(2)))


def read_macro(lef_path, cell_name):
    path = Path(lef_path)
    if not path.is_file():
        raise KitError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    header = re.compile(rf"\s*MACRO\s+{re.escape(cell_name)}\s*")
    start = next((index for index, line in enumerate(lines) if header.fullmatch(line)), None)
    if start is None:
        raise KitError(f"{path} has no MACRO {cell_name}")

    macro = Macro(cell_name, path)
    pin = None
    target = None
    layer = None
    for index in range(start + 1, len(lines)):
        statement = lines[index].split("#", 1)[0].strip()
        words = statement.split()
        if not words:
            continue
        place = f"{path}:{index + 1}"
        keyword = words[0]

        # Block ends
        if keyword == "END":
            name = words[1] if len(words) > 1 else None
            if target is not None and name is None:
                target = None
                layer = None
            elif target is None and pin is not None and name == pin.name:
                pin = None
            elif target is None and pin is None and name == cell_name:
                if not macro.width or not macro.site:
                    raise KitError(f"{path}: MACRO {cell_name} lacks SIZE or SITE")
                return macro
            else:
                raise KitError(f"{place}: '{statement}' closes no open block")

        # Block starts
        elif keyword == "PIN" and pin is None and target is None and len(words) == 2:
            pin = macro.pins.setdefault(words[1], MacroPin(words[1]))
        elif keyword == "PORT" and pin is not None and target is None:
            target = pin.rects
        elif keyword == "OBS" and pin is None and target is None:
            target = macro.obstructions
        elif keyword in ("PIN", "PORT", "OBS"):
            raise KitError(f"{place}: '{statement}' is out of place")

        # Shapes
        elif keyword == "LAYER" and target is not None:
            found = LAYER_LINE.fullmatch(statement)
            if not found:
                raise KitError(f"{place}: cannot read '{statement}'")
            layer = found.group(1)
        elif keyword == "RECT":
            found = RECT_LINE.fullmatch(statement)
            if not found or layer is None:
                raise KitError(f"{place}: cannot read '{statement}'")
            target.setdefault(layer, []).append(Rect(*map(float, found.groups())))
        elif keyword in ("POLYGON", "VIA"):
            raise KitError(f"{place}: '{keyword}' is not read, only RECT")

        # Cell and pin facts
        elif keyword == "SIZE" and pin is None:
            found = SIZE_LINE.fullmatch(statement)
            if not found:
                raise KitError(f"{place}: cannot read '{statement}'")
            macro.width, macro.height = map(float, found.groups())
        elif keyword == "SITE" and pin is None and len(words) == 3:
            macro.site = words[1]
        elif keyword in ("DIRECTION", "USE") and pin is not None and target is None and len(words) == 3:
            setattr(pin, keyword.lower(), words[1])

        # Antenna figures
        elif keyword in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and pin is not None:
            found = ANTENNA_LINE.fullmatch(statement)
            if not found:
                raise KitError(f"{place}: cannot read '{statement}'")
            kind, value, on_layer = found.groups()
            figures = pin.gate_area if kind == "ANTENNAGATEAREA" else pin.diff_area
            figures[on_layer] = float(value)
    raise KitError(f"{path}: MACRO {cell_name} has no END {cell_name}")


def read_via_landing(tech_lef, via="Via1_XX", layer="Metal1"):
    # Footprint of the router's default Via1 on one metal, long side first
    text = read_text(tech_lef)
    block = re.search(rf"^\s*VIA\s+{re.escape(via)}\b(.*?)^\s*END\s+{re.escape(via)}\s*$", text,
                      re.M | re.S | re.I)
    if not block:
        raise KitError(f"via {via} is not in {tech_lef}")
    metal = re.search(rf"LAYER\s+{re.escape(layer)}\s*;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;",
                      block.group(1))
    if not metal:
        raise KitError(f"via {via} in {tech_lef} has no {layer} rectangle")
    x1, y1, x2, y2 = map(float, metal.groups())
    return tuple(sorted((round(x2 - x1, 4), round(y2 - y1, 4)), reverse=True))


@dataclass(frozen=True)
class ViaPad:
    name:    str
    half_x:  float      # half width of the pad along x, um
    half_y:  float


def read_via_pads(tech_lef, cut="Via1", metal="Metal1"):
    # Single-cut vias of one cut layer, one for each size of pad on the lower metal
    text = read_text(tech_lef)
    pads = []
    for found in re.finditer(r"^\s*VIA\s+(\S+)[^\n]*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S | re.I):
        name, body = found.group(1), found.group(2)
        layers = re.findall(r"LAYER\s+(\S+)\s*;\s*((?:RECT[^;]*;\s*)+)", body)
        cuts = [rects for layer, rects in layers if layer == cut]
        metals = [rects for layer, rects in layers if layer == metal]
        if len(cuts) != 1 or len(RECT_LINE.findall(cuts[0])) != 1:
            continue
        if len(metals) != 1 or len(RECT_LINE.findall(metals[0])) != 1:
            raise KitError(f"via {name} in {tech_lef} has no single {metal} pad")
        x1, y1, x2, y2 = map(float, RECT_LINE.findall(metals[0])[0])
        if abs(x1 + x2) > 1e-9 or abs(y1 + y2) > 1e-9:
            raise KitError(f"via {name} in {tech_lef} has a pad off its centre")
        pad = ViaPad(name, round(x2, 4), round(y2, 4))
        if all((other.half_x, other.half_y) != (pad.half_x, pad.half_y) for other in pads):
            pads.append(pad)
    if not pads:
        raise KitError(f"{tech_lef} defines no single-cut {cut} via")
    return pads


def macro_names(lef_path):
    return re.findall(r"^\s*MACRO\s+(\S+)\s*$", read_text(lef_path), re.M)


@lru_cache(maxsize=8)
def edge_reach(lef_path, names=None):
    # Least distance from a side of the cell of any Metal1 but the full-width rails
    least = None
    for name in names or macro_names(lef_path):
        macro = read_macro(lef_path, name)
        shapes = [rect for pin in macro.pins.values() for rect in pin.rects.get("Metal1", [])]
        shapes += macro.obstructions.get("Metal1", [])
        for rect in shapes:
            if rect.x1 <= 1e-6 and rect.x2 >= macro.width - 1e-6:
                continue
            distance = min(rect.x1, macro.width - rect.x2)
            if least is None or distance < least:
                least = distance
    if least is None:
        raise KitError(f"{lef_path} has no Metal1 shape off the rails")
    return round(least, 4)


def pin_clearance(kit_paths, reach=None):
    # Least distance of pin metal from the cell side, so that any Via1 pad centred on the
    # pin keeps M1.b from the nearest metal that an abutting kit cell draws
    reach = edge_reach(kit_paths.lef) if reach is None else reach
    widest = max(pad.half_x for pad in read_via_pads(kit_paths.tech_lef))
    return round(widest + rules(kit_paths.root)["M1.b"] - reach, 4)


def phase_step(pitch, site_width):
    # Step between the offsets that a track grid takes against cells on the site grid
    return round(math.gcd(round(pitch * DBU_PER_UM), round(site_width * DBU_PER_UM)) / DBU_PER_UM, 4)


# ----------------------------------------------------------------------------
# Row template
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class RowTemplate:
    site:            Site
    vdd_rail:        tuple      # y1, y2 of the VDD rail, um
    vss_rail:        tuple      # y1, y2 of the VSS rail, um
    nwell:           tuple      # y1, y2, overhang past each side
    psd_pmos:        tuple      # y1, y2, overhang
    psd_tie:         tuple      # y1, y2, overhang
    ntap:            tuple      # y1, y2 of the NWell tie strip
    ptap:            tuple      # y1, y2 of the substrate tie strip
    tie_contacts:    tuple      # first x, pitch, size
    ntap_contact_y:  tuple      # y1, y2
    ptap_contact_y:  tuple      # y1, y2

    @property
    def height(self):
        return self.site.height

    @property
    def rail_width(self):
        return round(self.vdd_rail[1] - self.vdd_rail[0], 4)


def full_width_rect(rects, width, name):
    for rect in rects:
        if abs(rect.x1) < 1e-6 and abs(rect.x2 - width) < 1e-6:
            return rect
    raise KitError(f"pin {name} has no rail across the cell")


def gds_boxes(cell, layer_index):
    boxes = []
    for shape in cell.shapes(layer_index).each():
        boxes.append(shape.bbox())
    return boxes


@lru_cache(maxsize=4)
def row_template(root=None, cell_name=REFERENCE_CELL):
    kit = paths(root)
    return read_row(kit.lef, kit.lef, kit.gds, cell_name, kit)


def read_row(site_lef, cell_lef, gds_path, cell_name, kit):
    import klayout.db as db

    site = read_site(site_lef)
    macro = read_macro(cell_lef, cell_name)
    if macro.site != site.name or abs(macro.height - site.height) > 1e-6:
        raise KitError(f"{cell_name} is not on {site.name} in {cell_lef}")
    for rail in ("VDD", "VSS"):
        if rail not in macro.pins:
            raise KitError(f"{cell_name} in {cell_lef} has no {rail} pin")
    vdd = full_width_rect(macro.pins["VDD"].rects.get("Metal1", ()), macro.width, "VDD")
    vss = full_width_rect(macro.pins["VSS"].rects.get("Metal1", ()), macro.width, "VSS")

    layout = db.Layout()
    if not Path(gds_path).is_file():
        raise KitError(f"layout file {gds_path} is missing")
    layout.read(str(gds_path))
    if not layout.has_cell(cell_name):
        raise KitError(f"{cell_name} is not in {gds_path}")
    cell = layout.cell(cell_name)
    scale = layout.dbu

    def index(name, purpose="drawing"):
        return layout.layer(*layer(name, purpose, kit))

    boundary = gds_boxes(cell, index("prBoundary", "boundary"))
    if len(boundary) != 1:
        raise KitError(f"{cell_name} has {len(boundary)} prBoundary shapes")
    frame = boundary[0]
    height_dbu = frame.height()

    # Edges are read where the shapes cross the cell's sides, since the kit draws
    # wells and implants as boxes or polygons that may overlap inside the cell
    def crossings(name):
        region = db.Region(cell.shapes(index(name))).merged()
        found = None
        for x in (frame.left + 1, frame.right - 2):
            probe = db.Region(db.Box(x, frame.bottom - 10 * height_dbu, x + 1, frame.top + 10 * height_dbu))
            spans = sorted((box.bottom, box.top) for box in (region & probe).each_merged()
                           for box in [box.bbox()])
            if found is not None and spans != found:
                raise KitError(f"{cell_name}: {name} differs between the two sides")
            found = spans
        pieces = []
        for bottom, top in found:
            touching = region.interacting(db.Region(db.Box(frame.left, bottom, frame.left + 1, top)))
            overhang = frame.left - touching.bbox().left
            pieces.append((round(bottom * scale, 4), round(top * scale, 4), round(overhang * scale, 4)))
        return pieces

    nwell = crossings("NWell")
    if len(nwell) != 1:
        raise KitError(f"{cell_name} has {len(nwell)} NWell spans at its sides")
    psd = crossings("pSD")
    if len(psd) != 2:
        raise KitError(f"{cell_name} has {len(psd)} pSD spans at its sides")
    active = crossings("Activ")
    ptap = [span for span in active if span[0] < 0 < span[1]]
    ntap = [span for span in active if span[0] < frame.height() * scale < span[1]]
    if len(ptap) != 1 or len(ntap) != 1:
        raise KitError(f"{cell_name} lacks one tie strip under each rail")

    contacts = {(box.left, box.bottom, box.right, box.top) for box in gds_boxes(cell, index("Cont"))}
    bottom_row = sorted(box for box in contacts if box[1] < 0 < box[3])
    top_row = sorted(box for box in contacts if box[1] < height_dbu < box[3])
    if len(bottom_row) < 2 or len(top_row) < 2:
        raise KitError(f"{cell_name} has too few tie contacts to give their pitch")
    pitch = bottom_row[1][0] - bottom_row[0][0]
    size = bottom_row[0][2] - bottom_row[0][0]

    return RowTemplate(
        site           = site,
        vdd_rail       = (vdd.y1, vdd.y2),
        vss_rail       = (vss.y1, vss.y2),
        nwell          = nwell[0],
        psd_pmos       = psd[1],
        psd_tie        = psd[0],
        ntap           = ntap[0][:2],
        ptap           = ptap[0][:2],
        tie_contacts   = (round((bottom_row[0][0] - frame.left) * scale, 4),
                          round(pitch * scale, 4), round(size * scale, 4)),
        ntap_contact_y = (round(top_row[0][1] * scale, 4), round(top_row[0][3] * scale, 4)),
        ptap_contact_y = (round(bottom_row[0][1] * scale, 4), round(bottom_row[0][3] * scale, 4)),
    )


# ----------------------------------------------------------------------------
# Design rules
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Rules:
    deck:    dict       # values of the main deck, keyed as in its JSON
    extra:   dict       # values stated by the extra rules deck
    sources: tuple

    def value(self, name):
        key = name.replace(".", "_")
        if key in self.deck:
            if self.deck[key] is None:
                raise MissingRule(f"rule {name} has no value in {', '.join(map(str, self.sources[:-1]))}")
            return self.deck[key]
        if key in self.extra:
            return self.extra[key]
        raise MissingRule(f"rule {name} is in none of {', '.join(map(str, self.sources))}")

    def __getitem__(self, name):
        return self.value(name)

    def conflicts(self):
        return sorted(key for key in self.deck.keys() & self.extra.keys()
                      if self.deck[key] is None or abs(self.deck[key] - self.extra[key]) > 1e-9)


def read_rule_json(path):
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise KitError(f"{path} is not JSON: {error}") from error
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"{path} has no drc_rules table")
    values = {}
    for key, value in rules.items():

        # A few rules are text only (LBE_h says 'No value'), and stay unreadable as numbers
        if isinstance(value, str):
            values[key] = None
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            values[key] = float(value)
        else:
            raise KitError(f"rule {key} in {path} is neither a number nor text")
    return values


def read_extra_rules(path):
    text = read_text(path)
    values = {}
    for name, message in re.findall(r'output\("([^"]+)",\s*"([^"]*)"\)', text):
        found = re.search(r"=\s*(-?[0-9]+(?:\.[0-9]+)?)\s*$", message)
        if found:
            values[name.replace(".", "_")] = float(found.group(1))
    if not values:
        raise KitError(f"no rule values stated in {path}")
    return values


def rules(root=None):
    kit = paths(root)

    # The deck merges its JSON tables as tech.merge(default), so the default table
    # wins on a key that both hold, and the tech table only adds keys.
    default = read_rule_json(kit.default_rules)
    sources = [kit.default_rules]
    merged = {}
    if kit.tech_rules.is_file():
        merged.update(read_rule_json(kit.tech_rules))
        sources.insert(0, kit.tech_rules)
    merged.update(default)

    extra = read_extra_rules(kit.extra_rules)
    sources.append(kit.extra_rules)
    return Rules(merged, extra, tuple(sources))
