# ============================================================================
# test_yield_decks.py    Committed yield decks read without the generator
# ============================================================================

import itertools
import re
import tomllib
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CELLS  = tomllib.loads((ROOT / "signoff" / "vela_carry.toml").read_text())["library"]["cells"]

# Cell functions written out apart from the characteriser's table
TRUTH = {
    "vc_maj3_x1":      lambda a, b, c: {"x": int(a + b + c >= 2)},
    "vc_fa_mirror_x1": lambda a, b, ci: {"s": (a + b + ci) % 2, "co": int(a + b + ci >= 2)},
    "vc_fa_mirror_ts": lambda a, b, ci: {"s": (a + b + ci) % 2, "co": int(a + b + ci >= 2)},
    "vc_ha_x1":        lambda a, b: {"s": a ^ b, "co": a & b},
}


def ramp(text, net):
    block = re.search(rf"^V{net}_ramp {net}_ramp 0 PWL\(\n((?:\+.*\n)+)", text, re.M)
    assert block, f"no ramp of {net}"
    tokens = block.group(1).replace("+", " ").replace(")", " ").split()
    return [(float(tokens[index].removesuffix("n")), tokens[index + 1] == "{vdd}")
            for index in range(0, len(tokens), 2)]


def level_at(points, time):
    level = points[0][1]
    for when, value in points:
        if when <= time:
            level = value
    return level


def read_deck(cell):
    text = (ROOT / "benches" / f"yield_{cell}.sp").read_text()
    instance = re.search(r"^Xdut (.*) (\S+)$", text, re.M)
    assert instance and instance.group(2) == cell
    inputs = re.findall(r"^V(\w+)_ramp \w+ 0 PWL\(", text, re.M)
    drivers = len(re.findall(rf"^X{inputs[0]}_driver\d+ ", text, re.M))
    ramps = {net: ramp(text, net) for net in inputs}

    # Input levels at the middle of each step
    ends = [float(end) for end in re.findall(r"^\* step \d+, vector \d+, ends at ([\d.]+) ns$", text, re.M)]
    step = ends[0]
    walk = [tuple(int(level_at(ramps[net], end - step / 2)) ^ (drivers % 2) for net in inputs)
            for end in ends]
    return text, inputs, walk, ends


@pytest.mark.parametrize("cell", CELLS)
def test_deck_makes_every_ordered_change_once(cell):
    _, inputs, walk, _ = read_deck(cell)
    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    changes = list(zip(walk, walk[1:]))
    assert walk[0] == vectors[0]
    assert sorted(changes) == sorted(itertools.permutations(vectors, 2))


@pytest.mark.parametrize("cell", CELLS)
def test_deck_checks_the_truth_table_at_each_step_end(cell):
    text, _, walk, ends = read_deck(cell)
    flags = re.findall(r"^\.meas tran right_(\d+) param='(.*)'$", text, re.M)
    assert len(flags) == len(walk)
    for number, (label, expression) in enumerate(flags):
        assert int(label) == number
        for net, high in TRUTH[cell](*walk[number]).items():
            assert f"({net}_{label} {'>= 0.9' if high else '<= 0.1'}*vdd)" in expression
            assert re.search(rf"^\.meas tran {net}_{label} find v\({net}\) at={ends[number]:g}n$", text, re.M)
        if number:
            assert expression.startswith(f"right_{flags[number - 1][0]} * ")
    assert re.search(rf"^\.meas tran correct param='right_{flags[-1][0]}'$", text, re.M)
