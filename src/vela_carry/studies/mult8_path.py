# ============================================================================
# mult8_path.py    Slow-corner path of mult8 in ngspice and OpenSTA
# ============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from vela_carry import kit, opensta, platform
from vela_carry.command import FILE_ERRORS, stop
from vela_carry.models.characterise import CharacteriseError, read_ports
from vela_carry.ngspice import prepare_folder

ROOT    = Path(__file__).resolve().parents[3]
DECK    = ROOT / "benches" / "mult8_path.sp"
SCRIPT  = ROOT / "benches" / "mult8_path.tcl"
RUNS    = ROOT / "build" / "mult8_path"
REPORT  = ROOT / "build" / "reports" / "mult8_path.txt"
CORNER  = "slow_1p08V_125C"
COMMAND = "python -m vela_carry.studies.mult8_path"

LIMIT_PERCENT   = 10.0          # largest gap of OpenSTA from ngspice
SAME_ARRIVAL_NS = 1e-4          # the report's last digit
NGSPICE_SECONDS = 600           # hang guards only, a run this long fails

# Ports in the order that the deck's instance lines are written in, since
# ngspice connects a subcircuit by position
PORTS = {
    "sg13g2_buf_4":    ("X", "A", "VDD", "VSS"),
    "sg13g2_buf_1":    ("X", "A", "VDD", "VSS"),
    "sg13g2_and2_1":   ("X", "A", "B", "VDD", "VSS"),
    "sg13g2_dfrbpq_1": ("Q", "CLK", "D", "RESET_B", "VDD", "VSS"),
    "vc_ha_x1":        ("A", "B", "S", "CO", "VDD", "VSS"),
    "vc_fa_mirror_x1": ("A", "B", "CI", "S", "CO", "VDD", "VSS"),
    "vc_fa_mirror_ts": ("A", "B", "CI", "S", "CO", "VDD", "VSS"),
    "vc_maj3_x1":      ("A", "B", "C", "X", "VDD", "VSS"),
}

NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DELAY_LINE  = re.compile(rf"^\s*path_delay_ns\s*=\s*(\S+)\s*$", re.M)
INCLUDE     = re.compile(r"^\.include\s+(\S+)\s*$", re.M | re.I)
PIN_LINE    = re.compile(rf"\s*(?:{NUMBER}\s+)*({NUMBER})\s+([\^v])\s+(\S+)\s+\(([^)]+)\)\s*")
OTHER_LINE  = re.compile(rf"\s*(?:{NUMBER}\s+)+(?:[\^v]\s+)?(?:clock .*|input external delay)\s*")
ARRIVAL     = re.compile(rf"\s*({NUMBER})\s+data arrival time\s*")
MARKERS     = {"longest": "mult8_path: longest", "deck": "mult8_path: deck"}


class PathError(Exception):
    pass


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    pin:  str
    edge: str           # ^ or v
    cell: str
    time: float         # ns


@dataclass(frozen=True)
class TimingPath:
    points:  tuple
    arrival: float      # ns

    @property
    def delay(self):
        """From the port to the endpoint, without the driver's share at the port"""
        return self.points[-1].time - self.points[0].time

    def pins(self):
        return [(point.pin, point.edge) for point in self.points]


def read_path(lines, first, origin):
    """Pin lines of the one report_checks path that begins after line first"""
    # Header
    header = None
    for index in range(first + 1, len(lines)):
        if lines[index].strip() in MARKERS.values():
            break
        if "Description" in lines[index]:
            header = index
            break
    if header is None or header + 1 >= len(lines) or not re.fullmatch(r"-{20,}", lines[header + 1].strip()):
        raise PathError(f"{origin}: line {first + 1}: no path follows")

    # Pin lines
    points = []
    for index in range(header + 2, len(lines)):
        text = lines[index]
        if found := ARRIVAL.fullmatch(text):
            arrival = float(found.group(1))
            break
        if found := PIN_LINE.fullmatch(text):
            time_ns, edge, pin, cell = found.groups()
            points.append(Point(pin, edge, cell, float(time_ns)))
        elif not OTHER_LINE.fullmatch(text):
            raise PathError(f"{origin}: line {index + 1}: cannot read '{text.strip()}'")
    else:
        raise PathError(f"{origin}: the path from line {first + 1} has no data arrival time")

    # Ends
    if len(points) < 3 or points[0].cell != "in" or not points[-1].pin.endswith("/D"):
        raise PathError(f"{origin}: the path from line {first + 1} does not run from a port to a D pin")
    if abs(points[-1].time - arrival) > SAME_ARRIVAL_NS:
        raise PathError(f"{origin}: the path from line {first + 1} arrives at {arrival} ns "
                        f"but its D pin at {points[-1].time} ns")
    path = TimingPath(tuple(points), arrival)
    if path.delay <= 0:
        raise PathError(f"{origin}: the path from line {first + 1} reaches D {path.delay} ns after the port")
    return path


