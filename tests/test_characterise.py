# ============================================================================
# test_characterise.py    Tests of the ngspice characteriser
# ============================================================================

import itertools
from pathlib import Path

import numpy as np
import pytest

from vela_carry import liberty, logic, spec
from vela_carry.models import characterise
from vela_carry.models.characterise import (CharacteriseError, Edge, Job, Leakage, Point, Result, Worker,
                                            arcs, integral, internal_energy, last_crossing, pin_capacitance,
                                            plan, point_table, quiet_capacitance, read_cell, read_ports,
                                            settled, state_leakage)
from vela_carry.ngspice import NgspiceError, Session

from test_ngspice import run_in_child

ROOT   = Path(__file__).resolve().parents[1]
SPEC   = spec.load()
GRID   = SPEC.characterisation
TYP    = SPEC.corner("typ_1p20V_25C")
CELLS  = ("vc_maj3_x1", "vc_ha_x1", "vc_fa_mirror_x1", "vc_fa_mirror_ts")
SHAPE  = characterise.input_shape(GRID.input_waveform, GRID)
RAMP   = characterise.input_shape("ramp", GRID)


def extracted(name):
    return ROOT / "build" / "extracted" / f"{name}.spice"


def kit_extracted(name):
    return ROOT / "build" / "kit" / "extracted" / f"{name}.spice"


def abstract(name):
    return ROOT / "build" / "lef" / f"{name}.lef"


def cell(name):
    return read_cell(name, extracted(name), abstract(name))


def edited_netlist(tmp_path, name, old, new, count=1):
    text = extracted(name).read_text()
    assert text.count(old) >= count
    path = tmp_path / f"{name}.spice"
    path.write_text(text.replace(old, new, count))
    return path


# ----------------------------------------------------------------------------
# Cells and arcs
# ----------------------------------------------------------------------------

def test_full_adder_ports_and_function():
    adder = cell("vc_fa_mirror_x1")
    assert adder.inputs == ("A", "B", "CI")
    assert adder.outputs == ("S", "CO")
    assert adder.output_values({"A": 1, "B": 1, "CI": 0}) == {"S": False, "CO": True}
    assert adder.output_values({"A": 1, "B": 1, "CI": 1}) == {"S": True, "CO": True}


def test_sum_arcs_take_the_sense_of_each_side_state():
    adder = cell("vc_fa_mirror_x1")
    senses = {side: [(arc.output, arc.sense) for arc in arcs(adder, "A", side)]
              for side in characterise.side_states(adder, "A")}
    assert senses[(("B", 0), ("CI", 0))] == [("S", "positive_unate")]
    assert senses[(("B", 0), ("CI", 1))] == [("S", "negative_unate"), ("CO", "positive_unate")]
    assert senses[(("B", 1), ("CI", 0))] == [("S", "negative_unate"), ("CO", "positive_unate")]
    assert senses[(("B", 1), ("CI", 1))] == [("S", "positive_unate")]


def test_plan_gives_quiet_states_the_slews_alone():
    majority = cell("vc_maj3_x1")
    jobs = plan(majority, TYP, GRID)
    assert len(jobs) == 3 * 4
    slews, loads = len(GRID.slews_ns), len(GRID.loads_pf)
    full = [job for job in jobs if len(job.points) == slews * loads]
    quiet = [job for job in jobs if len(job.points) == slews]
    assert len(full) == 6 and len(quiet) == 6
    assert quiet[0].points == tuple((slew, GRID.nominal_load_pf) for slew in GRID.slews_ns)
    assert sum(len(job.points) for job in jobs) == 6 * slews * loads + 6 * slews


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="signoff extract"):
        read_cell("vc_maj3_x1", tmp_path / "vc_maj3_x1.spice", abstract("vc_maj3_x1"))


def test_netlist_without_subckt_fails(tmp_path):
    path = edited_netlist(tmp_path, "vc_maj3_x1", ".subckt vc_maj3_x1", ".subckt vc_maj3_x2")
    with pytest.raises(CharacteriseError, match="no .subckt vc_maj3_x1"):
        read_ports(path, "vc_maj3_x1")


