# ============================================================================
# test_dense_route.py    Dense routing block of the central cells on OpenROAD
# ============================================================================

import os
import re
import shutil
import stat
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from vela_carry import kit
from vela_carry import platform
from vela_carry.block import dense, route
from vela_carry.block.dense import DenseError
from vela_carry.block.route import RouteError

ROOT        = Path(__file__).resolve().parents[1]
CASES       = ROOT / "tests" / "cases" / "dense_route"
FAULT       = ROOT / "tests" / "faults" / "fa_sum_wall_at_edge.patch"
FAULT_CELL  = "vc_fa_mirror_x1"
COPIED      = ("src", "layout", "spec", "xschem", "cdl", "signoff", "Makefile", "pyproject.toml")
RUNS        = ROOT / "build" / "test_dense_route"
CASE_PINS   = 362          # instance pins of the netlist that the case logs were routed with
INSTANCE    = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);\s*$", re.M)
CONNECTION  = re.compile(r"\.(\w+)\((\w+)\)")


def built_lef_dir():
    for cell in dense.CENTRAL:
        path = ROOT / "build" / "lef" / f"{cell}.lef"
        if not path.is_file():
            made = subprocess.run(["make", f"build/lef/{cell}.lef"], cwd=ROOT, capture_output=True, text=True)
            assert made.returncode == 0, f"make build/lef/{cell}.lef failed\n{made.stdout}{made.stderr}"
    return ROOT / "build" / "lef"


def run_folder(name):
    # The routes last minutes, longer than pytest keeps a tmp_path when other sessions start
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def summaries(outcomes):
    return "\n".join(line for outcome in outcomes for line in route.summary(outcome))


@pytest.fixture(scope="module")
def setup():
    return route.prepare(ROOT / "lef")


@pytest.fixture(scope="module")
def masters():
    return dense.read_masters(ROOT / "lef", platform.find())


def netlist_instances(order):
    text = order.netlist.read_text()
    return {name: (master, dict(CONNECTION.findall(body))) for master, name, body in INSTANCE.findall(text)}


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

def test_committed_block_is_the_generator_output(tmp_path):
    dense.main(["--out", str(tmp_path)])
    for name in (dense.NETLIST.name, dense.ROWS.name):
        assert (tmp_path / name).read_text() == (dense.BLOCK / name).read_text(), \
            f"block/dense/{name} is stale; run `{dense.COMMAND}`"


def test_rows_abut_every_ordered_pair_of_states():
    order = dense.load_rows()
    assert dense.missing_abutments(order) == []
    states = {(name, mirrored) for name in dense.CENTRAL for mirrored in (False, True)}
    pairs = {pair for pair in dense.abutments(order) if pair[0] in states and pair[1] in states}
    assert len(pairs) == 64


def test_kit_cells_sit_between_central_cells():
    order = dense.load_rows()
    masters = Counter(slot.master for row in order.rows for slot in row)
    assert masters[dense.AND_CELL] > 0 and masters[dense.FLOP_CELL] > 0
    for row in order.rows:
        assert row[0].master in dense.CENTRAL and row[-1].master in dense.CENTRAL


def test_row_short_of_one_pair_fails():
    order = dense.load_rows()
    shorter = dense.RowOrder(order.module, order.netlist, (order.rows[0][:-1], order.rows[1]), order.ports)
    assert dense.missing_abutments(shorter)


def test_kit_cell_at_a_row_end_fails():
    order = dense.load_rows()
    row = order.rows[0]
    kit_index = next(index for index, slot in enumerate(row) if slot.master in dense.KIT_CELLS)
    cut = dense.RowOrder(order.module, order.netlist, (row[:kit_index + 1], order.rows[1]), order.ports)
    assert any("between two central cells" in line for line in dense.missing_abutments(cut))


