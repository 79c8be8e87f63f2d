import numpy as np
import pytest

from hairo import wake
from hairo.table import MeasurementError

SUPPLY = 1.2
TIME = np.linspace(0, 4.5e-6, 4501)
FALL = 0.3e-6
RISE = 3.3e-6
ON = 2.7e-3


def host():
    return np.where((TIME > FALL) & (TIME <= RISE), 0.0, SUPPLY)


def settle(start, tau, begin=FALL):
    return np.where(TIME < begin, 0.0, start * np.exp(-(TIME - begin) / tau))


def write_run(folder, table_writer, vout, ctl, current, settled=ON, node=None):
    table_writer(folder / "wake.dat", {
        "time": TIME, "vout": vout, "ctl": ctl, "current": current, "host": host(),
        "input": np.full_like(TIME, 0.4) if node is None else node, "rail": np.full_like(TIME, SUPPLY)})
    (folder / "settled.dat").write_text(f" vdd settled\n {SUPPLY:.6e} {settled:.9e}\n")


def normal_current():
    return np.where((TIME > FALL) & (TIME <= RISE), ON * (1 - np.exp(-(TIME - FALL) / 0.2e-6)), 0.1e-6)


def normal_ctl():
    return np.where((TIME > FALL) & (TIME <= RISE), 0.5, 0.0)


def test_wake_is_the_latest_of_the_three(tmp_path, table_writer):
    vout = settle(100e-3, 0.4e-6)
    write_run(tmp_path, table_writer, vout, normal_ctl(), normal_current())
    figures = wake.measure(tmp_path)
    output = 0.4 * np.log(10)
    current = 0.2 * np.log(20)
    assert figures["output_us"] == pytest.approx(output, abs=2e-3)
    assert figures["current_us"] == pytest.approx(current, abs=2e-3)
    assert figures["wake_us"] == pytest.approx(max(output, current), abs=2e-3)
    assert figures["wake_reached"] == 1
    assert figures["off_us"] == pytest.approx(0.0, abs=2e-3)


def test_an_output_held_at_zero_does_not_hide_a_receiver_that_never_wakes(tmp_path, table_writer):
    write_run(tmp_path, table_writer, np.zeros_like(TIME), np.zeros_like(TIME), np.full_like(TIME, 0.1e-6))
    figures = wake.measure(tmp_path)
    assert figures["wake_reached"] == 0
    assert figures["wake_us"] == pytest.approx((RISE - FALL) * 1e6, abs=2e-3)


def test_a_current_that_never_goes_off_takes_the_whole_window(tmp_path, table_writer):
    current = np.where(TIME > FALL, ON, 0.1e-6)
    write_run(tmp_path, table_writer, np.zeros_like(TIME), normal_ctl(), current)
    figures = wake.measure(tmp_path)
    assert figures["off_us"] == pytest.approx((TIME[-1] - RISE) * 1e6, abs=2e-3)


def test_input_headroom_is_the_supply_less_the_highest_input_after_the_edge(tmp_path, table_writer):
    node = np.full_like(TIME, 0.4)
    node[TIME < FALL] = 2.0
    node[np.argmin(np.abs(TIME - 1e-6))] = 1.1
    write_run(tmp_path, table_writer, settle(100e-3, 0.4e-6), normal_ctl(), normal_current(), node=node)
    figures = wake.measure(tmp_path)
    assert figures["input_headroom_mv"] == pytest.approx(100.0, abs=1e-6)
    assert figures["input_max_v"] == pytest.approx(1.1)


def test_an_input_over_the_supply_gives_negative_headroom(tmp_path, table_writer):
    node = np.where(TIME > 0.5e-6, 1.5, 0.4)
    write_run(tmp_path, table_writer, settle(100e-3, 0.4e-6), normal_ctl(), normal_current(), node=node)
    assert wake.measure(tmp_path)["input_headroom_mv"] == pytest.approx(-300.0, abs=1e-6)


def test_a_pd_that_never_falls_is_an_error(tmp_path, table_writer):
    write_run(tmp_path, table_writer, np.zeros_like(TIME), normal_ctl(), normal_current())
    table = (tmp_path / "wake.dat").read_text().splitlines()
    columns = table[0].split()
    rows = [line.split() for line in table[1:]]
    index = columns.index("host")
    for row in rows:
        row[index] = f"{SUPPLY:.6e}"
    (tmp_path / "wake.dat").write_text("\n".join([table[0]] + [" " + " ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasurementError):
        wake.measure(tmp_path)


def test_a_settled_file_of_two_rows_is_an_error(tmp_path, table_writer):
    write_run(tmp_path, table_writer, np.zeros_like(TIME), normal_ctl(), normal_current())
    (tmp_path / "settled.dat").write_text(" vdd settled\n 1.2 2.7e-3\n 1.2 2.7e-3\n")
    with pytest.raises(MeasurementError):
        wake.measure(tmp_path)
