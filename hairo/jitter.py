"""Zero-crossing jitter of a differential waveform against the bit clock of its PRBS pattern, with the vertical eye
of the same run."""

import argparse
import sys
from pathlib import Path

import numpy as np

from hairo.eye import SKIPPED_BITS, read_run, vertical_eye, waveform
from hairo.table import MeasurementError, main_wrapper, read_columns

PATTERN = Path("benches/lrx_prbs7.inc")
MINIMUM_CROSSINGS = 8
LONGEST_DELAY = 1.2e-9


def crossings(time, voltage):
    """Times at which the waveform changes sign, interpolated linearly between the samples on either side."""
    time, voltage = waveform(time, voltage)

    positive = voltage > 0
    index = np.nonzero(positive[:-1] != positive[1:])[0]
    before, after = voltage[index], voltage[index + 1]
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing_jitter(time, voltage, unit_interval, start, skipped=SKIPPED_BITS, minimum=MINIMUM_CROSSINGS):
    """Peak-to-peak spread of the crossings' phases within the bit, and their mean phase.

    The phase of a crossing is its time past the latest bit boundary (start + k unit intervals). Phases are taken
    about their circular mean, so a crossing that falls just past a boundary and one just before it count as close.
    Crossings before the end of the skipped bits are left out.
    """
    if unit_interval <= 0:
        raise MeasurementError("the unit interval is not positive")
    times = crossings(time, voltage)
    times = times[times >= start + skipped * unit_interval]
    if len(times) < minimum:
        raise MeasurementError(f"{len(times)} zero crossings after the skipped bits, fewer than {minimum}")

    angle = 2 * np.pi * (times - start) / unit_interval
    centre = np.angle(np.mean(np.exp(1j * angle)))
    offset = np.angle(np.exp(1j * (angle - centre))) * unit_interval / (2 * np.pi)
    spread = float(offset.max() - offset.min())
    return spread, float(np.mod(centre, 2 * np.pi) * unit_interval / (2 * np.pi)), len(times)


def eye_opening(time, voltage, bits, unit_interval, start, longest=LONGEST_DELAY):
    """Vertical eye and its sampling delay, as hairo.eye finds them, over delays up to the longest.

    hairo.eye looks two unit intervals past each bit, which the limiting amplifier's latency can exceed, so the
    search is repeated with the bit clock moved on by two unit intervals at a time.
    """
    best, best_delay = None, None
    for moved in range(0, max(1, int(np.ceil(longest / unit_interval))), 2):
        try:
            opening, delay = vertical_eye(time, voltage, bits, unit_interval, start + moved * unit_interval)
        except MeasurementError:
            if best is None:
                raise
            break
        if best is None or opening > best:
            best, best_delay = opening, delay + moved * unit_interval
    return best, best_delay


def output_swing(time, voltage, bits, unit_interval, start, delay, skipped=SKIPPED_BITS):
    """Median of the ones less the median of the zeros, each bit sampled at the eye's delay.

    Negative when the output is inverted. A limited output's medians are its two levels.
    """
    bits = np.asarray(bits)
    sample_times = start + np.arange(len(bits)) * unit_interval + delay
    usable = (np.arange(len(bits)) >= skipped) & (sample_times <= time[-1])
    ones, zeros = usable & (bits == 1), usable & (bits == 0)
    if not ones.any() or not zeros.any():
        raise MeasurementError("the waveform holds no sampled one and zero")
    samples = np.interp(sample_times, time, voltage)
    return float(np.median(samples[ones]) - np.median(samples[zeros]))


def measure(folder, pattern=PATTERN):
    time, differential, bits, unit_interval, start = read_run(folder, pattern)
    (common,) = read_columns(folder / "eye.dat", "cm")
    opening, delay = eye_opening(time, differential, bits, unit_interval, start)
    spread, phase, count = crossing_jitter(time, differential, unit_interval, start)
    swing = output_swing(time, differential, bits, unit_interval, start, delay)
    settled = time >= start + SKIPPED_BITS * unit_interval
    return {
        "eye_mv": opening * 1e3,
        "eye_delay_ps": delay * 1e12,
        "jitter_ps": spread * 1e12,
        "crossing_phase_ps": phase * 1e12,
        "crossings": count,
        "swing_mv": swing * 1e3,
        "cm_v": float(np.mean(common[settled])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--pattern", type=Path, default=PATTERN, help="the pattern's include, for its header")
    arguments = parser.parse_args(argv)
    folder = [arguments.folder] if arguments.folder else []
    return main_wrapper(lambda run: measure(run, arguments.pattern), ["jitter", *folder])


if __name__ == "__main__":
    sys.exit(main())
