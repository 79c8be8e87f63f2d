from pathlib import Path

import numpy as np
import pytest

from hairo import core
from hairo.table import MeasurementError

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(7, np.log10(50e9), 301)


def second_order(resistance, natural_hz, quality):
    s = 1j * FREQ / natural_hz
    return np.abs(resistance / (s**2 + s / quality + 1))


def test_single_pole_figures(tmp_path, table_writer):
    zt = np.abs(400.0 / (1 + 1j * FREQ / 5e9))
    table_writer(tmp_path / "core.dat", {"frequency": FREQ, "zt": zt})
    figures = core.measure(tmp_path)
    assert figures["bw_ghz"] == pytest.approx(5.002, rel=0.005)
    assert figures["zt_dbohm"] == pytest.approx(20 * np.log10(400.0), abs=0.01)
    assert figures["peak_db"] == pytest.approx(0.0, abs=0.01)


def test_peaked_response(tmp_path, table_writer):
    table_writer(tmp_path / "core.dat", {"frequency": FREQ, "zt": second_order(400.0, 4e9, 1.0)})
    figures = core.measure(tmp_path)
    assert figures["peak_db"] == pytest.approx(20 * np.log10(1 / np.sqrt(0.75)), abs=0.02)
    # a Q of 1 puts the -3 dB point at the square root of the golden ratio times the natural frequency
    assert figures["bw_ghz"] == pytest.approx(4.0 * np.sqrt((1 + np.sqrt(5)) / 2), rel=0.01)


@pytest.mark.parametrize("case", ["garbled", "short", "missing"])
def test_broken_input_fails(case):
    with pytest.raises(MeasurementError):
        core.measure(CASES / case)


def test_missing_column_fails(tmp_path, table_writer):
    table_writer(tmp_path / "core.dat", {"frequency": FREQ, "vout": np.abs(400.0 / (1 + 1j * FREQ / 5e9))})
    with pytest.raises(MeasurementError):
        core.measure(tmp_path)


def test_command_line_exit_code(tmp_path, table_writer, capsys):
    assert core.main_wrapper(core.measure, ["core", str(CASES / "garbled")]) == 1
    table_writer(tmp_path / "core.dat", {"frequency": FREQ, "zt": np.abs(400.0 / (1 + 1j * FREQ / 5e9))})
    assert core.main_wrapper(core.measure, ["core", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["bw_ghz"]) == pytest.approx(5.0, rel=0.01)
    assert float(printed["zt_dbohm"]) == pytest.approx(52.04, abs=0.01)
