"""Cancellation-loop gain from a Tian probe, its phase margin, the receiver's closed-loop low cut-off and the
sense filter's pole."""

import sys

import numpy as np

from hairo.ac import REFERENCE_HZ, bandwidth, magnitude_db_at
from hairo.table import MeasurementError, column, complex_column, main_wrapper, read_columns, read_table


def tian_loop_gain(forward_voltage_1, probe_current_1, forward_voltage_2, probe_current_2):
    """Loop gain T (closed loop 1/(1+T)) from the two probe runs.

    The probe is a voltage source from the return side (a) to the forward side (b) and a current source into b.
    Run 1 drives the voltage source, run 2 the current source. forward_voltage is v(b); probe_current is the
    current through the voltage source from a to b.
    """
    vb1, i1 = np.asarray(forward_voltage_1), np.asarray(probe_current_1)
    vb2, i2 = np.asarray(forward_voltage_2), np.asarray(probe_current_2)
    denominator = vb2 * i1 + vb1**2
    if np.any(denominator == 0):
        raise MeasurementError("probe runs give a zero denominator")
    return (-i2 * vb1 - vb1**2) / denominator


def phase_margin(freq, gain):
    """Smallest phase margin over the unity-gain crossings, with its crossing frequency.

    The phase is unwrapped from the lowest frequency. A loop whose gain there is negative and above unity has
    positive feedback and is unstable whatever its phase, so its margin is given as minus the phase lag at the
    crossing, never positive.
    """
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    positive_feedback = gain[0].real < 0 and magnitude[0] > 1
    crossings = np.nonzero((magnitude[:-1] >= 1) != (magnitude[1:] >= 1))[0]
    if len(crossings) == 0:
        raise MeasurementError("the loop gain never crosses unity in the sweep")
    worst, worst_freq = None, None
    for index in crossings:
        low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
        fraction = low / (low - high)
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossing_freq = 10 ** (np.log10(freq[index]) + fraction * np.log10(freq[index + 1] / freq[index]))
        if positive_feedback:
            margin = -abs(phase[0] - crossing_phase)
        else:
            margin = 180.0 + crossing_phase
        if worst is None or margin < worst:
            worst, worst_freq = margin, crossing_freq
    return float(worst), float(worst_freq)


def low_cutoff(freq, magnitude, reference_hz=REFERENCE_HZ):
    """Highest frequency below the reference where the magnitude is 3 dB under its value at the reference."""
    reference_db = magnitude_db_at(freq, magnitude, reference_hz)
    level = reference_db - 20 * np.log10(np.sqrt(2))
    decibels = 20 * np.log10(magnitude)
    below = np.nonzero(freq < reference_hz)[0]
    for index in below[::-1]:
        if decibels[index] < level:
            upper = index + 1
            fraction = (decibels[upper] - level) / (decibels[upper] - decibels[index])
            return float(10 ** (np.log10(freq[upper]) - fraction * np.log10(freq[upper] / freq[index])))
    raise MeasurementError("the magnitude never falls 3 dB below the reference within the sweep")


def loop_gain(folder):
    """Frequencies and loop gain from the two Tian probe runs of a loop bench folder."""
    voltage_path, current_path = folder / "loop1.dat", folder / "loop2.dat"
    voltage_run, current_run = read_table(voltage_path), read_table(current_path)
    freq = column(voltage_run, "frequency", voltage_path)
    if not np.array_equal(freq, column(current_run, "frequency", current_path)):
        raise MeasurementError(f"{folder}: the two probe runs have different frequencies")
    gain = tian_loop_gain(
        complex_column(voltage_run, "vb1", voltage_path),
        complex_column(voltage_run, "ip1", voltage_path),
        complex_column(current_run, "vb2", current_path),
        complex_column(current_run, "ip2", current_path),
    )
    return freq, gain


def measure(folder):
    freq, gain = loop_gain(folder)
    margin, crossover = phase_margin(freq, gain)
    cutoff = low_cutoff(*read_columns(folder / "closed.dat", "frequency", "zt"))
    filter_freq, filter_gain = read_columns(folder / "filter.dat", "frequency", "sense")
    filter_pole = bandwidth(filter_freq, filter_gain, reference_hz=filter_freq[0])
    return {
        "pm_deg": margin,
        "crossover_mhz": crossover / 1e6,
        "loop_dc_db": float(20 * np.log10(abs(gain[0]))),
        "flow_mhz": cutoff / 1e6,
        "filter_pole_mhz": filter_pole / 1e6,
        "filter_ratio": filter_pole / crossover,
    }


if __name__ == "__main__":
    sys.exit(main_wrapper(measure))
