"""Start-up of the receiver from a supply and reference ramped up from zero: the differential output once settled,
and how far the cancellation OTA's output ends from the rails."""

import sys

import numpy as np

from hairo.table import MeasurementError, main_wrapper, read_columns

# the slowest case (ss_hot, 200 uA) stays within 10 mV from 3.0 us and within 1 mV from 6.1 us
SETTLED_FROM = 6e-6


def settled_offset(time, differential, settled_from=SETTLED_FROM):
    """Largest |v(outp) - v(outn)| from settled_from to the end of the run."""
    if len(time) < 2 or len(time) != len(differential):
        raise MeasurementError("waveform has fewer than two points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    if time[0] > 0 or time[-1] <= settled_from:
        raise MeasurementError(f"waveform {time[0]:g}-{time[-1]:g} s does not run past {settled_from:g} s")
    settled = time >= settled_from
    if settled.sum() < 2:
        raise MeasurementError("fewer than two points after the settling time")
    return float(np.max(np.abs(differential[settled])))


def rail_distance(level, supply):
    """Distance from a node to the nearer of ground and the supply, negative outside them."""
    if supply <= 0:
        raise MeasurementError("the supply is not up at the end of the run")
    return float(min(level, supply - level))


def measure(folder):
    time, differential, control, supply = read_columns(folder / "powerup.dat", "time", "vout", "ctl", "supply")
    return {
        "settled_mv": settled_offset(time, differential) * 1e3,
        "ctl_rail_mv": rail_distance(control[-1], supply[-1]) * 1e3,
        "ctl_v": float(control[-1]),
        "settled_from_us": SETTLED_FROM * 1e6,
    }


if __name__ == "__main__":
    sys.exit(main_wrapper(measure))