def test_netlist_without_ends_fails(tmp_path):
    path = edited_netlist(tmp_path, "vc_maj3_x1", ".ends", "* cut")
    with pytest.raises(CharacteriseError, match="no .ends"):
        read_ports(path, "vc_maj3_x1")


def test_netlist_without_supply_fails(tmp_path):
    path = edited_netlist(tmp_path, "vc_maj3_x1", " VSS\n", " GND\n")
    with pytest.raises(CharacteriseError, match="no VSS port"):
        read_cell("vc_maj3_x1", path, abstract("vc_maj3_x1"))


def test_netlist_without_output_fails(tmp_path):
    path = edited_netlist(tmp_path, "vc_maj3_x1", " X VDD", " Y VDD")
    with pytest.raises(CharacteriseError, match="no output port X"):
        read_cell("vc_maj3_x1", path, abstract("vc_maj3_x1"))


def test_netlist_without_devices_fails(tmp_path):
    text = extracted("vc_maj3_x1").read_text()
    path = tmp_path / "vc_maj3_x1.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("X")) + "\n")
    with pytest.raises(CharacteriseError, match="holds no sg13 device"):
        read_cell("vc_maj3_x1", path, abstract("vc_maj3_x1"))


def test_cell_without_function_fails():
    with pytest.raises(CharacteriseError, match="no function"):
        read_cell("vc_fa_mirror_x3", extracted("vc_fa_mirror_x1"), abstract("vc_fa_mirror_x1"))


def test_ramp_shape_spans_one_unit_from_twenty_to_eighty():
    # 20 to 80 % is 0.6 of the swing, so the whole ramp is 1 / 0.6 of its slew
    assert RAMP == ((0.0, 0.0), (pytest.approx(1 / 0.6), 1.0))


def test_unknown_input_waveform_fails():
    with pytest.raises(CharacteriseError, match="'nokit' is neither ramp nor buf_1"):
        characterise.input_shape("nokit", GRID)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="corner typ_1p20V_30C is not a"):
        characterise.characterise(["vc_maj3_x1"], ["typ_1p20V_30C"], tmp_path, 1)


def test_no_worker_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="0 workers"):
        characterise.characterise(["vc_maj3_x1"], ["typ_1p20V_25C"], tmp_path, 0)


# ----------------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------------

def test_last_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.2, 1.0, 1.2])
    assert last_crossing(time, wave, 0.6, True, 0.0, 3.0) == pytest.approx(1.5)


def test_last_crossing_takes_the_last_after_a_glitch():
    time = np.arange(7.0)
    wave = np.array([0.0, 1.0, 0.0, 0.0, 0.5, 1.0, 1.0])
    assert last_crossing(time, wave, 0.5, True, 0.0, 6.0) == pytest.approx(4.0)
    assert last_crossing(time, wave, 0.5, False, 0.0, 6.0) == pytest.approx(1.5)


def test_last_crossing_of_the_wrong_sense_fails():
    time = np.arange(4.0)
    wave = np.array([1.0, 1.0, 0.0, 0.0])
    with pytest.raises(CharacteriseError, match="no rising crossing"):
        last_crossing(time, wave, 0.5, True, 0.0, 3.0)


def test_last_crossing_on_the_interval_that_ends_at_stop():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 0.0, 1.0])
    assert last_crossing(time, wave, 0.5, True, 0.0, 2.0) == pytest.approx(1.5)


def test_last_crossing_in_a_window_of_two_samples():
    time = np.array([0.0, 1.0])
    wave = np.array([0.0, 1.0])
    assert last_crossing(time, wave, 0.5, True, 0.0, 1.0) == pytest.approx(0.5)


def test_crossing_past_the_window_is_not_seen():
    time = np.arange(5.0)
    wave = np.array([0.0, 0.0, 0.0, 1.0, 1.0])
    with pytest.raises(CharacteriseError, match="no rising crossing"):
        last_crossing(time, wave, 0.5, True, 0.0, 2.4)


