# ============================================================================
# buffer_edge.py    Output edge of sg13g2_buf_1, stored as the input edge
# ============================================================================

import argparse
import multiprocessing
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vela_carry import command, kit, liberty, spec as spec_module
from vela_carry.liberty import LibertyError
from vela_carry.models import characterise
from vela_carry.models.edge import COMMAND, EDGE_PATH, EdgeError, check, crossing, read
from vela_carry.ngspice import NgspiceError, Session

ROOT     = Path(__file__).resolve().parents[3]
CELL     = "sg13g2_buf_1"
NETLIST  = Path("build") / "kit" / "extracted" / f"{CELL}.spice"
EXTRACT  = f"make build/kit/extracted/{CELL}.spice"
REPORT   = Path("build") / "reports" / "edge.txt"
RUNS     = Path("build") / "edge"
WORKERS  = 2

# Reference edge
REFERENCE_CORNER = "typ_1p20V_25C"
REFERENCE_RISING = True
POINTS           = 10
FIT_TOLERANCE    = 0.01             # share of swing

# An output within this share of its rail has not begun its edge, or has ended it.
# The stored edge runs between the two crossings and its ends move onto the rails.
RAIL_BAND        = 0.005

# Load search
LOAD_FLOOR_PF    = 0.0001
LOAD_START_PF    = 0.01             # first load above the floor, doubled until the slew is passed
LOAD_CEILING_PF  = 1.0
SEARCH_STEPS     = 16               # transients of one search, the floor's included
SLEW_TOLERANCE   = 0.002            # share of the target slew

# Transient settings
START_NS         = 0.05
SETTLE_NS        = 1.0
SETTLE_NS_PER_PF = 25.0
SETTLE_TRIES     = 3                # each try doubles the settling time
STEPS_PER_SLEW   = 100              # the longest solver step is the target slew over this
SOLVER_OPTIONS   = "reltol=1e-6"


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def deviation(times, shares, points, shift=0.0):
    """Largest gap in share between a sampled edge moved by shift and a PWL

    Both are straight between their own points, so the gap is greatest at one of them.
    Each is held at 0 before its start and at 1 after its end.
    """
    edge_times = np.asarray(times, float) + shift
    pwl_times, pwl_shares = np.asarray(points, float).T
    probe = np.union1d(edge_times, pwl_times)
    edge = np.interp(probe, edge_times, shares, left=0.0, right=1.0)
    pwl = np.interp(probe, pwl_times, pwl_shares, left=0.0, right=1.0)
    return float(np.max(np.abs(edge - pwl)))


