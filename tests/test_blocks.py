from pathlib import Path

import numpy as np
import pytest

from hairo import blocks
from hairo.table import MeasurementError

CASES = Path(__file__).parent / "cases"
TIME = np.linspace(0, 10e-9, 1001)
POWERS = {"bias": 0.1e-3, "tia_core": 1.7e-3, "postamp": 0.86e-3, "obuf": 0.69e-3, "dcoc": 0.03e-3,
          "reference": 0.12e-3}


def columns(powers, total=None, settle=0.0):
    """Constant block powers that start settle watts off during the first half of the run."""
    start = np.where(TIME < 5e-9, settle, 0.0)
    table = {"time": TIME, "level": np.full_like(TIME, 1.2)}
    table.update({name: power + start for name, power in powers.items()})
    table["supply"] = sum(table[name] for name in powers) if total is None else np.full_like(TIME, total)
    return table


def test_powers_are_read_over_the_tail(tmp_path, table_writer):
    table_writer(tmp_path / "blocks.dat", columns(POWERS, settle=1e-3))
    figures = blocks.measure(tmp_path)
    assert figures["total_mw"] == pytest.approx(3.5, rel=1e-6)
    assert figures["tia_core_mw"] == pytest.approx(1.7, rel=1e-6)
    assert figures["tia_core_ua"] == pytest.approx(1.7e-3 / 1.2 * 1e6, rel=1e-6)
    assert figures["reference_ua"] == pytest.approx(100.0, rel=1e-6)


def test_blocks_that_do_not_add_up_fail(tmp_path, table_writer):
    table_writer(tmp_path / "blocks.dat", columns(POWERS, total=3.6e-3))
    with pytest.raises(MeasurementError):
        blocks.measure(tmp_path)


def test_a_dead_supply_fails():
    with pytest.raises(MeasurementError):
        blocks.block_powers(TIME, np.zeros_like(TIME), {"bias": np.zeros_like(TIME)})


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_broken_run_fails(case):
    with pytest.raises(MeasurementError):
        blocks.measure(CASES / case)


def test_missing_block_fails(tmp_path, table_writer):
    table = columns(POWERS)
    del table["dcoc"]
    table_writer(tmp_path / "blocks.dat", table)
    with pytest.raises(MeasurementError):
        blocks.measure(tmp_path)
