from pathlib import Path

import numpy as np
import pytest

from hairo import sink
from hairo.table import MeasurementError

CASES = Path(__file__).parent / "cases"
LIGHT = np.arange(0, 601e-6, 10e-6)


def saturating_loop(top=400e-6, standing=60e-6, vin=0.3):
    """A loop that cancels the light until the sink reaches its top, then lets the output run 1 mV per uA."""
    held = LIGHT <= top
    current = np.where(held, LIGHT + standing, top + standing + 0.2 * (LIGHT - top))
    vout = np.where(held, 0.0, (LIGHT - top) * 1e3)
    return current, np.full_like(LIGHT, vin), vout


def test_range_ends_where_the_output_leaves_the_band():
    current, vin, vout = saturating_loop()
    value, at = sink.sink_range(LIGHT, current, vin, vout)
    assert at == pytest.approx(410e-6)
    assert value == pytest.approx(462e-6, rel=1e-6)


def test_an_output_of_either_sign_ends_the_range():
    current, vin, vout = saturating_loop()
    assert sink.sink_range(LIGHT, current, vin, -vout)[0] == pytest.approx(462e-6, rel=1e-6)


@pytest.mark.parametrize("floor_at, expected", [(300e-6, 360e-6), (500e-6, 462e-6)])
def test_the_earlier_of_the_input_floor_and_the_output_ends_the_range(floor_at, expected):
    current, _, vout = saturating_loop()
    vin = 0.3 - 0.05 * LIGHT / floor_at
    assert sink.sink_range(LIGHT, current, vin, vout)[0] == pytest.approx(expected, rel=1e-3)


def test_a_loop_that_never_lets_go_fails():
    current, vin, _ = saturating_loop()
    with pytest.raises(MeasurementError):
        sink.sink_range(LIGHT, current, vin, np.zeros_like(LIGHT))


def test_a_sink_with_no_current_fails():
    _, vin, vout = saturating_loop()
    with pytest.raises(MeasurementError):
        sink.sink_range(LIGHT, np.zeros_like(LIGHT), vin, vout)


def test_measure_reads_the_bench_table(tmp_path, table_writer):
    current, vin, vout = saturating_loop(top=300e-6)
    table_writer(tmp_path / "sink.dat", {"i-sweep": LIGHT, "sink": current, "replica": np.full_like(LIGHT, 60e-6),
                                         "vin": vin, "vctl": np.full_like(LIGHT, 0.8), "vout": vout})
    figures = sink.measure(tmp_path)
    assert figures["range_ua"] == pytest.approx(362.0, rel=1e-4)
    assert figures["range_light_ua"] == pytest.approx(310.0, rel=1e-4)


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_broken_input_fails(case):
    with pytest.raises(MeasurementError):
        sink.measure(CASES / case)
