# ============================================================================
# cdl.py    Reader and checks of the committed CDL views
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from vela_carry import spec

TOLERANCE_UM   = 1e-6
MOS_NODES      = 4

# Width of every device against the base width, by the suffix of the cell
VARIANT_SCALES = {"_x1": 1, "_ts": 3}

# Micrometres per unit of each SPICE suffix, where a bare number is in metres
SCALES_UM = {
    "t":   1e18,
    "g":   1e15,
    "meg": 1e12,
    "k":   1e9,
    "":    1e6,
    "m":   1e3,
    "u":   1.0,
    "n":   1e-3,
    "p":   1e-6,
    "f":   1e-9,
}

NUMBER      = re.compile(r"([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)
SYMBOL_PIN  = re.compile(r"^B 5(?:\s+\S+){4}\s*\{([^}]*)\}", re.M)
PIN_NAME    = re.compile(r"(?:^|\s)name=(\"[^\"]*\"|\S+)")


class CdlError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist records
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:  str
    nodes: tuple
    model: str
    w_um:  float
    l_um:  float
    m:     int
    ng:    int


@dataclass(frozen=True)
class Subckt:
    name:       str
    pins:       tuple
    directions: dict        # pin name to its .PININFO letter, I, O or B
    devices:    tuple


# ----------------------------------------------------------------------------
# Symbol
# ----------------------------------------------------------------------------

def symbol_pins(sym_path):
    sym_path = Path(sym_path)
    try:
        text = sym_path.read_text(errors="replace")
    except FileNotFoundError:
        raise CdlError(f"{sym_path}: file not found") from None

    pins = []
    for attributes in SYMBOL_PIN.findall(text):
        found = PIN_NAME.search(attributes)
        if found is None:
            raise CdlError(f"{sym_path}: a pin box has no name, {{{attributes.strip()}}}")
        pins.append(found.group(1).strip('"'))
    if not pins:
        raise CdlError(f"{sym_path}: no pins (B 5 boxes)")
    return pins


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with their + continuations joined, each with its first line number"""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {stripped[1:].strip()}")
        else:
            lines.append((number, stripped))
    return lines


def dimension_um(parameters, key, device, where):
    text = parameters[key]
    found = NUMBER.fullmatch(text)
    if found is None:
        raise CdlError(f"{where}: {device} has {key}={text}, not a SPICE number")
    value = float(found.group(1)) * SCALES_UM[(found.group(2) or "").lower()]
    if value <= 0:
        raise CdlError(f"{where}: {device} has {key}={text}, not above zero")
    return value


def whole_number(parameters, key, device, where):
    text = parameters.get(key, "1")
    if not text.isdigit() or int(text) < 1:
        raise CdlError(f"{where}: {device} has {key}={text}, not a whole number from 1")
    return int(text)


def read_device(line, where):
    tokens = line.split()
    name = tokens[0]
    if name[0] not in "Mm":
        raise CdlError(f"{where}: {name} is not a MOS device, the only kind read")

    positional = []
    parameters = {}
    for token in tokens[1:]:
        key, equals, value = token.partition("=")
        if equals:
            if not key or not value:
                raise CdlError(f"{where}: cannot parse {token} of {name}")
            parameters[key.lower()] = value
        elif parameters:
            raise CdlError(f"{where}: cannot parse {name}, {token} follows its parameters")
        else:
            positional.append(token)
    if len(positional) != MOS_NODES + 1:
        raise CdlError(f"{where}: cannot parse {name}, it needs {MOS_NODES} nodes and a model")

    for key in ("w", "l"):
        if key not in parameters:
            raise CdlError(f"{where}: {name} has no {key}=")
    return Device(
        name  = name,
        nodes = tuple(positional[:MOS_NODES]),
        model = positional[MOS_NODES],
        w_um  = dimension_um(parameters, "w", name, where),
        l_um  = dimension_um(parameters, "l", name, where),
        m     = whole_number(parameters, "m", name, where),
        ng    = whole_number(parameters, "ng", name, where),
    )


def read_subckt(cdl_path, cell):
    cdl_path = Path(cdl_path)
    try:
        text = cdl_path.read_text(errors="replace")
    except FileNotFoundError:
        raise CdlError(f"{cdl_path}: file not found, so .subckt {cell} cannot be read") from None
    lines = logical_lines(text)

    # Header
    header = re.compile(rf"\.subckt\s+{re.escape(cell)}(\s|$)", re.I)
    start = next((index for index, (_, line) in enumerate(lines) if header.match(line)), None)
    if start is None:
        commented = re.compile(rf"\*+\s*\.subckt\s+{re.escape(cell)}(\s|$)", re.I)
        if any(commented.match(line) for _, line in lines):
            raise CdlError(f"{cdl_path}: the .subckt {cell} header is commented out, as xschem "
                           f"writes it without lvs_netlist, so the file holds no subcircuit")
        raise CdlError(f"{cdl_path}: no .subckt {cell}")
    pins = tuple(token for token in lines[start][1].split()[2:] if "=" not in token)

    # Body up to .ends
    directions = {}
    devices = []
    for number, line in lines[start + 1:]:
        where = f"{cdl_path}:{number} in .subckt {cell}"
        lowered = line.lower()
        if lowered.startswith("*.pininfo"):
            for item in line.split()[1:]:
                name, _, kind = item.partition(":")
                directions[name] = kind
        elif not line or line.startswith("*"):
            continue
        elif lowered.split()[0] == ".ends":
            return Subckt(name=cell, pins=pins, directions=directions, devices=tuple(devices))
        elif line.startswith("."):
            raise CdlError(f"{where}: {line.split()[0]} before the .ends")
        else:
            devices.append(read_device(line, where))
    raise CdlError(f"{cdl_path}: .subckt {cell} has no .ends")


# ----------------------------------------------------------------------------
# Checks against symbol and specification
# ----------------------------------------------------------------------------

def base_width(device, base):
    """Base width for the device's model, None for a model of neither type"""
    return {base.nmos_model: base.nmos_w_um, base.pmos_model: base.pmos_w_um}.get(device.model)


def width_problems(cell, subckt, base, where):
    """Problems of the device widths under the sizing rule of the cell's variant"""
    scale = next((factor for suffix, factor in VARIANT_SCALES.items() if cell.endswith(suffix)), None)
    if scale is None:
        return [f"{where}: {cell} has no width rule, only {' and '.join(VARIANT_SCALES)} cells have one"]

    # m copies the device, so the width of a device is w times m
    problems = []
    for device in subckt.devices:
        wanted = base_width(device, base)
        width = device.w_um * device.m
        if wanted is not None and abs(width - scale * wanted) > TOLERANCE_UM:
            problems.append(f"{where}: {device.name} width is {width:g} um "
                            f"(w={device.w_um:g}u m={device.m}), {scale} times the base width "
                            f"of {device.model} is {scale * wanted:g} um")
    return problems


def scaled_problems(sized, reference, factor, where):
    """Problems of a cell whose every device is factor times the reference's, in factor fingers"""
    problems = []
    references = {device.name: device for device in reference.devices}
    names = {device.name for device in sized.devices}
    problems += [f"{where}: {name} of {reference.name} is missing" for name in sorted(references.keys() - names)]
    problems += [f"{where}: {name} is not in {reference.name}" for name in sorted(names - references.keys())]
    for device in sized.devices:
        other = references.get(device.name)
        if other is None:
            continue
        if (device.nodes, device.model) != (other.nodes, other.model):
            problems.append(f"{where}: {device.name} is {' '.join(device.nodes)} {device.model}, "
                            f"in {reference.name} {' '.join(other.nodes)} {other.model}")
        width, wanted = device.w_um * device.m, factor * other.w_um * other.m
        if abs(width - wanted) > TOLERANCE_UM:
            problems.append(f"{where}: {device.name} width is {width:g} um, "
                            f"{factor} times its width in {reference.name} is {wanted:g} um")
        if device.ng != factor * other.ng:
            problems.append(f"{where}: {device.name} has {device.ng} fingers, not {factor * other.ng}")
        if abs(device.l_um - other.l_um) > TOLERANCE_UM:
            problems.append(f"{where}: {device.name} length is {device.l_um:g} um, "
                            f"in {reference.name} {other.l_um:g} um")
    return problems


def check(cell, root):
    root = Path(root)
    where = f"cdl/{cell}.cdl"
    base = spec.load(root / spec.SPEC_PATH).base
    pins = symbol_pins(root / "xschem" / f"{cell}.sym")
    subckt = read_subckt(root / where, cell)
    problems = []

    # Pin order
    if list(subckt.pins) != pins:
        problems.append(f"{where}: pins {' '.join(subckt.pins)} are not in the order of "
                        f"xschem/{cell}.sym, {' '.join(pins)}")

    # Models and lengths
    models = (base.nmos_model, base.pmos_model)
    for device in subckt.devices:
        if device.model not in models:
            problems.append(f"{where}: {device.name} model is {device.model}, "
                            f"not {base.nmos_model} or {base.pmos_model}")
        if abs(device.l_um - base.length_um) > TOLERANCE_UM:
            problems.append(f"{where}: {device.name} length is {device.l_um:g} um, "
                            f"not the base length {base.length_um:g} um")

    # Widths
    problems += width_problems(cell, subckt, base, where)
    return problems
