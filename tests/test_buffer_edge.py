# ============================================================================
# test_buffer_edge.py    Tests of the edge measured on sg13g2_buf_1
# ============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from vela_carry import liberty, spec
from vela_carry.liberty import LibertyError
from vela_carry.models import buffer_edge, characterise, edge
from vela_carry.models.buffer_edge import Wave
from vela_carry.models.edge import EdgeError
from vela_carry.ngspice import Session

from test_ngspice import run_in_child

ROOT   = Path(__file__).resolve().parents[1]
STORED = ROOT / edge.EDGE_PATH
GRID   = spec.load().characterisation

# The file's stated 0.0050, and 0.001 for a load that the search finds to 0.2 % of its slew
STATED_ERROR = 0.006


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

CORNERS = ((0.0, 0.0), (0.5, 0.1), (1.5, 0.7), (2.5, 0.95), (3.0, 1.0))


def sampled(points, count=301):
    times = np.linspace(points[0][0], points[-1][0], count)
    return times, np.interp(times, *np.array(points).T)


def test_exact_pwl_comes_back():
    times, shares = sampled(CORNERS)
    found = buffer_edge.fit(times, shares, points=10, tolerance=1e-9)
    assert np.array(found) == pytest.approx(np.array(CORNERS), abs=1e-9)


def test_smooth_edge_takes_the_point_count():
    times = np.linspace(0, 3, 601)
    shares = 0.5 - 0.5 * np.cos(np.pi * times / 3)
    found = buffer_edge.fit(times, shares)
    assert len(found) == buffer_edge.POINTS <= 12
    assert found[0] == (0.0, 0.0) and found[-1] == (3.0, 1.0)
    assert buffer_edge.deviation(times, shares, found) <= buffer_edge.FIT_TOLERANCE


def test_tolerance_just_short_of_the_count_fails():
    times, shares = sampled(CORNERS)
    missed = buffer_edge.deviation(times, shares, buffer_edge.fit(times, shares, points=4, tolerance=1))
    assert buffer_edge.fit(times, shares, points=4, tolerance=missed * 1.001)
    with pytest.raises(EdgeError, match="4 points miss the edge"):
        buffer_edge.fit(times, shares, points=4, tolerance=missed * 0.999)


@pytest.mark.parametrize("corners, picked", [
    (((0, 0), (1, 0.45), (3, 0.65), (4, 1)), (1, 0.45)),
    (((0, 0), (1, 0.35), (3, 0.95), (4, 1)), (3, 0.95)),
])
def test_fit_takes_the_larger_deviation_in_either_order(corners, picked):
    times, shares = sampled(corners, 401)
    found = buffer_edge.fit(times, shares, points=3, tolerance=1)
    assert found[1] == pytest.approx(picked)


def test_fit_moves_the_ends_onto_the_rails():
    times, shares = sampled(CORNERS)
    shares[0], shares[-1] = buffer_edge.RAIL_BAND, 1 - buffer_edge.RAIL_BAND
    found = buffer_edge.fit(times, shares, points=10, tolerance=buffer_edge.RAIL_BAND * 1.001)
    assert found[0][1] == 0.0 and found[-1][1] == 1.0


# ----------------------------------------------------------------------------
# Normalising
# ----------------------------------------------------------------------------

def ramp_wave(start_share=0.0, end_share=1.0, dip=0.02):
    """A straight rise from 1 ns to 2 ns, with a dip before it as the Miller charge gives"""
    time = np.linspace(0, 3e-9, 3001)
    share = np.clip((time - 1e-9) / 1e-9, 0, 1)
    share = np.where(time < 1e-9, -dip * np.sin(np.pi * time / 1e-9), share)
    share = start_share + (end_share - start_share) * share
    return Wave(time, share)


