# ============================================================================
# route.py    Dense block routed by OpenROAD at every Metal2 phase
# ============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from vela_carry import command, kit
from vela_carry import platform as platform_module
from vela_carry.block import dense
from vela_carry.block.dense import DenseError
from vela_carry.platform import PlatformError, nm

ROOT          = Path(__file__).resolve().parents[3]
SCRIPT        = dense.BLOCK / "route.tcl"
LEF_DIR       = ROOT / "build" / "lef"
OUT           = ROOT / "build" / "dense"
COMMAND       = "python -m vela_carry.block.route"

UTILISATION   = 0.99        # of the longer row
MINIMUM_FILL  = 0.98        # of either row
CORE_X_UM     = 4.80        # core origin of phase 0; each later phase adds one site
MARGIN_X_UM   = 4.80        # die beyond the right end of the rows
MARGIN_ROWS   = 1           # die below and above the rows, in row heights
MAX_WORKERS   = 7

# The flow's own count (DETAILED_ROUTE_END_ITERATION of ORFS and detailed_route's
# default), so that a violation left here is one that a block built by the flow keeps
END_ITERATION = 64

LOG           = "route.log"
DRC_REPORT    = "drc.rpt"
PLACEMENT     = "placement.tcl"
ROUTED_DEF    = "route.def"
DONE_LINE     = "dense: routed"
ORIENTATIONS  = {"N": "R0", "FN": "MY", "FS": "MX", "S": "R180"}

VIOLATIONS    = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
COUNTER       = re.compile(r"#(\w+(?:\s+\w+)*)\s*=\s*(\d+)")
ACCESS_ALARM  = re.compile(r"\[(?:WARNING|ERROR) \w+-\d+\].*\baccess", re.I)
ROUTING_DONE  = "[INFO DRT-0198] Complete detail routing."
ACCESS_DONE   = "[INFO DRT-0166] Complete pin access."
CONNECTION    = re.compile(r"\.\w+\(\s*\w+\s*\)")
REPORT_TYPE   = re.compile(r"violation type:\s*(\S.*?)")
REPORT_SOURCE = re.compile(r"srcs:\s*(.*?)")
REPORT_NOTE   = re.compile(r"comment:\s*(.*?)")
REPORT_BOX    = re.compile(rf"bbox = \(\s*({kit.NUMBER}),\s*({kit.NUMBER})\s*\) - "
                           rf"\(\s*({kit.NUMBER}),\s*({kit.NUMBER})\s*\) on Layer (\S+)")


class RouteError(Exception):
    pass


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Placed:
    instance:    str
    master:      str
    orientation: str
    row:         int
    box:         tuple          # x1, y1, x2, y2, nm


@dataclass(frozen=True)
class Port:
    name:   str
    layer:  str
    centre: tuple               # nm
    size:   tuple               # nm


@dataclass(frozen=True)
class Floorplan:
    phase:   int
    offset:  int                # core origin past the last Metal2 track, nm
    die:     tuple              # nm
    core:    tuple
    cells:   tuple
    ports:   tuple
    fill:    tuple              # share of each row that cells take


@dataclass(frozen=True)
class Setup:
    platform:   platform_module.Platform
    order:      dense.RowOrder
    lefs:       dict            # central cell to its LEF
    widths:     dict            # master to width, nm
    site:       kit.Site
    grid:       platform_module.Tracks      # of the lowest routing layer, Metal2
    pin_layer:  str
    pin_tracks: platform_module.Tracks
    pin_size:   tuple           # nm
    layers:     tuple           # lowest and highest routing layer
    pins:       int             # instance pins that the netlist connects

    @property
    def phases(self):
        # The site steps the cell origin across the Metal2 grid in pitch / gcd(pitch, site) phases
        pitch = self.grid.x_pitch
        return pitch // math.gcd(pitch, nm(self.site.width))


def lef_paths(lef_dir, swaps=None):
    paths = {name: Path(lef_dir) / f"{name}.lef" for name in dense.CENTRAL}
    for name, path in (swaps or {}).items():
        if name not in paths:
            raise RouteError(f"{name} is not a central cell, so its LEF cannot be swapped")
        paths[name] = Path(path)
    return paths


