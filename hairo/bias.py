"""Each bias output's current against its nominal value, from one operating point of the receiver's chain."""

import math
import sys
from pathlib import Path

from hairo.table import MeasurementError, main_wrapper

NOMINAL_A = {"core": 20e-6, "postamp": 20e-6, "buffer": 20e-6, "dcoc": 10e-6}


def read_point(path):
    """{name: value} from a wrdata file of one operating point: a header and one row."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasurementError(f"{path}: {len(lines) - 1} rows, one operating point expected")
    names, fields = lines
    if len(fields) != len(names):
        raise MeasurementError(f"{path}: {len(fields)} fields, header has {len(names)}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MeasurementError(f"{path}: not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{path}: value is not finite")
    return dict(zip(names, values))


def worst_error(currents, nominal=NOMINAL_A):
    """Largest |I / I_nominal - 1| over the outputs, with the output that gives it."""
    missing = [name for name in nominal if name not in currents]
    if missing:
        raise MeasurementError(f"no current for {', '.join(missing)}")
    errors = {name: currents[name] / value - 1 for name, value in nominal.items()}
    name = max(errors, key=lambda key: abs(errors[key]))
    return abs(errors[name]), name


def measure(folder):
    currents = read_point(folder / "bias.dat")
    error, _ = worst_error(currents)
    figures = {"err_pct": 100 * error}
    for name in NOMINAL_A:
        figures[f"{name}_ua"] = currents[name] * 1e6
    return figures


if __name__ == "__main__":
    sys.exit(main_wrapper(measure))
