# ============================================================================
# test_characterise.py    Tests of the ngspice characteriser
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from vela_carry import liberty, spec
from vela_carry.models import characterise
from vela_carry.models.characterise import (CharacteriseError, Edge, Job, Point, Worker,
                                     arcs, integral, internal_energy, last_crossing,
                                     plan, point_table, read_cell, read_ports)
from vela_carry.ngspice import NgspiceError

from test_ngspice import run_in_child

ROOT   = Path(__file__).resolve().parents[1]
SPEC   = spec.load()
GRID   = SPEC.characterisation
TYP    = SPEC.corner("typ_1p20V_25C")
CELLS  = ("vc_maj3_x1", "vc_ha_x1", "vc_fa_mirror_x1", "vc_fa_mirror_ts")


def extracted(name):
    return ROOT / "build" / "extracted" / f"{name}.spice"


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
    full = [job for job in jobs if len(job.points) == 49]
    quiet = [job for job in jobs if len(job.points) == 7]
    assert len(full) == 6 and len(quiet) == 6
    assert quiet[0].points == tuple((slew, GRID.nominal_load_pf) for slew in GRID.slews_ns)
    assert sum(len(job.points) for job in jobs) == 6 * 49 + 6 * 7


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


def test_crossing_past_the_window_is_not_seen():
    time = np.arange(5.0)
    wave = np.array([0.0, 0.0, 0.0, 1.0, 1.0])
    with pytest.raises(CharacteriseError, match="no rising crossing"):
        last_crossing(time, wave, 0.5, True, 0.0, 2.4)


def test_integral_interpolates_its_ends():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 2.0, 2.0])
    # Area from 0.5 to 1.5: triangle part 0.75 plus rectangle 1.0
    assert integral(time, wave, 0.5, 1.5) == pytest.approx(1.75)


def test_internal_energy_subtracts_leakage_and_charged_loads():
    point = Point(0.1, 0.02, None, None, 2e-9)
    edge = Edge(True, raised={"X": 1.2, "Y": 0.0}, energy=100e-15)
    # 100 fJ less 1 nW for 2 ns less one load of 20 fF charged to 1.2 V
    expected = 100e-15 - 1e-9 * 2e-9 - 20e-15 * 1.44
    assert internal_energy(point, edge, TYP, 1e-9, 2e-9) == pytest.approx(expected)
    edge = Edge(False, raised={"X": 0.0, "Y": 1.2}, energy=100e-15)
    assert internal_energy(point, edge, TYP, 1e-9, 2e-9) == pytest.approx(expected)


def test_internal_energy_takes_the_rise_of_a_load_short_of_its_rail():
    point = Point(0.1, 0.3, None, None, 2e-9)
    edge = Edge(True, raised={"X": 1.18}, energy=500e-15)
    # 300 fF raised by 1.18 V from a 1.2 V supply, not the whole CV^2
    assert internal_energy(point, edge, TYP, 0.0, 2e-9) == pytest.approx(500e-15 - 300e-15 * 1.2 * 1.18)


def test_raised_counts_from_the_start_up_to_vdd():
    time = np.arange(6.0)
    # Dips below its start, then rises past VDD
    wave = np.array([0.1, -0.1, 0.6, 1.1, 1.3, 1.2])
    assert characterise.raised(time, wave, 0.0, 5.0, 1.2) == pytest.approx(1.1)
    # From 2.5 (0.85 V) to a window end short of the rail
    assert characterise.raised(time, wave, 2.5, 3.0, 1.2) == pytest.approx(0.25)
    # A falling load raises nothing
    assert characterise.raised(time, wave[::-1], 0.0, 5.0, 1.2) == 0.0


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
    worker = Worker(folder, {majority.name: majority}, {TYP.name: TYP}, GRID)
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
    table = [[0.1 * (row + 1) + 0.01 * column for column in range(7)] for row in range(7)]
    timing = {"related_pin": "A", "when": "", "sdf_cond": "", "sense": "negative_unate",
              "cell_rise": table, "rise_transition": table, "cell_fall": table, "fall_transition": table}
    entry = {"name": "nokit_inv", "area": 5.4, "footprint": "nokit_inv", "leakage": 50.0,
             "leakage_states": [{"when": "!A", "value": 40.0}, {"when": "A", "value": 60.0}],
             "inputs": [{"name": "A", "capacitance": 0.003, "rise_capacitance": 0.003,
                         "fall_capacitance": 0.003, "rise_range": (0.002, 0.004),
                         "fall_range": (0.002, 0.004),
                         "powers": [{"when": "!B", "rise_power": [0.001] * 7, "fall_power": [0.002] * 7}]}],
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
    assert [float(value) for value in values[0].split(",")] == [0.002] * 7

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
    worker = Worker(folder, {half.name: half}, {TYP.name: TYP}, GRID)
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
