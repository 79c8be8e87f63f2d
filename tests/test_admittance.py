from pathlib import Path

import numpy as np
import pytest

from hairo import admittance
from hairo.table import MeasurementError

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(7, np.log10(50e9), 186)


def drive(admittances, volts=0.5):
    """Current into each side's load for a differential drive of +-volts."""
    return {side: (value * (volts if side == "p" else -volts), volts if side == "p" else -volts)
            for side, value in admittances.items()}


def series_rc(resistance, capacitance):
    return 1 / (resistance + 1 / (2j * np.pi * FREQ * capacitance))


def write_run(folder, writer, admittances, gain=None):
    columns = {"frequency": FREQ}
    for side, (current, voltage) in drive(admittances).items():
        columns[f"re_i_{side}"] = np.real(current) * np.ones_like(FREQ)
        columns[f"im_i_{side}"] = np.imag(current) * np.ones_like(FREQ)
        columns[f"re_v_{side}"] = np.real(voltage) * np.ones_like(FREQ)
        columns[f"im_v_{side}"] = np.imag(voltage) * np.ones_like(FREQ)
    writer(folder / "admittance.dat", columns)
    gain = 50 / (1 + 1j * FREQ / 5e9) if gain is None else gain
    writer(folder / "la.dat", {"frequency": FREQ, "gain": np.abs(gain)})


def test_plain_capacitance_with_a_conductance():
    load = 1e-3 + 2j * np.pi * FREQ * 40e-15
    values = admittance.capacitance(FREQ, load * 0.5, np.full(len(FREQ), 0.5 + 0j))
    assert np.allclose(values, 40e-15, rtol=1e-9)


def test_negative_drive_gives_the_same_capacitance():
    load = 2j * np.pi * FREQ * 25e-15
    values = admittance.capacitance(FREQ, load * -0.5, np.full(len(FREQ), -0.5 + 0j))
    assert np.allclose(values, 25e-15, rtol=1e-9)


def test_current_of_the_wrong_sign_reads_negative():
    load = 2j * np.pi * FREQ * 25e-15
    assert admittance.worst_capacitance(FREQ, -load, np.ones(len(FREQ))) == pytest.approx(-25e-15, rel=1e-6)


def test_falling_capacitance_is_worst_at_the_band_start():
    load = series_rc(1e3, 40e-15)
    omega = 2 * np.pi * 1e9
    expected = 40e-15 / (1 + (omega * 1e3 * 40e-15) ** 2)
    worst = admittance.worst_capacitance(FREQ, load, np.ones(len(FREQ)))
    assert worst == pytest.approx(expected, rel=0.01)
    assert worst < 40e-15


def test_rising_capacitance_is_worst_at_the_band_end():
    inductance = 1 / ((2 * np.pi * 7e9) ** 2 * 30e-15)
    load = 1 / (1 / (2j * np.pi * FREQ * 30e-15) + 2j * np.pi * FREQ * inductance)
    omega = 2 * np.pi * 5e9
    expected = 30e-15 / (1 - omega**2 * inductance * 30e-15)
    worst = admittance.worst_capacitance(FREQ, load, np.ones(len(FREQ)))
    assert worst == pytest.approx(expected, rel=0.02)
    assert worst > 30e-15 * 1.5


def test_band_is_respected():
    resonance = 2 * np.pi * 8e9
    inductance = 1 / (resonance**2 * 30e-15)
    load = 1 / (1 / (2j * np.pi * FREQ * 30e-15) + 2j * np.pi * FREQ * inductance)
    worst = admittance.worst_capacitance(FREQ, load, np.ones(len(FREQ)))
    assert worst < 30e-15 / (1 - (5 / 8) ** 2) * 1.02


def test_worst_side_is_taken_in_either_order(tmp_path, table_writer):
    small, large = 2j * np.pi * FREQ * 20e-15, 2j * np.pi * FREQ * 45e-15
    for first, second in ((small, large), (large, small)):
        write_run(tmp_path, table_writer, {"p": first, "n": second})
        figures = admittance.measure(tmp_path)
        assert figures["cin_ff"] == pytest.approx(45.0, abs=0.01)
        assert sorted([figures["cin_p_ff"], figures["cin_n_ff"]]) == pytest.approx([20.0, 45.0], abs=0.01)


def test_gain_and_bandwidth_of_the_amplifier(tmp_path, table_writer):
    load = 2j * np.pi * FREQ * 30e-15
    write_run(tmp_path, table_writer, {"p": load, "n": load}, gain=50 / (1 + 1j * FREQ / 4.5e9))
    figures = admittance.measure(tmp_path)
    assert figures["la_gain_db"] == pytest.approx(20 * np.log10(50), abs=0.01)
    assert figures["la_bw_ghz"] == pytest.approx(4.5, rel=0.01)


def test_sweep_short_of_the_band_fails():
    freq = np.logspace(7, 9.5, 50)
    load = 2j * np.pi * freq * 30e-15
    with pytest.raises(MeasurementError):
        admittance.worst_capacitance(freq, load, np.ones(len(freq)))


def test_zero_voltage_fails():
    with pytest.raises(MeasurementError):
        admittance.capacitance(FREQ, np.ones(len(FREQ)), np.zeros(len(FREQ)))


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        admittance.measure(tmp_path)


def test_missing_gain_fails(tmp_path, table_writer):
    load = 2j * np.pi * FREQ * 30e-15
    write_run(tmp_path, table_writer, {"p": load, "n": load})
    (tmp_path / "la.dat").unlink()
    with pytest.raises(MeasurementError):
        admittance.measure(tmp_path)


def test_garbled_run_fails():
    with pytest.raises(MeasurementError):
        admittance.measure(CASES / "garbled")
    assert admittance.main_wrapper(admittance.measure, ["admittance", str(CASES / "garbled")]) == 1
