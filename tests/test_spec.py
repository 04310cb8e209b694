# ============================================================================
# test_spec.py    Tests of the specification file and its loader
# ============================================================================

import dataclasses
import os
import re
import tomllib
from pathlib import Path

import pytest

from vela_carry import kit, spec
from vela_carry.spec import SpecError

REAL_TEXT = (spec.ROOT / spec.SPEC_PATH).read_text()


def edited(text, key, value):
    pattern = re.compile(rf"^({re.escape(key)}\s*=\s*).*$", re.M)
    assert len(pattern.findall(text)) == 1, f"{key} is not one line of the file"
    return pattern.sub(lambda found: found.group(1) + value, text)


def removed(text, key):
    pattern = re.compile(rf"^{re.escape(key)}\s*=.*\n", re.M)
    assert len(pattern.findall(text)) == 1, f"{key} is not one line of the file"
    return pattern.sub("", text)


def added(text, section, line):
    header = f"[{section}]\n"
    assert text.count(header) == 1
    return text.replace(header, header + line + "\n")


def write(tmp_path, text):
    path = tmp_path / "vela_carry.toml"
    path.write_text(text)
    return path


def load_fails(path, key):
    with pytest.raises(SpecError) as caught:
        spec.load(path)
    message = str(caught.value)
    assert f": {key}:" in message
    assert str(path) in message
    return message


# ----------------------------------------------------------------------------
# Real file
# ----------------------------------------------------------------------------

def test_real_file_loads():
    loaded = spec.load()
    assert loaded.path == spec.ROOT / spec.SPEC_PATH
    assert loaded.base.nmos_w_um == 0.70
    assert loaded.base.pmos_w_um == 0.94
    assert loaded.base.length_um == 0.13
    assert loaded.strike.tau_rise_ps == 50
    assert loaded.strike.tau_fall_ps == 164
    assert loaded.characterisation.nominal_slew_ns == 0.0966
    assert loaded.characterisation.nominal_load_pf == 0.0234
    assert loaded.monte_carlo.charge_corner == "slow_1p08V_125C"
    assert loaded.corner("slow_1p08V_125C").vdd == 1.08


def test_explicit_path_equals_default():
    assert spec.load(spec.ROOT / spec.SPEC_PATH) == spec.load()


def test_groups_are_frozen():
    loaded = spec.load()
    with pytest.raises(dataclasses.FrozenInstanceError):
        loaded.strike.tau_rise_ps = 10.0


def test_corners_equal_locked_limits():
    loaded = spec.load()
    locked = spec.locked_limits(spec.ROOT)
    assert [dataclasses.astuple(corner) for corner in loaded.corners] == \
           [dataclasses.astuple(corner) for corner in locked.corners]


def test_reference_corners_equal_the_specification():
    loaded = spec.load()
    reference = spec.read_corners(spec.read_toml(spec.ROOT / "signoff" / "kit_reference.toml"),
                                  "kit_reference.toml", strict=False)
    assert reference
    for corner in reference:
        assert corner == loaded.corner(corner.name)


def test_period_and_derates_equal_locked_limits():
    block = spec.load().block
    locked = spec.locked_limits()
    assert block.period_ns == locked.period_ns
    assert block.derate_early_percent == locked.derate_percent
    assert block.derate_late_percent == locked.derate_percent


def test_monte_carlo_covers_every_corner():
    loaded = spec.load()
    assert set(loaded.monte_carlo.corners) == {corner.name for corner in loaded.corners}


def test_grids_hold_every_index_of_the_kit_template():
    liberty = kit.paths().liberty("typ_1p20V_25C")
    assert liberty.is_file(), f"{liberty} is missing"
    found = re.search(r"lu_table_template \(TIMING_DELAY_7x7ds1\)\s*\{(.*?)\}", liberty.read_text(), re.S)
    assert found
    indices = re.findall(r'index_\d\s*\("([^"]*)"\)', found.group(1))
    slews, loads = ([float(value) for value in index.split(",")] for index in indices)
    characterisation = spec.load().characterisation
    assert set(slews) <= set(characterisation.slews_ns)
    assert set(loads) <= set(characterisation.loads_pf)
    assert (characterisation.slews_ns[0], characterisation.slews_ns[-1]) == (slews[0], slews[-1])
    assert (characterisation.loads_pf[0], characterisation.loads_pf[-1]) == (loads[0], loads[-1])