def read_report(text, origin):
    """Longest path of the block and the deck's path, by the script's marker lines"""
    lines = text.splitlines()
    paths = {}
    for name, marker in MARKERS.items():
        found = [index for index, line in enumerate(lines) if line.strip() == marker]
        if len(found) != 1:
            raise PathError(f"{origin}: {len(found)} lines '{marker}', not one")
        paths[name] = read_path(lines, found[0], origin)
    return paths["longest"], paths["deck"]


def check_longest(longest, deck, origin):
    """The deck's path and side inputs must be those of the block's longest path"""
    if longest.pins() != deck.pins():
        route = " ".join(f"{edge} {pin}" for pin, edge in longest.pins())
        raise PathError(f"{origin}: the longest path of mult8 is now {route}, not the deck's")
    if abs(longest.arrival - deck.arrival) > SAME_ARRIVAL_NS:
        raise PathError(f"{origin}: the deck's side inputs give an arrival of {deck.arrival} ns, "
                        f"not the longest path's {longest.arrival} ns")


def run_sta(script, folder):
    try:
        platform.find()
    except platform.PlatformError as error:
        raise PathError(f"{script}: {error}") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "sta.txt"
    try:
        text = opensta.run(script, folder, report)
    except opensta.StaError as error:
        raise PathError(f"{script}: {error}") from None
    return read_report(text, report)


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def read_delay(text, origin):
    """The deck's one path_delay_ns line, in ns"""
    found = DELAY_LINE.findall(text)
    if len(found) != 1:
        raise PathError(f"{origin}: {len(found)} lines 'path_delay_ns = ...', not one")
    try:
        delay = float(found[0])
    except ValueError:
        raise PathError(f"{origin}: path_delay_ns is '{found[0]}', not a number") from None
    if not math.isfinite(delay) or delay <= 0:
        raise PathError(f"{origin}: path_delay_ns is {found[0]}, not a delay")
    return delay


def check_includes(deck, folder):
    """Every included netlist is there, with the ports in the deck's order"""
    for name in INCLUDE.findall(Path(deck).read_text()):
        netlist = (Path(folder) / name).resolve()
        cell = netlist.stem
        if cell not in PORTS:
            raise PathError(f"{deck}: no port order is known for the included {netlist}")
        try:
            ports = read_ports(netlist, cell)
        except CharacteriseError as error:
            raise PathError(f"{deck}: {error}") from None
        if ports != PORTS[cell]:
            raise PathError(f"{netlist}: ports {' '.join(ports)} of {cell} are not the deck's "
                            f"{' '.join(PORTS[cell])}")


def deck_instances(deck):
    """Instance name to its cell and the node on each port, from the deck's X lines"""
    found = {}
    for line in Path(deck).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        cell, nodes = words[-1], words[1:-1]
        if cell not in PORTS or len(nodes) != len(PORTS[cell]):
            raise PathError(f"{deck}: instance {words[0]} of {cell} does not give the nodes of {PORTS.get(cell)}")
        found[words[0][1:]] = (cell, dict(zip(PORTS[cell], nodes)))
    return found


def held_levels(script):
    """Side-input pin to level, from the script's held list"""
    found = re.search(r"^set held \{(.*?)^\}", Path(script).read_text(), re.M | re.S)
    if found is None:
        raise PathError(f"{script}: no held list")
    words = found.group(1).split()
    if len(words) % 2 or any(level not in ("0", "1") for level in words[1::2]):
        raise PathError(f"{script}: the held list is not pairs of a pin and 0 or 1")
    return dict(zip(words[0::2], words[1::2]))


def node_of(instances, pin, deck):
    instance, _, port = pin.removeprefix("u_core/").rpartition("/")
    if instance not in instances:
        raise PathError(f"{deck}: no instance X{instance}, which {pin} needs")
    return instances[instance][1][port]


