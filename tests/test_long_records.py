import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "design"))

import long_records  # noqa: E402

PARAMETERS = {"in_white": 20e-12, "in_rise": 5e-12, "in_flicker": 3e-12}


def test_noise_record_has_the_density_it_was_sized_from():
    time, current = long_records.noise_waveform(2e-6, PARAMETERS, seed=3)
    assert np.diff(time) == pytest.approx(long_records.STEP)
    expected = long_records.noise_rms(PARAMETERS, 1 / time[-1])
    assert current.std() == pytest.approx(expected, rel=0.02)


def test_noise_record_repeats_with_its_seed():
    first = long_records.noise_waveform(1e-7, PARAMETERS, seed=5)[1]
    again = long_records.noise_waveform(1e-7, PARAMETERS, seed=5)[1]
    other = long_records.noise_waveform(1e-7, PARAMETERS, seed=6)[1]
    assert np.array_equal(first, again) and not np.array_equal(first, other)


def test_white_noise_alone_is_flat():
    white = {"in_white": 20e-12, "in_rise": 0.0, "in_flicker": 0.0}
    time, current = long_records.noise_waveform(4e-6, white, seed=7, top=1e12)
    step = time[1] - time[0]
    spectrum = np.abs(np.fft.rfft(current)) ** 2 * 2 * step / len(current)
    freq = np.fft.rfftfreq(len(current), step)
    low = spectrum[(freq > 1e8) & (freq < 1e9)].mean()
    high = spectrum[(freq > 1e10) & (freq < 2e10)].mean()
    assert low == pytest.approx(20e-12 ** 2, rel=0.05) and high == pytest.approx(20e-12 ** 2, rel=0.05)
