# ============================================================================
# characterise.py    NLDM Liberty of the cells from ngspice runs
# ============================================================================

import argparse
import itertools
import multiprocessing
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from vela_carry import command, functions, kit, logic, spec as spec_module
from vela_carry.models import edge as input_edge
from vela_carry.ngspice import NgspiceError, Session

ROOT      = Path(__file__).resolve().parents[3]
TEMPLATE  = "liberty.lib.j2"
LIBRARY   = "vela_carry"
SUPPLIES  = ("VDD", "VSS")

# Transient settings
START_NS         = 0.05             # first input edge
SETTLE_NS        = 1.0              # settling time before the load term
SETTLE_NS_PER_PF = 25.0
SETTLE_TRIES     = 3                # each try doubles the settling time
SETTLED_SHARE    = 0.02             # an output within this share of VDD of its rail has settled
SOLVER_OPTIONS   = "reltol=1e-6"
MAX_STEP_NS      = 0.2              # the solver's error control sets shorter steps at the edges


class CharacteriseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

@dataclass
class Cell:
    name:      str
    netlist:   Path
    ports:     tuple
    inputs:    tuple
    outputs:   tuple
    functions: dict                 # output to parsed function
    area:      float
    texts:     dict                 # output to function text
    devices:   int

    def output_values(self, state):
        return {output: logic.evaluate(node, state) for output, node in self.functions.items()}


SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)((?:[ \t]+\S+)*)[ \t]*$", re.I | re.M)


def read_ports(netlist, name):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist} is missing; run `signoff extract signoff/vela_carry.toml {name}`")
    text = netlist.read_text(errors="replace")
    for match in SUBCKT.finditer(text):
        if match.group(1) == name:
            ports = tuple(match.group(2).split())
            if not re.search(r"^\s*\.ends\b", text[match.end():], re.I | re.M):
                raise CharacteriseError(f"{netlist}: .subckt {name} has no .ends")
            return ports
    raise CharacteriseError(f"{netlist}: no .subckt {name} line")


def read_cell(name, netlist, lef):
    try:
        texts = functions.of(name)
    except functions.FunctionError as error:
        raise CharacteriseError(str(error)) from None
    ports = read_ports(netlist, name)
    parsed = {output: logic.parse(text) for output, text in texts.items()}
    outputs = tuple(output for output in ports if output in parsed)
    inputs = tuple(port for port in ports if port not in parsed and port not in SUPPLIES)
    for supply in SUPPLIES:
        if supply not in ports:
            raise CharacteriseError(f"{netlist}: {name} has no {supply} port")
    if set(outputs) != set(parsed):
        missing = ", ".join(sorted(set(parsed) - set(outputs)))
        raise CharacteriseError(f"{netlist}: {name} has no output port {missing}")
    for output, node in parsed.items():
        unknown = logic.pins(node) - set(inputs)
        if unknown:
            raise CharacteriseError(f"function of {name}/{output} names {', '.join(sorted(unknown))}, "
                                    f"which are not inputs of {netlist}")

    # Directions and size from the abstract
    macro = kit.read_macro(lef, name)
    for port in inputs + outputs:
        direction = macro.pins[port].direction if port in macro.pins else ""
        wanted = "OUTPUT" if port in outputs else "INPUT"
        if direction != wanted:
            raise CharacteriseError(f"{lef}: pin {port} of {name} is '{direction}', not {wanted}")
    devices = len(re.findall(r"^\s*[xm]\S*\s.*\bsg13_\w+", Path(netlist).read_text(errors="replace"),
                             re.I | re.M))
    if devices == 0:
        raise CharacteriseError(f"{netlist}: {name} holds no sg13 device")
    return Cell(name, Path(netlist).resolve(), ports, inputs, outputs, parsed,
                round(macro.width * macro.height, 6), dict(texts), devices)


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    pin:    str
    side:   tuple               # (name, value) pairs of the other inputs
    output: str
    sense:  str                 # positive_unate or negative_unate


@dataclass(frozen=True)
class Job:
    cell:   str
    corner: str
    pin:    str
    side:   tuple
    points: tuple               # (slew_ns, load_pf) pairs