def prepare(lef_dir, swaps=None, rows=dense.ROWS):
    platform = platform_module.find()
    order = dense.load_rows(rows)
    missing = dense.missing_abutments(order)
    if missing:
        raise DenseError(f"{rows} lacks {len(missing)} abutments, first {missing[0]}; run `{dense.COMMAND}`")
    if not order.netlist.is_file():
        raise DenseError(f"netlist {order.netlist} is missing; run `{dense.COMMAND}`")

    site_name = platform_module.config_value(platform.config, "PLACE_SITE")
    site = kit.read_site(platform.stdcell_lef, site_name)
    lefs = lef_paths(lef_dir, swaps)
    widths = {}
    for master in sorted({slot.master for row in order.rows for slot in row}):
        path = lefs.get(master, platform.stdcell_lef)
        macro = kit.read_macro(path, master)
        sites = macro.width / site.width
        if abs(sites - round(sites)) > 1e-6:
            raise RouteError(f"{path}: {master} is {macro.width} um wide, not a whole number of sites")
        if abs(macro.height - site.height) > 1e-6 or macro.site != site.name:
            raise RouteError(f"{path}: {master} does not stand on one {site.name} row")
        widths[master] = nm(macro.width)

    tracks = platform_module.read_tracks(platform.make_tracks)
    routing = platform_module.config_value(platform.config, "MIN_ROUTING_LAYER")
    top = platform_module.config_value(platform.config, "MAX_ROUTING_LAYER")
    pin_layer = platform_module.config_value(platform.config, "IO_PLACER_V")
    for layer in (routing, pin_layer):
        if layer not in tracks:
            raise RouteError(f"{platform.make_tracks} makes no tracks on {layer}")

    # A port is one wire of the least width and area the layer allows
    width = platform_module.layer_rule(platform.tech_lef, pin_layer, "WIDTH")
    area = platform_module.layer_rule(platform.tech_lef, pin_layer, "AREA")
    grid = nm(platform_module.manufacturing_grid(platform.tech_lef))
    length = math.ceil(nm(area / width) / grid) * grid
    pins = len(CONNECTION.findall(order.netlist.read_text(errors="replace")))
    return Setup(platform, order, lefs, widths, site, tracks[routing], pin_layer, tracks[pin_layer],
                 (nm(width), max(length, nm(width))), (routing, top), pins)


def free_track(tracks, centre, low, high, taken):
    first = math.ceil((low - tracks.x_offset) / tracks.x_pitch)
    last = math.floor((high - tracks.x_offset) / tracks.x_pitch)
    free = [tracks.x_offset + index * tracks.x_pitch for index in range(first, last + 1)]
    free = [x for x in free if x not in taken]
    if not free:
        raise RouteError(f"no free {tracks.layer} track is left on the die edge for a port")
    return min(free, key=lambda x: (abs(x - centre), x))


def floorplan(setup, phase):
    site_width = nm(setup.site.width)
    height = nm(setup.site.height)
    core_x = nm(CORE_X_UM) + phase * site_width
    core_y = MARGIN_ROWS * height
    lengths = [sum(setup.widths[slot.master] for slot in row) for row in setup.order.rows]
    core_sites = math.ceil(max(lengths) / site_width / UTILISATION)
    core_width = core_sites * site_width
    fill = tuple(length / core_width for length in lengths)
    if min(fill) < MINIMUM_FILL:
        raise RouteError(f"a row is {min(fill):.1%} full, below {MINIMUM_FILL:.0%}; "
                         f"run `{dense.COMMAND}` to balance the rows on the present LEFs")
    core = (core_x, core_y, core_x + core_width, core_y + len(lengths) * height)
    die = (0, 0, core[2] + nm(MARGIN_X_UM), core[3] + MARGIN_ROWS * height)

    # Cells abut from the left end of each row
    cells = []
    for index, row in enumerate(setup.order.rows):
        x = core_x
        y = core_y + index * height
        for slot in row:
            width = setup.widths[slot.master]
            cells.append(Placed(slot.instance, slot.master, slot.orientation, index, (x, y, x + width, y + height)))
            x += width
    by_name = {cell.instance: cell for cell in cells}

    # Each port on the die edge beside its row, on the free track nearest its cell
    ports = []
    taken = {"bottom": set(), "top": set()}
    width, length = setup.pin_size
    for name, instance in setup.order.ports.items():
        cell = by_name[instance]
        edge = "bottom" if cell.row == 0 else "top"
        x = free_track(setup.pin_tracks, (cell.box[0] + cell.box[2]) // 2, die[0] + width, die[2] - width,
                       taken[edge])
        taken[edge].add(x)
        y = length // 2 if edge == "bottom" else die[3] - length // 2
        ports.append(Port(name, setup.pin_layer, (x, y), (width, length)))

    offset = (core_x - setup.grid.x_offset) % setup.grid.x_pitch
    return Floorplan(phase, offset, die, core, tuple(cells), tuple(ports), fill)


