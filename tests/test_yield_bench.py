# ============================================================================
# test_yield_bench.py    Tests of the yield decks and their own runs
# ============================================================================

import dataclasses
import re
import tomllib
from pathlib import Path

import pytest

from vela_carry import kit, spec
from vela_carry.studies import sequence, yield_bench
from vela_carry.studies.yield_bench import YieldBenchError

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
SPEC      = spec.load()
SETTINGS  = yield_bench.settings(SPEC)
SLOW      = SPEC.corner("slow_1p08V_125C")
CELLS     = tomllib.loads((ROOT / "signoff" / "vela_carry.toml").read_text())["library"]["cells"]
FULL      = "vc_fa_mirror_x1"


def pins(cell):
    return yield_bench.cell_pins(ROOT / "cdl" / f"{cell}.cdl", cell)


def deck(cell, walk=None, settings=SETTINGS):
    chosen = pins(cell)
    walk = walk or sequence.walk(len(chosen.inputs))
    return yield_bench.render(cell, chosen, walk, settings, "test")


def write_deck(tmp_path, text, name="bench.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


def run(tmp_path, text, netlists, corner=SLOW):
    return yield_bench.simulate(write_deck(tmp_path, text), netlists, corner, tmp_path / "run")


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_deck_holds_the_cell_fed_from_vdd(cell):
    text = deck(cell)
    lines = text.splitlines()
    chosen = pins(cell)
    walk = sequence.walk(len(chosen.inputs))
    assert lines[0].startswith(f"* {cell} ")
    assert "VDD vdd 0 {vdd}" in lines
    assert re.search(rf"^Xdut .* {cell}$", text, re.M)
    assert len(re.findall(r"^\.meas tran \w+ find v\(", text, re.M)) == len(walk) * len(chosen.outputs)
    assert len(re.findall(r"^\.meas tran right_\d+ param=", text, re.M)) == len(walk)
    assert text.rstrip().endswith(".end")
    assert f"correct param='right_{len(walk) - 1}'" in text


def test_step_checks_the_function_of_its_vector():
    text = deck(FULL)
    walk = sequence.walk(3)
    step = walk.index("110")
    assert f".meas tran right_{step:02d} param='right_{step - 1:02d} * (s_{step:02d} <= 0.1*vdd) * " \
           f"(co_{step:02d} >= 0.9*vdd)'" in text
    assert f".meas tran s_{step:02d} find v(s) at={2 * (step + 1):g}n" in text


def ramps(text, net):
    block = re.search(rf"^V{net}_ramp {net}_ramp 0 PWL\(\n((?:\+ .*\n)*?)\+ \)", text, re.M)
    assert block, f"no ramp of {net}"
    return [line[2:] for line in block.group(1).splitlines()]


def test_each_input_ramps_where_its_bit_changes():
    text = deck(FULL)
    walk = sequence.walk(3)
    for index, net in enumerate(("a", "b", "ci")):
        lines = ramps(text, net)
        changed = [number for number in range(1, len(walk)) if walk[number][index] != walk[number - 1][index]]
        assert lines[0] == "0 0"
        assert len(lines) == len(changed) + 1
        for number, line in zip(changed, lines[1:]):
            start, before, end, after = line.split()
            assert start == f"{2 * number:g}n"
            assert float(end[:-1]) - float(start[:-1]) == pytest.approx(SETTINGS.ramp_ns)
            assert (after == "{vdd}") == (walk[number][index] == "1")


def test_ramp_takes_the_nominal_slew_between_thresholds():
    assert SETTINGS.ramp_ns == pytest.approx(0.0966 / 0.6)


def test_odd_driver_count_inverts_the_ramps():
    text = deck(FULL, settings=dataclasses.replace(SETTINGS, driver_count=1))
    assert ramps(text, "a")[0] == "0 {vdd}"
    assert "Xa_driver1 a a_ramp vdd 0 sg13g2_inv_1" in text


def test_counting_deck_says_it_is_no_yield_bench():
    text = deck(FULL, walk=sequence.vectors(3) + ["000"])
    assert "short of the ordered changes" in text.splitlines()[0]
    assert "no yield bench, since the walk never makes 48 of the 56 ordered changes" in text


def test_vector_outside_the_inputs_fails():
    with pytest.raises(sequence.SequenceError, match="vector '0101' is not a value of the 3 inputs"):
        deck(FULL, walk=["000", "0101"])


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_cdl_fails(tmp_path):
    with pytest.raises(Exception, match="file not found"):
        yield_bench.cell_pins(tmp_path / "vc_ha_x1.cdl", "vc_ha_x1")


def test_cell_without_function_fails():
    with pytest.raises(YieldBenchError, match="vc_fa_absent has no function"):
        yield_bench.cell_pins(ROOT / "cdl" / f"{FULL}.cdl", "vc_fa_absent")


def test_cdl_with_other_outputs_fails(tmp_path):
    path = tmp_path / "vc_ha_x1.cdl"
    path.write_text(".subckt vc_ha_x1 A B S VDD VSS\n*.PININFO A:I B:I S:O VDD:B VSS:B\n.ends\n")
    with pytest.raises(YieldBenchError, match="outputs S of vc_ha_x1 are not the outputs S, CO"):
        yield_bench.cell_pins(path, "vc_ha_x1")


def test_pin_without_direction_fails(tmp_path):
    path = tmp_path / "vc_ha_x1.cdl"
    path.write_text(".subckt vc_ha_x1 A B S CO VDD VSS\n*.PININFO A:I S:O CO:O VDD:B VSS:B\n.ends\n")
    with pytest.raises(YieldBenchError, match="pins B of vc_ha_x1 have no input or output direction"):
        yield_bench.cell_pins(path, "vc_ha_x1")


def test_command_fails_with_the_reason(tmp_path, capsys):
    assert yield_bench.main(["vc_ha_x1", "--cdl", str(tmp_path), "--out", str(tmp_path / "benches")]) == 2
    assert re.fullmatch(r"yield_bench: .*vc_ha_x1.cdl: file not found[^\n]*\n", capsys.readouterr().err)


def test_kit_without_netlist_fails(tmp_path):
    with pytest.raises(YieldBenchError, match="kit's netlist .* is missing"):
        yield_bench.kit_pins(kit.KitPaths(tmp_path), "sg13g2_inv_1")


def test_kit_inverter_of_other_ports_fails(tmp_path):
    netlist = tmp_path / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(".subckt sg13g2_inv_1 A Y VDD VSS\n.ends\n")
    with pytest.raises(YieldBenchError, match="ports A Y VDD VSS"):
        yield_bench.kit_pins(kit.KitPaths(tmp_path), "sg13g2_inv_1")


def test_garbled_deck_fails(tmp_path):
    text = deck("vc_ha_x1").replace("VDD vdd 0 {vdd}", "VDD vdd 0 {vdd")
    with pytest.raises(YieldBenchError, match="ngspice failed"):
        run(tmp_path, text, [ROOT / "build" / "extracted" / "vc_ha_x1.spice"])


def test_deck_without_figure_fails(tmp_path):
    text = re.sub(r"^\.meas tran correct .*\n", "", deck("vc_ha_x1"), flags=re.M)
    with pytest.raises(YieldBenchError, match="printed no correct figure"):
        run(tmp_path, text, [ROOT / "build" / "extracted" / "vc_ha_x1.spice"])


def test_netlist_of_another_port_order_fails(tmp_path):
    netlist = tmp_path / "vc_ha_x1.spice"
    text = (ROOT / "build" / "extracted" / "vc_ha_x1.spice").read_text()
    netlist.write_text(text.replace(".subckt vc_ha_x1 A B S CO VDD VSS", ".subckt vc_ha_x1 A B CO S VDD VSS"))
    with pytest.raises(YieldBenchError, match="ports A B CO S VDD VSS of vc_ha_x1 do not meet"):
        run(tmp_path, deck("vc_ha_x1"), [netlist])


def test_deck_without_the_cell_fails(tmp_path):
    text = re.sub(r"^Xdut .*\n", "", deck("vc_ha_x1"), flags=re.M)
    with pytest.raises(YieldBenchError, match="the deck holds 0 Xdut lines, not one"):
        run(tmp_path, text, [ROOT / "build" / "extracted" / "vc_ha_x1.spice"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(YieldBenchError, match="ngspice failed"):
        run(tmp_path, deck("vc_ha_x1"), [tmp_path / "absent.spice"])


# ----------------------------------------------------------------------------
# First wrong step
# ----------------------------------------------------------------------------

def test_first_wrong_step():
    walk = ["00", "01", "00"]
    assert yield_bench.first_wrong({"right_0": 1, "right_1": 1, "right_2": 1}, walk) is None
    assert yield_bench.first_wrong({"right_0": 1, "right_1": 0, "right_2": 0}, walk) == ("00", "01")
    assert yield_bench.first_wrong({"right_0": 0, "right_1": 0, "right_2": 0}, walk) == (None, "00")
    with pytest.raises(YieldBenchError, match="printed no right_2"):
        yield_bench.first_wrong({"right_0": 1, "right_1": 1}, walk)


# ----------------------------------------------------------------------------
# Band around each rail
# ----------------------------------------------------------------------------
# A stand-in half adder puts its outputs at set levels, so the deck's band is
# tried just inside and just outside each limit.

STAND_IN = """.subckt vc_ha_x1 A B S CO VDD VSS
BS S VSS V = {low} + ({high} - {low}) * (u(v(A) - 0.5*v(VDD)) + u(v(B) - 0.5*v(VDD))
+ - 2 * u(v(A) - 0.5*v(VDD)) * u(v(B) - 0.5*v(VDD)))
BCO CO VSS V = {low} + ({high} - {low}) * u(v(A) - 0.5*v(VDD)) * u(v(B) - 0.5*v(VDD))
.ends
"""


@pytest.mark.parametrize("high, low, correct", [
    (0.9 * SLOW.vdd + 1e-3, 0.1 * SLOW.vdd - 1e-3, 1),
    (0.9 * SLOW.vdd - 1e-3, 0.1 * SLOW.vdd - 1e-3, 0),
    (0.9 * SLOW.vdd + 1e-3, 0.1 * SLOW.vdd + 1e-3, 0),
])
def test_band_limits(tmp_path, high, low, correct):
    cell = tmp_path / "stand_in.spice"
    cell.write_text(f".param high={high:.6f} low={low:.6f}\n" + STAND_IN)
    assert run(tmp_path, deck("vc_ha_x1"), [cell])["correct"] == correct


# ----------------------------------------------------------------------------
# Step length
# ----------------------------------------------------------------------------
# The stand-in's outputs settle through an RC, within the band 2.303 time
# constants after its inputs cross, about 0.2 ns into each step.

SLOW_STAND_IN = """.subckt vc_ha_x1 A B S CO VDD VSS
BS s_ideal VSS V = v(VDD) * (u(v(A) - 0.5*v(VDD)) + u(v(B) - 0.5*v(VDD))
+ - 2 * u(v(A) - 0.5*v(VDD)) * u(v(B) - 0.5*v(VDD)))
BCO co_ideal VSS V = v(VDD) * u(v(A) - 0.5*v(VDD)) * u(v(B) - 0.5*v(VDD))
RS s_ideal S 1k
RCO co_ideal CO 1k
CS S VSS {tau / 1k}
CCO CO VSS {tau / 1k}
.ends
"""


@pytest.mark.parametrize("settle_ns, correct", [(1.75, 1), (1.85, 0)])
def test_output_settling_after_the_step_fails(tmp_path, settle_ns, correct):
    cell = tmp_path / "stand_in.spice"
    cell.write_text(f".param tau={settle_ns / 2.303:.4f}n\n" + SLOW_STAND_IN)
    assert run(tmp_path, deck("vc_ha_x1"), [cell])["correct"] == correct


# ----------------------------------------------------------------------------
# Runs at the slow corner
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_cell_settles_in_half_a_step(tmp_path, cell):
    half = dataclasses.replace(SETTINGS, step_ns=SETTINGS.step_ns / 2)
    measures = run(tmp_path, deck(cell, settings=half), [ROOT / "build" / "extracted" / f"{cell}.spice"])
    assert measures["correct"] == 1


@pytest.mark.parametrize("fault, change", [
    ("outputs_swapped", ("000", "001")),
    ("series_open",     ("000", "110")),
])
def test_wrong_circuit_fails_the_walk(tmp_path, fault, change):
    measures = run(tmp_path, deck(FULL), [CASES / f"{FULL}_{fault}.spice"])
    assert measures["correct"] == 0
    assert yield_bench.first_wrong(measures, sequence.walk(3)) == change


def test_counting_order_passes_the_open_pull_down(tmp_path):
    counting = sequence.vectors(3) + ["000"]
    measures = run(tmp_path, deck(FULL, walk=counting), [CASES / f"{FULL}_series_open.spice"])
    assert measures["correct"] == 1


def test_committed_counting_deck_is_the_rendered_one():
    committed = (CASES / f"yield_counting_{FULL}.sp").read_text()
    body = committed.split("\n", 7)[7]
    assert body == deck(FULL, walk=sequence.vectors(3) + ["000"]).split("\n", 7)[7]