def side_states(cell, pin):
    others = [name for name in cell.inputs if name != pin]
    for values in itertools.product((0, 1), repeat=len(others)):
        yield tuple(zip(others, values))


def arcs(cell, pin, side):
    """Outputs that follow a change of pin in this side state, with their sense"""
    low = cell.output_values(dict(side, **{pin: 0}))
    high = cell.output_values(dict(side, **{pin: 1}))
    found = []
    for output in cell.outputs:
        if low[output] != high[output]:
            sense = "positive_unate" if high[output] else "negative_unate"
            found.append(Arc(pin, side, output, sense))
    return found


def plan(cell, corner, grid):
    """One job for each input and side state

    A state that moves no output needs no load axis, so its job takes every slew at the
    nominal load, for the pin's own energy table and its capacitance.
    """
    jobs = []
    every = tuple(itertools.product(grid.slews_ns, grid.loads_pf))
    quiet = tuple((slew, grid.nominal_load_pf) for slew in grid.slews_ns)
    for pin in cell.inputs:
        for side in side_states(cell, pin):
            points = every if arcs(cell, pin, side) else quiet
            jobs.append(Job(cell.name, corner.name, pin, side, points))
    return jobs


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def node(port):
    return port.lower()


def deck(cell, corner):
    """Bench of one cell at one corner; every later step alters its sources and loads"""
    lines = [
        f"* {cell.name} at {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".include {cell.netlist}",
        f".option temp={corner.temp:g} {SOLVER_OPTIONS}",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
    ]
    for pin in cell.inputs:
        lines.append(f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)")
    for output in cell.outputs:
        lines.append(f"c{node(output)} {node(output)} 0 1f")
    connections = " ".join("vdd" if port == "VDD" else "vss" if port == "VSS" else node(port)
                           for port in cell.ports)
    saved = [f"v({node(output)})" for output in cell.outputs] + ["i(vvdd)", "i(vvss)"]
    saved += [f"i(v{node(pin)})" for pin in cell.inputs]
    lines += [f"xdut {connections} {cell.name}", ".save " + " ".join(saved), ".end"]
    return lines


def pwl(points):
    return "[ " + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + " ]"


def set_level(session, pin, level):
    session.command(f"alter @v{node(pin)}[pwl] = {pwl(((0, level), (1, level)))}")


# ----------------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------------

def last_crossing(time, wave, level, rising, start, stop):
    """Time of the last crossing of level in [start, stop], by linear interpolation"""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise CharacteriseError(f"fewer than two time points between {start:.4g} s and {stop:.4g} s")
    first, last = inside[0], inside[-1]
    t = time[first:last + 1]
    v = wave[first:last + 1] - level
    if rising:
        found = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        found = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    if not len(found):
        raise CharacteriseError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V "
                                f"between {start:.4g} s and {stop:.4g} s")
    index = found[-1]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def integral(time, wave, start, stop):
    """Trapezoid integral over [start, stop], with the ends interpolated"""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.trapezoid(v, t))


def swing(time, wave, start, stop, ceiling, rising):
    """How far a load swung over [start, stop] from where it began, towards its new rail

    A rising load counts up to the ceiling and a falling one down to zero, so a dip
    against the edge or a bump past the rail, which the input couples in through the
    gates, adds nothing.
    """
    inside = (time > start) & (time < stop)
    first = float(np.interp(start, time, wave))
    values = [first, float(np.interp(stop, time, wave))] + list(wave[inside])
    if rising:
        return max(0.0, min(max(values), ceiling) - first)
    return max(0.0, first - max(min(values), 0.0))


@dataclass
class Edge:
    """What one input edge did, for every output that it moved"""
    rising:        bool
    delay:         dict = field(default_factory=dict)     # output to s
    transition:    dict = field(default_factory=dict)     # output to s
    moved:         dict = field(default_factory=dict)     # output to V that it moved towards its rail
    supply_energy: float = 0.0                            # J, VDD times the charge from VDD
    ground_energy: float = 0.0                            # J, VDD times the charge into VSS
    input_charge:  float = 0.0                            # C into the input pin