# ----------------------------------------------------------------------------
# Strike shape
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rise, loads", [(164, False), (165, False), (163, True)])
def test_tau_rise_must_be_below_tau_fall(tmp_path, rise, loads):
    text = edited(REAL_TEXT, "tau_rise_ps", str(rise))
    text = edited(text, "tau_rise_sweep_ps", f"[25, 100, {rise}]")
    path = write(tmp_path, text)
    if loads:
        assert spec.load(path).strike.tau_rise_ps == rise
    else:
        load_fails(path, "strike.tau_rise_ps")


def test_pairs_of_real_sweep():
    strike = spec.load().strike
    pairs = strike.pairs()
    assert (strike.tau_rise_ps, strike.tau_fall_ps) in pairs
    assert (100, 82) not in pairs
    assert len(pairs) == 8
    assert all(rise < fall for rise, fall in pairs)


def test_sweep_pair_at_limit_is_dropped(tmp_path):
    text = edited(REAL_TEXT, "tau_rise_sweep_ps", "[25, 50, 81, 82]")
    pairs = spec.load(write(tmp_path, text)).strike.pairs()
    assert (81, 82) in pairs
    assert (82, 82) not in pairs
    assert (82, 164) in pairs


def test_sweep_must_hold_nominal(tmp_path):
    path = write(tmp_path, edited(REAL_TEXT, "tau_fall_sweep_ps", "[82, 328]"))
    load_fails(path, "strike.tau_fall_sweep_ps")


# ----------------------------------------------------------------------------
# Rejected files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key, dotted", [
    ("tau_fall_ps",       "strike.tau_fall_ps"),
    ("charge_max_fc",     "strike.charge_max_fc"),
    ("nmos_model",        "base.nmos_model"),
    ("slews_ns",          "characterisation.slews_ns"),
    ("nominal_load_pf",   "characterisation.nominal_load_pf"),
    ("load_count",        "set_bench.load_count"),
    ("step_ns",           "yield_bench.step_ns"),
    ("seed",              "monte_carlo.seed"),
    ("period_ns",         "block.period_ns"),
])
def test_missing_key_fails(tmp_path, key, dotted):
    load_fails(write(tmp_path, removed(REAL_TEXT, key)), dotted)


def test_missing_group_fails(tmp_path):
    text, count = re.subn(r"^\[set_bench\]\n(?:\w.*\n)*", "", REAL_TEXT, flags=re.M)
    assert count == 1
    message = load_fails(write(tmp_path, text), "set_bench")
    assert "missing" in message


def test_missing_corner_key_fails(tmp_path):
    text = REAL_TEXT.replace("temp    = -40\n", "")
    load_fails(write(tmp_path, text), "corner[2].temp")


@pytest.mark.parametrize("section, line, dotted", [
    ("strike",      "tau_peak_ps = 10",   "strike.tau_peak_ps"),
    ("base",        "finger_w_um = 0.35", "base.finger_w_um"),
    ("monte_carlo", "samples = 20",       "monte_carlo.samples"),
])
def test_unknown_key_fails(tmp_path, section, line, dotted):
    load_fails(write(tmp_path, added(REAL_TEXT, section, line)), dotted)


def test_unknown_group_fails(tmp_path):
    load_fails(write(tmp_path, REAL_TEXT + "\n[sizing]\nfactor = 3\n"), "sizing")


