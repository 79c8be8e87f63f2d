"""Vertical eye of v(outp, outn) under a large PRBS input, with the level at the middle of the eye.

Under overload the cancellation loop may leave an offset that the opening alone does not show, so the middle of
the eye at the best sampling delay is printed beside it.
"""

import sys
from pathlib import Path

import numpy as np

from hairo.eye import SKIPPED_BITS, read_run, vertical_eye
from hairo.table import main_wrapper

PATTERN = Path("design/prbs7_level.inc")


def eye_centre(time, voltage, bits, unit_interval, start, delay, skipped=SKIPPED_BITS):
    """Midway between the lowest one and the highest zero, sampled at the given delay."""
    bits = np.asarray(bits)
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, voltage = time[keep], voltage[keep]
    sample_times = start + np.arange(len(bits)) * unit_interval + delay
    usable = (np.arange(len(bits)) >= skipped) & (sample_times <= time[-1])
    samples = np.interp(sample_times, time, voltage)
    return float((samples[usable & (bits == 1)].min() + samples[usable & (bits == 0)].max()) / 2)


def measure(folder, pattern=PATTERN):
    run = read_run(folder, pattern)
    opening, delay = vertical_eye(*run)
    centre = eye_centre(*run, delay)
    return {"eye_mv": opening * 1e3, "eye_delay_ps": delay * 1e12, "eye_centre_mv": centre * 1e3}


if __name__ == "__main__":
    sys.exit(main_wrapper(measure))