def test_normalised_edge_spans_one_unit_from_twenty_to_eighty():
    found = buffer_edge.normalise(ramp_wave(), 0.2, 0.8)
    points = tuple(zip(found.times, found.shares))
    assert found.unit == pytest.approx(0.6e-9)
    assert found.times[0] == 0.0
    assert edge.crossing(points, 0.8) - edge.crossing(points, 0.2) == pytest.approx(1.0)
    assert found.times[-1] == pytest.approx((1 - 2 * buffer_edge.RAIL_BAND) / 0.6)
    assert min(found.shares) >= 0


def test_edge_not_starting_at_its_rail_fails():
    with pytest.raises(EdgeError, match="does not start within"):
        buffer_edge.normalise(ramp_wave(start_share=0.01, dip=0), 0.2, 0.8)


def test_edge_not_ending_at_its_rail_fails():
    with pytest.raises(EdgeError, match="does not end within"):
        buffer_edge.normalise(ramp_wave(end_share=0.99, dip=0), 0.2, 0.8)


# ----------------------------------------------------------------------------
# Load search
# ----------------------------------------------------------------------------

def linear(load):
    return 0.015 + 4 * load


def counted(measure):
    loads = []

    def measured(load):
        loads.append(load)
        return measure(load)

    return measured, loads


def test_search_finds_the_load():
    load, reached = buffer_edge.find_load(linear, 0.5)
    assert reached
    assert linear(load) == pytest.approx(0.5, rel=buffer_edge.SLEW_TOLERANCE)


def test_search_on_a_bent_slew():
    def bent(load):
        return 0.02 + 3 * load + 2 * load ** 2

    load, reached = buffer_edge.find_load(bent, 1.263)
    assert reached and bent(load) == pytest.approx(1.263, rel=buffer_edge.SLEW_TOLERANCE)


def test_search_stops_at_its_step_count():
    measured, loads = counted(linear)
    buffer_edge.find_load(measured, 0.5)
    steps = len(loads)
    assert buffer_edge.find_load(linear, 0.5, steps=steps)[1]
    with pytest.raises(EdgeError, match=f"within {steps - 1} transients"):
        buffer_edge.find_load(linear, 0.5, steps=steps - 1)


def test_target_faster_than_no_load_is_not_reached():
    assert buffer_edge.find_load(linear, 0.015) == (buffer_edge.LOAD_FLOOR_PF, False)
    assert buffer_edge.find_load(linear, linear(buffer_edge.LOAD_FLOOR_PF))[1]


def test_target_slower_than_the_ceiling_is_not_reached():
    past = linear(buffer_edge.LOAD_CEILING_PF) * 1.01
    assert buffer_edge.find_load(linear, past) == (buffer_edge.LOAD_CEILING_PF, False)
    assert buffer_edge.find_load(linear, linear(buffer_edge.LOAD_CEILING_PF) * 0.99)[1]


# ----------------------------------------------------------------------------
# Inputs of the generator
# ----------------------------------------------------------------------------

def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "sg13g2_buf_1.spice"
    netlist.write_text(".subckt nokit_buf X A VDD VSS\n.ends\n")
    with pytest.raises(EdgeError, match="no .subckt sg13g2_buf_1 line"):
        buffer_edge.read_ports(netlist)


def test_missing_netlist_stops_main_with_status_two(monkeypatch, capsys):
    monkeypatch.setattr(buffer_edge, "NETLIST", Path("build") / "kit" / "extracted" / "nokit.spice")
    assert buffer_edge.main([]) == 2
    message = capsys.readouterr().err
    assert message.count("\n") == 1
    assert "nokit.spice is missing" in message and buffer_edge.EXTRACT in message


def test_no_workers_stops_main_with_status_two(capsys):
    assert buffer_edge.main(["--workers", "0"]) == 2
    assert "at least one" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Stored edge against ngspice
# ----------------------------------------------------------------------------

def reference_deviation(folder):
    loaded = spec.load()
    corners = {corner.name: corner for corner in loaded.corners}
    worker = buffer_edge.Worker(folder, ROOT / buffer_edge.NETLIST, corners, loaded.characterisation)
    found = worker.measure(buffer_edge.REFERENCE_CORNER, buffer_edge.REFERENCE_RISING, GRID.nominal_slew_ns)
    assert found.reached
    return buffer_edge.deviation(found.edge.times, found.edge.shares, edge.read(STORED))


