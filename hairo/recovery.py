"""Wake under light beyond the cancellation range, and recovery once the light returns into it."""

import sys

import numpy as np

from hairo.table import MeasurementError, main_wrapper, read_columns

EDGE = 0.3e-6
RETURN = 3.4e-6
OUTPUT_BOUND = 10e-3


def measure(folder):
    time, vout, node, ctl, rail = read_columns(folder / "recovery.dat", "time", "vout", "input", "ctl", "rail")
    if len(time) < 2 or time[-1] <= RETURN:
        raise MeasurementError("the run ends before the light returns")
    after = time > EDGE
    back = time > RETURN
    outside = np.flatnonzero(back & (np.abs(vout) >= OUTPUT_BOUND))
    if abs(vout[-1]) >= OUTPUT_BOUND:
        recovery = float(time[-1] - RETURN)
    else:
        recovery = 0.0 if len(outside) == 0 else float(time[outside[-1] + 1] - RETURN)
    return {
        "input_max_v": float(np.max(node[after])),
        "over_rail_us": float(np.sum(np.diff(time)[(node[1:] > rail[1:]) & after[1:]]) * 1e6),
        "recovery_us": recovery * 1e6,
        "recovered": float(abs(vout[-1]) < OUTPUT_BOUND),
        "vout_end_mv": float(vout[-1] * 1e3),
        "ctl_end_v": float(ctl[-1]),
    }


if __name__ == "__main__":
    sys.exit(main_wrapper(measure))
