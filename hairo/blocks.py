"""Supply power and current of each block, the mean over the end of a transient with no light."""

import sys

from hairo.power import mean_over_tail
from hairo.table import MeasurementError, main_wrapper, read_columns

BLOCKS = ("bias", "tia_core", "postamp", "obuf", "dcoc", "reference")
SUM_TOLERANCE = 1e-3


def block_powers(time, supply, parts, tolerance=SUM_TOLERANCE):
    """Mean power of the whole supply and of each part, which must add up to the whole within the tolerance."""
    total = mean_over_tail(time, supply)
    if total <= 0:
        raise MeasurementError("the supply delivers no power")
    powers = {name: mean_over_tail(time, value) for name, value in parts.items()}
    if abs(sum(powers.values()) - total) > tolerance * total:
        raise MeasurementError(f"the blocks draw {sum(powers.values()):g} W of the supply's {total:g} W")
    return total, powers


def measure(folder):
    time, supply, voltage, *columns = read_columns(folder / "blocks.dat", "time", "supply", "level", *BLOCKS)
    total, powers = block_powers(time, supply, dict(zip(BLOCKS, columns)))
    level = mean_over_tail(time, voltage)
    if level <= 0:
        raise MeasurementError("the supply is not up")
    figures = {"total_mw": total * 1e3}
    for name, power in powers.items():
        figures[f"{name}_mw"] = power * 1e3
    for name, power in powers.items():
        figures[f"{name}_ua"] = power / level * 1e6
    return figures


if __name__ == "__main__":
    sys.exit(main_wrapper(measure))
