# ============================================================================
# compare.py    Delay, energy and leakage beside the kit equivalents
# ============================================================================

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from vela_carry import command, kit, liberty, opensta, spec
from vela_carry.views import kit_equivalent
from vela_carry.views.kit_equivalent import KitEquivalentError
from vela_carry.liberty import LibertyError
from vela_carry.spec import SpecError

ROOT        = Path(__file__).resolve().parents[3]
CELLS       = ("vc_maj3_x1", "vc_ha_x1", "vc_fa_mirror_x1", "vc_fa_mirror_ts")
CORNER      = "typ_1p20V_25C"
OWN_LIBERTY = ROOT / "build" / "lib" / f"vela_carry_{CORNER}.lib"
BUILD       = ROOT / "build" / "compare"
REPORT      = ROOT / "build" / "reports" / "compare.txt"

LOAD_CELL   = "sg13g2_inv_1"
LOAD_PIN    = "A"
LOAD_COUNT  = 4

AGREEMENT   = 0.01          # largest relative gap between OpenSTA and the tables of one cell


class CompareError(Exception):
    pass


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Library:
    path:  Path
    group: liberty.Group


def open_library(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"Liberty file {path} is missing")
    try:
        return Library(path, liberty.read(path))
    except LibertyError as error:
        raise CompareError(str(error)) from None


def find_cell(library, name):
    for cell in library.group.children("cell"):
        if cell.name == name:
            return cell
    raise CompareError(f"cell {name} is not in {library.path}")


def find_pin(library, cell, name):
    for pin in cell.children("pin"):
        if pin.name == name:
            return pin
    raise CompareError(f"cell {cell.name} in {library.path} has no pin {name}")


def pins(library, cell, direction):
    found = [pin.name for pin in cell.children("pin") if pin.attributes.get("direction") == direction]
    if not found:
        raise CompareError(f"cell {cell.name} in {library.path} has no {direction} pin")
    return found


def number(library, group, key, where):
    try:
        return group.number(key)
    except LibertyError as error:
        raise CompareError(f"{where} in {library.path}: {error}") from None


def lookup(library, group, kind, slew, load, where):
    """Bilinear value of one table of a timing or power group"""
    tables = group.children(kind)
    if len(tables) != 1:
        raise CompareError(f"{where} in {library.path} has {len(tables)} {kind} tables, not one")
    try:
        return liberty.table(tables[0], library.group).at(slew, load)
    except LibertyError as error:
        raise CompareError(f"{kind} of {where} in {library.path}: {error}") from None


def load_of_inverters(library):
    cell = find_cell(library, LOAD_CELL)
    pin = find_pin(library, cell, LOAD_PIN)
    return LOAD_COUNT * number(library, pin, "capacitance", f"{LOAD_CELL}/{LOAD_PIN}")


def leakage(library, name):
    return number(library, find_cell(library, name), "cell_leakage_power", name)


# ----------------------------------------------------------------------------
# Worst and greatest picks
# ----------------------------------------------------------------------------

def worst_arc(library, name, output, slew, load):
    """Largest cell_rise or cell_fall over every timing group of one output, in ns"""
    pin = find_pin(library, find_cell(library, name), output)
    timings = pin.children("timing")
    if not timings:
        raise CompareError(f"{name}/{output} in {library.path} has no timing group")
    delays = []
    for timing in timings:
        where = f"{name}/{output} timing from {timing.attributes.get('related_pin', '?')}"
        for kind in ("cell_rise", "cell_fall"):
            delays.append(lookup(library, timing, kind, slew, load, where))
    return max(delays)


def edge_energy(library, power, slew, load, where):
    return (lookup(library, power, "rise_power", slew, load, where)
            + lookup(library, power, "fall_power", slew, load, where))


def cell_energy(library, name, slew, load):
    """Largest rise plus fall energy of one input edge, summed over the outputs it moves"""
    cell = find_cell(library, name)
    sums = {}
    for output in pins(library, cell, "output"):
        for power in find_pin(library, cell, output).children("internal_power"):
            related = power.attributes.get("related_pin")
            if not related:
                raise CompareError(f"an internal_power group of {name}/{output} in {library.path} "
                                   "has no related_pin")
            state = (related, power.attributes.get("when", ""))
            where = f"{name}/{output} internal_power from {related} when '{state[1]}'"
            sums[state] = sums.get(state, 0.0) + edge_energy(library, power, slew, load, where)
    if not sums:
        raise CompareError(f"cell {name} in {library.path} has no internal_power group")
    return max(sums.values())


