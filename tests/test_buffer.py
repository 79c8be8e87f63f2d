from pathlib import Path

import numpy as np
import pytest

from hairo import buffer
from hairo.table import MeasurementError

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(7, 11, 401)


def follower(gain, pole_hz, zero_hz=None):
    numerator = 1 if zero_hz is None else 1 + 1j * FREQ / zero_hz
    return np.abs(gain * numerator / (1 + 1j * FREQ / pole_hz))


def test_single_pole_figures(tmp_path, table_writer):
    table_writer(tmp_path / "buffer.dat", {"frequency": FREQ, "gain": follower(0.85, 15e9)})
    figures = buffer.measure(tmp_path)
    assert figures["buffer_gain"] == pytest.approx(0.85, rel=1e-3)
    assert figures["buffer_bw_ghz"] == pytest.approx(15.0, rel=0.005)


def test_zero_above_the_pole_widens_the_band(tmp_path, table_writer):
    # a zero at twice the pole lifts the -3 dB point to sqrt(2) times the pole
    table_writer(tmp_path / "buffer.dat", {"frequency": FREQ, "gain": follower(0.85, 12e9, 24e9)})
    figures = buffer.measure(tmp_path)
    assert figures["buffer_bw_ghz"] == pytest.approx(12.0 * np.sqrt(2), rel=0.01)


def test_halved_pole_halves_the_bandwidth(tmp_path, table_writer):
    table_writer(tmp_path / "buffer.dat", {"frequency": FREQ, "gain": follower(0.85, 7.5e9)})
    assert buffer.measure(tmp_path)["buffer_bw_ghz"] == pytest.approx(7.5, rel=0.005)


@pytest.mark.parametrize("case", ["garbled", "short", "missing"])
def test_broken_input_fails(case):
    with pytest.raises(MeasurementError):
        buffer.measure(CASES / case)


def test_band_wider_than_the_sweep_fails(tmp_path, table_writer):
    table_writer(tmp_path / "buffer.dat", {"frequency": FREQ, "gain": follower(0.85, 1e12)})
    with pytest.raises(MeasurementError):
        buffer.measure(tmp_path)


def test_missing_column_fails(tmp_path, table_writer):
    table_writer(tmp_path / "buffer.dat", {"frequency": FREQ, "zt": follower(0.85, 15e9)})
    with pytest.raises(MeasurementError):
        buffer.measure(tmp_path)
