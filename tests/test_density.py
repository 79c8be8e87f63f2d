from pathlib import Path

import numpy as np
import pytest

from hairo import density
from hairo.table import MeasurementError

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(7, np.log10(6e9), 301)
ZT_FREQ = np.logspace(np.log10(50e6), np.log10(200e6), 31)


def write_run(folder, table_writer, output_density, transimpedance):
    table_writer(folder / "noise.dat", {"frequency": FREQ, "onoise_spectrum": output_density})
    table_writer(folder / "zt.dat", {"frequency": ZT_FREQ, "zt": np.full_like(ZT_FREQ, transimpedance)})


def test_white_density_over_the_transimpedance(tmp_path, table_writer):
    write_run(tmp_path, table_writer, np.full_like(FREQ, 10e-9), 1000.0)
    figures = density.measure(tmp_path)
    assert figures["in_density_pa"] == pytest.approx(10.0, rel=1e-6)
    assert figures["irn_ua"] == pytest.approx(10e-9 * np.sqrt(5e9 - 10e6) / 1000.0 * 1e6, rel=1e-4)


def test_density_is_read_at_100mhz_not_at_the_ends():
    rising = 5e-9 * FREQ / 100e6
    assert density.density_at(FREQ, rising, 100e6) == pytest.approx(5e-9, rel=0.01)


def test_frequency_outside_the_sweep_fails():
    with pytest.raises(MeasurementError):
        density.density_at(FREQ, np.full_like(FREQ, 1e-9), 8e9)


@pytest.mark.parametrize("case", ["nonfinite", "missing"])
def test_broken_run_fails(case):
    with pytest.raises(MeasurementError):
        density.measure(CASES / case)