def test_output_at_the_edge_of_the_band_has_settled():
    buffer = characterise.Cell("buffer", Path("buffer.spice"), ("A", "X", "VDD", "VSS"), ("A",), ("X",),
                               {"X": logic.parse("A")}, 1.0, {"X": "A"}, 2)
    band = characterise.SETTLED_SHARE * TYP.vdd

    def held(value):
        waves = {"time": np.array([0.0, 1e-9]), "x": np.array([value, value])}
        return settled(waves, buffer, {"A": 0}, TYP, 0.5e-9)[0]

    assert held(band)
    assert not held(band * 1.001)


def test_integral_interpolates_its_ends():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 2.0, 2.0])
    # Area from 0.5 to 1.5: triangle part 0.75 plus rectangle 1.0
    assert integral(time, wave, 0.5, 1.5) == pytest.approx(1.75)


def test_internal_energy_takes_the_mean_of_both_supplies():
    point = Point(0.1, 0.02, None, None, 2e-9)
    edge = Edge(True, moved={"X": 1.2, "Y": 0.0}, supply_energy=100e-15, ground_energy=40e-15)
    # Mean of 100 and 40 fJ, less 1 nW for 2 ns, less half of 20 fF swung by 1.2 V from 1.2 V
    expected = 70e-15 - 1e-9 * 2e-9 - 20e-15 * 1.2 * 1.2 / 2
    assert internal_energy(point, edge, TYP, 1e-9, 2e-9) == pytest.approx(expected)

    # A falling load takes the same half, from the other supply
    edge = Edge(False, moved={"X": 0.0, "Y": 1.2}, supply_energy=40e-15, ground_energy=100e-15)
    assert internal_energy(point, edge, TYP, 1e-9, 2e-9) == pytest.approx(expected)


def test_internal_energy_takes_the_swing_of_a_load_short_of_its_rail():
    point = Point(0.1, 0.3, None, None, 2e-9)
    edge = Edge(True, moved={"X": 1.18}, supply_energy=500e-15, ground_energy=100e-15)
    # 300 fF swung by 1.18 V from a 1.2 V supply, not the whole CV^2
    expected = 300e-15 - 300e-15 * 1.2 * 1.18 / 2
    assert internal_energy(point, edge, TYP, 0.0, 2e-9) == pytest.approx(expected)


def test_swing_counts_towards_the_new_rail():
    time = np.arange(6.0)
    # Dips below its start, then rises past VDD
    wave = np.array([0.1, -0.1, 0.6, 1.1, 1.3, 1.2])
    assert characterise.swing(time, wave, 0.0, 5.0, 1.2, True) == pytest.approx(1.1)
    # From 2.5 (0.85 V) to a window end short of the rail
    assert characterise.swing(time, wave, 2.5, 3.0, 1.2, True) == pytest.approx(0.25)
    # A falling load swings nothing upwards
    assert characterise.swing(time, wave[::-1], 0.0, 5.0, 1.2, True) == 0.0

    # The falling load counts down to zero, not to its dip below it
    assert characterise.swing(time, wave[::-1], 0.0, 5.0, 1.2, False) == pytest.approx(1.2)
    assert characterise.swing(time, wave[::-1], 2.5, 3.0, 1.2, False) == pytest.approx(0.25)
    assert characterise.swing(time, wave, 0.0, 5.0, 1.2, False) == pytest.approx(0.1)


def test_state_leakage_is_the_mean_of_both_supplies_over_both_states():
    majority = cell("vc_maj3_x1")
    leakage = {state: Leakage(total=0.0, supply=0.0) for state in itertools.product((0, 1), repeat=3)}
    leakage[(0, 1, 0)] = Leakage(total=30e-12, supply=10e-12)
    leakage[(1, 1, 0)] = Leakage(total=70e-12, supply=50e-12)
    # A moves from 0 to 1 with B high and C low: (10 + 30 + 50 + 70) / 4 pW
    assert state_leakage(majority, leakage, (("B", 1), ("C", 0)), "A") == pytest.approx(40e-12)


# ----------------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------------