def test_stored_edge_holds_to_buf_1(tmp_path):
    assert (ROOT / buffer_edge.NETLIST).is_file(), f"run `{buffer_edge.EXTRACT}`"
    missed = run_in_child(reference_deviation, str(tmp_path))
    assert missed <= STATED_ERROR, f"the stored edge misses buf_1 by {missed:.4f} of the swing"


# ----------------------------------------------------------------------------
# Second simulation of the edge
# ----------------------------------------------------------------------------

INVERTER      = "sg13g2_inv_1"
CORNER        = spec.load().corner("typ_1p20V_25C")
REFERENCE     = Path("build") / "reference" / f"kit_reference_{CORNER.name}.lib"
CHAIN_SLEW_NS = 0.6408
CHAIN_LOAD_PF = 0.3
CHAIN_STEPS   = 16              # transients of one load search
BOUND         = 0.02            # share of the Liberty entry
PENDING       = ROOT / "signoff" / "pending"

# The falling input misses its bound, since the stored edge mirrors buf_1's rising output
# and buf_1 falls faster. The miss stands while signoff/pending lists it under this key.
LISTED_MISS   = ("case:falling_input_edge", "cell_rise")

# Tables of inv_1 for a rising and a falling input, delay then transition
TABLES = {True:  ("cell_fall", "fall_transition"),
          False: ("cell_rise", "rise_transition")}


def share_off(measured, entry):
    """Share by which a measured figure misses its Liberty entry"""
    if not (math.isfinite(measured) and math.isfinite(entry) and entry > 0):
        raise ValueError(f"{measured!r} cannot be held against an entry of {entry!r}")
    return (measured - entry) / entry


def agrees(measured, entry, bound=BOUND):
    return abs(share_off(measured, entry)) <= bound


def characterised(kind, path=ROOT / REFERENCE):
    """Entry in ns of inv_1's table kind from A to Y at the chain's slew and load"""
    library = liberty.read(path)
    pin = library.child("cell", INVERTER).child("pin", "Y")
    timings = [group for group in pin.children("timing") if group.text("related_pin", "") == "A"]
    tables = [table for timing in timings for table in timing.children(kind)]
    if len(tables) != 1:
        raise LibertyError(f"{path}: {INVERTER} has {len(tables)} {kind} tables from A to Y, not 1")
    try:
        return liberty.table(tables[0], library).entry(CHAIN_SLEW_NS, CHAIN_LOAD_PF)
    except LibertyError as error:
        raise LibertyError(f"{path}: {kind} of {INVERTER} has no entry at {CHAIN_SLEW_NS} ns "
                           f"and {CHAIN_LOAD_PF} pF ({error})") from None


def pending_keys(path=PENDING):
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} is missing")
    rows = [line.split() for line in Path(path).read_text().splitlines()]
    return {row[0] for row in rows if row and not row[0].startswith("#")}


def allowed_misses(path=PENDING):
    key, kind = LISTED_MISS
    return {kind} if key in pending_keys(path) else set()


def test_listed_miss_follows_its_pending_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"# {LISTED_MISS[0]} in a comment\nnokit:routed    a reason\n")
    assert allowed_misses(path) == set()
    path.write_text(f"{LISTED_MISS[0]}    a reason\n")
    assert allowed_misses(path) == {LISTED_MISS[1]}
    with pytest.raises(FileNotFoundError):
        allowed_misses(tmp_path / "nokit")


def test_comparison_holds_two_percent_either_way():
    for share in (0.021, -0.021):
        assert not agrees(0.8 * (1 + share), 0.8)
    for share in (0.019, -0.019):
        assert agrees(0.8 * (1 + share), 0.8)


@pytest.mark.parametrize("measured, entry", [(0.8, 0.0), (0.8, -0.8), (0.8, math.nan), (math.nan, 0.8)])
def test_comparison_of_a_garbled_figure_fails(measured, entry):
    with pytest.raises(ValueError, match="cannot be held against"):
        agrees(measured, entry)


