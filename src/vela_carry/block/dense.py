# ============================================================================
# dense.py    Netlist and row order of the dense routing block
# ============================================================================

import argparse
import itertools
import random
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from vela_carry import command, kit
from vela_carry import platform as platform_module
from vela_carry.platform import PlatformError, nm

ROOT       = Path(__file__).resolve().parents[3]
BLOCK      = ROOT / "block" / "dense"
NETLIST    = BLOCK / "dense_block.v"
ROWS       = BLOCK / "rows.toml"
LEF_DIR    = ROOT / "lef"
COMMAND    = "python -m vela_carry.block.dense"
MODULE     = "dense_block"

CENTRAL    = ("vc_fa_mirror_x1", "vc_fa_mirror_ts", "vc_ha_x1", "vc_maj3_x1")
AND_CELL   = "sg13g2_and2_1"
FLOP_CELL  = "sg13g2_dfrbpq_1"
KIT_CELLS  = (AND_CELL, FLOP_CELL)
CLOCK_PIN  = "CLK"
RESET_PIN  = "RESET_B"
CLOCK      = "clk"
RESET      = "rst_n"

SEED       = 8
KIT_EVERY  = 8              # central cells of the circuit between two kit cells
REACH_UM   = 6.0            # largest gap between a driver and the cell it drives

# Row 0 stands upright and row 1 is flipped, as initialize_floorplan makes them
ROW_ORIENTATIONS = ("N", "FS")
MIRRORED         = {"N": "FN", "FS": "S"}


class DenseError(Exception):
    pass


@dataclass(frozen=True)
class Master:
    name:    str
    width:   int            # nm
    inputs:  tuple
    outputs: tuple


@dataclass
class Cell:
    instance: str
    master:   str
    mirrored: bool
    row:      int
    left:     int           # nm from the start of the row
    right:    int
    pins:     dict = field(default_factory=dict)     # pin to net

    @property
    def orientation(self):
        upright = ROW_ORIENTATIONS[self.row]
        return MIRRORED[upright] if self.mirrored else upright

    @property
    def centre(self):
        return (self.left + self.right) / 2


@dataclass
class Block:
    rows:    list           # Cell lists, one a row
    inputs:  list           # port names
    outputs: list
    anchors: dict           # port to the instance it serves


# ----------------------------------------------------------------------------
# Masters
# ----------------------------------------------------------------------------

def read_master(lef_path, name):
    macro = kit.read_macro(lef_path, name)
    signals = [pin for pin in macro.pins.values() if pin.use == "SIGNAL"]
    for pin in signals:
        if pin.direction not in ("INPUT", "OUTPUT"):
            raise DenseError(f"{lef_path}: pin {pin.name} of {name} is '{pin.direction}'")
    return Master(name, nm(macro.width),
                  tuple(pin.name for pin in signals if pin.direction == "INPUT"),
                  tuple(pin.name for pin in signals if pin.direction == "OUTPUT"))


def read_masters(lef_dir, platform):
    masters = {name: read_master(Path(lef_dir) / f"{name}.lef", name) for name in CENTRAL}
    for name in KIT_CELLS:
        masters[name] = read_master(platform.stdcell_lef, name)
    flop = masters[FLOP_CELL]
    for pin in (CLOCK_PIN, RESET_PIN):
        if pin not in flop.inputs:
            raise DenseError(f"{platform.stdcell_lef}: {FLOP_CELL} has no input {pin}")
    return masters


# ----------------------------------------------------------------------------
# Row order
# ----------------------------------------------------------------------------

def circuit(rng):
    # Eulerian circuit of the complete graph, loops included, over the states (cell, mirrored),
    # so that each of the 64 ordered state pairs abuts once. The walk closes on its first
    # state, which is dropped so that the list reads as a cycle.
    states = [(name, mirrored) for name in CENTRAL for mirrored in (False, True)]
    unused = {state: rng.sample(states, len(states)) for state in states}
    stack = [states[0]]
    walk = []
    while stack:
        if unused[stack[-1]]:
            stack.append(unused[stack[-1]].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1][:-1]


def with_kit_cells(cycle):
    # A kit cell goes in after a central cell, which is then repeated, so that both its
    # neighbours are central and no pair of the cycle is broken
    kinds = itertools.cycle([(AND_CELL, False), (FLOP_CELL, False), (AND_CELL, True), (FLOP_CELL, True)])
    sequence = []
    for index, state in enumerate(cycle):
        sequence.append(state)
        if index % KIT_EVERY == KIT_EVERY - 1:
            sequence += [next(kinds), state]
    return sequence


