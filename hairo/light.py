"""DC light range of the cancellation loop from a sweep of the DC photocurrent with the loop closed."""

import sys

import numpy as np

from hairo.table import MeasurementError, main_wrapper, read_columns

OFFSET_BOUND = 10e-3


def first_crossing(current, value, bound):
    """Current at which value first leaves [-bound, bound], sweeping up from the first point.

    Returns None when the value stays within the bound over the whole sweep. The crossing is interpolated linearly
    between the last point inside and the first point outside.
    """
    outside = np.nonzero(np.abs(value) > bound)[0]
    if len(outside) == 0:
        return None
    index = int(outside[0])
    if index == 0:
        raise MeasurementError(f"already beyond {bound:g} at the first point of the sweep")
    low, high = abs(value[index - 1]), abs(value[index])
    fraction = (bound - low) / (high - low)
    return float(current[index - 1] + fraction * (current[index] - current[index - 1]))


def last_at_or_above(current, value, floor):
    """Highest current of the unbroken run from the first point over which value stays at or above floor."""
    below = np.nonzero(value < floor)[0]
    if len(below) == 0:
        return float(current[-1])
    if below[0] == 0:
        return float(current[0])
    return float(current[below[0] - 1])


def light_range(current, offset, bound=OFFSET_BOUND):
    """Highest DC photocurrent at which |v(outp, outn)| is still within the bound, and whether the sweep lost it."""
    if len(current) < 2 or len(current) != len(offset):
        raise MeasurementError("sweep has fewer than two points")
    if current[0] != 0:
        raise MeasurementError("the sweep does not start at zero light")
    if np.any(np.diff(current) <= 0):
        raise MeasurementError("the photocurrent does not rise")
    limit = first_crossing(current, offset, bound)
    if limit is None:
        return float(current[-1]), False
    return limit, True


def measure(folder):
    current, offset, sink_margin, headroom, node = read_columns(
        folder / "light.dat", "i-sweep", "offset", "sink_margin", "ctl_headroom", "node")
    limit, lost = light_range(current, offset)
    return {
        "light_range_ua": limit * 1e6,
        "light_lost": float(lost),
        "sweep_top_ua": float(current[-1]) * 1e6,
        "sink_saturated_ua": last_at_or_above(current, sink_margin, 0.0) * 1e6,
        "ctl_headroom_mv": float(np.interp(limit, current, headroom)) * 1e3,
        "sink_margin_mv": float(np.interp(limit, current, sink_margin)) * 1e3,
        "v_in_dark": float(node[0]),
        "v_in_limit": float(np.interp(limit, current, node)),
    }


if __name__ == "__main__":
    sys.exit(main_wrapper(measure))