def charge_result(pin, side, moving, nominal_ff, others_ff=()):
    """A result whose rise and fall take nominal_ff at the nominal point and others_ff elsewhere"""
    vdd = TYP.vdd
    points = [Point(GRID.nominal_slew_ns, GRID.nominal_load_pf,
                    Edge(True, input_charge=nominal_ff * 1e-15 * vdd),
                    Edge(False, input_charge=-nominal_ff * 1e-15 * vdd), 1e-9)]
    for index, value in enumerate(others_ff):
        points.append(Point(GRID.slews_ns[index], GRID.loads_pf[-1],
                            Edge(True, input_charge=value * 1e-15 * vdd),
                            Edge(False, input_charge=-value * 1e-15 * vdd), 1e-9))
    found = [characterise.Arc(pin, side, "X", "positive_unate")] if moving else []
    job = Job("vc_maj3_x1", TYP.name, pin, side, tuple((point.slew, point.load) for point in points))
    return Result(job, found, points, len(points), points[0])


@pytest.mark.parametrize("reverse", [False, True])
def test_capacitance_takes_the_states_that_move_an_output(reverse):
    results = [charge_result("A", (("B", 0), ("C", 1)), True, 2.0, (1.5, 2.5)),
               charge_result("A", (("B", 1), ("C", 0)), True, 4.0, (3.0, 4.5)),
               charge_result("A", (("B", 0), ("C", 0)), False, 1.0, (0.5,)),
               charge_result("B", (("A", 0), ("C", 1)), True, 9.0)]
    if reverse:
        results.reverse()
    entry = pin_capacitance(results, "A", TYP.vdd)

    # Mean of 2 and 4 fF; the quiet 1 fF and pin B stay out
    assert entry["capacitance"] == pytest.approx(0.003)
    assert entry["rise_capacitance"] == pytest.approx(0.003)
    assert entry["fall_capacitance"] == pytest.approx(0.003)

    # Ranges over every grid point of the moving states
    assert entry["rise_range"] == pytest.approx((0.0015, 0.0045))
    assert entry["fall_range"] == pytest.approx((0.0015, 0.0045))
    assert quiet_capacitance(results, "A", TYP.vdd) == pytest.approx(0.001)


def test_pin_that_moves_no_output_has_no_capacitance():
    results = [charge_result("A", (("B", 0), ("C", 0)), False, 1.0)]
    with pytest.raises(CharacteriseError, match="input A moves no output"):
        pin_capacitance(results, "A", TYP.vdd)
    assert quiet_capacitance([charge_result("A", (("B", 0), ("C", 1)), True, 2.0)], "A", TYP.vdd) is None


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def grid_points(slews, loads):
    return [Point(slew, load, Edge(True, delay={"X": slew + load}), Edge(False), 1e-9)
            for slew in slews for load in loads]


def test_point_table_rows_by_slew():
    points = grid_points(GRID.slews_ns, GRID.loads_pf)
    rows = point_table(points, GRID, lambda point: point.rise.delay["X"])
    assert rows[1][0] == pytest.approx(GRID.slews_ns[1] + GRID.loads_pf[0])
    assert rows[0][1] == pytest.approx(GRID.slews_ns[0] + GRID.loads_pf[1])


def test_point_just_past_the_grid_edge_fails():
    slews = GRID.slews_ns[:-1] + (GRID.slews_ns[-1] + 0.0001,)
    with pytest.raises(CharacteriseError, match=f"no result at slew {GRID.slews_ns[-1]} ns"):
        point_table(grid_points(slews, GRID.loads_pf), GRID, lambda point: 0)


def test_load_just_past_the_grid_edge_fails():
    loads = GRID.loads_pf[:-1] + (GRID.loads_pf[-1] + 0.0001,)
    with pytest.raises(CharacteriseError, match=f"load {GRID.loads_pf[-1]} pF"):
        point_table(grid_points(GRID.slews_ns, loads), GRID, lambda point: 0)


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

