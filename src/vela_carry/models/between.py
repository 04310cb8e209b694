# ============================================================================
# between.py    Liberty tables between index points against ngspice
# ============================================================================

import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from vela_carry import command, kit, liberty, logic, spec as spec_module
from vela_carry.models import characterise, edge as input_edge
from vela_carry.models.characterise import CharacteriseError, Job
from vela_carry.ngspice import NgspiceError

ROOT        = characterise.ROOT
CASES       = Path("tests") / "cases" / "between_points.toml"
REPORT      = Path("build") / "reports" / "between_points.txt"
CELLS       = ("vc_maj3_x1", "vc_ha_x1", "vc_fa_mirror_x1", "vc_fa_mirror_ts")

# The specification's bound on a table against ngspice
BOUND_SHARE = 0.05
BOUND_PS    = 2.0

# Tables of each input edge, by the sense of the arc
TABLES = {(True,  "positive_unate"): ("cell_rise", "rise_transition"),
          (True,  "negative_unate"): ("cell_fall", "fall_transition"),
          (False, "positive_unate"): ("cell_fall", "fall_transition"),
          (False, "negative_unate"): ("cell_rise", "rise_transition")}


class BetweenError(Exception):
    pass


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    key:     str                # pending row that lists a miss of this case
    slew_ns: float
    load_pf: float
    corners: tuple


