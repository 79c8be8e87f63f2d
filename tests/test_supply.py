from pathlib import Path

import numpy as np
import pytest

from hairo import supply
from hairo.table import MeasurementError

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(7, np.log10(5e9), 271)


def bump(centre, height, floor=0.01, width=0.1):
    """A supply gain of floor with a resonance of the given height at centre, width in decades."""
    return floor + (height - floor) * np.exp(-((np.log10(FREQ / centre)) / width) ** 2)


def test_worst_rejection_is_at_the_resonance():
    worst, at = supply.worst_rejection(FREQ, bump(3e9, 0.3))
    assert worst == pytest.approx(-20 * np.log10(0.3), abs=0.05)
    assert at == pytest.approx(3e9, rel=0.03)


@pytest.mark.parametrize("first, second", [(0.2, 0.05), (0.05, 0.2)])
def test_the_larger_of_two_resonances_sets_the_worst(first, second):
    gain = bump(200e6, first) + bump(2e9, second) - 0.01
    worst, at = supply.worst_rejection(FREQ, gain)
    assert worst == pytest.approx(-20 * np.log10(max(first, second)), abs=0.05)
    assert at == pytest.approx(200e6 if first > second else 2e9, rel=0.03)


def test_a_worst_case_past_the_last_point_is_cut_at_the_band_edge():
    freq = np.logspace(7, 10, 61)
    gain = 1e-3 * freq / 1e7
    worst, at = supply.worst_rejection(freq, gain)
    assert at == pytest.approx(5e9)
    assert worst == pytest.approx(-20 * np.log10(1e-3 * 500), abs=0.01)


def test_sweep_short_of_the_band_fails():
    with pytest.raises(MeasurementError):
        supply.worst_rejection(FREQ[FREQ < 4e9], bump(3e9, 0.3)[FREQ < 4e9])


def test_input_referred_is_the_supply_gain_over_the_transimpedance():
    zt = 600.0 / np.sqrt(1 + (FREQ / 3e9) ** 2)
    gain = np.full_like(FREQ, 0.06)
    worst, at = supply.worst_input_referred(FREQ, gain, zt)
    assert worst == pytest.approx(0.06 / (600.0 / np.sqrt(1 + (5 / 3) ** 2)), rel=0.01)
    assert at == pytest.approx(5e9)


@pytest.mark.parametrize("first, second", [(0.2, 0.05), (0.05, 0.2)])
def test_the_input_referred_worst_follows_the_larger_ratio(first, second):
    gain = bump(200e6, first) + bump(2e9, second) - 0.01
    worst, at = supply.worst_input_referred(FREQ, gain, np.full_like(FREQ, 500.0))
    assert worst == pytest.approx(max(first, second) / 500.0, rel=0.01)
    assert at == pytest.approx(200e6 if first > second else 2e9, rel=0.03)


def test_a_transimpedance_of_zero_fails():
    with pytest.raises(MeasurementError):
        supply.worst_input_referred(FREQ, bump(3e9, 0.3), np.zeros_like(FREQ))


def test_spot_names():
    assert [supply.spot_name(f) for f in supply.SPOT_HZ] == [
        "psrr_10mhz_db", "psrr_100mhz_db", "psrr_1000mhz_db", "psrr_2500mhz_db", "psrr_5000mhz_db"]


def test_measure_prints_rejection_in_db(tmp_path, table_writer):
    table_writer(tmp_path / "supply.dat", {"frequency": FREQ, "differential": bump(3e9, 0.3),
                                           "common": np.full_like(FREQ, 0.5), "zt": np.full_like(FREQ, 600.0)})
    figures = supply.measure(tmp_path)
    assert figures["input_ua_per_v"] == pytest.approx(0.3 / 600.0 * 1e6, rel=0.01)
    assert figures["psrr_100mhz_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["psrr_worst_db"] == pytest.approx(10.46, abs=0.05)
    assert figures["psrr_worst_ghz"] == pytest.approx(3.0, rel=0.03)
    assert figures["cm_100mhz_db"] == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_broken_run_fails(case):
    with pytest.raises(MeasurementError):
        supply.measure(CASES / case)


@pytest.mark.parametrize("dropped", ["common", "zt"])
def test_missing_column_fails(tmp_path, table_writer, dropped):
    columns = {"frequency": FREQ, "differential": bump(3e9, 0.3), "common": np.full_like(FREQ, 0.5),
               "zt": np.full_like(FREQ, 600.0)}
    del columns[dropped]
    table_writer(tmp_path / "supply.dat", columns)
    with pytest.raises(MeasurementError):
        supply.measure(tmp_path)