def nominal_run(folder, netlist):
    majority = read_cell("vc_maj3_x1", netlist, abstract("vc_maj3_x1"))
    worker = Worker(folder, {majority.name: majority}, {TYP.name: TYP}, GRID, SHAPE)
    job = Job("vc_maj3_x1", TYP.name, "A", (("B", 1), ("C", 0)),
              ((GRID.nominal_slew_ns, GRID.nominal_load_pf),))
    try:
        return worker.run(job), worker.leakage("vc_maj3_x1", TYP.name)
    except NgspiceError as error:
        return str(error), None


def test_one_point_of_the_majority_cell(tmp_path):
    result, powers = run_in_child(nominal_run, str(tmp_path), extracted("vc_maj3_x1"))
    point = result.nominal
    assert [arc.output for arc in result.arcs] == ["X"]
    for edge in (point.rise, point.fall):
        assert 0.02e-9 < edge.delay["X"] < 1e-9
        assert 0.02e-9 < edge.transition["X"] < 1e-9

    # A swings the gates of four devices, a few fF
    assert 1e-15 < point.rise.input_charge / TYP.vdd < 10e-15
    assert 1e-15 < -point.fall.input_charge / TYP.vdd < 10e-15

    # Leakage in every state
    assert len(powers) == 8
    assert all(0 < power.supply <= power.total < 1e-8 for power in powers.values())

    # Inputs held low feed nothing, inputs held high feed their gates
    assert powers[(0, 0, 0)].total == powers[(0, 0, 0)].supply
    assert powers[(1, 1, 1)].total > powers[(1, 1, 1)].supply


def test_garbled_netlist_fails_in_ngspice(tmp_path):
    path = edited_netlist(tmp_path, "vc_maj3_x1", " sg13_lv_nmos ", " sg13_lv_nmos_nokit ")
    message, _ = run_in_child(nominal_run, str(tmp_path / "worker"), path)
    assert isinstance(message, str) and "ngspice could not read the circuit" in message


# ----------------------------------------------------------------------------
# Libraries
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module", params=[corner.name for corner in SPEC.corners])
def library(request):
    return liberty.read(ROOT / "lib" / f"vela_carry_{request.param}.lib")


def test_library_limits_sit_at_the_table_edges(library):
    for cell_group in library.children("cell"):
        for pin in cell_group.children("pin"):
            if pin.text("direction") == "output":
                assert pin.number("max_capacitance") == GRID.loads_pf[-1]
                assert pin.number("max_transition") == GRID.slews_ns[-1]


def test_each_cell_has_its_own_footprint(library):
    footprints = [group.text("cell_footprint") for group in library.children("cell")]
    assert sorted(footprints) == sorted(CELLS)


def test_template_writes_a_readable_library():
    slews, loads = len(GRID.slews_ns), len(GRID.loads_pf)
    table = [[0.1 * (row + 1) + 0.01 * column for column in range(loads)] for row in range(slews)]
    timing = {"related_pin": "A", "when": "", "sdf_cond": "", "sense": "negative_unate",
              "cell_rise": table, "rise_transition": table, "cell_fall": table, "fall_transition": table}
    entry = {"name": "nokit_inv", "area": 5.4, "footprint": "nokit_inv", "leakage": 50.0,
             "leakage_states": [{"when": "!A", "value": 40.0}, {"when": "A", "value": 60.0}],
             "inputs": [{"name": "A", "capacitance": 0.003, "rise_capacitance": 0.003,
                         "fall_capacitance": 0.003, "rise_range": (0.002, 0.004),
                         "fall_range": (0.002, 0.004),
                         "powers": [{"when": "!B", "rise_power": [0.001] * slews, "fall_power": [0.002] * slews}]}],
             "outputs": [{"name": "Y", "function": "!A", "timings": [timing],
                          "powers": [{"related_pin": "A", "when": "", "rise_power": table,
                                      "fall_power": table}]}]}
    text = characterise.render(TYP, GRID, [entry], "test")
    library = liberty.parse(text)
    cell_group = library.child("cell", "nokit_inv")
    group = cell_group.child("pin", "Y").children("timing")[0]
    assert "when" not in group.attributes and "sdf_cond" not in group.attributes
    assert liberty.table(group.children("cell_fall")[0], library).entry(GRID.slews_ns[1], GRID.loads_pf[2]) \
        == pytest.approx(0.22)

    # Own energy of the input
    power, = cell_group.child("pin", "A").children("internal_power")
    assert power.text("when") == "!B"
    values = power.children("fall_power")[0].attributes["values"]
    assert [float(value) for value in values[0].split(",")] == [0.002] * slews

    # Every closing brace sits at its group's indentation
    depth = 0
    for line in text.splitlines():
        if line.strip() == "}":
            depth -= 1
            assert line == "  " * depth + "}", line
        else:
            depth += line.count("{") - line.count("}")