def measure_edge(waves, pin, corner, grid, arcs_moved, rising, start, middle, stop, length):
    vdd = corner.vdd
    edge = Edge(rising)
    lower = vdd * grid.slew_lower_percent / 100
    upper = vdd * grid.slew_upper_percent / 100
    for arc in arcs_moved:
        wave = waves[node(arc.output)]
        output_rising = rising == (arc.sense == "positive_unate")
        crossing = last_crossing(waves["time"], wave, vdd * grid.delay_percent / 100,
                                 output_rising, start, stop)
        edge.delay[arc.output] = crossing - middle
        low_time = last_crossing(waves["time"], wave, lower, output_rising, start, stop)
        high_time = last_crossing(waves["time"], wave, upper, output_rising, start, stop)
        edge.transition[arc.output] = abs(high_time - low_time)
    for arc in arcs_moved:
        output_rising = rising == (arc.sense == "positive_unate")
        edge.moved[arc.output] = swing(waves["time"], waves[node(arc.output)], start, stop, vdd, output_rising)
    edge.supply_energy = -vdd * integral(waves["time"], waves["vvdd#branch"], start, stop)
    edge.ground_energy = vdd * integral(waves["time"], waves["vvss#branch"], start, stop)
    edge.input_charge = -integral(waves["time"], waves[f"v{node(pin)}#branch"], start, start + length)
    return edge


def settled(waves, cell, state, corner, at):
    """Each output sits within SETTLED_SHARE of the rail that its function gives"""
    expected = cell.output_values(state)
    for output in cell.outputs:
        value = float(np.interp(at, waves["time"], waves[node(output)]))
        rail = corner.vdd if expected[output] else 0.0
        if abs(value - rail) > SETTLED_SHARE * corner.vdd:
            return False, output, value, rail
    return True, None, None, None


# ----------------------------------------------------------------------------
# Worker
# ----------------------------------------------------------------------------

@dataclass
class Point:
    slew:     float
    load:     float
    rise:     Edge
    fall:     Edge
    window:   float                 # s from each edge's start to the next


@dataclass(frozen=True)
class Leakage:
    total:  float                   # W from every source
    supply: float                   # W from VDD


@dataclass
class Result:
    job:      Job
    arcs:     list
    points:   list
    steps:    int
    nominal:  Point = None