def cut(cycle, masters):
    # Two cuts, each at a central cell that ends one row and starts the other, turn the cycle
    # into two rows that keep every pair. The cuts that balance the rows best are taken.
    widths = [masters[name].width for name, _ in cycle]
    total = sum(widths)
    central = [index for index, (name, _) in enumerate(cycle) if name in CENTRAL]
    best = None
    for first, second in itertools.combinations(central, 2):
        inner = sum(widths[first:second + 1])
        outer = total - inner + widths[first] + widths[second]
        if best is None or abs(inner - outer) < best[0]:
            best = (abs(inner - outer), first, second)
    if best is None:
        raise DenseError("the cycle holds fewer than two central cells to cut the rows at")
    _, first, second = best
    return [cycle[first:second + 1], cycle[second:] + cycle[:first + 1]]


def place(rows, masters):
    placed = []
    for row, states in enumerate(rows):
        cells = []
        x = 0
        for slot, (name, mirrored) in enumerate(states):
            width = masters[name].width
            cells.append(Cell(f"r{row}_{slot:02d}", name, mirrored, row, x, x + width))
            x += width
        placed.append(cells)
    return placed


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

def gap(first, second):
    return max(0, max(first.left, second.left) - min(first.right, second.right))


def may_drive(driver, sink):
    # Combinational arcs run left to right only, so the block holds no loop that a flop does
    # not break
    return driver.master == FLOP_CELL or sink.master == FLOP_CELL or driver.centre < sink.centre


def connect(rows, masters, rng):
    cells = [cell for row in rows for cell in row]
    order = sorted(cells, key=lambda cell: (cell.centre, cell.row))
    reach = nm(REACH_UM)
    loads = {(cell.instance, pin): 0 for cell in cells for pin in masters[cell.master].outputs}
    inputs = []
    anchors = {}
    flops = [cell for cell in order if cell.master == FLOP_CELL]
    if not flops:
        raise DenseError(f"the rows hold no {FLOP_CELL}")
    anchors[CLOCK] = anchors[RESET] = flops[0].instance

    # Inputs from nearby outputs, least loaded first
    for sink in order:
        for pin in masters[sink.master].inputs:
            if sink.master == FLOP_CELL and pin in (CLOCK_PIN, RESET_PIN):
                sink.pins[pin] = CLOCK if pin == CLOCK_PIN else RESET
                continue
            candidates = [(driver, output) for driver in cells
                          if driver is not sink and gap(driver, sink) <= reach
                          and may_drive(driver, sink)
                          for output in masters[driver.master].outputs]
            if not candidates:
                port = f"in_{len(inputs):02d}"
                inputs.append(port)
                anchors[port] = sink.instance
                sink.pins[pin] = port
                continue
            rng.shuffle(candidates)
            driver, output = min(candidates, key=lambda pair: (loads[(pair[0].instance, pair[1])],
                                                               gap(pair[0], sink)))
            loads[(driver.instance, output)] += 1
            sink.pins[pin] = f"{driver.instance}_{output}"

    # Outputs that drive nothing leave the block
    outputs = []
    for cell in order:
        for pin in masters[cell.master].outputs:
            if loads[(cell.instance, pin)]:
                cell.pins[pin] = f"{cell.instance}_{pin}"
            else:
                port = f"out_{len(outputs):02d}"
                outputs.append(port)
                anchors[port] = cell.instance
                cell.pins[pin] = port
    return Block(rows, [CLOCK, RESET] + inputs, outputs, anchors)


def generate(masters, seed=SEED):
    rng = random.Random(seed)
    rows = place(cut(with_kit_cells(circuit(rng)), masters), masters)
    return connect(rows, masters, rng)


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

RULES = {"#": "# " + "=" * 76, "//": "// " + "=" * 74}


def banner(comment, name, title):
    rule = RULES[comment]
    return [rule, f"{comment} {name}    {title}", rule,
            f"{comment} Generated by `{COMMAND}` from lef/*.lef and the platform's",
            f"{comment} sg13g2_stdcell.lef, with seed {SEED}; do not edit.", ""]