# ----------------------------------------------------------------------------
# Output loads
# ----------------------------------------------------------------------------

def sum_delay_with_carry_load(folder, carry_load_pf):
    """Delay of A rising to S falling in vc_ha_x1, B high, with its own load on CO"""
    half = read_cell("vc_ha_x1", extracted("vc_ha_x1"), abstract("vc_ha_x1"))
    worker = Worker(folder, {half.name: half}, {TYP.name: TYP}, GRID, SHAPE)
    worker.bench(half.name, TYP.name)
    session = worker.session
    characterise.set_level(session, "B", TYP.vdd)
    session.command(f"alter cs = {GRID.nominal_load_pf * 1e-12:.6g}")
    session.command(f"alter cco = {carry_load_pf * 1e-12:.6g}")
    ramp = GRID.nominal_slew_ns * 1e-9 * 100 / (GRID.slew_upper_percent - GRID.slew_lower_percent)
    session.command("alter @va[pwl] = " + characterise.pwl(((0, 0), (1e-10, 0), (1e-10 + ramp, TYP.vdd),
                                                           (1, TYP.vdd))))
    waves = session.transient(8e-9, ["s"], max_step=0.05e-9)
    crossing = last_crossing(waves["time"], waves["s"], TYP.vdd / 2, False, 1e-10, 8e-9)
    return crossing - (1e-10 + ramp / 2)


def test_sum_of_the_half_adder_ignores_the_carry_load(tmp_path):
    light = run_in_child(sum_delay_with_carry_load, str(tmp_path / "light"), GRID.nominal_load_pf)
    heavy = run_in_child(sum_delay_with_carry_load, str(tmp_path / "heavy"), GRID.loads_pf[-1])
    # An output pin that drove a gate inside the cell moved S by more than four times
    assert heavy == pytest.approx(light, rel=0.05), (light, heavy)


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def kit_cell(name):
    return read_cell(name, kit_extracted(name), characterise.abstract(name))


def test_kit_cells_take_function_and_size_from_the_kit():
    inverter = kit_cell("sg13g2_inv_1")
    assert (inverter.inputs, inverter.outputs) == (("A",), ("Y",))
    assert inverter.output_values({"A": 0}) == {"Y": True}
    assert inverter.area == pytest.approx(1.44 * 3.78)
    nand = kit_cell("sg13g2_nand2_1")
    assert nand.output_values({"A": 1, "B": 1}) == {"Y": False}
    assert nand.output_values({"A": 0, "B": 1}) == {"Y": True}


def test_kit_cell_missing_from_the_kit_fails():
    with pytest.raises(CharacteriseError, match="no cell sg13g2_inv_nokit"):
        read_cell("sg13g2_inv_nokit", kit_extracted("sg13g2_inv_1"), characterise.abstract("sg13g2_inv_1"))


def inverter_point(folder, shape):
    inverter = kit_cell("sg13g2_inv_1")
    worker = Worker(folder, {inverter.name: inverter}, {TYP.name: TYP}, GRID, shape)
    job = Job(inverter.name, TYP.name, "A", (), ((GRID.nominal_slew_ns, GRID.nominal_load_pf),))
    return worker.run(job), worker.leakage(inverter.name, TYP.name)


def inverter_energies(result, leakage):
    point = result.nominal
    leak = state_leakage(kit_cell("sg13g2_inv_1"), leakage, (), "A")
    return (internal_energy(point, point.rise, TYP, leak, point.window),
            internal_energy(point, point.fall, TYP, leak, point.window))


