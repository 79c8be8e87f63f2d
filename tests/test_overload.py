from pathlib import Path

import numpy as np
import pytest

from hairo import overload, prbs
from hairo.table import MeasurementError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
UI = 200e-12
START = 100e-12


def received(bits, high, low, latency=120e-12, rise=40e-12):
    """A band-limited copy of the pattern between the two levels, delayed by the latency."""
    time = np.arange(0, START + (len(bits) + 3) * UI, 1e-12)
    voltage = np.full_like(time, low)
    for index, bit in enumerate(bits):
        voltage = np.where(time >= START + index * UI + latency, high if bit else low, voltage)
    kernel = np.ones(int(rise / 1e-12)) / int(rise / 1e-12)
    return time, np.convolve(voltage, kernel, mode="full")[: len(time)]


@pytest.mark.parametrize("high, low", [(0.30, -0.26), (-0.20, -0.50)])
def test_centre_follows_an_offset_eye(tmp_path, table_writer, high, low):
    bits, _, _ = prbs.read_header(ROOT / overload.PATTERN)
    time, voltage = received(bits, high, low)
    table_writer(tmp_path / "eye.dat", {"time": time[::5], "vout": voltage[::5]})
    figures = overload.measure(tmp_path, ROOT / overload.PATTERN)
    assert figures["eye_mv"] == pytest.approx((high - low) * 1e3, abs=0.5)
    assert figures["eye_centre_mv"] == pytest.approx((high + low) / 2 * 1e3, abs=0.5)


def test_centre_sits_between_the_worst_one_and_the_worst_zero():
    bits = prbs.prbs7(100)
    time, voltage = received(bits, 0.1, -0.1, rise=1e-12)
    first_one = next(k for k in range(20, 100) if bits[k] == 1)
    window = (time > START + first_one * UI + 120e-12) & (time < START + (first_one + 1) * UI + 120e-12)
    voltage[window] = 0.04
    centre = overload.eye_centre(time, voltage, bits, UI, START, 220e-12)
    assert centre == pytest.approx((0.04 - 0.1) / 2)


def test_pattern_without_header_fails(tmp_path, table_writer):
    table_writer(tmp_path / "eye.dat", {"time": np.array([0.0, 1e-9]), "vout": np.array([0.0, 0.1])})
    with pytest.raises(MeasurementError):
        overload.measure(tmp_path, CASES / "noheader" / "prbs7.inc")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError):
        overload.measure(tmp_path, ROOT / overload.PATTERN)
