# ============================================================================
# test_edge.py    Tests of the stored input edge
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from vela_carry.models import edge
from vela_carry.models.edge import EdgeError

ROOT   = Path(__file__).resolve().parents[1]
STORED = ROOT / edge.EDGE_PATH

GOOD = [[0, 0], [0.5, 0.3], [1.5, 0.9], [2.5, 1]]


def written(tmp_path, waveform, head="[models]\n"):
    path = tmp_path / "input_edge.toml"
    path.write_text(f"{head}waveform = {waveform}\n")
    return path


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_good_file_reads_as_float_pairs(tmp_path):
    points = edge.read(written(tmp_path, GOOD))
    assert points == ((0.0, 0.0), (0.5, 0.3), (1.5, 0.9), (2.5, 1.0))
    assert all(isinstance(value, float) for point in points for value in point)


def test_stored_edge_reads():
    points = edge.read(STORED)
    assert 3 <= len(points) <= 12
    assert points[0] == (0.0, 0.0) and points[-1][1] == 1.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(EdgeError, match="nokit.toml is missing"):
        edge.read(tmp_path / "nokit.toml")


def test_invalid_toml_fails(tmp_path):
    path = tmp_path / "input_edge.toml"
    path.write_text("[models\nwaveform = [[0, 0]]\n")
    with pytest.raises(EdgeError, match="input_edge.toml: not valid TOML"):
        edge.read(path)


def test_missing_models_table_fails(tmp_path):
    with pytest.raises(EdgeError, match=r"has no \[models\] table"):
        edge.read(written(tmp_path, GOOD, head="[library]\n"))


def test_missing_waveform_fails(tmp_path):
    path = tmp_path / "input_edge.toml"
    path.write_text("[models]\ndiffers = {}\n")
    with pytest.raises(EdgeError, match=r"\[models\] has no waveform"):
        edge.read(path)


@pytest.mark.parametrize("waveform", [
    '[[0, 0], ["0.5", 0.3], [1.5, 0.9], [2.5, 1]]',
    "[[0, 0], [0.5], [1.5, 0.9], [2.5, 1]]",
    "[[0, 0], [0.5, 0.3, 1], [1.5, 0.9], [2.5, 1]]",
    "[[0, 0], [true, 0.3], [1.5, 0.9], [2.5, 1]]",
    "[[0, 0], [nan, 0.3], [1.5, 0.9], [2.5, 1]]",
    "[[0, 0], 0.5, [2.5, 1]]",
])
def test_non_numbers_fail(tmp_path, waveform):
    with pytest.raises(EdgeError, match="point 2 .* not a pair of finite numbers"):
        edge.read(written(tmp_path, waveform))


def test_waveform_not_a_list_fails(tmp_path):
    with pytest.raises(EdgeError, match="not a list"):
        edge.read(written(tmp_path, '"ramp"'))


def test_two_points_fail_and_three_pass(tmp_path):
    with pytest.raises(EdgeError, match="holds 2 points, at least 3"):
        edge.read(written(tmp_path, [[0, 0], [1, 1]]))
    assert len(edge.read(written(tmp_path, [[0, 0], [1, 0.5], [2, 1]]))) == 3


def test_time_equal_to_the_previous_fails(tmp_path):
    with pytest.raises(EdgeError, match="time 0.5 of point 3 does not rise"):
        edge.read(written(tmp_path, [[0, 0], [0.5, 0.3], [0.5, 0.9], [2.5, 1]]))
    assert edge.read(written(tmp_path, [[0, 0], [0.5, 0.3], [0.5001, 0.9], [2.5, 1]]))


def test_falling_time_fails(tmp_path):
    with pytest.raises(EdgeError, match="point 2 does not rise"):
        edge.read(written(tmp_path, [[1, 0], [0.5, 0.3], [1.5, 0.9], [2.5, 1]]))


@pytest.mark.parametrize("share", [-0.0001, 1.0001])
def test_share_outside_the_swing_fails(tmp_path, share):
    with pytest.raises(EdgeError, match=f"share {share:g} of point 3 is outside"):
        edge.read(written(tmp_path, [[0, 0], [0.5, 0.3], [1.5, share], [2.5, 1]]))


def test_first_share_just_above_zero_fails(tmp_path):
    with pytest.raises(EdgeError, match="first point has share 0.0001, not 0"):
        edge.read(written(tmp_path, [[0, 0.0001], [0.5, 0.3], [1.5, 0.9], [2.5, 1]]))


def test_last_share_just_below_one_fails(tmp_path):
    with pytest.raises(EdgeError, match="last point has share 0.9999, not 1"):
        edge.read(written(tmp_path, [[0, 0], [0.5, 0.3], [1.5, 0.9], [2.5, 0.9999]]))


def test_edge_short_of_twenty_percent_fails(tmp_path):
    with pytest.raises(EdgeError, match="no 20% crossing"):
        edge.read(written(tmp_path, [[0, 0], [0.5, 0.1], [1.5, 0.1999]]))


def test_edge_short_of_eighty_percent_fails(tmp_path):
    with pytest.raises(EdgeError, match="no 80% crossing"):
        edge.read(written(tmp_path, [[0, 0], [0.5, 0.2], [1.5, 0.7999]]))
    with pytest.raises(EdgeError, match="last point has share 0.8, not 1"):
        edge.read(written(tmp_path, [[0, 0], [0.5, 0.2], [1.5, 0.8]]))


def test_flat_share_fails(tmp_path):
    with pytest.raises(EdgeError, match="share 0.3 of point 3 does not rise"):
        edge.read(written(tmp_path, [[0, 0], [0.5, 0.3], [1.5, 0.3], [2.5, 1]]))


# ----------------------------------------------------------------------------
# Crossing and scaling
# ----------------------------------------------------------------------------

HAND = ((1.0, 0.0), (2.0, 0.2), (4.0, 0.8), (5.0, 1.0))


def test_crossing_interpolates_the_first_reach():
    assert edge.crossing(HAND, 0.5) == pytest.approx(3.0)
    assert edge.crossing(HAND, 0.0) == 1.0
    assert edge.crossing(((0, 0), (1, 0.6), (2, 0.4), (3, 1)), 0.5) == pytest.approx(5 / 6)


def test_crossing_past_the_edge_fails():
    with pytest.raises(EdgeError, match="never reaches a share of 1.01"):
        edge.crossing(HAND, 1.01)


def test_scaled_against_a_hand_calculation():
    points = edge.scaled(HAND, 0.1)
    assert np.array(points) == pytest.approx(np.array(((0.0, 0.0), (0.05, 0.2), (0.15, 0.8), (0.2, 1.0))))
    assert edge.crossing(points, 0.8) - edge.crossing(points, 0.2) == pytest.approx(0.1)
    assert edge.crossing(points, 0.5) == pytest.approx(0.1)


def test_scaled_by_other_thresholds():
    points = edge.scaled(HAND, 0.3, lower=0.1, upper=0.9)
    assert edge.crossing(points, 0.9) - edge.crossing(points, 0.1) == pytest.approx(0.3)
    assert points[0] == (0.0, 0.0)


def test_scaled_to_no_slew_fails():
    with pytest.raises(EdgeError, match="above 0"):
        edge.scaled(HAND, 0.0)
