import io

import numpy as np
import pytest

from hairo import prbs


def test_maximal_length():
    bits = prbs.prbs7(127 * 2)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    windows = {tuple(bits[k : k + 7]) for k in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


def test_starts_from_all_ones():
    assert prbs.prbs7(8) == [1, 1, 1, 1, 1, 1, 1, 0]


def test_zero_state_is_refused():
    with pytest.raises(ValueError):
        prbs.prbs7(10, state=0)


def test_pwl_starts_at_the_mean_and_has_30ps_edges():
    bits = [1, 1, 0, 1, 0, 0]
    points, mean = prbs.pwl_points(bits, high=100e-6, unit_interval=200e-12, edge=30e-12, start=100e-12)
    assert mean == pytest.approx(50e-6)
    assert points[0] == (0.0, pytest.approx(50e-6))
    times = np.array([time for time, _ in points])
    assert np.all(np.diff(times) >= 0)
    rises = [(b[0] - a[0]) for a, b in zip(points, points[1:]) if a[1] != b[1]]
    assert rises and all(rise == pytest.approx(30e-12) for rise in rises)
    currents = dict((round(time * 1e12, 3), current) for time, current in points)
    assert currents[round((100 + 15) * 1e-12 * 1e12, 3)] == pytest.approx(100e-6)
    assert currents[round((100 + 400 + 15) * 1e-12 * 1e12, 3)] == pytest.approx(0.0)


def test_written_source_round_trips(tmp_path):
    path = tmp_path / "pattern.inc"
    with open(path, "w") as stream:
        prbs.write_source(stream, bits=[1, 0, 1, 1])
    bits, unit_interval, start = prbs.read_header(path)
    assert bits == [1, 0, 1, 1]
    assert unit_interval == pytest.approx(200e-12) and start == pytest.approx(100e-12)
    text = path.read_text()
    assert "75.0000u" in text and text.count("+ ") > 4


def test_committed_pattern_is_the_generator_output():
    from pathlib import Path

    committed = (Path(__file__).parents[1] / "benches" / "prbs7.inc").read_text()
    stream = io.StringIO()
    prbs.write_source(stream)
    assert committed == stream.getvalue()


def test_prbs15_has_maximal_length():
    period = (1 << 15) - 1
    bits = prbs.prbs15(period + 15)
    assert bits[period:] == bits[:15]
    assert sum(bits[:period]) == 1 << 14
    runs, length = [], 1
    for previous, bit in zip(bits[:period], bits[1:period]):
        if bit == previous:
            length += 1
        else:
            runs.append(length)
            length = 1
    assert max(runs) == 15


def test_prbs15_zero_state_is_refused():
    with pytest.raises(ValueError):
        prbs.prbs15(10, state=0)


def test_level_param_writes_fractions_of_one_level(tmp_path):
    path = tmp_path / "pattern.inc"
    with open(path, "w") as stream:
        prbs.write_source(stream, bits=[1, 0, 1, 1], level_param="ipd_pp")
    text = path.read_text()
    assert "--level-param ipd_pp" in text.splitlines()[0]
    assert "{ipd_pp*0.7500}" in text and "{ipd_pp*1.0000}" in text and "{ipd_pp*0.0000}" in text
    assert "u\n" not in text
    bits, unit_interval, start = prbs.read_header(path)
    assert bits == [1, 0, 1, 1]
    assert unit_interval == pytest.approx(200e-12) and start == pytest.approx(100e-12)


def test_committed_level_pattern_is_the_generator_output():
    from pathlib import Path

    committed = (Path(__file__).parents[1] / "design" / "prbs7_level.inc").read_text()
    stream = io.StringIO()
    prbs.write_source(stream, level_param="ipd_pp")
    assert committed == stream.getvalue()


def test_committed_burst_pattern_is_the_generator_output(tmp_path):
    from pathlib import Path

    committed = (Path(__file__).parents[1] / "benches" / "burst_prbs7.inc").read_text()
    written = tmp_path / "burst.inc"
    assert prbs.main([str(written), "--start", "2.3e-6", "--grid"]) == 0
    assert committed == written.read_text()


def test_burst_pattern_keeps_its_start_and_its_grid_spans_the_bits(tmp_path):
    written = tmp_path / "burst.inc"
    prbs.main([str(written), "--start", "2.3e-6", "--grid"])
    bits, unit_interval, start = prbs.read_header(written)
    assert start == pytest.approx(2.3e-6)
    grid = [line for line in written.read_text().splitlines() if line.startswith("+ ") and line.endswith("m")]
    first = float(grid[0].split()[1].rstrip("p")) * 1e-12
    last = float(grid[-1].split()[1].rstrip("p")) * 1e-12
    assert first <= start - unit_interval / 2
    assert last >= start + len(bits) * unit_interval
