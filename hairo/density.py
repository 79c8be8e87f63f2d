"""Input-referred noise density at the reference frequency, beside the integrated figure of hairo.noise.

Receivers of different bandwidth integrate their noise over different shares of the band, so the density at
100 MHz is the figure that compares their front ends.
"""

import sys

import numpy as np

from hairo import noise
from hairo.ac import REFERENCE_HZ, magnitude_db_at
from hairo.table import MeasurementError, main_wrapper, read_columns


def density_at(freq, density, at_hz):
    """Noise density at one frequency, interpolated linearly in log frequency."""
    if len(freq) < 2 or len(freq) != len(density) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("noise sweep has fewer than two rising points")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasurementError(f"{at_hz:g} Hz lies outside the noise sweep")
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    return float(np.interp(np.log10(at_hz), np.log10(freq), density))


def measure(folder):
    figures = noise.measure(folder)
    freq, density = read_columns(folder / "noise.dat", "frequency", "onoise_spectrum")
    zt_freq, zt = read_columns(folder / "zt.dat", "frequency", "zt")
    transimpedance = 10 ** (magnitude_db_at(zt_freq, zt, REFERENCE_HZ) / 20)
    figures["in_density_pa"] = density_at(freq, density, REFERENCE_HZ) / transimpedance * 1e12
    return figures


if __name__ == "__main__":
    sys.exit(main_wrapper(measure))
