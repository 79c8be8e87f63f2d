"""Wake-up of the receiver from the falling edge of pd, and its going off from the rising edge.

The wake time is the latest of three: v(outp, outn) within 10 mV of zero, the supply current within 5% of its
settled value with pd low, and the cancellation OTA's output (ctl) at least 100 mV from either rail. The output is
held near zero while off, so the output alone would pass a receiver that never wakes.
"""

import sys

import numpy as np

from hairo.table import MeasurementError, main_wrapper, read_columns, read_single_row

OUTPUT_BOUND = 10e-3
CURRENT_SHARE = 0.05
RAIL_DISTANCE = 0.1
OFF_CURRENT = 5e-6


def edges(time, host, supply):
    """Times at which the host's pd has fallen through half the supply and at which it starts to rise again.

    The rise is taken where the host leaves ground, because the gates on pd draw current from the first picosecond
    of the edge.
    """
    high = host > supply / 2
    changes = np.flatnonzero(high[1:] != high[:-1])
    if len(changes) != 2 or not high[0] or high[changes[0] + 1] or not high[changes[1] + 1]:
        raise MeasurementError("pd does not fall once and then rise once")
    fall = float(time[changes[0] + 1])
    low = host <= 0.01 * supply
    first_low = np.flatnonzero((time > fall) & low)[0]
    leaving = np.flatnonzero((np.arange(len(time)) > first_low) & ~low)
    return fall, float(time[leaving[0]])


def settled_after(time, good, begin, end):
    """Time from begin after which good holds until end, or None if it does not hold just before end."""
    window = (time > begin) & (time < end)
    if not window.any():
        raise MeasurementError("no point between the edges")
    inside, flags = time[window], good[window]
    if not flags[-1]:
        return None
    bad = np.flatnonzero(~flags)
    return 0.0 if len(bad) == 0 else float(inside[bad[-1] + 1] - begin)


def measure(folder):
    time, vout, ctl, current, host, supply, node = read_columns(
        folder / "wake.dat", "time", "vout", "ctl", "current", "host", "rail", "input")
    (on_current,) = read_single_row(folder / "settled.dat", "settled")
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("waveform is too short or time runs backwards")
    if on_current <= 0:
        raise MeasurementError(f"settled supply current {on_current:g} A is not positive")
    fall, rise = edges(time, host, supply)
    rail = float(supply[-1])

    conditions = {
        "output": np.abs(vout) < OUTPUT_BOUND,
        "current": np.abs(current - on_current) < CURRENT_SHARE * on_current,
        "ctl": (ctl > RAIL_DISTANCE) & (ctl < rail - RAIL_DISTANCE),
    }
    times = {name: settled_after(time, good, fall, rise) for name, good in conditions.items()}
    window = rise - fall
    reached = all(value is not None for value in times.values())
    wake = max(window if value is None else value for value in times.values())
    off = settled_after(time, current < OFF_CURRENT, rise, float(time[-1]))
    after = time > fall
    figures = {
        "wake_us": wake * 1e6,
        "wake_reached": float(reached),
        "on_ma": on_current * 1e3,
        "off_us": (float(time[-1]) - rise if off is None else off) * 1e6,
        "input_max_v": float(np.max(node[after])),
        "input_headroom_mv": float(np.min(supply[after] - node[after])) * 1e3,
    }
    for name, value in times.items():
        figures[f"{name}_us"] = (window if value is None else value) * 1e6
    return figures


if __name__ == "__main__":
    sys.exit(main_wrapper(measure))
