# ============================================================================
# spec.py    Loader of the project's specification file
# ============================================================================

import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

ROOT          = Path(__file__).resolve().parents[2]
SPEC_PATH     = Path("spec") / "vela_carry.toml"
CELLS_LIMITS  = Path("signoff") / "vela_carry.limits.toml"
BLOCK_LIMITS  = Path("signoff") / "mult8.limits.toml"
GROUPS        = ("corner", "base", "characterisation", "strike", "set_bench", "yield_bench",
                 "monte_carlo", "block")
PROCESSES     = ("tt", "ss", "ff", "sf", "fs")
WAVEFORMS     = ("ramp", "buf_1")


class SpecError(Exception):
    pass


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


@dataclass(frozen=True)
class Base:
    nmos_w_um:  float
    pmos_w_um:  float
    length_um:  float
    nmos_model: str
    pmos_model: str


@dataclass(frozen=True)
class Characterisation:
    slews_ns:           tuple
    loads_pf:           tuple
    slew_lower_percent: float
    slew_upper_percent: float
    delay_percent:      float
    input_waveform:     str
    nominal_slew_ns:    float
    nominal_load_pf:    float


@dataclass(frozen=True)
class Strike:
    tau_rise_ps:               float
    tau_fall_ps:               float
    tau_rise_sweep_ps:         tuple
    tau_fall_sweep_ps:         tuple
    charge_min_fc:             float
    charge_max_fc:             float
    error_threshold_vdd:       float
    bisection_steps:           int
    bracket_tolerance_percent: float
    max_step_ps:               float
    window_tau_fall:           float

    def pairs(self):
        """Sweep pairs (tau_rise_ps, tau_fall_ps) whose current has the right sign"""
        return tuple((rise, fall)
                     for rise in self.tau_rise_sweep_ps
                     for fall in self.tau_fall_sweep_ps
                     if rise < fall)


@dataclass(frozen=True)
class SetBench:
    driver_cell:    str
    driver_count:   int
    load_cell:      str
    load_count:     int
    strike_time_ns: float


@dataclass(frozen=True)
class YieldBench:
    step_ns:       float
    band_percent:  float
    print_step_ns: float


@dataclass(frozen=True)
class MonteCarlo:
    samples_ci:    int
    samples_full:  int
    seed:          int
    corners:       tuple
    charge_corner: str


@dataclass(frozen=True)
class Block:
    period_ns:            float
    derate_early_percent: float
    derate_late_percent:  float
    clock_transition_ns:  float


@dataclass(frozen=True)
class Spec:
    path:             Path
    corners:          tuple
    base:             Base
    characterisation: Characterisation
    strike:           Strike
    set_bench:        SetBench
    yield_bench:      YieldBench
    monte_carlo:      MonteCarlo
    block:            Block

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KeyError(f"corner {name} is not in {self.path}")


@dataclass(frozen=True)
class Locked:
    corners:        tuple
    period_ns:      float
    derate_percent: float
    cells:          dict        # signoff/vela_carry.limits.toml as read
    block:          dict        # signoff/mult8.limits.toml as read


# ----------------------------------------------------------------------------
# Typed reads
# ----------------------------------------------------------------------------

