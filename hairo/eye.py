"""Vertical eye opening of v(outp, outn) against the transmitted PRBS pattern."""

import sys
from pathlib import Path

import numpy as np

from hairo.prbs import read_header
from hairo.table import MeasurementError, main_wrapper, read_columns

PATTERN = Path("benches/prbs7.inc")
SKIPPED_BITS = 8
PHASE_STEPS = 200


def waveform(time, voltage):
    """Time and voltage as arrays, with repeated time points dropped; a short or backward waveform fails."""
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if len(time) < 2 or len(time) != len(voltage):
        raise MeasurementError("waveform has fewer than two points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], voltage[keep]


def vertical_eye(time, voltage, bits, unit_interval, start, skipped=SKIPPED_BITS, steps=PHASE_STEPS):
    """Largest (lowest one minus highest zero) over sampling delays of 0 to 2 unit intervals.

    Bit k is sampled at start + k unit intervals + delay, so the receiver's latency is found, not assumed.
    Returns the opening (negative when the eye is closed or inverted) and the delay that gives it.
    """
    time, voltage = waveform(time, voltage)
    bits = np.asarray(bits)
    best, best_delay = None, None
    for delay in np.arange(steps) * (2 * unit_interval / steps):
        sample_times = start + np.arange(len(bits)) * unit_interval + delay
        usable = (np.arange(len(bits)) >= skipped) & (sample_times <= time[-1])
        ones = usable & (bits == 1)
        zeros = usable & (bits == 0)
        if not ones.any() or not zeros.any():
            continue
        samples = np.interp(sample_times, time, voltage)
        opening = samples[ones].min() - samples[zeros].max()
        if best is None or opening > best:
            best, best_delay = opening, delay
    if best is None:
        raise MeasurementError("the waveform holds no sampled one and zero")
    return float(best), float(best_delay)


def read_run(folder, pattern=PATTERN):
    """Time and v(outp, outn) of an eye run, with the bits, unit interval and start of its pattern."""
    time, differential = read_columns(folder / "eye.dat", "time", "vout")
    try:
        bits, unit_interval, start = read_header(pattern)
    except (OSError, ValueError) as error:
        raise MeasurementError(str(error)) from None
    return time, differential, bits, unit_interval, start


def measure(folder, pattern=PATTERN):
    run = read_run(folder, pattern)
    opening, delay = vertical_eye(*run)
    return {"eye_mv": opening * 1e3, "eye_delay_ps": delay * 1e12}


if __name__ == "__main__":
    sys.exit(main_wrapper(measure))