class Worker:
    """One ngspice session, which keeps the last cell's bench loaded"""

    def __init__(self, folder, cells, corners, grid, shape):
        self.session = Session(folder)
        self.cells = cells
        self.corners = corners
        self.grid = grid
        self.shape = shape
        self.loaded = None

    def bench(self, cell_name, corner_name):
        if self.loaded != (cell_name, corner_name):
            if self.loaded is not None:
                self.session.remove_circuit()
            self.session.load(deck(self.cells[cell_name], self.corners[corner_name]))
            self.loaded = (cell_name, corner_name)
        return self.cells[cell_name], self.corners[corner_name]

    def transient_point(self, cell, corner, job, slew, load, moved):
        """Rise then fall of the job's pin, the other inputs held at the side state"""
        vdd = corner.vdd
        lower = self.grid.slew_lower_percent / 100
        upper = self.grid.slew_upper_percent / 100
        share = self.grid.delay_percent / 100
        points = [(time * 1e-9, level) for time, level in input_edge.scaled(self.shape, slew, lower, upper)]
        length = points[-1][0]
        rise_middle = input_edge.crossing(points, share)
        fall_middle = input_edge.crossing(points, 1 - share)
        settle = (SETTLE_NS + SETTLE_NS_PER_PF * load) * 1e-9 + 2 * length
        names = [node(output) for output in cell.outputs]
        names += ["vvdd#branch", "vvss#branch", f"v{node(job.pin)}#branch"]
        for output in cell.outputs:
            self.session.command(f"alter c{node(output)} = {load * 1e-12:.6g}")

        # The fall mirrors the rise, as signoff's arcs check drives it
        for attempt in range(SETTLE_TRIES):
            start = START_NS * 1e-9
            fall_start = start + length + settle
            stop = fall_start + length + settle
            wave = [(0, 0)] + [(start + time, vdd * level) for time, level in points]
            wave += [(fall_start + time, vdd * (1 - level)) for time, level in points] + [(stop, 0)]
            self.session.command(f"alter @v{node(job.pin)}[pwl] = " + pwl(wave))
            waves = self.session.transient(stop, names, max_step=MAX_STEP_NS * 1e-9)
            high_state = dict(job.side, **{job.pin: 1})
            low_state = dict(job.side, **{job.pin: 0})
            high_ok = settled(waves, cell, high_state, corner, fall_start)
            low_ok = settled(waves, cell, low_state, corner, stop)
            if high_ok[0] and low_ok[0]:
                break
            settle *= 2
        else:
            problem = high_ok if not high_ok[0] else low_ok
            raise CharacteriseError(
                f"{cell.name} at {corner.name}: {problem[1]} is {problem[2]:.3f} V, not at {problem[3]:g} V, "
                f"{settle / 2 * 1e9:.3g} ns after {job.pin} moved with side state {dict(job.side)} "
                f"(slew {slew} ns, load {load} pF), after {SETTLE_TRIES} tries; "
                "the cell does not settle to its function")

        rise = measure_edge(waves, job.pin, corner, self.grid, moved, True, start, start + rise_middle,
                            fall_start, length)
        fall = measure_edge(waves, job.pin, corner, self.grid, moved, False, fall_start,
                            fall_start + fall_middle, stop, length)
        return Point(slew, load, rise, fall, length + settle), attempt + 1

    def measure(self, job):
        """Every point of the job, with the arcs that its change moves"""
        cell, corner = self.bench(job.cell, job.corner)
        for name, value in job.side:
            set_level(self.session, name, corner.vdd * value)
        moved = arcs(cell, job.pin, job.side)
        points = []
        steps = 0
        for slew, load in job.points:
            point, tries = self.transient_point(cell, corner, job, slew, load, moved)
            points.append(point)
            steps += tries
        return Result(job, moved, points, steps)

    def run(self, job):
        result = self.measure(job)
        result.nominal = nominal_point(result.points, self.grid)
        return result

    def leakage(self, cell_name, corner_name):
        """Power in every input state, in W, from all sources and from VDD alone

        Inputs held high feed gate leakage, which at the fast corner can be several times
        the VDD current, so the Liberty figure takes every source, as the kit's does.
        """
        cell, corner = self.bench(cell_name, corner_name)
        powers = {}
        branches = ["vvdd#branch"] + [f"v{node(pin)}#branch" for pin in cell.inputs]
        for values in itertools.product((0, 1), repeat=len(cell.inputs)):
            for pin, value in zip(cell.inputs, values):
                set_level(self.session, pin, corner.vdd * value)
            currents = self.session.operating_point(branches)
            supply = -currents["vvdd#branch"] * corner.vdd
            inputs = sum(-currents[f"v{node(pin)}#branch"] * corner.vdd * value
                         for pin, value in zip(cell.inputs, values))
            powers[values] = Leakage(supply + inputs, supply)
        return powers


# Process-wide worker of a pool
WORKER = None


def run_job(task):
    kind, payload = task
    if kind == "leakage":
        return kind, payload, WORKER.leakage(*payload)
    return kind, payload, WORKER.run(payload)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def point_table(points, grid, value):
    """7x7 rows by slew, columns by load, of value(point)"""
    found = {(point.slew, point.load): point for point in points}
    rows = []
    for slew in grid.slews_ns:
        row = []
        for load in grid.loads_pf:
            if (slew, load) not in found:
                raise CharacteriseError(f"no result at slew {slew} ns and load {load} pF")
            row.append(value(found[(slew, load)]))
        rows.append(row)
    return rows


def nominal_point(points, grid):
    for point in points:
        if point.slew == grid.nominal_slew_ns and point.load == grid.nominal_load_pf:
            return point
    raise CharacteriseError(f"no result at the nominal slew {grid.nominal_slew_ns} ns "
                            f"and load {grid.nominal_load_pf} pF")


