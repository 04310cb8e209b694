# ============================================================================
# platform.py    Facts of the ORFS ihp-sg13g2 platform from its files
# ============================================================================

import os
import re
from dataclasses import dataclass
from pathlib import Path

from vela_carry import kit

PLATFORM_NAME = "ihp-sg13g2"
NUMBER        = kit.NUMBER
TRACKS_LINE   = re.compile(rf"make_tracks\s+(\S+)\s+-x_offset\s+({NUMBER})\s+-x_pitch\s+({NUMBER})"
                           rf"\s+-y_offset\s+({NUMBER})\s+-y_pitch\s+({NUMBER})\s*")
CONFIG_LINE   = re.compile(r"export\s+(\w+)\s*\??=\s*(\S.*?)\s*")


class PlatformError(Exception):
    pass


@dataclass(frozen=True)
class Platform:
    root: Path

    @property
    def tech_lef(self):
        return self.root / "lef" / "sg13g2_tech.lef"

    @property
    def stdcell_lef(self):
        return self.root / "lef" / "sg13g2_stdcell.lef"

    @property
    def make_tracks(self):
        return self.root / "make_tracks.tcl"

    @property
    def fastroute(self):
        return self.root / "fastroute.tcl"

    @property
    def config(self):
        return self.root / "config.mk"


@dataclass(frozen=True)
class Tracks:
    layer:    str
    x_offset: int               # nm
    x_pitch:  int
    y_offset: int
    y_pitch:  int


def nm(value_um):
    return int(round(float(value_um) * kit.DBU_PER_UM))


def find(flow_home=None):
    flow_home = flow_home or os.environ.get("FLOW_HOME")
    if not flow_home:
        raise PlatformError("FLOW_HOME is not set; it must name the ORFS flow folder")
    root = Path(flow_home) / "platforms" / PLATFORM_NAME
    if not root.is_dir():
        raise PlatformError(f"platform folder {root} does not exist")
    platform = Platform(root)
    for path in (platform.tech_lef, platform.stdcell_lef, platform.make_tracks, platform.fastroute,
                 platform.config):
        if not path.is_file():
            raise PlatformError(f"platform file {path} is missing")
    return platform


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_tracks(path):
    if not Path(path).is_file():
        raise PlatformError(f"platform file {path} is missing")
    tracks = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        statement = line.split("#", 1)[0].strip()
        if not statement:
            continue
        found = TRACKS_LINE.fullmatch(statement)
        if not found:
            raise PlatformError(f"{path}:{number}: cannot read '{statement}'")
        layer, *values = found.groups()
        tracks[layer] = Tracks(layer, *(nm(value) for value in values))
    if not tracks:
        raise PlatformError(f"{path} holds no make_tracks line")
    return tracks


def config_value(path, name):
    values = {}
    for line in Path(path).read_text().splitlines():
        found = CONFIG_LINE.fullmatch(line.strip())
        if found:
            values.setdefault(found.group(1), found.group(2))
    if name not in values:
        raise PlatformError(f"{path} does not export {name}")
    return values[name]


def layer_rule(tech_lef, layer, keyword):
    text = kit.read_text(tech_lef)
    block = re.search(rf"^\s*LAYER\s+{re.escape(layer)}\s*$(.*?)^\s*END\s+{re.escape(layer)}\s*$",
                      text, re.M | re.S)
    if not block:
        raise PlatformError(f"layer {layer} is not in {tech_lef}")
    found = re.search(rf"^\s*{keyword}\s+({NUMBER})\s*;", block.group(1), re.M)
    if not found:
        raise PlatformError(f"layer {layer} in {tech_lef} states no {keyword}")
    return float(found.group(1))


def manufacturing_grid(tech_lef):
    found = re.search(rf"^\s*MANUFACTURINGGRID\s+({NUMBER})\s*;", kit.read_text(tech_lef), re.M)
    if not found:
        raise PlatformError(f"{tech_lef} states no MANUFACTURINGGRID")
    return float(found.group(1))