def render_netlist(block, masters):
    lines = banner("//", NETLIST.name, "Netlist of the dense routing block")
    ports = block.inputs + block.outputs
    lines.append(f"module {MODULE} (")
    lines += [f"    {port}{',' if index < len(ports) - 1 else ''}" for index, port in enumerate(ports)]
    lines += [");", ""]
    lines += [f"    input  {port};" for port in block.inputs]
    lines += [f"    output {port};" for port in block.outputs]
    lines.append("")
    port_set = set(ports)
    wires = sorted({net for row in block.rows for cell in row for net in cell.pins.values()} - port_set)
    lines += [f"    wire   {net};" for net in wires]
    lines.append("")
    for row in block.rows:
        for cell in row:
            master = masters[cell.master]
            pins = ", ".join(f".{pin}({cell.pins[pin]})" for pin in master.inputs + master.outputs)
            lines.append(f"    {cell.master} {cell.instance} ({pins});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def render_rows(block):
    lines = banner("#", ROWS.name, "Row order of the dense routing block")
    lines += [f'module  = "{MODULE}"', f'netlist = "{NETLIST.name}"', ""]
    width = max(len(cell.master) for row in block.rows for cell in row)
    for index, row in enumerate(block.rows):
        lines += ["[[row]]", f'orientation = "{ROW_ORIENTATIONS[index]}"', "cells = ["]
        for cell in row:
            master = f'"{cell.master}",'
            orientation = f'"{cell.orientation}"'
            lines.append(f'    {{ instance = "{cell.instance}", master = {master:<{width + 3}} '
                         f'orientation = {orientation:<4} }},')
        lines += ["]", ""]
    lines.append("[ports]")
    width = max(len(port) for port in block.anchors)
    lines += [f'{port:<{width}} = "{instance}"' for port, instance in block.anchors.items()]
    lines.append("")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Reading the row order
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Slot:
    instance:    str
    master:      str
    orientation: str

    @property
    def mirrored(self):
        return self.orientation in MIRRORED.values()


@dataclass(frozen=True)
class RowOrder:
    module:  str
    netlist: Path
    rows:    tuple          # Slot tuples, one a row
    ports:   dict           # port to anchor instance


def load_rows(path=ROWS):
    path = Path(path)
    if not path.is_file():
        raise DenseError(f"{path} is missing; run `{COMMAND}`")
    try:
        data = tomllib.loads(path.read_text())
        rows = []
        for index, row in enumerate(data["row"]):
            upright = ROW_ORIENTATIONS[index]
            if row["orientation"] != upright:
                raise DenseError(f"{path}: row {index} is '{row['orientation']}', not {upright}")
            slots = tuple(Slot(cell["instance"], cell["master"], cell["orientation"]) for cell in row["cells"])
            for slot in slots:
                if slot.orientation not in (upright, MIRRORED[upright]):
                    raise DenseError(f"{path}: {slot.instance} in row {index} is '{slot.orientation}'")
            rows.append(slots)
        if not isinstance(data["ports"], dict):
            raise DenseError(f"{path}: ports is not a table")
        ports = {str(name): str(instance) for name, instance in data["ports"].items()}
        order = RowOrder(data["module"], path.parent / data["netlist"], tuple(rows), ports)
    except (UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError, IndexError) as error:
        raise DenseError(f"{path} cannot be read: {error!r}") from None
    if len(order.rows) != len(ROW_ORIENTATIONS):
        raise DenseError(f"{path} holds {len(order.rows)} rows, not {len(ROW_ORIENTATIONS)}")
    instances = {slot.instance for row in order.rows for slot in row}
    for port, instance in order.ports.items():
        if instance not in instances:
            raise DenseError(f"{path}: port {port} serves {instance}, which no row holds")
    return order


def abutments(order):
    """Ordered pairs of (master, mirrored) states that abut somewhere in the rows"""
    pairs = set()
    for row in order.rows:
        for left, right in zip(row, row[1:]):
            pairs.add(((left.master, left.mirrored), (right.master, right.mirrored)))
    return pairs


def missing_abutments(order):
    states = [(name, mirrored) for name in CENTRAL for mirrored in (False, True)]
    pairs = abutments(order)
    missing = [f"{left} before {right}" for left in states for right in states if (left, right) not in pairs]
    for row in order.rows:
        for index, slot in enumerate(row):
            if slot.master in KIT_CELLS:
                neighbours = row[index - 1:index] + row[index + 1:index + 2]
                if len(neighbours) != 2 or any(other.master not in CENTRAL for other in neighbours):
                    missing.append(f"{slot.instance} ({slot.master}) between two central cells")
    return missing


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the dense block's netlist and rows.")
    parser.add_argument("--lef-dir", default=str(LEF_DIR))
    parser.add_argument("--out", default=str(BLOCK))
    options = parser.parse_args(arguments)
    try:
        masters = read_masters(options.lef_dir, platform_module.find())
        block = generate(masters)
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        (out / NETLIST.name).write_text(render_netlist(block, masters))
        (out / ROWS.name).write_text(render_rows(block))
    except (DenseError, PlatformError, kit.KitError, *command.FILE_ERRORS) as error:
        return command.stop("dense", error)
    cells = sum(len(row) for row in block.rows)
    print(f"dense: {cells} cells in {len(block.rows)} rows, {len(block.inputs)} inputs, "
          f"{len(block.outputs)} outputs, in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