def test_missing_reference_library_fails(tmp_path):
    with pytest.raises(LibertyError, match="is missing"):
        characterised("cell_fall", tmp_path / "nokit_reference.lib")


def small_library(path, slews):
    path.write_text(f"""library (nokit) {{
  cell ({INVERTER}) {{
    pin (Y) {{
      timing () {{
        related_pin : "A";
        cell_fall (delay) {{
          index_1 ("{slews[0]}, {slews[1]}");
          index_2 ("0.001, {CHAIN_LOAD_PF}");
          values ("0.1, 0.2", "0.3, 0.4");
        }}
      }}
    }}
  }}
}}
""")
    return path


def test_reader_takes_the_entry_at_the_chain_point(tmp_path):
    path = small_library(tmp_path / "nokit_reference.lib", (GRID.nominal_slew_ns, CHAIN_SLEW_NS))
    assert characterised("cell_fall", path) == 0.4


def test_entry_off_the_slew_index_fails(tmp_path):
    path = small_library(tmp_path / "nokit_reference.lib", (GRID.nominal_slew_ns, 1.263))
    with pytest.raises(LibertyError, match=f"no entry at {CHAIN_SLEW_NS} ns"):
        characterised("cell_fall", path)


def test_missing_table_fails(tmp_path):
    path = small_library(tmp_path / "nokit_reference.lib", (GRID.nominal_slew_ns, CHAIN_SLEW_NS))
    with pytest.raises(LibertyError, match="0 fall_transition tables"):
        characterised("fall_transition", path)


# Bench

@dataclass(frozen=True)
class ChainEdge:
    rising:     bool                # of x, the input of inv_1
    load:       float               # pF beside inv_1
    slew:       float               # ns at x
    delay:      float               # ns from x to y at their 50 % crossings
    transition: float               # ns at y
    transients: int


def chain_deck():
    """A ramp on a into buf_1, which drives inv_1 and cx on x, and inv_1 into cy on y"""
    buffer_netlist = (ROOT / buffer_edge.NETLIST).resolve()
    inverter_netlist = buffer_netlist.with_name(f"{INVERTER}.spice")
    buffer_nodes = {"A": "a", "X": "x", "VDD": "vdd", "VSS": "vss"}
    inverter_nodes = {"A": "x", "Y": "y", "VDD": "vdd", "VSS": "vss"}
    buffer_ports = buffer_edge.read_ports(buffer_netlist)
    inverter_ports = characterise.read_ports(inverter_netlist, INVERTER)
    assert sorted(inverter_ports) == sorted(inverter_nodes), f"{INVERTER} has ports {inverter_ports}"
    return [
        f"* {buffer_edge.CELL} into {INVERTER} at {CORNER.name}",
        f".lib cornerMOSlv.lib mos_{CORNER.process}",
        f".include {buffer_netlist}",
        f".include {inverter_netlist}",
        f".option temp={CORNER.temp:g} {buffer_edge.SOLVER_OPTIONS}",
        f"vvdd vdd 0 {CORNER.vdd:g}",
        "vvss vss 0 0",
        "va a 0 pwl(0 0 1 0)",
        f"xbuffer {' '.join(buffer_nodes[port.upper()] for port in buffer_ports)} {buffer_edge.CELL}",
        "cx x 0 1f",
        f"xinverter {' '.join(inverter_nodes[port] for port in inverter_ports)} {INVERTER}",
        f"cy y 0 {CHAIN_LOAD_PF * 1e-12:.6g}",
        ".save v(x) v(y)",
        ".end",
    ]


def chain_crossing(run, name, share, rising):
    """Time in ns of the last crossing of share of VDD"""
    return characterise.last_crossing(run["time"], run[name], share * CORNER.vdd, rising,
                                      run["time"][0], run["time"][-1]) * 1e9


def chain_transition(run, name, rising):
    lower, upper = GRID.slew_lower_percent / 100, GRID.slew_upper_percent / 100
    return abs(chain_crossing(run, name, upper, rising) - chain_crossing(run, name, lower, rising))


