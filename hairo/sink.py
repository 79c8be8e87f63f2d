"""Range of the cancellation sink: its current at the edge of the loop's control, swept in DC light."""

import sys

import numpy as np

from hairo.table import MeasurementError, main_wrapper, read_columns

HELD_V = 0.01
INPUT_FLOOR_V = 0.25


def crossing(x, y, level):
    """x where y first rises through level, linear between the two points around it."""
    above = np.nonzero(y > level)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        raise MeasurementError(f"the sweep starts past {level:g}")
    fraction = (level - y[index - 1]) / (y[index] - y[index - 1])
    return x[index - 1] + fraction * (x[index] - x[index - 1])


def sink_range(light, sink, vin, vout, held=HELD_V, floor=INPUT_FLOOR_V):
    """Largest sink current while the loop holds |v(outp, outn)| within held and V(IN) at or above floor.

    The loop reaches full control where the output leaves the held band; the input's floor may end the range
    earlier. A sweep in which the loop never lets go has not found the range.
    """
    light, sink, vin, vout = (np.asarray(values, dtype=float) for values in (light, sink, vin, vout))
    if len(light) < 2 or np.any(np.diff(light) <= 0):
        raise MeasurementError("the light sweep has fewer than two points or does not rise")
    if np.any(sink <= 0):
        raise MeasurementError("the sink carries no current")
    ends = [crossing(light, np.abs(vout), held), crossing(light, -vin, -floor)]
    ends = [end for end in ends if end is not None]
    if not ends:
        raise MeasurementError("the loop holds the output over the whole sweep: no end of range found")
    return float(np.interp(min(ends), light, sink)), float(min(ends))


def measure(folder):
    light, sink, vin, vout = read_columns(folder / "sink.dat", "i-sweep", "sink", "vin", "vout")
    current, at = sink_range(light, sink, vin, vout)
    return {"range_ua": current * 1e6, "range_light_ua": at * 1e6,
            "vin_at_range_v": float(np.interp(at, light, vin))}


if __name__ == "__main__":
    sys.exit(main_wrapper(measure))