def check_wiring(deck, script, path):
    """The deck wires the STA path stage to stage, with the script's side levels"""
    instances = deck_instances(deck)

    # Cells and chain of the path
    previous = None
    for point in path.points[1:]:
        instance = point.pin.removeprefix("u_core/").rpartition("/")[0]
        if instance not in instances or instances[instance][0] != point.cell:
            raise PathError(f"{deck}: no instance X{instance} of {point.cell}, which the STA path takes")
        node = node_of(instances, point.pin, deck)
        if previous and previous[0].rpartition("/")[0] != point.pin.rpartition("/")[0] and previous[1] != node:
            raise PathError(f"{deck}: {point.pin} is on node {node}, not on {previous[1]} of {previous[0]}")
        previous = (point.pin, node)

    # Side inputs
    for pin, level in held_levels(script).items():
        node = node_of(instances, pin, deck)
        if node != {"0": "0", "1": "vdd"}[level]:
            raise PathError(f"{deck}: {pin} is on node {node}, where the script holds it at {level}")


def run_deck(deck, folder, kit_paths=None):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise PathError(f"{deck}: ngspice is not on PATH")
    kit_paths = kit_paths or kit.paths()

    # Run folder
    folder = prepare_folder(folder, kit_paths)
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("\nset num_threads=1\n")
    check_includes(deck, folder)
    shutil.copyfile(deck, folder / Path(deck).name)
    log = folder / "run.log"
    log.unlink(missing_ok=True)

    # Batch run
    environment = dict(os.environ, PDK=kit.KIT_NAME, PDK_ROOT=str(kit_paths.root.parent))
    try:
        result = subprocess.run([ngspice, "-b", Path(deck).name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=NGSPICE_SECONDS)
    except subprocess.TimeoutExpired:
        raise PathError(f"{deck}: ngspice did not finish within {NGSPICE_SECONDS} s") from None
    log.write_text(result.stdout + result.stderr)
    complaints = [line.strip() for line in (result.stdout + result.stderr).splitlines()
                  if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or complaints:
        detail = complaints[0] if complaints else f"exit status {result.returncode}"
        raise PathError(f"{deck}: ngspice failed: {detail}, log in {log}")
    return read_delay(result.stdout, log)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    spice:   float      # ns
    sta:     float      # ns
    percent: float      # OpenSTA against ngspice
    miss:    bool


def compare(spice, sta, limit=LIMIT_PERCENT):
    percent = (sta - spice) / spice * 100
    return Comparison(spice, sta, percent, abs(percent) > limit)


def verdict(comparison, limit=LIMIT_PERCENT):
    if not comparison.miss:
        return f"within the {limit:g} % limit"
    side = "above" if comparison.percent > 0 else "below"
    return f"MISS: OpenSTA is {abs(comparison.percent):.2f} % {side} ngspice, past the {limit:g} % limit"


def render(comparison, path, seconds):
    start, end = path.points[0], path.points[-1]
    lines = [
        f"mult8 longest array path at {CORNER} (ss, 1.08 V, 125 C)",
        f"Delay from the port {start.pin} at 50 % to {end.pin} at 50 %, through the port's",
        "sg13g2_buf_1, which OpenSTA finds in the wrapper benches/mult8_path.v",
        "",
        f"{'source':<11} {'delay ns':>8}  from",
        f"{'ngspice':<11} {comparison.spice:>8.4f}  benches/mult8_path.sp on the extracted cells",
        f"{'OpenSTA':<11} {comparison.sta:>8.4f}  benches/mult8_path.tcl on the slow Liberty",
        f"{'difference':<11} {comparison.percent:>+8.2f} %  OpenSTA against ngspice",
        "",
        verdict(comparison),
        "",
        f"{'pin':<28} {'edge':>4} {'arrival ns':>10}  cell",
    ]
    for point in path.points:
        edge = "rise" if point.edge == "^" else "fall"
        lines.append(f"{point.pin:<28} {edge:>4} {point.time:>10.4f}  {point.cell}")
    lines += ["", f"ngspice {seconds['ngspice']:.1f} s, OpenSTA {seconds['sta']:.1f} s"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def run(deck=DECK, script=SCRIPT, folder=RUNS):
    seconds = {}

    # OpenSTA first, since a stale path fails before the long run
    started = time.monotonic()
    longest, path = run_sta(script, folder)
    seconds["sta"] = time.monotonic() - started
    check_longest(longest, path, Path(folder) / "sta.txt")
    check_wiring(deck, script, path)

    # Deck
    started = time.monotonic()
    spice = run_deck(deck, folder)
    seconds["ngspice"] = time.monotonic() - started
    return compare(spice, path.delay), path, seconds


def main(arguments=None, report=REPORT):
    argparse.ArgumentParser(prog=COMMAND, description="Time the longest path of mult8 twice.").parse_args(arguments)
    report = Path(report)
    try:
        report.unlink(missing_ok=True)
        comparison, path, seconds = run()
        text = render(comparison, path, seconds)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(text)
    except (PathError, kit.KitError, *FILE_ERRORS) as error:
        return stop("mult8_path", error)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
