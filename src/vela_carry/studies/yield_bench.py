# ============================================================================
# yield_bench.py    Yield decks of the cells from the ordered-change walk
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from vela_carry import command, functions, kit, logic, spec as spec_module
from vela_carry.studies import sequence
from vela_carry.views import cdl
from vela_carry.models.characterise import CharacteriseError, read_ports
from vela_carry.ngspice import prepare_folder

TEMPLATE  = "yield.sp.j2"
SUPPLIES  = {"VDD": "vdd", "VSS": "0"}
MEASURE   = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.I)


class YieldBenchError(Exception):
    pass


@dataclass(frozen=True)
class Pins:
    ports:   tuple          # subcircuit order
    inputs:  tuple
    outputs: tuple


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def cell_pins(cdl_path, cell):
    try:
        outputs_of = functions.of(cell)
    except functions.FunctionError as error:
        raise YieldBenchError(str(error)) from None
    subckt = cdl.read_subckt(cdl_path, cell)
    inputs = tuple(pin for pin in subckt.pins if subckt.directions.get(pin) == "I")
    outputs = tuple(pin for pin in subckt.pins if subckt.directions.get(pin) == "O")
    if set(outputs) != set(outputs_of):
        raise YieldBenchError(f"{cdl_path}: outputs {', '.join(outputs) or 'none'} of {cell} are not "
                              f"the outputs {', '.join(outputs_of)} of its function")
    for supply in SUPPLIES:
        if supply not in subckt.pins:
            raise YieldBenchError(f"{cdl_path}: {cell} has no {supply} pin")
    unnamed = set(subckt.pins) - set(inputs) - set(outputs) - set(SUPPLIES)
    if unnamed:
        raise YieldBenchError(f"{cdl_path}: pins {', '.join(sorted(unnamed))} of {cell} have no "
                              "input or output direction")
    return Pins(ports=subckt.pins, inputs=inputs, outputs=outputs)


def kit_pins(kit_paths, cell):
    netlist = kit_paths.spice
    if not netlist.is_file():
        raise YieldBenchError(f"the kit's netlist {netlist} is missing")
    ports = read_ports(netlist, cell)
    if ports != ("Y", "A", "VDD", "VSS"):
        raise YieldBenchError(f"{netlist}: {cell} has ports {' '.join(ports)}, not the inverter's Y A VDD VSS")
    return ports


def node(pin):
    return SUPPLIES.get(pin, pin.lower())


def inverter(name, output, input_node):
    return {"name": name, "connections": f"{output} {input_node} vdd 0"}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def ramp_points(walk, index, step_ns, ramp_ns, inverted):
    """PWL points of one input over the walk, a line for each ramp, in volts of {vdd}"""
    def level(vector):
        bit = int(vector[index]) ^ inverted
        return "{vdd}" if bit else "0"

    points = [f"0 {level(walk[0])}"]
    for number in range(1, len(walk)):
        before, after = walk[number - 1], walk[number]
        if before[index] != after[index]:
            start = number * step_ns
            points.append(f"{start:g}n {level(before)} {start + ramp_ns:g}n {level(after)}")
    return points


def step_expression(previous, levels, band):
    terms = [previous] if previous else []
    for name, high in levels:
        terms.append(f"({name} >= {1 - band:g}*vdd)" if high else f"({name} <= {band:g}*vdd)")
    return " * ".join(terms)


def render(cell, pins, walk, settings, command, name=None):
    """Deck text of one cell driven through the given walk"""
    parsed = {output: logic.parse(text) for output, text in functions.of(cell).items()}
    for vector in walk:
        sequence.levels(vector, pins.inputs)
    step_ns = settings.step_ns
    ramp_ns = settings.ramp_ns
    band = settings.band_percent / 100

    # Inputs through the driver chain
    inputs = []
    for index, pin in enumerate(pins.inputs):
        net = node(pin)
        chain = [f"{net}_ramp"] + [f"{net}_driver{count}" for count in range(1, settings.driver_count)]
        chain.append(net)
        drivers = [inverter(f"{net}_driver{count + 1}", chain[count + 1], chain[count])
                   for count in range(settings.driver_count)]
        inverted = settings.driver_count % 2
        inputs.append({"node": net, "drivers": drivers,
                       "points": ramp_points(walk, index, step_ns, ramp_ns, inverted)})

    # Loads on every output
    outputs = []
    for pin in pins.outputs:
        net = node(pin)
        loads = [inverter(f"{net}_load{count}", f"{net}_load{count}_out", net)
                 for count in range(1, settings.load_count + 1)]
        outputs.append({"node": net, "loads": loads})

    # One measure per output and step, chained so that a step's flag holds all before it
    steps = []
    previous = None
    width = len(str(len(walk) - 1))
    for number, vector in enumerate(walk):
        label = f"{number:0{width}d}"
        values = logic_values(parsed, sequence.levels(vector, pins.inputs))
        levels = [{"name": f"{node(pin)}_{label}", "node": node(pin)} for pin in pins.outputs]
        flag = f"right_{label}"
        expression = step_expression(previous, [(level["name"], values[pin])
                                                for level, pin in zip(levels, pins.outputs)], band)
        steps.append({"number": number, "vector": vector, "end_ns": (number + 1) * step_ns,
                      "levels": levels, "name": flag, "expression": expression})
        previous = flag

    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(Path(__file__).parents[1] / "templates"),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    environment.filters["number"] = lambda value: f"{value:g}"
    template = environment.get_template(TEMPLATE)
    try:
        sequence.check(walk, len(pins.inputs))
        missing = None
    except sequence.SequenceError as error:
        missing = str(error)
    return template.render(
        cell=cell, name=name or f"yield_{cell}", command=command, walk=walk, changes=len(walk) - 1,
        ordered=missing is None, missing=missing,
        vector_count=2 ** len(pins.inputs),
        connections=" ".join(node(pin) for pin in pins.ports),
        inputs=inputs, outputs=outputs, steps=steps, last_step=previous,
        driver_cell=settings.driver_cell, driver_count=settings.driver_count,
        load_cell=settings.load_cell, load_count=settings.load_count,
        step_ns=step_ns, band_percent=settings.band_percent,
        pin_names=" ".join(pins.inputs), print_step_ns=settings.print_step_ns,
        stop_ns=len(walk) * step_ns + settings.print_step_ns)