@pytest.mark.parametrize("key, value, dotted", [
    ("nmos_w_um",            '"0.70"',                   "base.nmos_w_um"),
    ("pmos_w_um",            "0",                        "base.pmos_w_um"),
    ("length_um",            "-0.13",                    "base.length_um"),
    ("nmos_model",           '""',                       "base.nmos_model"),
    ("slews_ns",             "[0.0186, 0.174, 0.0966]",  "characterisation.slews_ns"),
    ("loads_pf",             "[0.001, 0.001, 0.3]",      "characterisation.loads_pf"),
    ("loads_pf",             '[0.001, "0.02"]',          "characterisation.loads_pf"),
    ("slew_lower_percent",   "80",                       "characterisation.slew_lower_percent"),
    ("delay_percent",        "100",                      "characterisation.delay_percent"),
    ("input_waveform",       '"pwl"',                    "characterisation.input_waveform"),
    ("nominal_slew_ns",      "0.0967",                   "characterisation.nominal_slew_ns"),
    ("nominal_slew_ns",      '"0.0966"',                 "characterisation.nominal_slew_ns"),
    ("nominal_load_pf",      "0.0235",                   "characterisation.nominal_load_pf"),
    ("charge_min_fc",        "200",                      "strike.charge_min_fc"),
    ("error_threshold_vdd",  "1.0",                      "strike.error_threshold_vdd"),
    ("bisection_steps",      "12.5",                     "strike.bisection_steps"),
    ("bisection_steps",      "0",                        "strike.bisection_steps"),
    ("max_step_ps",          "true",                     "strike.max_step_ps"),
    ("driver_count",         '"2"',                      "set_bench.driver_count"),
    ("step_ns",              "0",                        "yield_bench.step_ns"),
    ("band_percent",         "50",                       "yield_bench.band_percent"),
    ("print_step_ns",        "2.0",                      "yield_bench.print_step_ns"),
    ("samples_ci",           "true",                     "monte_carlo.samples_ci"),
    ("samples_full",         "19",                       "monte_carlo.samples_full"),
    ("seed",                 "-1",                       "monte_carlo.seed"),
    ("corners",              '["typ_1p20V_25C", "typ"]', "monte_carlo.corners"),
    ("charge_corner",        '"slow_1p20V_125C"',        "monte_carlo.charge_corner"),
    ("clock_transition_ns",  "8.0",                      "block.clock_transition_ns"),
    ("derate_late_percent",  "0",                        "block.derate_late_percent"),
])
def test_garbled_value_fails(tmp_path, key, value, dotted):
    load_fails(write(tmp_path, edited(REAL_TEXT, key, value)), dotted)


def test_print_step_just_below_the_step_loads(tmp_path):
    loaded = spec.load(write(tmp_path, edited(REAL_TEXT, "print_step_ns", "1.999")))
    assert loaded.yield_bench.print_step_ns == 1.999


def test_garbled_corner_fails(tmp_path):
    text = REAL_TEXT.replace('process = "ss"', 'process = "slow"')
    load_fails(write(tmp_path, text), "corner[1].process")


def test_repeated_corner_fails(tmp_path):
    text = REAL_TEXT.replace('name    = "fast_1p32V_m40C"', 'name    = "typ_1p20V_25C"')
    load_fails(write(tmp_path, text), "corner[2].name")


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(SpecError, match="file not found") as caught:
        spec.load(path)
    assert str(path) in str(caught.value)


def test_broken_toml_fails(tmp_path):
    path = write(tmp_path, REAL_TEXT.replace("[strike]", "[strike"))
    with pytest.raises(SpecError, match="not valid TOML") as caught:
        spec.load(path)
    assert str(path) in str(caught.value)


# ----------------------------------------------------------------------------
# Locked limits
# ----------------------------------------------------------------------------

def copy_locked(tmp_path):
    (tmp_path / "signoff").mkdir()
    for name in (spec.CELLS_LIMITS, spec.BLOCK_LIMITS):
        (tmp_path / name).write_text((spec.ROOT / name).read_text())


def test_locked_limits_read_both_files():
    locked = spec.locked_limits()
    assert locked.cells == tomllib.loads((spec.ROOT / spec.CELLS_LIMITS).read_text())
    assert locked.block == tomllib.loads((spec.ROOT / spec.BLOCK_LIMITS).read_text())
    assert [corner.name for corner in locked.corners] == \
           ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]


def test_locked_limits_missing_file_fails(tmp_path):
    copy_locked(tmp_path)
    (tmp_path / spec.BLOCK_LIMITS).unlink()
    with pytest.raises(SpecError, match="file not found") as caught:
        spec.locked_limits(tmp_path)
    assert str(tmp_path / spec.BLOCK_LIMITS) in str(caught.value)


def test_locked_limits_missing_period_fails(tmp_path):
    copy_locked(tmp_path)
    block = tmp_path / spec.BLOCK_LIMITS
    block.write_text(removed(block.read_text(), "period_ns"))
    with pytest.raises(SpecError, match=r"timing\.clock\[0\]\.period_ns: missing") as caught:
        spec.locked_limits(tmp_path)
    assert str(block) in str(caught.value)
