# ============================================================================
# pin_access.py    On-track Via1 positions and edge clearance of pins
# ============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from vela_carry import command, kit, platform

ROOT        = Path(__file__).resolve().parents[3]
GRID_UM     = 0.005
POWER_PINS  = ("VDD", "VSS")


class PinAccessError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    name:    str
    pitch:   float
    offset:  float


@dataclass
class PinReport:
    cell:       str
    pin:        str
    phases:     list      # on-track x positions at each phase of the platform grid
    lef_grid:   list      # on-track x positions on the LEF's own grid
    edge:       float     # least distance of the pin's Metal1 from a side of the cell
    needed:     float


# ----------------------------------------------------------------------------
# Kit and platform facts
# ----------------------------------------------------------------------------

def read_lef_grid(tech_lef, layer="Metal2"):
    return Grid("lef", platform.layer_rule(tech_lef, layer, "PITCH"), platform.layer_rule(tech_lef, layer, "OFFSET"))


def read_platform_grid(make_tracks, layer="Metal2"):
    tracks = platform.read_tracks(make_tracks)
    if layer not in tracks:
        raise PinAccessError(f"{make_tracks} lays no {layer} tracks")
    return Grid("platform", tracks[layer].x_pitch / kit.DBU_PER_UM, tracks[layer].x_offset / kit.DBU_PER_UM)


def phases(grid, site_width):
    # Offsets of the grid's first track past a cell origin that lies on the site grid
    found = []
    step = 0
    while True:
        offset = round((grid.offset - step * site_width) % grid.pitch, 4)
        if abs(offset - grid.pitch) < 1e-6:
            offset = 0.0
        if offset in found:
            break
        found.append(offset)
        step += 1
    return found


def to_dbu(value):
    return int(round(value * kit.DBU_PER_UM))


def fits(region, via, x, y):
    pad = db.Region(db.Box(to_dbu(x - via.half_x), to_dbu(y - via.half_y),
                           to_dbu(x + via.half_x), to_dbu(y + via.half_y)))
    return (pad - region).is_empty()


def positions(rects, vias, grid_offset, pitch):
    # On-track x at which some via's pad lies wholly on the pin at some height
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(to_dbu(rect.x1), to_dbu(rect.y1), to_dbu(rect.x2), to_dbu(rect.y2)))
    region.merge()
    left = min(rect.x1 for rect in rects)
    right = max(rect.x2 for rect in rects)
    bottom = min(rect.y1 for rect in rects)
    top = max(rect.y2 for rect in rects)
    found = []
    track = grid_offset + pitch * ((left - grid_offset) // pitch)
    while track <= right + 1e-9:
        x = round(track, 4)
        steps = int(round((top - bottom) / GRID_UM))
        heights = [round(bottom + step * GRID_UM, 4) for step in range(steps + 1)]
        if x >= left - 1e-9 and any(fits(region, via, x, y) for via in vias for y in heights):
            found.append(x)
        track += pitch
    return found


def report_pin(cell, macro, name, vias, tracks, lef_grid, site_width, needed):
    rects = macro.pins[name].rects.get("Metal1", [])
    if not rects:
        raise PinAccessError(f"{cell}: pin {name} has no Metal1")
    on_phases = [positions(rects, vias, offset, tracks.pitch) for offset in phases(tracks, site_width)]
    on_lef = positions(rects, vias, lef_grid.offset % lef_grid.pitch, lef_grid.pitch)
    edge = round(min(min(rect.x1, macro.width - rect.x2) for rect in rects), 4)
    return PinReport(cell, name, on_phases, on_lef, edge, needed)


def report(cells, lef_dir, kit_paths=None, make_tracks=None):
    kit_paths = kit_paths or kit.paths()
    vias = kit.read_via_pads(kit_paths.tech_lef)
    tracks = read_platform_grid(make_tracks or platform.find().make_tracks)
    lef_grid = read_lef_grid(kit_paths.tech_lef)
    site = kit.read_site(kit_paths.lef)
    lefs = [Path(lef_dir) / f"{cell}.lef" for cell in cells]
    reach = min(kit.edge_reach(path) for path in [kit_paths.lef] + lefs)
    needed = kit.pin_clearance(kit_paths, reach)
    result = []
    for cell, path in zip(cells, lefs):
        macro = kit.read_macro(path, cell)
        for name, pin in macro.pins.items():
            if name in POWER_PINS or pin.use.upper() in ("POWER", "GROUND"):
                continue
            result.append(report_pin(cell, macro, name, vias, tracks, lef_grid, site.width, needed))
    return result


# ----------------------------------------------------------------------------
# Verdict and table
# ----------------------------------------------------------------------------

def problems(reports):
    found = []
    for pin in reports:
        where = f"{pin.cell} {pin.pin}"
        if pin.edge < pin.needed - 1e-6:
            found.append(f"{where}: Metal1 {pin.edge:.3f} um from the cell side, below {pin.needed:.3f} um")
        if not any(pin.phases):
            found.append(f"{where}: no Via1 position on the platform's Metal2 tracks at any phase")
    return found


def render(reports):
    count = len(reports[0].phases) if reports else 0
    lines = [f"{'cell':<18} {'pin':<4} {'phases':>6} {'least':>5} {'most':>4} {'lef':>3} {'edge um':>7} "
             f"{'needed':>6}  positions at each phase"]
    for pin in reports:
        sizes = [len(found) for found in pin.phases]
        covered = sum(1 for size in sizes if size)
        lines.append(f"{pin.cell:<18} {pin.pin:<4} {f'{covered}/{count}':>6} {min(sizes):>5} {max(sizes):>4} "
                     f"{len(pin.lef_grid):>3} {pin.edge:>7.3f} {pin.needed:>6.3f}  "
                     + " ".join(str(size) for size in sizes))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vela_carry.views.pin_access")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lef-dir", default=str(ROOT / "build" / "lef"))
    parser.add_argument("--out", default=str(ROOT / "build" / "reports" / "pin_access.txt"))
    options = parser.parse_args(argv)
    try:
        reports = report(options.cells, options.lef_dir)
        text = render(reports)
        out = Path(options.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except (PinAccessError, kit.KitError, platform.PlatformError, *command.FILE_ERRORS) as error:
        return command.stop("pin_access", error)
    sys.stdout.write(text)
    found = problems(reports)
    for problem in found:
        print(f"pin_access: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
