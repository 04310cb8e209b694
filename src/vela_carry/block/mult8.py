# ============================================================================
# mult8.py    RTL of the mult8 array from its placement map
# ============================================================================

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

from vela_carry import functions
from vela_carry.command import FILE_ERRORS, stop

ROOT       = Path(__file__).resolve().parents[3]
MAP        = ROOT / "block" / "mult8" / "map.toml"
RTL        = ROOT / "block" / "mult8" / "mult8.v"
LIBRARY    = ROOT / "signoff" / "vela_carry.toml"
TEMPLATES  = Path(__file__).resolve().parents[1] / "templates"
COMMAND    = "python -m vela_carry.block.mult8"
MODULE     = "mult8"

BITS       = 8
AND_CELL   = "sg13g2_and2_1"
FLOP_CELL  = "sg13g2_dfrbpq_1"
CLOCK      = "clk"
RESET      = "rst_n"

MAJORITY   = "(A&B)|(A&CI)|(B&CI)"
KINDS = {
    "half":  {"S": "A^B", "CO": "A&B"},
    "full":  {"S": "A^B^CI", "CO": MAJORITY},
    "carry": {"X": "(A&B)|(A&C)|(B&C)"},
}
KIND_INPUTS = {"half": ("A", "B"), "full": ("A", "B", "CI"), "carry": ("A", "B", "C")}


class MapError(Exception):
    pass


@dataclass
class Instance:
    name:   str
    cell:   str
    pins:   dict            # pin to net
    note:   str = ""


# ----------------------------------------------------------------------------
# Map
# ----------------------------------------------------------------------------