class Table:

    def __init__(self, data, key, path, kind=None):
        self.key = key
        self.path = path
        if not isinstance(data, dict):
            raise SpecError(f"{path}: {key}: not a table")
        self.data = data
        if kind is not None:
            self.check_keys(tuple(field.name for field in fields(kind)))

    def fail(self, key, problem):
        raise SpecError(f"{self.path}: {self.key}.{key}: {problem}")

    def check_keys(self, names):
        for key in self.data:
            if key not in names:
                self.fail(key, "unknown key")
        for key in names:
            if key not in self.data:
                self.fail(key, "missing")

    def value(self, key):
        if key not in self.data:
            self.fail(key, "missing")
        return self.data[key]

    def number(self, key):
        value = self.value(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(key, f"{value!r} is not a number")
        return float(value)

    def positive(self, key):
        value = self.number(key)
        if value <= 0:
            self.fail(key, f"{value:g} is not above zero")
        return value

    def fraction(self, key, scale=1.0):
        value = self.number(key)
        if not 0 < value < scale:
            self.fail(key, f"{value:g} is not between 0 and {scale:g}")
        return value

    def integer(self, key, least):
        value = self.value(key)
        if isinstance(value, bool) or not isinstance(value, int):
            self.fail(key, f"{value!r} is not an integer")
        if value < least:
            self.fail(key, f"{value} is below {least}")
        return value

    def text(self, key, choices=None):
        value = self.value(key)
        if not isinstance(value, str) or not value.strip():
            self.fail(key, f"{value!r} is not a name")
        if choices is not None and value not in choices:
            self.fail(key, f"{value!r} is not one of {', '.join(choices)}")
        return value

    def grid(self, key):
        values = self.value(key)
        if not isinstance(values, list) or not values:
            self.fail(key, f"{values!r} is not a list of numbers")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                self.fail(key, f"{value!r} is not a number")
            if value <= 0:
                self.fail(key, f"{value:g} is not above zero")
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            self.fail(key, "values are not in strictly rising order")
        return tuple(float(value) for value in values)

    def names(self, key):
        values = self.value(key)
        if not isinstance(values, list) or not values:
            self.fail(key, f"{values!r} is not a list of names")
        for value in values:
            if not isinstance(value, str) or not value.strip():
                self.fail(key, f"{value!r} is not a name")
        if len(set(values)) != len(values):
            self.fail(key, "a name is repeated")
        return tuple(values)


def group(data, key, path, kind):
    if key not in data:
        raise SpecError(f"{path}: {key}: missing")
    return Table(data[key], key, path, kind)


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise SpecError(f"{path}: file not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not valid TOML, {error}") from None


# ----------------------------------------------------------------------------
# Groups from tables
# ----------------------------------------------------------------------------

def read_corners(data, path, strict=True):
    if "corner" not in data:
        raise SpecError(f"{path}: corner: missing")
    entries = data["corner"]
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{path}: corner: not a list of [[corner]] tables")

    corners = []
    for index, entry in enumerate(entries):
        table = Table(entry, f"corner[{index}]", path, Corner if strict else None)
        name = table.text("name")
        if name in (corner.name for corner in corners):
            table.fail("name", f"corner {name} is repeated")
        corners.append(Corner(
            name    = name,
            process = table.text("process", PROCESSES),
            vdd     = table.positive("vdd"),
            temp    = table.number("temp"),
        ))
    return tuple(corners)


def read_base(data, path):
    table = group(data, "base", path, Base)
    return Base(
        nmos_w_um  = table.positive("nmos_w_um"),
        pmos_w_um  = table.positive("pmos_w_um"),
        length_um  = table.positive("length_um"),
        nmos_model = table.text("nmos_model"),
        pmos_model = table.text("pmos_model"),
    )


def read_characterisation(data, path):
    table = group(data, "characterisation", path, Characterisation)
    lower = table.fraction("slew_lower_percent", 100)
    upper = table.fraction("slew_upper_percent", 100)
    if lower >= upper:
        table.fail("slew_lower_percent", f"{lower:g} is not below slew_upper_percent ({upper:g})")
    slews = table.grid("slews_ns")
    loads = table.grid("loads_pf")
    nominal_slew = table.positive("nominal_slew_ns")
    nominal_load = table.positive("nominal_load_pf")
    if nominal_slew not in slews:
        table.fail("nominal_slew_ns", f"{nominal_slew:g} ns is not a value of characterisation.slews_ns")
    if nominal_load not in loads:
        table.fail("nominal_load_pf", f"{nominal_load:g} pF is not a value of characterisation.loads_pf")
    return Characterisation(
        slews_ns           = slews,
        loads_pf           = loads,
        slew_lower_percent = lower,
        slew_upper_percent = upper,
        delay_percent      = table.fraction("delay_percent", 100),
        input_waveform     = table.text("input_waveform", WAVEFORMS),
        nominal_slew_ns    = nominal_slew,
        nominal_load_pf    = nominal_load,
    )


def read_strike(data, path):
    table = group(data, "strike", path, Strike)

    # Nominal shape
    rise = table.positive("tau_rise_ps")
    fall = table.positive("tau_fall_ps")
    if rise >= fall:
        table.fail("tau_rise_ps", f"{rise:g} ps is not below strike.tau_fall_ps ({fall:g} ps), "
                                  "so the strike current would have the wrong sign")

    # Sweep around it
    rise_sweep = table.grid("tau_rise_sweep_ps")
    fall_sweep = table.grid("tau_fall_sweep_ps")
    if rise not in rise_sweep:
        table.fail("tau_rise_sweep_ps", f"does not hold the nominal {rise:g} ps")
    if fall not in fall_sweep:
        table.fail("tau_fall_sweep_ps", f"does not hold the nominal {fall:g} ps")

    # Charge search
    low = table.positive("charge_min_fc")
    high = table.positive("charge_max_fc")
    if low >= high:
        table.fail("charge_min_fc", f"{low:g} fC is not below strike.charge_max_fc ({high:g} fC)")

    return Strike(
        tau_rise_ps               = rise,
        tau_fall_ps               = fall,
        tau_rise_sweep_ps         = rise_sweep,
        tau_fall_sweep_ps         = fall_sweep,
        charge_min_fc             = low,
        charge_max_fc             = high,
        error_threshold_vdd       = table.fraction("error_threshold_vdd"),
        bisection_steps           = table.integer("bisection_steps", 1),
        bracket_tolerance_percent = table.fraction("bracket_tolerance_percent", 100),
        max_step_ps               = table.positive("max_step_ps"),
        window_tau_fall           = table.positive("window_tau_fall"),
    )


def read_set_bench(data, path):
    table = group(data, "set_bench", path, SetBench)
    return SetBench(
        driver_cell    = table.text("driver_cell"),
        driver_count   = table.integer("driver_count", 1),
        load_cell      = table.text("load_cell"),
        load_count     = table.integer("load_count", 1),
        strike_time_ns = table.positive("strike_time_ns"),
    )


def read_yield_bench(data, path):
    table = group(data, "yield_bench", path, YieldBench)
    step = table.positive("step_ns")
    print_step = table.positive("print_step_ns")
    if print_step >= step:
        table.fail("print_step_ns", f"{print_step:g} ns is not below yield_bench.step_ns ({step:g} ns)")
    return YieldBench(
        step_ns       = step,
        band_percent  = table.fraction("band_percent", 50),
        print_step_ns = print_step,
    )


def read_monte_carlo(data, path, corners):
    table = group(data, "monte_carlo", path, MonteCarlo)
    known = tuple(corner.name for corner in corners)

    samples_ci = table.integer("samples_ci", 1)
    samples_full = table.integer("samples_full", 1)
    if samples_full < samples_ci:
        table.fail("samples_full", f"{samples_full} is below monte_carlo.samples_ci ({samples_ci})")

    chosen = table.names("corners")
    for name in chosen:
        if name not in known:
            table.fail("corners", f"{name} is not a [[corner]] of the file")
    charge_corner = table.text("charge_corner")
    if charge_corner not in chosen:
        table.fail("charge_corner", f"{charge_corner} is not in monte_carlo.corners")

    return MonteCarlo(
        samples_ci    = samples_ci,
        samples_full  = samples_full,
        seed          = table.integer("seed", 0),
        corners       = chosen,
        charge_corner = charge_corner,
    )


def read_block(data, path):
    table = group(data, "block", path, Block)
    period = table.positive("period_ns")
    transition = table.positive("clock_transition_ns")
    if transition >= period:
        table.fail("clock_transition_ns", f"{transition:g} ns is not below block.period_ns ({period:g} ns)")
    return Block(
        period_ns            = period,
        derate_early_percent = table.fraction("derate_early_percent", 100),
        derate_late_percent  = table.fraction("derate_late_percent", 100),
        clock_transition_ns  = transition,
    )


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def load(path=None):
    """Read and check the specification, by default spec/vela_carry.toml"""
    path = Path(path) if path is not None else ROOT / SPEC_PATH
    data = read_toml(path)

    for key in data:
        if key not in GROUPS:
            raise SpecError(f"{path}: {key}: unknown key")

    corners = read_corners(data, path)
    return Spec(
        path             = path,
        corners          = corners,
        base             = read_base(data, path),
        characterisation = read_characterisation(data, path),
        strike           = read_strike(data, path),
        set_bench        = read_set_bench(data, path),
        yield_bench      = read_yield_bench(data, path),
        monte_carlo      = read_monte_carlo(data, path, corners),
        block            = read_block(data, path),
    )


def locked_limits(root=None):
    """Read the two locked sign-off limit files under root"""
    root = Path(root) if root is not None else ROOT
    cells_path = root / CELLS_LIMITS
    block_path = root / BLOCK_LIMITS
    cells = read_toml(cells_path)
    block = read_toml(block_path)

    limits = group(block, "limits", block_path, None)
    timing = group(block, "timing", block_path, None)
    clocks = timing.value("clock")
    if not isinstance(clocks, list) or len(clocks) != 1:
        timing.fail("clock", "not one [[timing.clock]] table")
    clock = Table(clocks[0], "timing.clock[0]", block_path)

    return Locked(
        corners        = read_corners(cells, cells_path, strict=False),
        period_ns      = clock.positive("period_ns"),
        derate_percent = limits.fraction("derate_percent", 100),
        cells          = cells,
        block          = block,
    )
