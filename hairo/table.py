"""Reading the tables that the benches write with ngspice's wrdata."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A bench result that is missing, garbled or does not contain the figure asked for."""


def read_table(path):
    """Return {column name: array} from a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value is not finite")
        rows.append(values)
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name, path=""):
    if name not in table:
        raise MeasurementError(f"{path}: no column {name!r}")
    return table[name]


def complex_column(table, name, path):
    """The complex column written as re_NAME and im_NAME."""
    return column(table, f"re_{name}", path) + 1j * column(table, f"im_{name}", path)


def read_columns(path, *names):
    """The named columns of a wrdata file, in order."""
    table = read_table(path)
    return [column(table, name, path) for name in names]


def read_single_row(path, *names):
    """The named values of a wrdata file of one row, as an operating point writes it."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(str(error)) from None
    if len(lines) != 2 or len(lines[1]) != len(lines[0]):
        raise MeasurementError(f"{path}: not one row of data under its header")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    try:
        return [float(lines[1][header.index(name)]) for name in names]
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None


def run_folder(argv):
    """The folder holding a run's tables: the first argument, else $SIGNOFF_DIR."""
    if len(argv) > 1:
        return Path(argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder given and SIGNOFF_DIR is not set")
    return Path(folder)


def report(figures, stream=None):
    stream = sys.stdout if stream is None else stream
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", file=stream)


def main_wrapper(measure, argv=None):
    """Run measure(folder) -> figures, print them, and exit non-zero on a measurement error."""
    argv = sys.argv if argv is None else argv
    try:
        figures = measure(run_folder(argv))
        report(figures)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
