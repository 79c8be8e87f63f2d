"""Input capacitance, gain and bandwidth of the limiting amplifier, from an AC sweep that drives its inputs
differentially through ammeters."""

import sys

import numpy as np

from hairo.ac import REFERENCE_HZ, bandwidth, magnitude_db_at
from hairo.table import MeasurementError, column, complex_column, main_wrapper, read_columns, read_table

BAND = (1e9, 5e9)


def capacitance(freq, current, voltage):
    """Im(Y) / omega at each frequency, with Y the current into the load over the voltage across it."""
    freq, current, voltage = np.asarray(freq), np.asarray(current), np.asarray(voltage)
    if len(freq) < 2 or not len(freq) == len(current) == len(voltage):
        raise MeasurementError("sweep has fewer than two points or columns of different lengths")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies are not positive and rising")
    if np.any(voltage == 0):
        raise MeasurementError("the load sees no voltage")
    return (current / voltage).imag / (2 * np.pi * freq)


def worst_capacitance(freq, current, voltage, band=BAND):
    """Largest Im(Y) / omega over the band, which the sweep must cover."""
    freq = np.asarray(freq)
    low, high = band
    if len(freq) and not freq[0] <= low < high <= freq[-1]:
        raise MeasurementError(f"the sweep does not cover {low:g} to {high:g} Hz")
    values = capacitance(freq, current, voltage)
    inside = (freq >= low) & (freq <= high)
    if inside.sum() < 2:
        raise MeasurementError("fewer than two points of the sweep lie in the band")
    return float(values[inside].max())


def measure(folder):
    path = folder / "admittance.dat"
    table = read_table(path)
    freq = column(table, "frequency", path)
    sides = {side: worst_capacitance(freq, complex_column(table, f"i_{side}", path), complex_column(table, f"v_{side}", path))
             for side in ("p", "n")}
    gain_freq, gain = read_columns(folder / "la.dat", "frequency", "gain")
    return {
        "cin_ff": max(sides.values()) * 1e15,
        "cin_p_ff": sides["p"] * 1e15,
        "cin_n_ff": sides["n"] * 1e15,
        "la_gain_db": magnitude_db_at(gain_freq, gain, REFERENCE_HZ),
        "la_bw_ghz": bandwidth(gain_freq, gain) / 1e9,
    }


if __name__ == "__main__":
    sys.exit(main_wrapper(measure))
