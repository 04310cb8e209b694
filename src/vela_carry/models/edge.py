# ============================================================================
# edge.py    Stored input edge of the characterisation
# ============================================================================

import math
import tomllib
from pathlib import Path

EDGE_PATH = Path("signoff") / "input_edge.toml"
COMMAND   = "python -m vela_carry.models.buffer_edge"


class EdgeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def crossing(points, share):
    """Time at which the PWL first reaches share, by linear interpolation"""
    (first_time, first_share), *rest = points
    if first_share >= share:
        return float(first_time)
    previous_time, previous_share = first_time, first_share
    for time_point, share_point in rest:
        if share_point >= share:
            fraction = (share - previous_share) / (share_point - previous_share)
            return float(previous_time + fraction * (time_point - previous_time))
        previous_time, previous_share = time_point, share_point
    raise EdgeError(f"the edge never reaches a share of {share:g}")


def scaled(points, slew_ns, lower=0.2, upper=0.8):
    """(time_ns, share) points whose lower to upper span is slew_ns, from time 0"""
    if not slew_ns > 0:
        raise EdgeError(f"slew {slew_ns} ns: a slew must be above 0")
    span = crossing(points, upper) - crossing(points, lower)
    if not span > 0:
        raise EdgeError(f"the edge spans no time between shares {lower:g} and {upper:g}")
    start = points[0][0]
    return tuple(((point_time - start) * slew_ns / span, share) for point_time, share in points)


def check(points, origin):
    """Points that signoff and the characteriser can both take, or EdgeError naming origin"""
    if len(points) < 3:
        raise EdgeError(f"{origin}: the waveform holds {len(points)} points, at least 3 are needed")
    for index in range(1, len(points)):
        if not points[index][0] > points[index - 1][0]:
            raise EdgeError(f"{origin}: time {points[index][0]:g} of point {index + 1} does not rise "
                            f"from {points[index - 1][0]:g}")
    for index, (_, share) in enumerate(points):
        if not 0 <= share <= 1:
            raise EdgeError(f"{origin}: share {share:g} of point {index + 1} is outside [0, 1]")
    if points[0][1] != 0:
        raise EdgeError(f"{origin}: the first point has share {points[0][1]:g}, not 0")
    for share in (0.2, 0.8):
        if max(point[1] for point in points) < share:
            raise EdgeError(f"{origin}: the edge has no {share:.0%} crossing")
    if points[-1][1] != 1:
        raise EdgeError(f"{origin}: the last point has share {points[-1][1]:g}, not 1")

    # signoff refuses a waveform whose shares do not rise at every point
    for index in range(1, len(points)):
        if not points[index][1] > points[index - 1][1]:
            raise EdgeError(f"{origin}: share {points[index][1]:g} of point {index + 1} does not rise "
                            f"from {points[index - 1][1]:g}")
    return points


def read(path):
    """Points (t, share) of a stored input edge"""
    path = Path(path)
    if not path.is_file():
        raise EdgeError(f"{path} is missing; run `{COMMAND}`")
    try:
        data = tomllib.loads(path.read_text(errors="replace"))
    except tomllib.TOMLDecodeError as error:
        raise EdgeError(f"{path}: not valid TOML ({error})") from None
    models = data.get("models")
    if not isinstance(models, dict):
        raise EdgeError(f"{path} has no [models] table")
    if "waveform" not in models:
        raise EdgeError(f"{path}: [models] has no waveform")
    waveform = models["waveform"]
    if not isinstance(waveform, list):
        raise EdgeError(f"{path}: waveform is not a list of [t, share] pairs")
    points = []
    for index, point in enumerate(waveform):
        numbers = (isinstance(point, list) and len(point) == 2
                   and all(isinstance(value, (int, float)) and not isinstance(value, bool)
                           and math.isfinite(value) for value in point))
        if not numbers:
            raise EdgeError(f"{path}: waveform point {index + 1} is {point!r}, not a pair of finite numbers")
        points.append((float(point[0]), float(point[1])))
    return tuple(check(points, path))