def logic_values(parsed, levels):
    return {output: logic.evaluate(function, levels) for output, function in parsed.items()}


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Settings:
    step_ns:       float
    band_percent:  float
    ramp_ns:       float
    print_step_ns: float
    driver_cell:   str
    driver_count:  int
    load_cell:     str
    load_count:    int


def settings(spec):
    """Bench settings from the specification; each ramp takes the nominal slew between its thresholds"""
    grid = spec.characterisation
    share = (grid.slew_upper_percent - grid.slew_lower_percent) / 100
    return Settings(
        step_ns       = spec.yield_bench.step_ns,
        band_percent  = spec.yield_bench.band_percent,
        ramp_ns       = grid.nominal_slew_ns / share,
        print_step_ns = spec.yield_bench.print_step_ns,
        driver_cell   = spec.set_bench.driver_cell,
        driver_count  = spec.set_bench.driver_count,
        load_cell     = spec.set_bench.load_cell,
        load_count    = spec.set_bench.load_count,
    )


# ----------------------------------------------------------------------------
# Own runs
# ----------------------------------------------------------------------------

def simulate(deck, netlists, corner, folder, kit_paths=None):
    """Measures that a deck prints at one corner, without mismatch

    The kit's schematic netlist supplies the drivers and loads, where a
    `signoff` run gives them their extracted parasitics.
    """
    kit_paths = kit_paths or kit.paths()
    lines = Path(deck).read_text().splitlines()
    check_ports(lines, netlists)
    folder = prepare_folder(folder, kit_paths)
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("\nset num_threads=1\n")

    header = [
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".include {kit_paths.spice}",
    ]
    header += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    (folder / "run.sp").write_text("\n".join(lines[:1] + header + lines[1:]) + "\n")

    environment = dict(os.environ, PDK=kit.KIT_NAME, PDK_ROOT=str(kit_paths.root.parent))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    complaints = [line for line in (result.stdout + result.stderr).splitlines()
                  if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or complaints:
        detail = complaints[0] if complaints else f"exit status {result.returncode}"
        raise YieldBenchError(f"ngspice failed on {deck}: {detail}; see {folder / 'run.log'}")

    measures = {}
    for line in result.stdout.splitlines():
        match = MEASURE.match(line.strip())
        if match:
            measures[match.group(1).lower()] = float(match.group(2))
    if "correct" not in measures:
        raise YieldBenchError(f"{deck} printed no correct figure; see {folder / 'run.log'}")
    return measures


def check_ports(lines, netlists):
    """Refuse a netlist whose port line would connect the deck's cell out of order

    ngspice connects by position, where `signoff` reads ports by name.
    """
    instances = [line.split() for line in lines if line.startswith("Xdut ")]
    if len(instances) != 1:
        raise YieldBenchError(f"the deck holds {len(instances)} Xdut lines, not one")
    nets, cell = instances[0][1:-1], instances[0][-1]
    for netlist in netlists:
        path = Path(netlist)
        if path.is_file() and re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", path.read_text(), re.I | re.M):
            wanted = [node(port) for port in read_ports(path, cell)]
            if wanted != nets:
                raise YieldBenchError(f"{path}: ports {' '.join(read_ports(path, cell))} of {cell} "
                                      f"do not meet the deck's nets {' '.join(nets)} in order")


def first_wrong(measures, walk):
    """The change into the first step whose outputs were wrong, or None"""
    width = len(str(len(walk) - 1))
    for number in range(len(walk)):
        name = f"right_{number:0{width}d}"
        if name not in measures:
            raise YieldBenchError(f"the run printed no {name}")
        if measures[name] != 1:
            return (walk[number - 1] if number else None, walk[number])
    return None


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def write(cell, out, cdl_folder="build/cdl", spec_path=None, kit_paths=None):
    spec = spec_module.load(spec_path)
    chosen = settings(spec)
    kit_paths = kit_paths or kit.paths()
    for name in {chosen.driver_cell, chosen.load_cell}:
        kit_pins(kit_paths, name)
    pins = cell_pins(Path(cdl_folder) / f"{cell}.cdl", cell)
    walk = sequence.walk(len(pins.inputs))
    text = render(cell, pins, walk, chosen, f"python -m vela_carry.studies.yield_bench {cell}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"yield_{cell}.sp"
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the yield decks of the cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--cdl", default="build/cdl", help="folder of the cells' CDL")
    parser.add_argument("--out", default="build/benches")
    arguments = parser.parse_args(argv)
    try:
        for cell in arguments.cells:
            print(write(cell, arguments.out, arguments.cdl))
    except (YieldBenchError, sequence.SequenceError, cdl.CdlError, CharacteriseError,
            spec_module.SpecError, kit.KitError, *command.FILE_ERRORS) as error:
        return command.stop("yield_bench", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