def internal_energy(point, edge, corner, leakage_watts, window):
    """Energy of one edge as the kit books it, in J

    Each edge takes the mean of the energy through the VDD and the VSS source, so that
    an inverting arc shares its energy between rise and fall, less leakage and half of
    what the moved loads took. A heavy load is still a little short of its rail when the
    window ends, so the loads count by how far they moved in the window, not by CV^2. A
    glitch on an output that does not move stays in, as no tool counts it.
    """
    mean = (edge.supply_energy + edge.ground_energy) / 2
    loads = point.load * 1e-12 * corner.vdd * sum(edge.moved.values()) / 2
    return mean - leakage_watts * window - loads


def state_leakage(cell, leakage, side, pin):
    """Leakage between the two states of one change, as the mean of both supplies takes it

    VDD carries the supply's share, and VSS the whole, inputs held high included.
    """
    low = leakage[tuple(int(dict(side, **{pin: 0})[name]) for name in cell.inputs)]
    high = leakage[tuple(int(dict(side, **{pin: 1})[name]) for name in cell.inputs)]
    return (low.supply + low.total + high.supply + high.total) / 4


def pin_capacitance(results, pin, vdd):
    """Capacitance of an input over the states in which it moves an output, in pF

    The value is the mean at the nominal point and the ranges span every grid point of
    those states, as the kit's ranges do. States that move no output see no Miller
    charge and are left out.
    """
    moving = [result for result in results if result.job.pin == pin and result.arcs]
    if not moving:
        raise CharacteriseError(f"input {pin} moves no output in any state, so it has no capacitance")
    rises = [result.nominal.rise.input_charge / vdd * 1e12 for result in moving]
    falls = [-result.nominal.fall.input_charge / vdd * 1e12 for result in moving]
    every_rise = [point.rise.input_charge / vdd * 1e12 for result in moving for point in result.points]
    every_fall = [-point.fall.input_charge / vdd * 1e12 for result in moving for point in result.points]
    rise, fall = sum(rises) / len(rises), sum(falls) / len(falls)
    return {"name": pin, "capacitance": (rise + fall) / 2,
            "rise_capacitance": rise, "fall_capacitance": fall,
            "rise_range": (min(every_rise), max(every_rise)),
            "fall_range": (min(every_fall), max(every_fall))}


def quiet_capacitance(results, pin, vdd):
    """Mean capacitance at the nominal point over the states that move no output, in pF"""
    quiet = [result for result in results if result.job.pin == pin and not result.arcs]
    if not quiet:
        return None
    charges = [(result.nominal.rise.input_charge - result.nominal.fall.input_charge) / 2 for result in quiet]
    return sum(charges) / len(charges) / vdd * 1e12


def cell_entry(cell, corner, grid, results, leakage):
    """Template data of one cell at one corner"""
    vdd = corner.vdd
    mean_leakage = sum(power.total for power in leakage.values()) / len(leakage)
    states = []
    for values, power in leakage.items():
        state = dict(zip(cell.inputs, values))
        states.append({"when": logic.state_condition(state), "value": power.total * 1e12})

    inputs = []
    for pin in cell.inputs:
        powers = []
        for result in results:
            if result.job.pin != pin or result.arcs:
                continue

            # Energy of a change that moves no output
            leak = state_leakage(cell, leakage, result.job.side, pin)
            by_slew = sorted(result.points, key=lambda point: point.slew)
            if [point.slew for point in by_slew] != list(grid.slews_ns):
                raise CharacteriseError(f"{cell.name}/{pin} at {corner.name}: the quiet runs "
                                        "do not cover the slew grid")
            powers.append({
                "when":       logic.state_condition(dict(result.job.side)),
                "rise_power": [internal_energy(point, point.rise, corner, leak, point.window) * 1e12
                               for point in by_slew],
                "fall_power": [internal_energy(point, point.fall, corner, leak, point.window) * 1e12
                               for point in by_slew],
            })
        try:
            entry = pin_capacitance(results, pin, vdd)
        except CharacteriseError as error:
            raise CharacteriseError(f"{cell.name} at {corner.name}: {error}") from None
        entry["powers"] = powers
        entry["quiet_capacitance"] = quiet_capacitance(results, pin, vdd)
        inputs.append(entry)

    outputs = []
    for output in cell.outputs:
        timings, powers = [], []
        for result in results:
            for arc in result.arcs:
                if arc.output != output:
                    continue
                side = dict(arc.side)
                positive = arc.sense == "positive_unate"
                rising = (lambda point: point.rise) if positive else (lambda point: point.fall)
                falling = (lambda point: point.fall) if positive else (lambda point: point.rise)
                in_ns = 1e9
                timings.append({
                    "related_pin":     arc.pin,
                    "when":            logic.state_condition(side),
                    "sdf_cond":        logic.state_sdf(side),
                    "sense":           arc.sense,
                    "cell_rise":       point_table(result.points, grid, lambda p: rising(p).delay[output] * in_ns),
                    "rise_transition": point_table(result.points, grid, lambda p: rising(p).transition[output] * in_ns),
                    "cell_fall":       point_table(result.points, grid, lambda p: falling(p).delay[output] * in_ns),
                    "fall_transition": point_table(result.points, grid, lambda p: falling(p).transition[output] * in_ns),
                })
                share = len(result.arcs)
                leak = state_leakage(cell, leakage, arc.side, arc.pin)

                def energy(point, edge):
                    window = point.window
                    return internal_energy(point, edge, corner, leak, window) / share * 1e12

                powers.append({
                    "related_pin": arc.pin,
                    "when":        logic.state_condition(side),
                    "rise_power":  point_table(result.points, grid, lambda p: energy(p, rising(p))),
                    "fall_power":  point_table(result.points, grid, lambda p: energy(p, falling(p))),
                })
        outputs.append({"name": output, "function": cell.texts[output],
                        "timings": timings, "powers": powers})

    return {"name": cell.name, "area": cell.area, "footprint": cell.name,
            "leakage": mean_leakage * 1e12, "leakage_states": states,
            "inputs": inputs, "outputs": outputs}