def test_netlist_connects_every_signal_pin(masters):
    order = dense.load_rows()
    text = order.netlist.read_text()
    instances = netlist_instances(order)
    slots = {slot.instance: slot.master for row in order.rows for slot in row}
    assert {name: master for name, (master, _) in instances.items()} == slots

    drivers = Counter(re.findall(r"^\s*input\s+(\w+);", text, re.M))
    outputs = set(re.findall(r"^\s*output\s+(\w+);", text, re.M))
    loads = Counter()
    for name, (master, pins) in instances.items():
        assert sorted(pins) == sorted(masters[master].inputs + masters[master].outputs), name
        drivers.update(pins[pin] for pin in masters[master].outputs)
        loads.update(pins[pin] for pin in masters[master].inputs)
        if master == dense.FLOP_CELL:
            assert (pins[dense.CLOCK_PIN], pins[dense.RESET_PIN]) == (dense.CLOCK, dense.RESET)
    assert set(loads) <= set(drivers)
    assert all(count == 1 for count in drivers.values())
    assert all(loads[net] or net in outputs for net in drivers)
    assert set(order.ports) == outputs | set(re.findall(r"^\s*input\s+(\w+);", text, re.M))


def test_netlist_has_no_combinational_loop(masters):
    instances = netlist_instances(dense.load_rows())
    logic = {name for name, (master, _) in instances.items() if master != dense.FLOP_CELL}
    driver_of = {pins[pin]: name for name, (master, pins) in instances.items() for pin in masters[master].outputs}
    fanin = {name: {driver_of.get(pins[pin]) for pin in masters[master].inputs} & logic
             for name, (master, pins) in instances.items() if name in logic}
    settled = set()
    while len(settled) < len(fanin):
        ready = {name for name, sources in fanin.items() if name not in settled and sources <= settled}
        assert ready, f"combinational loop among {sorted(set(fanin) - settled)[:5]}"
        settled |= ready


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def test_seven_phases_cover_the_metal2_grid(setup):
    assert setup.phases == 7
    plans = [route.floorplan(setup, phase) for phase in range(setup.phases)]
    assert sorted(plan.offset for plan in plans) == [0, 60, 120, 180, 240, 300, 360]
    assert [plan.core[0] for plan in plans[1:4]] == [5280, 5760, 6240]


def test_rows_abut_and_fill_to_about_99_percent(setup):
    plan = route.floorplan(setup, 0)
    for row in range(2):
        cells = [cell for cell in plan.cells if cell.row == row]
        assert cells[0].box[0] == plan.core[0]
        assert all(left.box[2] == right.box[0] for left, right in zip(cells, cells[1:]))
        assert cells[-1].box[2] <= plan.core[2]
    assert all(route.MINIMUM_FILL <= share <= route.UTILISATION for share in plan.fill)


def test_ports_sit_on_the_die_edge_on_metal2_tracks(setup):
    plan = route.floorplan(setup, 3)
    pitch = setup.pin_tracks.x_pitch
    centres = [port.centre for port in plan.ports]
    assert len(set(centres)) == len(centres) == len(setup.order.ports)
    for port in plan.ports:
        x, y = port.centre
        assert (x - setup.pin_tracks.x_offset) % pitch == 0
        assert y - port.size[1] // 2 == 0 or y + port.size[1] // 2 == plan.die[3]


def test_placement_script_names_each_cell_once(setup):
    text = route.render_placement(route.floorplan(setup, 2))
    names = re.findall(r"place_inst -name (\S+)", text)
    assert len(names) == len(set(names)) == sum(len(row) for row in setup.order.rows)
    assert "-orientation MX" in text and "-orientation R180" in text and "-orientation MY" in text