def um(value):
    return f"{value / kit.DBU_PER_UM:.3f}"


def box_text(box):
    return " ".join(um(value) for value in box)


def render_placement(plan):
    lines = [f"# {PLACEMENT}    Cells and ports of the dense block at phase {plan.phase}",
             f"# Written by `{COMMAND}`; do not edit.", ""]
    for cell in plan.cells:
        lines.append(f"place_inst -name {cell.instance} -location {{{um(cell.box[0])} {um(cell.box[1])}}} "
                     f"-orientation {ORIENTATIONS[cell.orientation]} -status FIRM")
    for port in plan.ports:
        lines.append(f"place_pin -pin_name {port.name} -layer {port.layer} "
                     f"-location {{{um(port.centre[0])} {um(port.centre[1])}}} "
                     f"-pin_size {{{um(port.size[0])} {um(port.size[1])}}}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Judging a run
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Violation:
    rule:    str
    layer:   str
    box:     tuple              # um
    sources: str


@dataclass
class Verdict:
    violations: int = None      # after the last iteration
    pins:       int = None      # signal pins that pin access took
    no_access:  int = None      # of those, pins without an access point
    markers:    list = field(default_factory=list)
    faults:     list = field(default_factory=list)

    @property
    def clean(self):
        return not self.faults and self.violations == 0 and self.no_access == 0


def read_log(text, verdict, pins=None):
    counts = []
    final = None
    counters = {}
    access_done = routing_done = finished = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if "Number of violations" in line:
            found = VIOLATIONS.fullmatch(line)
            if not found:
                verdict.faults.append(f"{LOG}:{number}: cannot read '{line}'")
                continue
            counts.append(int(found.group(1)))
        elif line.startswith("#"):
            found = COUNTER.fullmatch(line)
            if not found:
                verdict.faults.append(f"{LOG}:{number}: cannot read '{line}'")
                continue
            counters.setdefault(found.group(1), []).append(int(found.group(2)))
        elif line == ROUTING_DONE:
            routing_done = True
            final = counts[-1] if counts else None
        elif line == ACCESS_DONE:
            access_done = True
        elif line == DONE_LINE:
            finished = True
        if "[ERROR" in line:
            verdict.faults.append(f"{LOG}:{number}: {line}")
        elif ACCESS_ALARM.search(line):
            verdict.faults.append(f"{LOG}:{number}: {line}")

    # Pin access, once inside detailed_route, and again wherever a log holds another pass
    if not access_done:
        verdict.faults.append(f"{LOG} has no line '{ACCESS_DONE}'")
    for name in ("stdCellPinCnt", "stdCellPinNoAp"):
        if name not in counters:
            verdict.faults.append(f"{LOG} gives no #{name}")
    if "stdCellPinCnt" in counters and "stdCellPinNoAp" in counters:
        verdict.pins = max(counters["stdCellPinCnt"])
        verdict.no_access = max(counters["stdCellPinNoAp"] + counters.get("macroNoAp", []))
        if len(set(counters["stdCellPinCnt"])) > 1:
            verdict.faults.append(f"pin access in {LOG} counted "
                                  + " and ".join(map(str, counters["stdCellPinCnt"])) + " pins")
        if verdict.pins == 0:
            verdict.faults.append(f"pin access in {LOG} took no pins")
        elif pins is not None and verdict.pins != pins:
            verdict.faults.append(f"pin access in {LOG} took {verdict.pins} pins, the netlist connects {pins}")
        if verdict.no_access:
            verdict.faults.append(f"pin access found no access point for {verdict.no_access} pins")

    # Violations after the last iteration
    if not routing_done:
        verdict.faults.append(f"{LOG} has no line '{ROUTING_DONE}'")
    elif final is None:
        verdict.faults.append(f"{LOG} gives no violation count before '{ROUTING_DONE}'")
    else:
        verdict.violations = final
    if not finished:
        verdict.faults.append(f"{LOG} does not end with '{DONE_LINE}'")


def read_report(text):
    markers = []
    faults = []
    entry = None

    def close():
        if entry is None:
            return
        if "box" not in entry:
            faults.append(f"{DRC_REPORT}: violation '{entry['rule']}' has no bbox")
        else:
            markers.append(Violation(entry["rule"], entry["layer"], entry["box"], entry.get("sources", "")))

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        kind = REPORT_TYPE.fullmatch(line)
        if kind:
            close()
            entry = {"rule": kind.group(1)}
            continue
        source = REPORT_SOURCE.fullmatch(line)
        note = REPORT_NOTE.fullmatch(line)
        box = REPORT_BOX.fullmatch(line)
        if entry is None or not (source or note or box):
            faults.append(f"{DRC_REPORT}:{number}: cannot read '{line}'")
        elif source:
            entry["sources"] = source.group(1)
        elif box:
            entry["box"] = tuple(float(value) for value in box.groups()[:4])
            entry["layer"] = box.group(5)
    close()
    return markers, faults


def judge(folder, status, pins=None):
    folder = Path(folder)
    verdict = Verdict()
    if status != 0:
        verdict.faults.append(f"openroad ended with status {status}")
    log = folder / LOG
    if not log.is_file():
        verdict.faults.append(f"{log} is missing")
        return verdict
    read_log(log.read_text(errors="replace"), verdict, pins)

    report = folder / DRC_REPORT
    if not report.is_file():
        verdict.faults.append(f"{report} is missing")
        return verdict
    verdict.markers, faults = read_report(report.read_text(errors="replace"))
    verdict.faults += faults
    if verdict.violations is not None and len(verdict.markers) != verdict.violations:
        verdict.faults.append(f"{DRC_REPORT} lists {len(verdict.markers)} violations, "
                              f"{LOG} counts {verdict.violations}")
    return verdict


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

@dataclass
class Outcome:
    plan:    Floorplan
    folder:  Path
    verdict: Verdict
    seconds: float


def environment(setup, plan):
    layers = setup.layers
    return dict(os.environ,
                PLATFORM_DIR=str(setup.platform.root),
                TECH_LEF=str(setup.platform.tech_lef),
                SC_LEF=str(setup.platform.stdcell_lef),
                BLOCK_LEFS=" ".join(str(Path(path).resolve()) for path in setup.lefs.values()),
                NETLIST=str(setup.order.netlist.resolve()),
                DESIGN_NAME=setup.order.module,
                DIE_AREA=box_text(plan.die),
                CORE_AREA=box_text(plan.core),
                PLACE_SITE=setup.site.name,
                PLACEMENT=PLACEMENT,
                MIN_ROUTING_LAYER=layers[0],
                MAX_ROUTING_LAYER=layers[1],
                DETAILED_ROUTE_END_ITERATION=str(END_ITERATION))


def run_phase(setup, plan, folder, openroad):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (LOG, DRC_REPORT, PLACEMENT, ROUTED_DEF):
        (folder / stale).unlink(missing_ok=True)
    (folder / PLACEMENT).write_text(render_placement(plan))

    start = time.monotonic()
    binary = shutil.which(openroad)
    if binary is None:
        verdict = Verdict(faults=[f"openroad '{openroad}' is not found"])
        return Outcome(plan, folder, verdict, time.monotonic() - start)
    command = [binary, "-no_init", "-no_splash", "-exit", "-threads", "1", str(SCRIPT)]
    with open(folder / LOG, "w") as log:
        try:
            status = subprocess.run(command, cwd=folder, env=environment(setup, plan), stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        except OSError as error:
            verdict = Verdict(faults=[f"openroad '{binary}' cannot run: {error}"])
            return Outcome(plan, folder, verdict, time.monotonic() - start)
    return Outcome(plan, folder, judge(folder, status, setup.pins), time.monotonic() - start)


def route(setup, out, phases=None, workers=MAX_WORKERS, openroad="openroad"):
    if not 1 <= workers <= MAX_WORKERS:
        raise RouteError(f"{workers} workers asked for, 1 to {MAX_WORKERS} allowed")
    phases = list(range(setup.phases)) if phases is None else list(phases)
    for phase in phases:
        if not 0 <= phase < setup.phases:
            raise RouteError(f"phase {phase} is not one of 0 to {setup.phases - 1}")
    plans = [floorplan(setup, phase) for phase in phases]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = [pool.submit(run_phase, setup, plan, Path(out) / f"phase_{plan.phase}", openroad)
                for plan in plans]
        return [run.result() for run in runs]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def neighbours(plan, box):
    # Cells whose outline meets the marker, left to right
    x1, y1, x2, y2 = (nm(value) for value in box)
    touched = [cell for cell in plan.cells
               if cell.box[0] <= x2 and x1 <= cell.box[2] and cell.box[1] <= y2 and y1 <= cell.box[3]]
    return sorted(touched, key=lambda cell: (cell.row, cell.box[0]))


def describe(plan, marker):
    cells = neighbours(plan, marker.box)
    where = " | ".join(f"{cell.instance} {cell.master} {cell.orientation}" for cell in cells) or "outside the rows"
    corners = f"({marker.box[0]:.3f}, {marker.box[1]:.3f}) to ({marker.box[2]:.3f}, {marker.box[3]:.3f})"
    return f"{marker.rule} on {marker.layer} at {corners} by {marker.sources or 'no source'}, {where}"


def count_text(value):
    return "-" if value is None else str(value)


def summary(outcome):
    plan = outcome.plan
    verdict = outcome.verdict
    core_x = um(plan.core[0])
    state = "clean" if verdict.clean else "FAIL"
    lines = [f"phase {plan.phase}  core x {core_x:>6}  offset {um(plan.offset)}  "
             f"violations {count_text(verdict.violations):>3}  pins {count_text(verdict.pins):>4}  "
             f"without access {count_text(verdict.no_access):>2}  {state:<5}  {outcome.seconds:6.0f} s"]
    lines += [f"    {describe(plan, marker)}" for marker in verdict.markers]
    lines += [f"    {fault}" for fault in verdict.faults]
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def swap(text):
    name, _, path = text.partition("=")
    if not name or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not CELL=LEF")
    return name, path


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Route the dense block at every Metal2 phase.")
    parser.add_argument("--lef-dir", default=str(LEF_DIR), help="folder of the central cells' LEFs")
    parser.add_argument("--cell-lef", type=swap, action="append", default=[], metavar="CELL=LEF",
                        help="LEF of one central cell in place of its LEF in --lef-dir")
    parser.add_argument("--out", default=str(OUT), help="folder of the run folders, one a phase")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS)
    parser.add_argument("--phase", type=int, action="append", dest="phases", help="run only this phase")
    parser.add_argument("--openroad", default="openroad", help="openroad binary")
    parser.add_argument("--rows", default=str(dense.ROWS), help=argparse.SUPPRESS)
    options = parser.parse_args(arguments)

    start = time.monotonic()
    try:
        setup = prepare(options.lef_dir, dict(options.cell_lef), options.rows)
        outcomes = route(setup, options.out, options.phases, options.workers, options.openroad)
    except (RouteError, DenseError, PlatformError, kit.KitError, *command.FILE_ERRORS) as error:
        return command.stop("route", error)

    plan = outcomes[0].plan if outcomes else None
    if plan is not None:
        print(f"dense block {um(plan.core[2] - plan.core[0])} um by {len(plan.fill)} rows, rows "
              + " and ".join(f"{share:.2%}" for share in plan.fill) + f" full, {END_ITERATION} iterations")
    for outcome in outcomes:
        print("\n".join(summary(outcome)))
    clean = sum(outcome.verdict.clean for outcome in outcomes)
    print(f"dense: {clean} of {len(outcomes)} phases clean in {time.monotonic() - start:.0f} s")
    return 0 if outcomes and clean == len(outcomes) else 1


if __name__ == "__main__":
    sys.exit(main())
