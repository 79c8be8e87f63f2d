import math

import numpy as np
import pytest

from hairo import ber, prbs
from hairo.table import MeasurementError

UI = 200e-12
START = 100e-12


def noisy_nrz(bits, amplitude, sigma, seed=1, step=10e-12, latency=50e-12):
    """Square NRZ levels of +-amplitude with Gaussian noise drawn once a bit, sampled on a fine grid."""
    rng = np.random.default_rng(seed)
    levels = np.where(np.asarray(bits) == 1, amplitude, -amplitude) + rng.normal(0, sigma, len(bits))
    time = np.arange(0, START + (len(bits) + 2) * UI, step)
    index = np.clip(((time - START - latency) // UI).astype(int), 0, len(bits) - 1)
    return time, levels[index]


def test_q_of_known_levels_and_noise():
    bits = prbs.prbs15(20000)
    time, voltage = noisy_nrz(bits, 0.01, 0.002)
    samples = np.interp(START + np.arange(len(bits)) * UI + 150e-12, time, voltage)
    assert ber.q_factor(samples, bits, 8) == pytest.approx(0.02 / 0.004, rel=0.03)


def test_ber_of_q7_is_1e12():
    assert ber.ber_from_q(ber.Q_1E12) == pytest.approx(1e-12, rel=0.01)


def test_bathtub_is_best_inside_the_bit():
    bits = prbs.prbs7(2000)
    time, voltage = noisy_nrz(bits, 0.01, 0.002)
    phases, quality, ratio = ber.bathtub(time, voltage, bits, UI, START, centre=150e-12, steps=11)
    assert len(phases) == len(quality) == len(ratio) == 11
    assert quality[5] == pytest.approx(5.0, rel=0.05)
    assert quality[0] < 1 and quality[-1] < quality[5]
    assert ratio[5] < 1e-6 < ratio[0]


def test_sensitivity_interpolates_and_refuses_an_unbracketed_target():
    assert ber.sensitivity([20e-6, 10e-6, 40e-6], [5.0, 2.5, 10.0]) == pytest.approx(20e-6 * 7.0345 / 5.0, rel=0.01)
    with pytest.raises(MeasurementError):
        ber.sensitivity([10e-6, 20e-6], [2.5, 5.0])


def test_noiseless_samples_are_refused():
    bits = prbs.prbs7(200)
    time, voltage = noisy_nrz(bits, 0.01, 0.0)
    samples = np.interp(START + np.arange(len(bits)) * UI + 150e-12, time, voltage)
    with pytest.raises(MeasurementError):
        ber.q_factor(samples, bits, 8)


def test_short_waveform_is_refused():
    bits = prbs.prbs7(200)
    time, voltage = noisy_nrz(bits[:100], 0.01, 0.001)
    with pytest.raises(MeasurementError):
        ber.bathtub(time, voltage, bits, UI, START, centre=150e-12)


def test_wander_of_a_first_order_high_pass_matches_its_droop():
    cutoff = 1e6
    tau = 1 / (2 * math.pi * cutoff)
    bits = [1] * 1000
    time = START + np.arange(0, len(bits) + 1) * UI
    voltage = 0.005 * np.exp(-(time - START) / tau)
    drift = ber.wander(time, voltage, 0, 1000, UI, START, 0.0, swing=0.01)
    assert drift == pytest.approx(ber.expected_wander(1000, UI, cutoff), rel=5e-3)