def arc_energy(library, name, input_pin, output, slew, load):
    """Largest rise plus fall energy over the power groups of one arc, conditional or not"""
    powers = [power for power in find_pin(library, find_cell(library, name), output).children("internal_power")
              if input_pin in power.attributes.get("related_pin", "").split()]
    if not powers:
        raise CompareError(f"{name}/{output} in {library.path} has no internal_power from {input_pin}")
    return max(edge_energy(library, power, slew, load,
                           f"{name}/{output} internal_power from {input_pin} "
                           f"when '{power.attributes.get('when', '')}'")
               for power in powers)


def slowest(paths):
    """Path of the latest arrival"""
    if not paths:
        raise CompareError("no timed path to pick the slowest of")
    return max(paths, key=lambda path: path.arrival)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def single_instance(library, name):
    cell = find_cell(library, name)
    inputs = pins(library, cell, "input")
    outputs = pins(library, cell, "output")
    ports = inputs + outputs
    lines = [f"module {name}_alone ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]
    lines.append(f"  {name} u0 ({', '.join(f'.{port}({port})' for port in ports)});")
    lines.append("endmodule")
    return f"{name}_alone", "\n".join(lines) + "\n"


def mapped_verilog(netlist, module):
    """Verilog of a Yosys JSON netlist, one wire per bit and instances renamed u0, u1, ..."""
    try:
        body = json.loads(Path(netlist).read_text())["modules"][module]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CompareError(f"cannot read module {module} from {netlist}: {error}") from None

    names = {}
    inputs, outputs = [], []
    for port, entry in body.get("ports", {}).items():
        if len(entry.get("bits", ())) != 1:
            raise CompareError(f"port {port} of {module} in {netlist} is not one bit wide")
        if entry.get("direction") not in ("input", "output"):
            raise CompareError(f"port {port} of {module} in {netlist} is neither input nor output")
        names[entry["bits"][0]] = port
        (inputs if entry["direction"] == "input" else outputs).append(port)

    def net(bit):
        if bit in ("0", "1"):
            return f"1'b{bit}"
        if not isinstance(bit, int):
            raise CompareError(f"module {module} in {netlist} ties a pin to the constant '{bit}'")
        return names.setdefault(bit, f"n{bit}")

    instances = []
    for index, (instance, cell) in enumerate(body.get("cells", {}).items()):
        wiring = cell.get("connections") if isinstance(cell, dict) else None
        if not wiring or any(len(bits) != 1 for bits in wiring.values()):
            raise CompareError(f"instance {instance} of {module} in {netlist} has no one-bit connections")
        connections = ", ".join(f".{pin}({net(bits[0])})" for pin, bits in wiring.items())
        instances.append(f"  {cell['type']} u{index} ({connections});")
    if not instances:
        raise CompareError(f"module {module} in {netlist} holds no cells")

    wires = [name for name in names.values() if name not in inputs + outputs]
    lines = [f"module {module} ({', '.join(inputs + outputs)});"]
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]
    lines += [f"  wire {wire};" for wire in wires]
    lines += instances
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    instance: str
    cell:     str
    input:    str
    output:   str
    slew:     float     # ns at the input pin
    load:     float     # pF on the output net


@dataclass(frozen=True)
class TimingPath:
    start:   str
    end:     str
    arrival: float      # ns
    stages:  tuple


PIN_LINE    = re.compile(r"([\^v])\s+(\S+)\s+\(([^)]+)\)")
INPUT_DELAY = re.compile(r"[\^v]\s+input external delay")
COLUMNS     = {"Cap": "cap", "Slew": "slew", "Delay": "delay", "Time": "time"}


def read_line(line, ends, origin, number):
    """Numbers of a path line by the column whose right edge they share, and its text"""
    fields = {}
    rest = line
    for word in re.finditer(r"\S+", line):
        try:
            value = float(word.group())
        except ValueError:
            rest = line[word.start():].strip()
            break
        if word.end() not in ends:
            raise CompareError(f"{origin}: line {number}: '{word.group()}' is under no column")
        fields[ends[word.end()]] = value
    else:
        rest = ""
    return fields, rest


