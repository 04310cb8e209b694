# ============================================================================
# kit_equivalent.py    Yosys mapping of a cell function onto sg13g2_stdcell
# ============================================================================

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from vela_carry import command, kit
from vela_carry.liberty import LibertyError, read as read_liberty

ROOT      = Path(__file__).resolve().parents[3]
VERILOG   = ROOT / "synth" / "kit_equivalent.v"
RECIPE    = ROOT / "synth" / "kit_equivalent.tcl"
BUILD     = ROOT / "build" / "kit_equivalent"
CORNER    = "typ_1p20V_25C"
NETLIST   = "netlist.json"
STAT      = "stat.txt"
LOG       = "yosys.log"


class KitEquivalentError(Exception):
    pass


@dataclass(frozen=True)
class Mapping:
    name:   str
    cells:  dict        # kit cell name to instance count
    area:   float       # um^2
    yosys:  str         # version line of the Yosys that mapped it


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def read_liberty_areas(path):
    """Area of each cell of a Liberty file, None where a cell states none"""
    try:
        library = read_liberty(path)
        return {cell.name: cell.number("area") if "area" in cell.attributes else None
                for cell in library.children("cell")}
    except LibertyError as error:
        raise KitEquivalentError(f"{path}: {error}") from None


def cells_area(cells, liberty):
    if not cells:
        raise KitEquivalentError(f"no cells to sum the area of from {liberty}")
    areas = read_liberty_areas(liberty)
    total = 0.0
    for name, count in sorted(cells.items()):
        if name not in areas:
            raise KitEquivalentError(f"mapped cell {name} is not in {liberty}")
        if areas[name] is None:
            raise KitEquivalentError(f"cell {name} in {liberty} has no area")
        total += count * areas[name]
    return total


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read_netlist(netlist, module):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise KitEquivalentError(f"netlist {netlist} of {module} is missing")
    try:
        data = json.loads(netlist.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KitEquivalentError(f"netlist {netlist} of {module} is not JSON: {error}") from error

    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict) or not isinstance(modules.get(module), dict):
        raise KitEquivalentError(f"netlist {netlist} holds no module {module}")
    version = data.get("creator")
    if not isinstance(version, str) or not version.startswith("Yosys"):
        raise KitEquivalentError(f"netlist {netlist} of {module} does not name its Yosys")

    instances = modules[module].get("cells")
    if not isinstance(instances, dict):
        raise KitEquivalentError(f"module {module} in {netlist} has no cell table")
    counts = Counter()
    for instance, body in instances.items():
        kind = body.get("type") if isinstance(body, dict) else None
        if not isinstance(kind, str) or not kind:
            raise KitEquivalentError(f"instance {instance} of {module} in {netlist} has no type")
        counts[kind] += 1
    if not counts:
        raise KitEquivalentError(f"module {module} in {netlist} holds no cells")
    return dict(sorted(counts.items())), version


# ----------------------------------------------------------------------------
# Yosys
# ----------------------------------------------------------------------------

def run_yosys(name, liberty, folder):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise KitEquivalentError(f"yosys is not on PATH, so {name} cannot be mapped")
    for source in (VERILOG, RECIPE):
        if not source.is_file():
            raise KitEquivalentError(f"{source} is missing, so {name} cannot be mapped")

    folder.mkdir(parents=True, exist_ok=True)
    for stale in (NETLIST, STAT, LOG):
        (folder / stale).unlink(missing_ok=True)

    # ABC can hang when TMPDIR is a long path, so Yosys is given a short one
    environment = dict(os.environ, TMPDIR="/tmp")
    command = [yosys, "-q", "-l", LOG, "-c", str(RECIPE), "--", str(VERILOG), name, str(liberty)]
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        errors = [line.strip() for line in (result.stderr + result.stdout).splitlines() if "ERROR" in line]
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise KitEquivalentError(f"yosys failed to map {name} from {VERILOG}: {detail}, "
                                 f"log in {folder / LOG}")


def map_cell(name, liberty=None, build=None):
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise KitEquivalentError(f"{name!r} is not a module name of {VERILOG}")
    liberty = Path(liberty) if liberty else kit.paths().liberty(CORNER)
    if not liberty.is_file():
        raise KitEquivalentError(f"Liberty file {liberty} is missing, so {name} cannot be mapped")

    folder = Path(build or BUILD) / name
    run_yosys(name, liberty, folder)
    cells, version = read_netlist(folder / NETLIST, name)
    return Mapping(name, cells, cells_area(cells, liberty), version)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m vela_carry.views.kit_equivalent",
                                     description="Map cell functions onto sg13g2_stdcell with Yosys.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    options = parser.parse_args(arguments)

    try:
        mappings = [map_cell(name) for name in options.cells]
    except (KitEquivalentError, kit.KitError, *command.FILE_ERRORS) as error:
        return command.stop("kit_equivalent", error)

    rows = [(mapping.name,
             ", ".join(f"{cell} x{count}" for cell, count in mapping.cells.items()),
             f"{mapping.area:.4f} um^2")
            for mapping in mappings]
    name_width = max(len(row[0]) for row in rows)
    cells_width = max(len(row[1]) for row in rows)
    for name, cells, area in rows:
        print(f"{name:<{name_width}}  {cells:<{cells_width}}  {area:>14}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