def library_cells(path=LIBRARY):
    try:
        with open(path, "rb") as handle:
            cells = tomllib.load(handle)["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise MapError(f"{path}: no [library] cells list ({error})") from None
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise MapError(f"{path}: [library] cells is not a list of names")
    return cells


def row_of(data, key, path, kind, listed):
    row = data.get(key)
    if not isinstance(row, list) or len(row) != BITS - 1:
        raise MapError(f"{path}: {key} must list {BITS - 1} cells")
    for position, cell in enumerate(row):
        check_kind(cell, kind(position), f"{key}[{position}]", path, listed)
    return list(row)


def check_kind(cell, kind, place, path, listed):
    if not isinstance(cell, str):
        raise MapError(f"{path}: {place} is not a cell name")
    if not cell.startswith("vc_") or cell not in functions.OWN:
        raise MapError(f"{path}: {place} names {cell}, which is not a cell of this library")
    if cell not in listed:
        raise MapError(f"{path}: {place} names {cell}, which [library] cells does not list")
    if functions.OWN[cell] != KINDS[kind]:
        raise MapError(f"{path}: {place} needs a {kind} adder, and {cell} is not one")


def read_map(path=MAP, library=LIBRARY):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MapError(f"{path}: {error}") from None
    unknown = set(data) - {"first", "save", "final", "carry"}
    if unknown:
        raise MapError(f"{path}: unknown key {sorted(unknown)[0]}")

    listed = library_cells(library)
    array = {"first": row_of(data, "first", path, lambda position: "half", listed)}
    save = data.get("save")
    if not isinstance(save, list) or len(save) != BITS - 2:
        raise MapError(f"{path}: save must hold {BITS - 2} carry-save rows")
    array["save"] = [row_of({f"save[{index}]": row}, f"save[{index}]", path, lambda position: "full", listed)
                     for index, row in enumerate(save)]
    array["final"] = row_of(data, "final", path, lambda position: "half" if position == 0 else "full", listed)
    check_kind(data.get("carry"), "carry", "carry", path, listed)
    array["carry"] = data["carry"]

    placed = set(array["first"] + array["final"] + [array["carry"]])
    placed.update(cell for row in array["save"] for cell in row)
    for cell in listed:
        if cell not in placed:
            raise MapError(f"{path}: row cell {cell} of {Path(library).name} is not placed")
    return array


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

def adder(name, cell, kind, inputs, outputs):
    pins = dict(zip(KIND_INPUTS[kind], inputs))
    pins.update(outputs)
    return Instance(name, cell, pins)


def instances(array):
    """Cells of the array in order, with the net of each pin"""
    cells = []
    product = {}
    for row in range(BITS):
        for column in range(BITS):
            cells.append(Instance(f"u_pp_{row}_{column}", AND_CELL,
                                  {"A": f"a[{column}]", "B": f"b[{row}]", "X": f"pp_{row}_{column}"}))
    product[0] = "pp_0_0"

    # First row
    sums, carries = [], []
    for position, cell in enumerate(array["first"]):
        name = f"u_first_{position}"
        cells.append(adder(name, cell, "half", [f"pp_0_{position + 1}", f"pp_1_{position}"],
                           {"S": f"{name}_s", "CO": f"{name}_c"}))
        sums.append(f"{name}_s")
        carries.append(f"{name}_c")
    sums.append(f"pp_1_{BITS - 1}")
    product[1] = sums[0]

    # Carry-save rows
    for index, row_cells in enumerate(array["save"]):
        row = index + 2
        next_sums, next_carries = [], []
        for position, cell in enumerate(row_cells):
            name = f"u_save{index + 1}_{position}"
            cells.append(adder(name, cell, "full", [f"pp_{row}_{position}", sums[position + 1], carries[position]],
                               {"S": f"{name}_s", "CO": f"{name}_c"}))
            next_sums.append(f"{name}_s")
            next_carries.append(f"{name}_c")
        sums = next_sums + [f"pp_{row}_{BITS - 1}"]
        carries = next_carries
        product[row] = sums[0]

    # Final row
    carry = None
    last = len(array["final"]) - 1
    for position, cell in enumerate(array["final"]):
        name = f"u_final_{position}"
        inputs = [sums[position + 1], carries[position]]
        kind = "half" if carry is None else "full"
        if carry is not None:
            inputs.append(carry)
        outputs = {"S": f"{name}_s", "CO": f"{name}_c"}
        if position == last:
            outputs["CO"] = ""
        cells.append(adder(name, cell, kind, inputs, outputs))
        product[BITS + position] = f"{name}_s"
        carry = f"{name}_c"
        if position == last:
            cells[-1].note = "CO is left open, since u_carry makes product bit 15 from the same inputs"
            cells.append(adder("u_carry", array["carry"], "carry", inputs, {"X": "u_carry_x"}))
            product[2 * BITS - 1] = "u_carry_x"

    # Product registers
    for bit in range(2 * BITS):
        cells.append(Instance(f"u_p_{bit}", FLOP_CELL,
                              {"D": product[bit], "CLK": CLOCK, "RESET_B": RESET, "Q": f"p[{bit}]"}))
    return cells


def wires(cells):
    named = []
    for instance in cells:
        for net in instance.pins.values():
            if net and "[" not in net and net not in (CLOCK, RESET) and net not in named:
                named.append(net)
    return named


# ----------------------------------------------------------------------------
# RTL
# ----------------------------------------------------------------------------

def render(array, map_path=MAP):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True,
                                     lstrip_blocks=True, keep_trailing_newline=True,
                                     undefined=jinja2.StrictUndefined)
    cells = instances(array)
    try:
        source = Path(map_path).relative_to(ROOT)
    except ValueError:
        source = Path(map_path)
    return environment.get_template("mult8.v.j2").render(
        module=MODULE, command=COMMAND, source=source, bits=BITS, clock=CLOCK, reset=RESET,
        cells=cells, wires=wires(cells))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the mult8 RTL from its map.")
    parser.add_argument("--map", default=MAP, type=Path)
    parser.add_argument("--library", default=LIBRARY, type=Path)
    parser.add_argument("--out", default=RTL, type=Path)
    options = parser.parse_args(arguments)
    try:
        text = render(read_map(options.map, options.library), options.map)
        options.out.parent.mkdir(parents=True, exist_ok=True)
        options.out.write_text(text)
    except (MapError, *FILE_ERRORS) as error:
        return stop("mult8", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