def read_cases(path, corner_names):
    """Probe points of a TOML file, one [[case]] each"""
    path = Path(path)
    if not path.is_file():
        raise BetweenError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text(errors="replace"))
    except tomllib.TOMLDecodeError as error:
        raise BetweenError(f"{path}: {error}") from None
    unknown = set(data) - {"case"}
    if unknown:
        raise BetweenError(f"{path}: unknown key {', '.join(sorted(unknown))}")
    entries = data.get("case")
    if not isinstance(entries, list) or not entries:
        raise BetweenError(f"{path} holds no [[case]]")
    cases = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}, case {number}"
        if not isinstance(entry, dict) or set(entry) != {"key", "slew_ns", "load_pf", "corners"}:
            raise BetweenError(f"{where}: needs exactly key, slew_ns, load_pf and corners")
        if not isinstance(entry["key"], str) or not entry["key"].startswith("case:"):
            raise BetweenError(f"{where}: key {entry['key']!r} is not a case: row of signoff/pending")
        for name in ("slew_ns", "load_pf"):
            value = entry[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise BetweenError(f"{where}: {name} {value!r} is not a number above zero")
        corners = entry["corners"]
        if not isinstance(corners, list) or not corners or any(name not in corner_names for name in corners):
            raise BetweenError(f"{where}: corners {corners!r} are not corners of the specification")
        cases.append(Case(entry["key"], float(entry["slew_ns"]), float(entry["load_pf"]), tuple(corners)))
    return cases


def case_points(cases):
    """Probe points of the cases, by corner"""
    points = {}
    for case in cases:
        for name in case.corners:
            points.setdefault(name, []).append((case.slew_ns, case.load_pf))
    return points


def library_paths(folder, corner_names):
    return {name: Path(folder) / f"vela_carry_{name}.lib" for name in corner_names}


def span_centres(grid):
    """Middle of every span of the grid, along each index and inside each square"""
    slew_middles = [(low + high) / 2 for low, high in zip(grid.slews_ns, grid.slews_ns[1:])]
    load_middles = [(low + high) / 2 for low, high in zip(grid.loads_pf, grid.loads_pf[1:])]
    points = [(slew, load) for slew in slew_middles for load in load_middles]
    points += [(slew, load) for slew in grid.slews_ns for load in load_middles]
    points += [(slew, load) for slew in slew_middles for load in grid.loads_pf]
    return sorted(points)


# ----------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    cell:    str
    corner:  str
    pin:     str
    when:    str
    output:  str
    table:   str
    slew_ns: float
    load_pf: float
    ngspice: float              # ns
    entry:   float              # ns, as OpenSTA interpolates it

    @property
    def off_ps(self):
        return (self.entry - self.ngspice) * 1e3

    @property
    def share(self):
        return (self.entry - self.ngspice) / self.ngspice

    @property
    def past_ps(self):
        return past_bound(self.ngspice, self.entry)


def past_bound(ngspice_ns, entry_ns):
    """How far in ps a table value lies past 5 % or 2 ps of ngspice, zero or less inside"""
    if not (math.isfinite(ngspice_ns) and math.isfinite(entry_ns) and ngspice_ns > 0):
        raise BetweenError(f"a table value of {entry_ns!r} ns cannot be held against ngspice's {ngspice_ns!r} ns")
    allowed = max(BOUND_SHARE * ngspice_ns * 1e3, BOUND_PS)
    return abs(entry_ns - ngspice_ns) * 1e3 - allowed


def worst(figures):
    """The figure nearest to the bound or furthest past it, in ps"""
    if not figures:
        raise BetweenError("no figure to judge")
    return max(figures, key=lambda figure: (figure.past_ps, abs(figure.share)))


def furthest(figures):
    """The figure furthest off ngspice by share, either side"""
    if not figures:
        raise BetweenError("no figure to judge")
    return max(figures, key=lambda figure: abs(figure.share))


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def timing_group(library, cell, output, pin, when, origin):
    try:
        pin_group = library.child("cell", cell).child("pin", output)
    except liberty.LibertyError as error:
        raise BetweenError(f"{origin}: {error}") from None
    found = [group for group in pin_group.children("timing")
             if group.text("related_pin", "") == pin and group.text("when", "") == when]
    if len(found) != 1:
        raise BetweenError(f"{origin}: {cell}/{output} has {len(found)} timing groups from {pin} "
                           f"when '{when}', not 1")
    return found[0]


def table_value(library, group, kind, slew, load, origin):
    tables = group.children(kind)
    if len(tables) != 1:
        raise BetweenError(f"{origin}: a timing group from {group.text('related_pin', '')} "
                           f"has {len(tables)} {kind} tables, not 1")
    try:
        return liberty.table(tables[0], library).at(slew, load)
    except liberty.LibertyError as error:
        raise BetweenError(f"{origin}: {kind}: {error}") from None


def figures_of(result, library, origin):
    """Delay and transition of every arc that the job's change moved, both edges"""
    job = result.job
    found = []
    for point in result.points:
        for arc in result.arcs:
            when = logic.state_condition(dict(arc.side))
            group = timing_group(library, job.cell, arc.output, arc.pin, when, origin)
            for rising, edge in ((True, point.rise), (False, point.fall)):
                delay_kind, transition_kind = TABLES[(rising, arc.sense)]
                for kind, measured in ((delay_kind, edge.delay[arc.output]),
                                       (transition_kind, edge.transition[arc.output])):
                    entry = table_value(library, group, kind, point.slew, point.load, origin)
                    found.append(Figure(job.cell, job.corner, arc.pin, when, arc.output, kind,
                                        point.slew, point.load, measured * 1e9, entry))
    return found


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def measure_job(job):
    return characterise.WORKER.measure(job)


def jobs(cells, corner, points):
    """One job for each input and side state that moves an output"""
    found = []
    for cell in cells.values():
        for pin in cell.inputs:
            for side in characterise.side_states(cell, pin):
                if characterise.arcs(cell, pin, side):
                    found.append(Job(cell.name, corner.name, pin, side, tuple(points)))
    return found


def probe(points_by_corner, libraries, workers, root=ROOT, cell_names=CELLS, spec_path=None):
    """ngspice figures against the tables at the given points of each corner"""
    spec = spec_module.load(spec_path)
    grid = spec.characterisation
    shape = characterise.input_shape(grid.input_waveform, grid, root)
    corners = {name: spec.corner(name) for name in points_by_corner}
    cells = {name: characterise.read_cell(name, root / "build" / "extracted" / f"{name}.spice",
                                          characterise.abstract(name, root))
             for name in cell_names}
    if workers < 1:
        raise BetweenError(f"{workers} workers: at least one is needed")
    tasks = [job for name, points in points_by_corner.items() for job in jobs(cells, corners[name], points)]
    tasks.sort(key=lambda job: -len(job.points) * cells[job.cell].devices)

    read = {name: liberty.read(libraries[name]) for name in corners}
    figures = []
    with characterise.worker_pool(root / "build" / "between", workers, cells, corners, grid, shape) as pool:
        for result in pool.imap_unordered(measure_job, tasks):
            corner = result.job.corner
            figures += figures_of(result, read[corner], str(libraries[corner]))
    return figures


def render(figures):
    """Figures furthest off and nearest to the bound, then every miss"""
    header = (f"{'corner':<16} {'slew ns':>8} {'load pF':>8} {'cell':<16} {'out':<3} {'from':<4} "
              f"{'when':<10} {'table':<16} {'ngspice ps':>10} {'table ps':>9} {'off':>7} {'past ps':>7}")

    def line(figure):
        return (f"{figure.corner:<16} {figure.slew_ns:>8.4f} {figure.load_pf:>8.4f} {figure.cell:<16} "
                f"{figure.output:<3} {figure.pin:<4} {figure.when or '-':<10} {figure.table:<16} "
                f"{figure.ngspice * 1e3:>10.1f} {figure.entry * 1e3:>9.1f} {figure.share:>+7.2%} "
                f"{max(figure.past_ps, 0):>7.2f}")

    def picked(key, pick):
        groups = {}
        for figure in figures:
            groups.setdefault(key(figure), []).append(figure)
        return [line(pick(groups[found])) for found in sorted(groups)]

    past = sorted((figure for figure in figures if figure.past_ps > 0), key=lambda figure: -figure.past_ps)
    lines = ["Figure furthest off at each point", header]
    lines += picked(lambda figure: (figure.slew_ns, figure.load_pf), furthest)
    lines += ["", "Figure nearest to the bound at each point", header]
    lines += picked(lambda figure: (figure.slew_ns, figure.load_pf), worst)
    lines += ["", "Figure nearest to the bound at each point, corner and output", header]
    lines += picked(lambda figure: (figure.slew_ns, figure.load_pf, figure.corner, figure.cell, figure.output), worst)
    lines += ["", f"{len(past)} of {len(figures)} figures past {BOUND_SHARE:.0%} or {BOUND_PS:g} ps"]
    if past:
        lines += [header] + [line(figure) for figure in past]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vela_carry.models.between")
    parser.add_argument("--cases", default=str(ROOT / CASES), help="probe points, one [[case]] each")
    parser.add_argument("--spans", action="store_true",
                        help="the middle of every span of the grid at every corner in place of the cases")
    parser.add_argument("--libraries", default=str(ROOT / "lib"), help="folder of vela_carry_CORNER.lib")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--out", default=str(ROOT / REPORT))
    arguments = parser.parse_args(argv)
    try:
        spec = spec_module.load()
        names = [corner.name for corner in spec.corners]
        if arguments.spans:
            points = {name: span_centres(spec.characterisation) for name in names}
        else:
            points = case_points(read_cases(arguments.cases, names))
        libraries = library_paths(arguments.libraries, points)
        text = render(probe(points, libraries, arguments.workers))
    except (BetweenError, CharacteriseError, NgspiceError, spec_module.SpecError, kit.KitError,
            liberty.LibertyError, logic.ExpressionError, input_edge.EdgeError, *command.FILE_ERRORS) as error:
        return command.stop("between", error)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