def read_path(lines, first, origin):
    """One path block from its Startpoint line"""
    end = None
    header = None
    rules = []
    for index in range(first, len(lines)):
        text = lines[index]
        if found := re.match(r"Endpoint:\s+(\S+)", text):
            end = found.group(1)
        elif "Description" in text and header is None:
            header = index
        elif header is not None and re.fullmatch(r"-{20,}", text.strip()):
            rules.append(index)
            if len(rules) == 2:
                break
    if end is None or header is None or len(rules) != 2:
        raise CompareError(f"{origin}: the path from line {first + 1} has no endpoint, header or ruled body")
    ends = {word.end(): COLUMNS[word.group()] for word in re.finditer(r"\S+", lines[header])
            if word.group() in COLUMNS}
    if set(ends.values()) != set(COLUMNS.values()):
        raise CompareError(f"{origin}: line {header + 1}: columns are not {', '.join(COLUMNS)}")

    # Pin lines
    points = []
    arrival = None
    for index in range(rules[0] + 1, rules[1]):
        fields, rest = read_line(lines[index], ends, origin, index + 1)
        if rest == "data arrival time" and "time" in fields:
            arrival = fields["time"]
        elif INPUT_DELAY.fullmatch(rest):
            continue
        elif found := PIN_LINE.fullmatch(rest):
            points.append((found.group(2), found.group(3), fields, index + 1))
        else:
            raise CompareError(f"{origin}: line {index + 1}: cannot read '{lines[index].strip()}'")
    if arrival is None or len(points) < 4 or points[0][1] != "in" or points[-1][1] != "out":
        raise CompareError(f"{origin}: the path to {end} lacks its ports or data arrival time")

    # Stages as pairs of pins on one instance
    stages = []
    inner = points[1:-1]
    if len(inner) % 2:
        raise CompareError(f"{origin}: the path to {end} has an odd number of instance pins")
    for (into, cell, into_fields, line), (out, out_cell, out_fields, _) in zip(inner[::2], inner[1::2]):
        instance, _, input_pin = into.rpartition("/")
        out_instance, _, output_pin = out.rpartition("/")
        if not instance or instance != out_instance or cell != out_cell:
            raise CompareError(f"{origin}: line {line}: {into} and {out} are not one stage")
        if "slew" not in into_fields or "cap" not in out_fields:
            raise CompareError(f"{origin}: line {line}: stage {instance} lacks its input slew or load")
        stages.append(Stage(instance, cell, input_pin, output_pin, into_fields["slew"], out_fields["cap"]))
    port_time = points[-1][2].get("time")
    if port_time is None or abs(port_time - arrival) > 1e-6:
        raise CompareError(f"{origin}: the path to {end} arrives at {arrival} but its port at {port_time}")
    return TimingPath(points[0][0], end, arrival, tuple(stages))


def read_report(text, origin, outputs):
    """Worst path to each output from report_checks text"""
    lines = text.splitlines()
    paths = {}
    for index, line in enumerate(lines):
        if line.startswith("Startpoint:"):
            path = read_path(lines, index, origin)
            if path.end in paths:
                raise CompareError(f"{origin}: two paths end at {path.end}")
            paths[path.end] = path
    missing = [output for output in outputs if output not in paths]
    if missing:
        raise CompareError(f"{origin}: no path to {', '.join(missing)}")
    return {output: paths[output] for output in outputs}


def run_sta(folder, module, verilog, liberty_path, outputs, slew, load):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "timing.txt"
    (folder / "netlist.v").write_text(verilog)

    script = [
        f"read_liberty {{{liberty_path}}}",
        "read_verilog netlist.v",
        f"link_design {module}",
        "set_cmd_units -time ns -capacitance pF",
        f"set_input_transition {slew!r} [all_inputs]",
        f"set_load {load!r} [all_outputs]",
    ]
    script += [f"report_checks -unconstrained -path_delay max -to [get_ports {{{output}}}] "
               "-fields {slew cap input_pins} -digits 6" for output in outputs]
    (folder / "timing.tcl").write_text("\n".join(script) + "\n")

    try:
        text = opensta.run("timing.tcl", folder, report)
    except opensta.StaError as error:
        raise CompareError(f"{error}, so {module} cannot be timed") from None
    return read_report(text, str(report), outputs)


def path_energy(library, path):
    """Sum over the stages of a path of the energy of the arc it takes"""
    return sum(arc_energy(library, stage.cell, stage.input, stage.output, stage.slew, stage.load)
               for stage in path.stages)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    cell:           str
    kit_cells:      str
    delays:         dict    # output to worst arrival, ns
    kit_delays:     dict
    energy:         float   # pJ
    kit_energy:     float
    leakage:        float   # pW
    kit_leakage:    float


