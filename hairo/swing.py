"""Output common mode and single-ended swing at 1 dB gain compression under a sine of growing amplitude."""

import sys

import numpy as np

from hairo.table import MeasurementError, main_wrapper, read_columns

PERIOD = 10e-9
COMPRESSION_DB = 1.0


def period_excursions(time, stimulus, output, period=PERIOD):
    """Peak-to-peak of the stimulus and of the output over each whole period of the run."""
    if len(time) < 2 or len(time) != len(stimulus) or len(time) != len(output):
        raise MeasurementError("waveform has fewer than two points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    count = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    if count < 3:
        raise MeasurementError("the run holds fewer than three periods")
    inputs, outputs = [], []
    for k in range(count):
        inside = (time >= time[0] + k * period) & (time <= time[0] + (k + 1) * period)
        if inside.sum() < 8:
            raise MeasurementError(f"period {k} has fewer than eight points")
        inputs.append(np.ptp(stimulus[inside]))
        outputs.append(np.ptp(output[inside]))
    return np.array(inputs), np.array(outputs)


def compression_point(inputs, outputs, compression_db=COMPRESSION_DB):
    """Input and output peak-to-peak where the gain falls compression_db below that of the first whole period.

    Period 0 holds the start of the ramp and is not used. The point is interpolated linearly between the last
    period above the level and the first below it.
    """
    if np.any(inputs[1:] <= 0):
        raise MeasurementError("the stimulus has no swing")
    gain = outputs[1:] / inputs[1:]
    small_signal = gain[0]
    if small_signal <= 0:
        raise MeasurementError("the output does not move")
    level = small_signal * 10 ** (-compression_db / 20)
    below = np.nonzero(gain < level)[0]
    if len(below) == 0:
        raise MeasurementError(f"the gain never falls {compression_db:g} dB within the run")
    index = int(below[0])
    if index == 0:
        raise MeasurementError("the gain falls at once")
    fraction = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
    stimulus_pp = inputs[index] + fraction * (inputs[index + 1] - inputs[index])
    output_pp = outputs[index] + fraction * (outputs[index + 1] - outputs[index])
    return float(stimulus_pp), float(output_pp), float(small_signal)


def measure(folder):
    time, stimulus, positive, negative = read_columns(folder / "swing.dat", "time", "stimulus", "positive",
                                                      "negative")
    figures = {"cm_v": float(positive[0] + negative[0]) / 2}
    swings = []
    for side, output in (("p", positive), ("n", negative)):
        inputs, outputs = period_excursions(time, stimulus, output)
        stimulus_pp, output_pp, gain = compression_point(inputs, outputs)
        figures[f"gain_{side}_ohm"] = gain
        figures[f"compression_{side}_ua"] = stimulus_pp * 1e6
        figures[f"swing_{side}_mv"] = output_pp * 1e3
        swings.append(output_pp)
    figures["swing_mv"] = min(swings) * 1e3
    return figures


if __name__ == "__main__":
    sys.exit(main_wrapper(measure))