def fit(times, shares, points=POINTS, tolerance=FIT_TOLERANCE):
    """PWL of a sampled edge, from (t0, 0) to (tn, 1), by largest deviation

    Each step adds the sample farthest from the PWL so far, the first one on a tie, until
    the PWL has the given number of points or meets the edge exactly.
    """
    times = np.asarray(times, float)
    shares = np.asarray(shares, float)
    if len(times) < 3 or len(times) != len(shares):
        raise EdgeError(f"an edge of {len(times)} times and {len(shares)} shares cannot be fitted")
    targets = shares.copy()
    targets[0], targets[-1] = 0.0, 1.0
    chosen = [0, len(times) - 1]
    while len(chosen) < points:
        gap = np.abs(np.interp(times, times[chosen], targets[chosen]) - targets)
        index = int(np.argmax(gap))
        if gap[index] < 1e-12:
            break
        chosen = sorted(chosen + [index])
    found = tuple((float(times[index]), float(targets[index])) for index in chosen)
    missed = deviation(times, shares, found)
    if missed > tolerance:
        raise EdgeError(f"{len(found)} points miss the edge by {missed:.4f} of the swing, "
                        f"more than {tolerance:g}")
    return found


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def read_ports(netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise EdgeError(f"{netlist} is missing; run `{EXTRACT}`")
    try:
        ports = characterise.read_ports(netlist, CELL)
    except characterise.CharacteriseError as error:
        raise EdgeError(str(error)) from None
    if sorted(port.upper() for port in ports) != ["A", "VDD", "VSS", "X"]:
        raise EdgeError(f"{netlist}: {CELL} has ports {' '.join(ports)}, not A X VDD VSS")
    return ports


def deck(netlist, ports, corner):
    return [
        f"* {CELL} at {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".include {netlist}",
        f".option temp={corner.temp:g} {SOLVER_OPTIONS}",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
        "va a 0 pwl(0 0 1 0)",
        "cx x 0 1f",
        f"xdut {' '.join(port.lower() for port in ports)} {CELL}",
        ".save v(x)",
        ".end",
    ]


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Wave:
    time:  np.ndarray               # s
    share: np.ndarray               # share of the output's swing, rising


@dataclass(frozen=True)
class Edge:
    times:  tuple                   # units of the edge's own 20-80 % time, from its start
    shares: tuple                   # measured, clipped into [0, 1]
    unit:   float                   # s, the 20-80 % time
    middle: float                   # units, the 50 % crossing


def last_crossing(wave, share):
    above = wave.share >= share
    found = np.nonzero(~above[:-1] & above[1:])[0]
    if not len(found):
        raise EdgeError(f"the output of {CELL} never crosses {share:.0%} of its swing")
    index = found[-1]
    t, s = wave.time, wave.share
    return t[index] + (share - s[index]) * (t[index + 1] - t[index]) / (s[index + 1] - s[index])


def slew(wave, lower, upper):
    return last_crossing(wave, upper) - last_crossing(wave, lower)


def normalise(wave, lower, upper):
    """The edge between its rail crossings, in units of its own lower to upper time"""
    unit = slew(wave, lower, upper)
    middle = last_crossing(wave, 0.5)
    time_points, share = wave.time, np.clip(wave.share, 0.0, 1.0)
    low = np.nonzero((time_points < middle) & (share <= RAIL_BAND))[0]
    high = np.nonzero((time_points > middle) & (share >= 1 - RAIL_BAND))[0]
    if not len(low):
        raise EdgeError(f"the output of {CELL} does not start within {RAIL_BAND:g} of its rail")
    if not len(high):
        raise EdgeError(f"the output of {CELL} does not end within {RAIL_BAND:g} of its rail")
    first, last = low[-1], high[0]

    def at(index, level):
        fraction = (level - share[index]) / (share[index + 1] - share[index])
        return time_points[index] + fraction * (time_points[index + 1] - time_points[index])

    start, stop = at(first, RAIL_BAND), at(last - 1, 1 - RAIL_BAND)
    times = np.concatenate(([start], time_points[first + 1:last], [stop]))
    shares = np.concatenate(([RAIL_BAND], share[first + 1:last], [1 - RAIL_BAND]))
    return Edge(tuple((times - start) / unit), tuple(shares), unit, (middle - start) / unit)


@dataclass(frozen=True)
class Found:
    corner:  str
    rising:  bool
    target:  float                  # ns
    load:    float                  # pF, the floor or ceiling of the search where not reached
    slew:    float                  # ns at that load
    reached: bool
    edge:    Edge


def find_load(measure, target, steps=SEARCH_STEPS, tolerance=SLEW_TOLERANCE,
              floor=LOAD_FLOOR_PF, start=LOAD_START_PF, ceiling=LOAD_CEILING_PF):
    """(load, reached), the load in pF whose slew measure(load) is target

    A target that buf_1 cannot reach gives the floor or the ceiling, not reached. The
    slew grows with the load, nearly in proportion, so a doubling bracket and a regula
    falsi that halves the stale end (Illinois) take few transients.
    """
    taken = 0

    def gap(load):
        nonlocal taken
        if taken == steps:
            raise EdgeError(f"no load of {CELL} gives a slew of {target} ns within {steps} transients")
        taken += 1
        return measure(load) - target

    def close(value):
        return abs(value) <= tolerance * target

    # Bracket
    low, low_gap = floor, gap(floor)
    if close(low_gap):
        return floor, True
    if low_gap > 0:
        return floor, False
    high = start
    while True:
        high_gap = gap(high)
        if close(high_gap):
            return high, True
        if high_gap > 0:
            break
        if high >= ceiling:
            return high, False
        low, low_gap = high, high_gap
        high = min(2 * high, ceiling)

    # Regula falsi
    side = 0
    while True:
        load = high - high_gap * (high - low) / (high_gap - low_gap)
        load_gap = gap(load)
        if close(load_gap):
            return load, True
        if load_gap < 0:
            low, low_gap = load, load_gap
            if side < 0:
                high_gap /= 2
            side = -1
        else:
            high, high_gap = load, load_gap
            if side > 0:
                low_gap /= 2
            side = 1


# ----------------------------------------------------------------------------
# Worker
# ----------------------------------------------------------------------------

class Worker:
    """One ngspice session that measures buf_1's output edges"""

    def __init__(self, folder, netlist, corners, grid):
        self.session = Session(folder)
        self.netlist = Path(netlist).resolve()
        self.ports = read_ports(self.netlist)
        self.corners = corners
        self.grid = grid
        self.loaded = None
        self.transients = 0

    def bench(self, corner_name):
        if self.loaded != corner_name:
            if self.loaded is not None:
                self.session.remove_circuit()
            self.session.load(deck(self.netlist, self.ports, self.corners[corner_name]))
            self.loaded = corner_name
        return self.corners[corner_name]

    def wave(self, corner_name, rising, load, target):
        """Output edge of buf_1 into load pF, its input a straight ramp at the nominal slew"""
        corner = self.bench(corner_name)
        grid = self.grid
        vdd = corner.vdd
        ramp = grid.nominal_slew_ns * 1e-9 * 100 / (grid.slew_upper_percent - grid.slew_lower_percent)
        start = START_NS * 1e-9
        before, after = (0.0, vdd) if rising else (vdd, 0.0)
        self.session.command(f"alter cx = {load * 1e-12:.6g}")
        self.session.command(f"alter @va[pwl] = [ 0 {before:g} {start:.6g} {before:g} "
                             f"{start + ramp:.6g} {after:g} 1 {after:g} ]")
        settle = (SETTLE_NS + SETTLE_NS_PER_PF * load) * 1e-9
        for _ in range(SETTLE_TRIES):
            waves = self.session.transient(start + ramp + settle, ["x"],
                                           max_step=target * 1e-9 / STEPS_PER_SLEW)
            self.transients += 1
            share = waves["x"] / vdd if rising else 1 - waves["x"] / vdd
            if share[-1] >= 1 - RAIL_BAND:
                return Wave(waves["time"], share)
            settle *= 2
        raise EdgeError(f"{CELL} at {corner_name}: the output is at {share[-1]:.3f} of its swing "
                        f"{settle / 2 * 1e9:.3g} ns after the input with {load:.4g} pF, "
                        f"after {SETTLE_TRIES} tries")

    def measure(self, corner_name, rising, target):
        """Edge at the load whose output slew is target ns"""
        grid = self.grid
        lower, upper = grid.slew_lower_percent / 100, grid.slew_upper_percent / 100
        waves = {}

        def output_slew(load):
            waves[load] = self.wave(corner_name, rising, load, target)
            return slew(waves[load], lower, upper) * 1e9

        load, reached = find_load(output_slew, target)
        wave = waves[load]
        edge = normalise(wave, lower, upper) if reached else None
        return Found(corner_name, rising, target, load, slew(wave, lower, upper) * 1e9, reached, edge)

    def run(self, job):
        corner_name, rising = job
        found = [self.measure(corner_name, rising, target) for target in self.grid.slews_ns]
        return found, self.transients


# Process-wide worker of a pool
WORKER = None


def start_pool_worker(folder_queue, netlist, corners, grid):
    """Keep a failed start for the first job, since a pool restarts a worker whose start raised"""
    global WORKER
    try:
        WORKER = Worker(folder_queue.get(), netlist, corners, grid)
    except (EdgeError, NgspiceError, kit.KitError) as error:
        WORKER = error


def run_job(job):
    if isinstance(WORKER, Exception):
        raise WORKER
    before = WORKER.transients
    found, after = WORKER.run(job)
    return job, found, after - before


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

BANNER = "# " + "=" * 76


def edge_name(rising):
    return "rise" if rising else "fall"


def render(points, reference, missed):
    width = max(len(f"{value:.4f}") for point in points for value in point)
    rows = [f"    [{point_time:{width}.4f}, {share:.4f}]," for point_time, share in points]
    rows[-1] = rows[-1].rstrip(",")
    return "\n".join([
        BANNER,
        "# input_edge.toml    Input edge of the characterisation, from sg13g2_buf_1",
        BANNER,
        f"# Generated by `{COMMAND}` and not to be edited by hand.",
        f"# Made from the {'rising' if reference.rising else 'falling'} output at {reference.corner} "
        f"and {reference.target} ns, which it misses by at most {missed:.4f} of the swing.",
        "",
        "[models]",
        "waveform = [",
        *rows,
        "]",
        "",
    ])


def table(found, points, max_load):
    """Load and deviation from the stored PWL of every measured edge"""
    pwl_middle = crossing(points, 0.5)
    lines = [f"{'corner':<17} {'edge':<5} {'slew ns':>8} {'load pF':>8} {'span':>6} {'deviation':>10}"]
    for item in found:
        head = f"{item.corner:<17} {edge_name(item.rising):<5} {item.target:>8.4f}"
        if not item.reached:
            lines.append(f"{head} {'-':>8} {'-':>6} {'-':>10}  not reached, "
                         f"{item.slew:.4g} ns at {item.load:g} pF")
            continue
        edge = item.edge
        missed = deviation(edge.times, edge.shares, points, pwl_middle - edge.middle)
        note = f"  above max_capacitance {max_load[item.corner]:g} pF" if item.load > max_load[item.corner] else ""
        lines.append(f"{head} {item.load:>8.4f} {edge.times[-1]:>6.2f} {missed:>10.4f}{note}")
    return lines


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def generate(root=ROOT, workers=WORKERS, spec_path=None, stream=sys.stdout):
    spec = spec_module.load(spec_path)
    grid = spec.characterisation
    corners = {corner.name: corner for corner in spec.corners}
    if REFERENCE_CORNER not in corners:
        raise EdgeError(f"reference corner {REFERENCE_CORNER} is not a [[corner]] of {spec.path}")
    if workers < 1:
        raise EdgeError(f"{workers} workers: at least one is needed")
    netlist = root / NETLIST
    read_ports(netlist)
    max_load = {}
    for name in corners:
        library = liberty.read(kit.paths().liberty(name))
        max_load[name] = library.child("cell", CELL).child("pin", "X").number("max_capacitance")

    # One run folder for each worker
    jobs = [(name, rising) for name in corners for rising in (True, False)]
    context = multiprocessing.get_context("fork")
    folder_queue = context.Queue()
    for index in range(workers):
        folder_queue.put(str(root / RUNS / f"worker_{index}"))
    began = time.perf_counter()
    found = {}
    transients = 0
    with context.Pool(workers, start_pool_worker, (folder_queue, netlist, corners, grid)) as pool:
        for job, items, count in pool.imap_unordered(run_job, jobs):
            found[job] = items
            transients += count
            print(f"edge: {job[0]} {edge_name(job[1])} done, {transients} transients so far",
                  file=stream, flush=True)
    seconds = time.perf_counter() - began
    ordered = [item for job in jobs for item in found[job]]

    # Reference edge
    reference = found[(REFERENCE_CORNER, REFERENCE_RISING)][grid.slews_ns.index(grid.nominal_slew_ns)]
    if not reference.reached:
        raise EdgeError(f"{CELL} at {REFERENCE_CORNER} cannot give the nominal slew, "
                        f"{reference.slew:.4g} ns at {reference.load:g} pF")
    edge = reference.edge
    points = tuple((round(point_time, 4), round(share, 4))
                   for point_time, share in fit(edge.times, edge.shares))
    check(points, f"the fit of {CELL}")
    missed = deviation(edge.times, edge.shares, points)

    # Stored edge, read back as the characteriser will
    path = root / EDGE_PATH
    path.write_text(render(points, reference, missed))
    read(path)

    # Report
    lines = [f"Output edges of {CELL} from a straight input ramp of {grid.nominal_slew_ns} ns, 20-80 %",
             "span       length of the edge in its own 20-80 % times",
             "deviation  largest gap in share of swing from the stored PWL, aligned at 50 %",
             ""]
    lines += table(ordered, points, max_load)
    lines += ["",
              f"stored: {len(points)} points from {reference.corner} {edge_name(reference.rising)} "
              f"{reference.target} ns at {reference.load:.4f} pF, largest deviation {missed:.4f}",
              f"edge: {transients} transients at {len(corners)} corners in {seconds:.0f} s on {workers} workers"]
    text = "\n".join(lines) + "\n"
    stream.write(text)
    report = root / REPORT
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    try:
        generate(workers=arguments.workers)
    except (EdgeError, NgspiceError, spec_module.SpecError, kit.KitError, LibertyError,
            *command.FILE_ERRORS) as error:
        return command.stop("edge", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