def test_width_off_the_site_grid_fails(tmp_path):
    for cell in dense.CENTRAL:
        shutil.copy(ROOT / "lef" / f"{cell}.lef", tmp_path)
    path = tmp_path / "vc_ha_x1.lef"
    width = kit.read_macro(path, "vc_ha_x1").width
    path.write_text(path.read_text().replace(f"SIZE {width:g} BY", f"SIZE {width + 0.005:g} BY"))
    assert kit.read_macro(path, "vc_ha_x1").width == pytest.approx(width + 0.005)
    with pytest.raises(RouteError, match="whole number of sites"):
        route.prepare(tmp_path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(kit.KitError, match=r"vc_\w+\.lef is missing"):
        route.prepare(tmp_path)


def test_swapping_a_kit_cell_fails():
    with pytest.raises(RouteError, match="not a central cell"):
        route.lef_paths(ROOT / "lef", {dense.AND_CELL: ROOT / "lef" / "vc_ha_x1.lef"})


def test_unbalanced_rows_fail(setup):
    widths = dict(setup.widths, vc_fa_mirror_ts=setup.widths["vc_fa_mirror_ts"] + 48 * 480)
    unbalanced = route.Setup(**{**setup.__dict__, "widths": widths})
    with pytest.raises(RouteError, match="full"):
        route.floorplan(unbalanced, 0)


def test_workers_past_the_limit_fail(setup, tmp_path):
    with pytest.raises(RouteError, match="workers"):
        route.route(setup, tmp_path, workers=route.MAX_WORKERS + 1)


def test_phase_past_the_last_fails(setup, tmp_path):
    with pytest.raises(RouteError, match="phase 7"):
        route.route(setup, tmp_path, phases=[setup.phases])


def test_rows_file_missing_fails(tmp_path):
    with pytest.raises(DenseError, match="missing"):
        route.prepare(ROOT / "lef", rows=tmp_path / "rows.toml")


# ----------------------------------------------------------------------------
# Judging a run folder
# ----------------------------------------------------------------------------

def test_clean_log_passes():
    verdict = route.judge(CASES / "clean", 0, CASE_PINS)
    assert verdict.clean, verdict.faults
    assert (verdict.violations, verdict.pins, verdict.no_access) == (0, CASE_PINS, 0)


def test_pin_access_short_of_one_pin_fails():
    verdict = route.judge(CASES / "clean", 0, CASE_PINS + 1)
    assert not verdict.clean
    assert any("the netlist connects" in fault for fault in verdict.faults)


def test_log_with_violations_fails():
    verdict = route.judge(CASES / "violations", 0, CASE_PINS)
    assert not verdict.clean
    assert verdict.violations == 1 and verdict.faults == []
    marker = verdict.markers[0]
    assert (marker.rule, marker.layer) == ("Metal Spacing", "Metal1")
    assert marker.box == pytest.approx((181.79, 10.415, 181.965, 10.705))


def test_log_with_a_pin_without_access_point_fails():
    verdict = route.judge(CASES / "no_access_point", 1)
    assert not verdict.clean
    assert any("DRT-0073" in fault for fault in verdict.faults)


def test_one_pin_without_access_fails():
    verdict = route.judge(CASES / "one_pin_without_access", 0)
    assert not verdict.clean
    assert verdict.no_access == 1


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_pin_access_passes_that_disagree_take_the_worse(tmp_path, first, second):
    # The case log holds two pin access passes; either one short of a point fails the run
    shutil.copy(CASES / "clean" / route.DRC_REPORT, tmp_path)
    counts = iter((first, second))
    text = re.sub(r"^#stdCellPinNoAp\s*=\s*0$", lambda line: f"#stdCellPinNoAp        = {next(counts)}",
                  (CASES / "clean" / route.LOG).read_text(), flags=re.M)
    (tmp_path / route.LOG).write_text(text)
    verdict = route.judge(tmp_path, 0, CASE_PINS)
    assert verdict.no_access == 1
    assert not verdict.clean


def test_log_without_the_violation_line_fails():
    verdict = route.judge(CASES / "no_violation_line", 0)
    assert not verdict.clean
    assert verdict.violations is None
    assert any("no violation count" in fault for fault in verdict.faults)


def test_garbled_violation_line_fails():
    verdict = route.judge(CASES / "garbled_line", 0)
    assert not verdict.clean
    assert any("cannot read" in fault for fault in verdict.faults)


def test_report_that_disagrees_with_the_log_fails():
    verdict = route.judge(CASES / "report_disagrees", 0)
    assert not verdict.clean
    assert any("lists 2 violations" in fault for fault in verdict.faults)


def test_log_cut_short_fails():
    verdict = route.judge(CASES / "cut_short", 0)
    assert not verdict.clean
    assert any(route.DONE_LINE in fault for fault in verdict.faults)


def test_missing_log_fails(tmp_path):
    verdict = route.judge(tmp_path, 0)
    assert not verdict.clean
    assert any("missing" in fault for fault in verdict.faults)


def test_missing_report_fails(tmp_path):
    shutil.copy(CASES / "clean" / route.LOG, tmp_path)
    verdict = route.judge(tmp_path, 0)
    assert not verdict.clean
    assert any(route.DRC_REPORT in fault for fault in verdict.faults)


def test_clean_log_with_an_exit_status_fails():
    verdict = route.judge(CASES / "clean", 1)
    assert not verdict.clean


# ----------------------------------------------------------------------------
# OpenROAD missing or broken
# ----------------------------------------------------------------------------

def test_missing_openroad_fails(tmp_path, capsys):
    status = route.main(["--lef-dir", str(ROOT / "lef"), "--out", str(tmp_path), "--phase", "0",
                         "--openroad", str(tmp_path / "nowhere" / "openroad")])
    assert status == 1
    assert "is not found" in capsys.readouterr().out


def test_openroad_off_the_path_fails(setup, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    outcome, = route.route(setup, tmp_path, phases=[0], workers=1)
    assert not outcome.verdict.clean
    assert "is not found" in outcome.verdict.faults[0]


def test_crashing_openroad_fails(setup, tmp_path):
    fake = tmp_path / "openroad"
    fake.write_text("#!/bin/sh\necho '[INFO DRT-0199]   Number of violations = 0.'\nkill -SEGV $$\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    outcome, = route.route(setup, tmp_path / "run", phases=[0], workers=1, openroad=str(fake))
    assert not outcome.verdict.clean
    assert any("status" in fault for fault in outcome.verdict.faults)


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_every_phase_routes_clean():
    outcomes = route.route(route.prepare(built_lef_dir()), run_folder("every_phase"))
    assert len(outcomes) == 7
    assert all(outcome.verdict.clean for outcome in outcomes), summaries(outcomes)


def patched_lef(folder):
    copy = folder / "copy"
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
        else:
            copy.mkdir(exist_ok=True)
            shutil.copy2(source, copy / name)
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, f"{FAULT.name} does not apply\n{applied.stdout}{applied.stderr}"

    # The copy's own modules build the cell, with the interpreter that runs the tests
    environment = {**os.environ, "PYTHONPATH": str(copy / "src")}
    gds = copy / "build" / "gds" / f"{FAULT_CELL}.gds"
    cdl = copy / "build" / "cdl" / f"{FAULT_CELL}.cdl"
    lef = copy / "build" / "lef" / f"{FAULT_CELL}.lef"
    steps = [[sys.executable, f"layout/{FAULT_CELL}.py", str(gds)],
             [sys.executable, "-m", "vela_carry.views.netlist", FAULT_CELL, str(cdl)],
             [sys.executable, "-m", "vela_carry.views.lef", FAULT_CELL, str(gds), str(cdl), str(lef)]]
    for step in steps:
        Path(step[-1]).parent.mkdir(parents=True, exist_ok=True)
        made = subprocess.run(step, cwd=copy, env=environment, capture_output=True, text=True)
        assert made.returncode == 0, f"{' '.join(step)} failed\n{made.stdout}{made.stderr}"
    return lef


def test_planted_sum_wall_at_the_edge_fails():
    if not FAULT.is_file():
        pytest.fail(f"{FAULT.relative_to(ROOT)} is missing; it must restore today's S wall of {FAULT_CELL}")
    assert FAULT.read_text().startswith("Deliberate test bug")
    folder = run_folder("planted")
    lef = patched_lef(folder)
    setup = route.prepare(built_lef_dir(), {FAULT_CELL: lef})
    outcomes = route.route(setup, folder / "route")
    assert not all(outcome.verdict.clean for outcome in outcomes)
    assert any(outcome.verdict.violations for outcome in outcomes), summaries(outcomes)
