from pathlib import Path

import numpy as np
import pytest

from hairo import powerup
from hairo.table import MeasurementError

CASES = Path(__file__).parent / "cases"
TIME = np.linspace(0, 20e-6, 4001)


def decay(start_mv, tau, begin=1e-6):
    """An output that leaves start_mv at begin and decays towards zero."""
    return np.where(TIME < begin, 0.0, start_mv * 1e-3 * np.exp(-(TIME - begin) / tau))


def write_run(folder, table_writer, differential, control=0.45, supply=1.2):
    table_writer(folder / "powerup.dat", {"time": TIME, "vout": differential,
                                          "ctl": np.full_like(TIME, control), "supply": np.full_like(TIME, supply)})


def test_decay_is_read_from_the_settling_time():
    worst = powerup.settled_offset(TIME, decay(50.0, 1e-6))
    assert worst * 1e3 == pytest.approx(50.0 * np.exp(-5.0), rel=1e-3)


def test_negative_output_counts_by_its_magnitude():
    assert powerup.settled_offset(TIME, decay(-50.0, 1e-6)) == pytest.approx(
        powerup.settled_offset(TIME, decay(50.0, 1e-6)), rel=1e-9)


def test_worst_point_is_taken_in_either_order():
    first = np.zeros_like(TIME)
    first[np.searchsorted(TIME, 8e-6)] = 3e-3
    first[np.searchsorted(TIME, 15e-6)] = -5e-3
    second = np.zeros_like(TIME)
    second[np.searchsorted(TIME, 8e-6)] = -5e-3
    second[np.searchsorted(TIME, 15e-6)] = 3e-3
    assert powerup.settled_offset(TIME, first) == pytest.approx(5e-3)
    assert powerup.settled_offset(TIME, second) == pytest.approx(5e-3)


def test_start_up_transient_before_the_settling_time_is_left_out():
    differential = np.where((TIME > 1e-6) & (TIME < 0.9 * powerup.SETTLED_FROM), 0.2, 1e-3)
    assert powerup.settled_offset(TIME, differential) == pytest.approx(1e-3)


def test_output_stuck_away_from_zero_is_its_own_figure():
    assert powerup.settled_offset(TIME, np.full_like(TIME, -0.12)) == pytest.approx(0.12)


@pytest.mark.parametrize("level, expected", [(0.3, 0.3), (0.9, 0.3), (0.05, 0.05), (1.15, 0.05), (1.3, -0.1)])
def test_rail_distance_takes_the_nearer_rail(level, expected):
    assert powerup.rail_distance(level, 1.2) == pytest.approx(expected)


def test_measure_prints_millivolts(tmp_path, table_writer):
    write_run(tmp_path, table_writer, decay(50.0, 1e-6), control=1.02, supply=1.08)
    figures = powerup.measure(tmp_path)
    assert figures["settled_mv"] == pytest.approx(50.0 * np.exp(-5.0), rel=1e-3)
    assert figures["ctl_rail_mv"] == pytest.approx(60.0, abs=1e-6)
    assert figures["ctl_v"] == pytest.approx(1.02)


def test_control_is_read_at_the_end(tmp_path, table_writer):
    table_writer(tmp_path / "powerup.dat", {"time": TIME, "vout": np.zeros_like(TIME),
                                            "ctl": np.linspace(0.6, 0.02, len(TIME)),
                                            "supply": np.full_like(TIME, 1.2)})
    assert powerup.measure(tmp_path)["ctl_rail_mv"] == pytest.approx(20.0, abs=1e-6)


def test_supply_that_never_came_up_fails(tmp_path, table_writer):
    write_run(tmp_path, table_writer, np.zeros_like(TIME), control=0.0, supply=0.0)
    with pytest.raises(MeasurementError):
        powerup.measure(tmp_path)


@pytest.mark.parametrize("case", ["garbled", "truncated", "missing"])
def test_broken_run_fails(case):
    with pytest.raises(MeasurementError):
        powerup.measure(CASES / case)


def test_missing_column_fails(tmp_path, table_writer):
    table_writer(tmp_path / "powerup.dat", {"time": TIME, "vout": np.zeros_like(TIME),
                                            "supply": np.full_like(TIME, 1.2)})
    with pytest.raises(MeasurementError):
        powerup.measure(tmp_path)


def test_command_line_exit_code(tmp_path, table_writer, capsys):
    assert powerup.main_wrapper(powerup.measure, ["powerup", str(CASES / "truncated")]) == 1
    write_run(tmp_path, table_writer, decay(50.0, 1e-6))
    assert powerup.main_wrapper(powerup.measure, ["powerup", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ctl_rail_mv"]) == pytest.approx(450.0, rel=1e-6)
