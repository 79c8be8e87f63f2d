from pathlib import Path

import numpy as np
import pytest

from hairo import light
from hairo.table import MeasurementError

CASES = Path(__file__).parent / "cases"
CURRENT = np.arange(0, 1000e-6 + 1e-9, 2e-6)


def knee(at, slope=100.0, floor=1e-3, sign=1.0):
    """An offset that stays at floor up to the knee and then grows by slope volts per ampere."""
    return sign * np.where(CURRENT < at, floor, floor + slope * (CURRENT - at))


def write_run(folder, table_writer, offset, sink_margin=None, headroom=None):
    sink_margin = 0.26 - 900.0 * CURRENT if sink_margin is None else sink_margin
    headroom = 0.8 - 800.0 * CURRENT if headroom is None else headroom
    table_writer(folder / "light.dat", {"i-sweep": CURRENT, "offset": offset, "sink_margin": sink_margin,
                                        "ctl_headroom": headroom, "node": np.full_like(CURRENT, 0.45)})


def test_range_ends_where_the_offset_reaches_10mv():
    limit, lost = light.light_range(CURRENT, knee(500e-6))
    assert lost
    assert limit == pytest.approx(590e-6, abs=0.1e-6)


def test_negative_offset_counts_by_its_magnitude():
    limit, _ = light.light_range(CURRENT, knee(300e-6, sign=-1.0))
    assert limit == pytest.approx(390e-6, abs=0.1e-6)


def test_a_loop_that_holds_over_the_sweep_gives_its_top():
    limit, lost = light.light_range(CURRENT, np.full_like(CURRENT, 2e-3))
    assert not lost
    assert limit == pytest.approx(1e-3)


def test_the_first_crossing_counts_not_a_later_return():
    offset = knee(400e-6)
    offset[CURRENT > 700e-6] = 0.0
    limit, _ = light.light_range(CURRENT, offset)
    assert limit == pytest.approx(490e-6, abs=0.1e-6)


def test_offset_beyond_the_bound_in_the_dark_fails():
    with pytest.raises(MeasurementError):
        light.light_range(CURRENT, np.full_like(CURRENT, 20e-3))


def test_sweep_that_does_not_start_dark_fails():
    with pytest.raises(MeasurementError):
        light.light_range(CURRENT + 10e-6, knee(500e-6))


def test_falling_sweep_fails():
    with pytest.raises(MeasurementError):
        light.light_range(CURRENT[::-1], knee(500e-6)[::-1])


def test_sink_saturation_ends_at_the_last_point_with_margin():
    assert light.last_at_or_above(CURRENT, 0.26 - 900.0 * CURRENT, 0.0) == pytest.approx(288e-6)
    assert light.last_at_or_above(CURRENT, np.full_like(CURRENT, 0.1), 0.0) == pytest.approx(1e-3)


def test_measure_prints_microamperes_and_millivolts(tmp_path, table_writer):
    write_run(tmp_path, table_writer, knee(500e-6))
    figures = light.measure(tmp_path)
    assert figures["light_range_ua"] == pytest.approx(590.0, abs=0.1)
    assert figures["light_lost"] == 1.0
    assert figures["sink_saturated_ua"] == pytest.approx(288.0)
    assert figures["ctl_headroom_mv"] == pytest.approx((0.8 - 800.0 * 590e-6) * 1e3, abs=0.2)
    assert figures["sink_margin_mv"] == pytest.approx((0.26 - 900.0 * 590e-6) * 1e3, abs=0.2)


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_broken_run_fails(case):
    with pytest.raises(MeasurementError):
        light.measure(CASES / case)


def test_missing_column_fails(tmp_path, table_writer):
    table_writer(tmp_path / "light.dat", {"i-sweep": CURRENT, "offset": knee(500e-6)})
    with pytest.raises(MeasurementError):
        light.measure(tmp_path)