def chain_edge(session, rising):
    """Edge of inv_1 behind buf_1, with the capacitor on x that gives the chain's slew

    A slow ramp into buf_1 gives at most about 80 ps at its output, so the ramp stays at
    the nominal slew and the capacitor sets the slew.
    """
    vdd = CORNER.vdd
    start = buffer_edge.START_NS * 1e-9
    ramp = GRID.nominal_slew_ns * 1e-9 * 100 / (GRID.slew_upper_percent - GRID.slew_lower_percent)
    before, after = (0.0, vdd) if rising else (vdd, 0.0)
    session.command("alter @va[pwl] = " + characterise.pwl(((0, before), (start, before),
                                                             (start + ramp, after), (1, after))))
    runs = {}

    def input_slew(load):
        session.command(f"alter cx = {load * 1e-12:.6g}")
        settle = buffer_edge.SETTLE_NS + buffer_edge.SETTLE_NS_PER_PF * (load + CHAIN_LOAD_PF)
        run = session.transient(start + ramp + settle * 1e-9, ["x", "y"],
                                max_step=CHAIN_SLEW_NS * 1e-9 / buffer_edge.STEPS_PER_SLEW)
        for name, rail in (("x", after), ("y", vdd - after)):
            assert abs(run[name][-1] - rail) <= characterise.SETTLED_SHARE * vdd, \
                f"{name} is at {run[name][-1]:.3f} V, not {rail:g} V, {settle:.3g} ns after the ramp"
        runs[load] = run
        return chain_transition(run, "x", rising)

    load, reached = buffer_edge.find_load(input_slew, CHAIN_SLEW_NS, steps=CHAIN_STEPS)
    run = runs[load]
    assert reached, f"x reaches {chain_transition(run, 'x', rising):.4f} ns at most, not {CHAIN_SLEW_NS} ns"
    delay = chain_crossing(run, "y", 0.5, not rising) - chain_crossing(run, "x", 0.5, rising)
    return ChainEdge(rising, load, chain_transition(run, "x", rising), delay,
                     chain_transition(run, "y", not rising), len(runs))


def chain_run(folder):
    session = Session(folder)
    session.load(chain_deck())
    return [chain_edge(session, rising) for rising in (True, False)]


def test_inverter_behind_buf_1_meets_its_entries(tmp_path):
    for cell in (buffer_edge.CELL, INVERTER):
        netlist = buffer_edge.NETLIST.with_name(f"{cell}.spice")
        assert (ROOT / netlist).is_file(), f"run `make {netlist}`"
    assert (ROOT / REFERENCE).is_file(), f"run `make {REFERENCE}`"
    entries = {rising: [characterised(kind) for kind in kinds] for rising, kinds in TABLES.items()}
    found = run_in_child(chain_run, str(tmp_path))

    # Figures against the characteriser
    lines = [f"{'x':<5} {'cx pF':>7} {'runs':>4} {'slew ns':>8} {'table':<16} "
             f"{'ngspice':>8} {'entry':>8} {'off':>7}"]
    misses = []
    for item in found:
        measured = (item.delay, item.transition)
        for kind, value, entry in zip(TABLES[item.rising], measured, entries[item.rising]):
            lines.append(f"{'rise' if item.rising else 'fall':<5} {item.load:>7.4f} {item.transients:>4} "
                         f"{item.slew:>8.4f} {kind:<16} {value:>8.4f} {entry:>8.4f} "
                         f"{share_off(value, entry):>+7.2%}")
            if not agrees(value, entry):
                misses.append(kind)
    print("\n".join(lines))

    # A listed miss that is gone fails too, so that its row goes with it
    allowed = allowed_misses()
    assert set(misses) == allowed, (f"beyond {BOUND:.0%} of {REFERENCE.name}: {', '.join(misses) or 'none'}; "
                                    f"listed in signoff/pending: {', '.join(sorted(allowed)) or 'none'}\n"
                                    + "\n".join(lines))