def render(corner, grid, entries, command, library=LIBRARY, waveform="ramp"):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(Path(__file__).parents[1] / "templates"),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    environment.filters["number"] = lambda value: f"{value:.6g}"
    environment.filters["row"] = lambda values: ", ".join(f"{value:.6g}" for value in values)
    template = environment.get_template(TEMPLATE)
    return template.render(library=f"{library}_{corner.name}", corner=corner, grid=grid,
                           cells=entries, command=command, waveform=waveform)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def start_pool_worker(folder_queue, cells, corners, grid, shape):
    global WORKER
    WORKER = Worker(folder_queue.get(), cells, corners, grid, shape)


def worker_pool(base, workers, cells, corners, grid, shape):
    """Pool of workers, each with its own run folder under base"""
    context = multiprocessing.get_context("fork")
    folder_queue = context.Queue()
    for index in range(workers):
        folder_queue.put(str(Path(base) / f"worker_{index}"))
    return context.Pool(workers, start_pool_worker, (folder_queue, cells, corners, grid, shape))


def input_shape(waveform, grid, root=ROOT):
    """Input edge in units of its lower to upper threshold time, as (time, share) points"""
    if waveform == "ramp":
        return ((0.0, 0.0), (100 / (grid.slew_upper_percent - grid.slew_lower_percent), 1.0))
    if waveform == "buf_1":
        return input_edge.read(root / input_edge.EDGE_PATH)
    raise CharacteriseError(f"input waveform '{waveform}' is neither ramp nor buf_1")


def abstract(name, root=ROOT):
    """LEF of a cell: the kit's for a kit cell, else the one that make builds"""
    if functions.is_kit_cell(name):
        return kit.paths().lef
    return root / "build" / "lef" / f"{name}.lef"


def capacitance_report(entries):
    lines = ["cell              pin  moving states, pF  other states, pF"]
    for entry in entries:
        for pin in entry["inputs"]:
            quiet = pin["quiet_capacitance"]
            other = f"{quiet:.5f}" if quiet is not None else "none"
            lines.append(f"{entry['name']:<17} {pin['name']:<4} {pin['capacitance']:<18.5f} {other}")
    return "\n".join(lines) + "\n"


