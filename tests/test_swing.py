from pathlib import Path

import numpy as np
import pytest

from hairo import swing
from hairo.table import MeasurementError

CASES = Path(__file__).parent / "cases"
TIME = np.arange(0, 400e-9 + 1e-12, 20e-12)
PEAK = 1e-3
STIMULUS = PEAK * TIME / 400e-9 * np.sin(2 * np.pi * 100e6 * TIME)


def limiter(gain, saturation, level=0.4, sign=1.0):
    """An output that follows gain times the stimulus and saturates as tanh at +-saturation about level."""
    return level + sign * saturation * np.tanh(gain * STIMULUS / saturation)


def tanh_compression(gain, saturation, compression_db=1.0):
    """Stimulus and output peak-to-peak where tanh(x) / x has fallen by compression_db."""
    low, high = 1e-3, 10.0
    target = 10 ** (-compression_db / 20)
    for _ in range(100):
        middle = (low + high) / 2
        if np.tanh(middle) / middle > target:
            low = middle
        else:
            high = middle
    amplitude = middle * saturation / gain
    return 2 * amplitude, 2 * saturation * np.tanh(middle)


def write_run(folder, table_writer, positive, negative):
    table_writer(folder / "swing.dat", {"time": TIME, "stimulus": STIMULUS, "positive": positive,
                                        "negative": negative})


def test_tanh_limiter_compresses_where_expected():
    inputs, outputs = swing.period_excursions(TIME, STIMULUS, limiter(300.0, 0.15))
    stimulus_pp, output_pp, gain = swing.compression_point(inputs, outputs)
    expected_input, expected_output = tanh_compression(300.0, 0.15)
    assert gain == pytest.approx(300.0, rel=0.01)
    assert stimulus_pp == pytest.approx(expected_input, rel=0.03)
    assert output_pp == pytest.approx(expected_output, rel=0.03)


def test_a_linear_output_never_compresses():
    inputs, outputs = swing.period_excursions(TIME, STIMULUS, 0.4 + 300.0 * STIMULUS)
    with pytest.raises(MeasurementError):
        swing.compression_point(inputs, outputs)


def test_run_shorter_than_three_periods_fails():
    short = TIME < 25e-9
    with pytest.raises(MeasurementError):
        swing.period_excursions(TIME[short], STIMULUS[short], STIMULUS[short])


@pytest.mark.parametrize("smaller", ["positive", "negative"])
def test_the_smaller_side_sets_the_swing(tmp_path, table_writer, smaller):
    narrow, wide = limiter(300.0, 0.12), limiter(400.0, 0.2, sign=-1.0)
    positive, negative = (narrow, wide) if smaller == "positive" else (wide, narrow)
    write_run(tmp_path, table_writer, positive, negative)
    figures = swing.measure(tmp_path)
    expected = tanh_compression(300.0, 0.12)[1] * 1e3
    assert figures["swing_mv"] == pytest.approx(expected, rel=0.03)
    assert figures["swing_mv"] == pytest.approx(min(figures["swing_p_mv"], figures["swing_n_mv"]))
    assert figures["cm_v"] == pytest.approx(0.4)


def test_common_mode_is_the_mean_of_the_sides(tmp_path, table_writer):
    write_run(tmp_path, table_writer, limiter(300.0, 0.12, level=0.5), limiter(300.0, 0.12, level=0.3, sign=-1.0))
    assert swing.measure(tmp_path)["cm_v"] == pytest.approx(0.4)


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_broken_run_fails(case):
    with pytest.raises(MeasurementError):
        swing.measure(CASES / case)