@dataclass(frozen=True)
class Conditions:
    slew: float             # ns
    load: float             # pF


def conditions(kit_library, spec_path=None):
    try:
        slew = spec.load(spec_path).characterisation.nominal_slew_ns
    except SpecError as error:
        raise CompareError(str(error)) from None
    return Conditions(slew, load_of_inverters(kit_library))


def own_figures(library, name, at, folder):
    module, verilog = single_instance(library, name)
    outputs = pins(library, find_cell(library, name), "output")
    paths = run_sta(folder, module, verilog, library.path, outputs, at.slew, at.load)

    # Second source for the same arcs
    delays = {}
    for output, path in paths.items():
        tables = worst_arc(library, name, output, at.slew, at.load)
        if abs(path.arrival - tables) > AGREEMENT * tables:
            raise CompareError(f"OpenSTA times {name}/{output} at {path.arrival} ns but the tables of "
                               f"{library.path} give {tables:.6f} ns")
        delays[output] = path.arrival
    return delays, cell_energy(library, name, at.slew, at.load), leakage(library, name)


def kit_figures(library, name, outputs, at, folder, kit_build):
    mapping = kit_equivalent.map_cell(name, liberty=library.path, build=kit_build)
    netlist = Path(kit_build or kit_equivalent.BUILD) / name / kit_equivalent.NETLIST
    paths = run_sta(folder, name, mapped_verilog(netlist, name), library.path, outputs, at.slew, at.load)
    energy = path_energy(library, slowest(list(paths.values())))
    total_leakage = sum(count * leakage(library, cell) for cell, count in mapping.cells.items())
    cells = " + ".join(f"{count} {cell}" if count > 1 else cell for cell, count in mapping.cells.items())
    return {output: path.arrival for output, path in paths.items()}, energy, total_leakage, cells


def rows(cells=CELLS, own_liberty=OWN_LIBERTY, kit_liberty=None, build=BUILD, kit_build=None,
         spec_path=None):
    """Conditions of the comparison and one Row per cell"""
    try:
        kit_path = Path(kit_liberty) if kit_liberty else kit.paths().liberty(CORNER)
    except kit.KitError as error:
        raise CompareError(str(error)) from None
    kit_library = open_library(kit_path)
    own_library = open_library(own_liberty)
    at = conditions(kit_library, spec_path)

    table = []
    for name in cells:
        delays, energy, own_leakage = own_figures(own_library, name, at, Path(build) / name / "cell")
        kit_delays, kit_energy, kit_leakage, kit_cells = kit_figures(
            kit_library, name, list(delays), at, Path(build) / name / "kit", kit_build)
        table.append(Row(name, kit_cells, delays, kit_delays, energy, kit_energy, own_leakage, kit_leakage))
    return at, table


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def render(at, table):
    lines = [f"{CORNER}, input slew {at.slew * 1e3:.1f} ps, load {LOAD_COUNT} x {LOAD_CELL}/{LOAD_PIN} "
             f"= {at.load * 1e3:.2f} fF",
             "Delay by OpenSTA, energy and leakage from the Liberty tables",
             "",
             f"{'cell':<16} {'output':<7} {'delay ps':>8} {'kit ps':>7} {'energy fJ':>9} {'kit fJ':>7} "
             f"{'leakage pW':>10} {'kit pW':>7}  kit equivalent"]
    for row in table:
        for position, output in enumerate(row.delays):
            delays = f"{row.delays[output] * 1e3:>8.1f} {row.kit_delays[output] * 1e3:>7.1f}"
            if position == 0:
                lines.append(f"{row.cell:<16} {output:<7} {delays} {row.energy * 1e3:>9.2f} "
                             f"{row.kit_energy * 1e3:>7.2f} {row.leakage:>10.1f} {row.kit_leakage:>7.1f}  "
                             f"{row.kit_cells}")
            else:
                lines.append(f"{'':<16} {output:<7} {delays}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m vela_carry.models.compare",
                                     description="Compare the cells with their kit equivalents.")
    parser.add_argument("--liberty", default=str(OWN_LIBERTY), help="typical Liberty of the library")
    parser.add_argument("--report", default=str(REPORT))
    options = parser.parse_args(arguments)
    try:
        text = render(*rows(own_liberty=options.liberty))
        report = Path(options.report)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(text)
    except (CompareError, KitEquivalentError, kit.KitError, *command.FILE_ERRORS) as error:
        return command.stop("compare", error)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
