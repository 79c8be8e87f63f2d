"""Supply rejection of the differential output, v(vdd) over v(outp, outn), over a band and at spot frequencies.

The input-referred figure is the supply gain over the transimpedance at the same frequency, the photocurrent that
would give the same output.
"""

import sys

import numpy as np

from hairo.ac import magnitude_db_at
from hairo.table import MeasurementError, main_wrapper, read_columns

BAND_HZ = (10e6, 5e9)
SPOT_HZ = (10e6, 100e6, 1e9, 2.5e9, 5e9)


def worst_rejection(freq, gain, band=BAND_HZ):
    """Lowest rejection (-20 log10 of the supply gain) over the band, with its frequency.

    The band's ends are interpolated, so a worst case at either end is not missed between sweep points.
    """
    low, high = band
    if len(freq) < 2 or len(freq) != len(gain):
        raise MeasurementError("sweep has fewer than two points")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies do not rise")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"sweep {freq[0]:g}-{freq[-1]:g} Hz does not span {low:g}-{high:g} Hz")
    if np.any(gain <= 0):
        raise MeasurementError("supply gain is not positive")
    low, high = max(low, freq[0]), min(high, freq[-1])
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    rejection = np.array([-magnitude_db_at(freq, gain, f) for f in points])
    index = int(np.argmin(rejection))
    return float(rejection[index]), float(points[index])


def worst_input_referred(freq, gain, zt, band=BAND_HZ):
    """Largest supply gain over transimpedance across the band, in A per V, with its frequency."""
    if len(zt) != len(gain):
        raise MeasurementError("supply gain and transimpedance differ in length")
    if np.any(zt <= 0):
        raise MeasurementError("transimpedance is not positive")
    worst, at = worst_rejection(freq, gain / zt, band)
    return 10 ** (-worst / 20), at


def spot_name(freq):
    return f"psrr_{freq / 1e6:g}mhz_db".replace(".", "p")


def measure(folder):
    freq, differential, common, zt = read_columns(folder / "supply.dat", "frequency", "differential", "common", "zt")
    worst, worst_freq = worst_rejection(freq, differential)
    input_referred, input_freq = worst_input_referred(freq, differential, zt)
    figures = {"psrr_worst_db": worst, "psrr_worst_ghz": worst_freq / 1e9,
               "input_ua_per_v": input_referred * 1e6, "input_worst_ghz": input_freq / 1e9}
    for spot in SPOT_HZ:
        figures[spot_name(spot)] = -magnitude_db_at(freq, differential, spot)
    figures["cm_100mhz_db"] = magnitude_db_at(freq, common, 100e6)
    return figures


if __name__ == "__main__":
    sys.exit(main_wrapper(measure))