def test_inverter_shares_its_energy_between_both_edges(tmp_path):
    result, leakage = run_in_child(inverter_point, str(tmp_path), SHAPE)
    rise, fall = inverter_energies(result, leakage)
    assert rise > 0 and fall > 0
    assert abs(rise - fall) <= 0.3 * max(rise, fall), (rise, fall)

    # Commit 74c4bf9 took each edge's energy from VDD alone, less VDD's leakage and
    # the charge that VDD put on the load, which only the falling input raises
    point = result.nominal
    supply = (leakage[(0,)].supply + leakage[(1,)].supply) / 2
    first = (point.rise.supply_energy + point.fall.supply_energy - 2 * supply * point.window
             - point.load * 1e-12 * TYP.vdd * point.fall.moved["Y"])
    assert rise + fall == pytest.approx(first, rel=0.05)


def hand_energies(folder):
    """Rise and fall energy of the inverter from its two supply currents, in a deck of its own"""
    session = Session(folder)
    ramp = GRID.nominal_slew_ns * 1e-9 * 100 / (GRID.slew_upper_percent - GRID.slew_lower_percent)
    load = GRID.nominal_load_pf * 1e-12
    session.load([
        "* inverter energy by hand",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {kit_extracted('sg13g2_inv_1')}",
        ".option temp=25 reltol=1e-6",
        "vvdd vdd 0 1.2",
        "vvss vss 0 0",
        f"va a 0 pwl(0 0 1n 0 {1e-9 + ramp:.6g} 1.2 4n 1.2 {4e-9 + ramp:.6g} 0)",
        f"cy y 0 {load:.6g}",
        "xdut y a vdd vss sg13g2_inv_1",
        ".end",
    ])
    waves = session.transient(7e-9, ["vvdd#branch", "vvss#branch"], max_step=0.01e-9)
    energies = []
    for start, stop in ((1e-9, 4e-9), (4e-9, 7e-9)):
        inside = (waves["time"] >= start) & (waves["time"] <= stop)
        time = waves["time"][inside]
        supply = -1.2 * np.trapezoid(waves["vvdd#branch"][inside], time)
        ground = 1.2 * np.trapezoid(waves["vvss#branch"][inside], time)
        energies.append((supply + ground) / 2 - load * 1.2 * 1.2 / 2)
    return energies


def test_inverter_energy_against_a_hand_calculation(tmp_path):
    result, leakage = run_in_child(inverter_point, str(tmp_path / "characterise"), RAMP)
    rise, fall = inverter_energies(result, leakage)

    # Leakage over 3 ns is below an attojoule here, so the hand sum leaves it in
    hand_rise, hand_fall = run_in_child(hand_energies, str(tmp_path / "hand"))
    assert rise == pytest.approx(hand_rise, rel=0.05)
    assert fall == pytest.approx(hand_fall, rel=0.05)


def inverter_charges(folder):
    """Input charge of the inverter over its rising edge, at the grid's two extremes, in C"""
    inverter = kit_cell("sg13g2_inv_1")
    worker = Worker(folder, {inverter.name: inverter}, {TYP.name: TYP}, GRID, SHAPE)
    job = Job(inverter.name, TYP.name, "A", (), ((GRID.slews_ns[0], GRID.loads_pf[-1]),
                                                 (GRID.slews_ns[-1], GRID.loads_pf[0])))
    cell, corner = worker.bench(job.cell, job.corner)
    found = arcs(cell, "A", ())
    return [worker.transient_point(cell, corner, job, slew, load, found)[0].rise.input_charge
            for slew, load in job.points]


def test_inverter_capacitance_spreads_over_the_grid(tmp_path):
    # A fast edge into a heavy load ends before Y moves, so less Miller charge flows during it.
    # The kit's range for this pin spans 21 %, and a charge taken over the whole window, as
    # commit 74c4bf9 took it, spread by 0.2 %.
    fast_heavy, slow_light = run_in_child(inverter_charges, str(tmp_path))
    assert fast_heavy < 0.9 * slow_light, (fast_heavy, slow_light)
