"""Bit error ratio of a long received pattern from its Q factor, the input sensitivity, and baseline wander."""

import math

import numpy as np

from hairo.table import MeasurementError

# Q of a Gaussian tail at a bit error ratio of 1e-12
Q_1E12 = 7.0345


def ber_from_q(q):
    """Bit error ratio of two Gaussian levels separated by q times the sum of their sigmas."""
    return 0.5 * math.erfc(q / math.sqrt(2.0))


def _samples(time, voltage, count, unit_interval, start, delay):
    if len(time) < 2 or len(time) != len(voltage):
        raise MeasurementError("waveform has fewer than two points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    sample_times = start + np.arange(count) * unit_interval + delay
    if sample_times[-1] > time[-1]:
        raise MeasurementError("the waveform ends before the last bit is sampled")
    return np.interp(sample_times, time, voltage)


def q_factor(samples, bits, skipped):
    """(mean of ones - mean of zeros) / (sigma of ones + sigma of zeros), over the bits after the first skipped."""
    bits = np.asarray(bits)[skipped:]
    samples = np.asarray(samples)[skipped:]
    ones, zeros = samples[bits == 1], samples[bits == 0]
    if len(ones) < 2 or len(zeros) < 2:
        raise MeasurementError("too few ones or zeros to estimate a Q factor")
    spread = ones.std() + zeros.std()
    if spread <= 1e-9 * abs(ones.mean() - zeros.mean()):
        raise MeasurementError("the sampled levels have no spread, so the pattern carries no noise")
    return float((ones.mean() - zeros.mean()) / spread)


def bathtub(time, voltage, bits, unit_interval, start, centre, skipped=8, steps=41):
    """Q factor and bit error ratio against the sampling phase, over one unit interval about the eye centre.

    Returns (phase in unit intervals from the centre, Q, bit error ratio) as arrays.
    """
    phases = np.linspace(-0.5, 0.5, steps)
    quality = []
    for phase in phases:
        samples = _samples(time, voltage, len(bits), unit_interval, start, centre + phase * unit_interval)
        quality.append(q_factor(samples, bits, skipped))
    quality = np.array(quality)
    return phases, quality, np.array([ber_from_q(q) for q in quality])


def sensitivity(amplitudes, qualities, target=Q_1E12):
    """Peak-to-peak input at which the best Q reaches the target, interpolated between the two that bracket it."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    qualities = np.asarray(qualities, dtype=float)
    if len(amplitudes) < 2 or len(amplitudes) != len(qualities):
        raise MeasurementError("sensitivity needs at least two amplitudes, each with its Q")
    order = np.argsort(amplitudes)
    amplitudes, qualities = amplitudes[order], qualities[order]
    for index in range(len(amplitudes) - 1):
        low, high = qualities[index], qualities[index + 1]
        if low <= target <= high:
            fraction = (target - low) / (high - low) if high > low else 0.0
            return float(amplitudes[index] + fraction * (amplitudes[index + 1] - amplitudes[index]))
    raise MeasurementError(f"Q = {target:g} is not reached between {amplitudes[0]:g} and {amplitudes[-1]:g}")


def wander(time, voltage, first_bit, run_bits, unit_interval, start, delay, swing):
    """Drift of the sampled level over a run of equal bits, as a share of the settled swing.

    The first and last samples of the run are compared; swing is the differential swing of the settled pattern
    (ones minus zeros) that the drift is held against.
    """
    if run_bits < 2:
        raise MeasurementError("a run needs at least two bits")
    if swing <= 0:
        raise MeasurementError("the settled swing must be positive")
    indices = np.array([first_bit + 1, first_bit + run_bits - 1])
    sample_times = start + indices * unit_interval + delay
    if sample_times[-1] > time[-1]:
        raise MeasurementError("the waveform ends inside the run")
    first, last = np.interp(sample_times, time, voltage)
    return float(abs(first - last) / swing)


def expected_wander(run_bits, unit_interval, low_cutoff_hz):
    """Drift of a first-order high-pass over a run, as a share of the swing.

    A level that starts half a swing from the mean decays towards it as 1 - exp(-2 pi f_low t).
    """
    return 0.5 * (1.0 - math.exp(-2 * math.pi * low_cutoff_hz * (run_bits - 2) * unit_interval))