class Progress:
    """Transients done and to do for each cell and corner"""

    def __init__(self, jobs, stream):
        self.total = {}
        self.done = {}
        self.stream = stream
        for job in jobs:
            key = (job.cell, job.corner)
            self.total[key] = self.total.get(key, 0) + len(job.points)
            self.done[key] = 0

    def advance(self, job):
        key = (job.cell, job.corner)
        self.done[key] += len(job.points)
        print(f"characterise: {job.cell} {job.corner} {self.done[key]}/{self.total[key]} transients",
              file=self.stream, flush=True)


def characterise(cell_names, corner_names, out, workers, root=ROOT, spec_path=None, stream=sys.stdout,
                 library=LIBRARY, extracted=None, waveform=None):
    spec = spec_module.load(spec_path)
    grid = spec.characterisation
    waveform = waveform or grid.input_waveform
    shape = input_shape(waveform, grid, root)
    extracted = Path(extracted) if extracted is not None else root / "build" / "extracted"
    corners = {}
    for name in corner_names:
        try:
            corners[name] = spec.corner(name)
        except KeyError:
            raise CharacteriseError(f"corner {name} is not a [[corner]] of {spec.path}") from None
    cells = {}
    for name in cell_names:
        cells[name] = read_cell(name, extracted / f"{name}.spice", abstract(name, root))
    if workers < 1:
        raise CharacteriseError(f"{workers} workers: at least one is needed")

    # Longest jobs first, so that no worker is left with a long one at the end
    jobs = [job for corner in corners.values() for cell in cells.values() for job in plan(cell, corner, grid)]
    jobs.sort(key=lambda job: (-len(job.points) * cells[job.cell].devices, job.corner, job.cell, job.pin, job.side))
    tasks = [("leakage", (cell, corner)) for corner in corners for cell in cells]
    tasks += [("transient", job) for job in jobs]
    progress = Progress(jobs, stream)

    began = time.perf_counter()
    results = {}
    leakage = {}
    steps = 0
    with worker_pool(root / "build" / "characterise" / library, workers, cells, corners, grid, shape) as pool:
        for kind, payload, answer in pool.imap_unordered(run_job, tasks):
            if kind == "leakage":
                leakage[payload] = answer
                continue
            results.setdefault((payload.cell, payload.corner), []).append(answer)
            steps += answer.steps
            progress.advance(payload)
    seconds = time.perf_counter() - began

    # Libraries
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    command = "python -m vela_carry.models.characterise"
    if library != LIBRARY:
        command += f" --library {library}"
    written = []
    capacitances = []
    for corner in corners.values():
        entries = []
        for cell in cells.values():
            found = sorted(results[(cell.name, corner.name)],
                           key=lambda result: (cell.inputs.index(result.job.pin), result.job.side))
            entries.append(cell_entry(cell, corner, grid, found, leakage[(cell.name, corner.name)]))
        path = out / f"{library}_{corner.name}.lib"
        path.write_text(render(corner, grid, entries, command, library, waveform))
        written.append(path)
        capacitances.append(f"{corner.name}\n" + capacitance_report(entries))

    # Budget figures
    transients = sum(len(job.points) for job in jobs)
    summary = (f"characterise: {transients} transients ({steps} runs with settling retries) "
               f"for {len(cells)} cells at {len(corners)} corners in {seconds:.0f} s on {workers} workers, "
               f"{seconds * workers / transients:.3f} s of a worker a transient, {waveform} input edge\n")
    stream.write(summary)
    report = root / "build" / "reports" / f"characterise_{library}.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(summary + "\nPin capacitance at the nominal point\n" + "\n".join(capacitances))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vela_carry.models.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", dest="corners")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--library", default=LIBRARY)
    parser.add_argument("--extracted", help="folder of the extracted netlists (default build/extracted)")
    parser.add_argument("--waveform", choices=spec_module.WAVEFORMS,
                        help="input edge in place of the specification's")
    arguments = parser.parse_args(argv)
    try:
        corners = arguments.corners or [corner.name for corner in spec_module.load().corners]
        characterise(arguments.cells, corners, arguments.out, arguments.workers, library=arguments.library,
                     extracted=arguments.extracted, waveform=arguments.waveform)
    except (CharacteriseError, NgspiceError, spec_module.SpecError, kit.KitError,
            logic.ExpressionError, input_edge.EdgeError, *command.FILE_ERRORS) as error:
        return command.stop("characterise", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
