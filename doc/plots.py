"""Draws the datasheet's curves from single-corner signoff sim runs of the receiver with every block extracted."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from hairo.ac import REFERENCE_HZ, bandwidth, magnitude_db_at
from hairo.eye import PATTERN, SKIPPED_BITS, vertical_eye
from hairo.loop import loop_gain, phase_margin
from hairo.noise import integrated_rms
from hairo.prbs import read_header
from hairo.supply import worst_rejection
from hairo.table import MeasurementError, read_columns
from hairo.wake import OUTPUT_BOUND, edges

CONFIG = "signoff/hairo.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SIZE_INCHES = (8, 5)
DPI = 100
BLOCKS = ("tia_core", "postamp", "obuf", "dcoc", "bias")


def command(bench, corner="CORNER"):
    samples = " --samples 0" if bench == "eye" else ""
    return f"signoff sim {CONFIG} {bench} --corner {corner}{samples} -j 2"


def run_folder(runs, bench, name):
    folder = runs / bench / name
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise MeasurementError(f"{folder}: no run of {bench} at {name}")
    text = netlist.read_text()
    missing = [block for block in BLOCKS if not re.search(rf"^\* {block}, extracted", text, re.MULTILINE)]
    if missing:
        raise MeasurementError(f"{netlist}: the run did not simulate the extracted {', '.join(missing)}")
    return folder


def save(figure, path):
    # the Software entry carries the matplotlib version, so it is left out to keep reruns identical
    figure.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})


def finish(figure, axes, path, ylabel, title, legend_title):
    """Labels, grid and legend of a curve against frequency at the five corners, and the file."""
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(title=legend_title, fontsize=9)
    figure.tight_layout()
    save(figure, path)


def transimpedance(runs, path):
    figure = Figure(figsize=SIZE_INCHES)
    axes = figure.subplots()
    for corner in CORNERS:
        freq, zt = read_columns(run_folder(runs, "ac", corner) / "ac.dat", "frequency", "zt")
        label = f"{corner}, {bandwidth(freq, zt) / 1e9:.2f} GHz"
        axes.semilogx(freq, 20 * np.log10(zt), label=label)
    axes.set_xlim(10e6, 50e9)
    finish(figure, axes, path, "transimpedance (dBOhm)", f"Transimpedance, extracted receiver\n{command('ac')}",
           "corner, -3 dB bandwidth")


def supply(runs, path):
    figure = Figure(figsize=SIZE_INCHES)
    axes = figure.subplots()
    for corner in CORNERS:
        freq, gain = read_columns(run_folder(runs, "supply", corner) / "supply.dat", "frequency", "differential")
        worst, at = worst_rejection(freq, gain)
        axes.semilogx(freq, -20 * np.log10(gain), label=f"{corner}, {worst:.1f} dB at {at / 1e9:.2f} GHz")
    axes.axhline(20, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlim(10e6, 6e9)
    finish(figure, axes, path, "rejection of v(vdd) at v(outp, outn) (dB)",
           f"Differential supply rejection, extracted receiver\n{command('supply')}", "corner, worst from 10 MHz to 5 GHz")


def noise(runs, path):
    figure = Figure(figsize=SIZE_INCHES)
    axes = figure.subplots()
    for corner in CORNERS:
        folder = run_folder(runs, "noise", corner)
        freq, density = read_columns(folder / "noise.dat", "frequency", "onoise_spectrum")
        zt_freq, zt = read_columns(folder / "zt.dat", "frequency", "zt")
        referred = integrated_rms(freq, density) / 10 ** (magnitude_db_at(zt_freq, zt, REFERENCE_HZ) / 20)
        axes.semilogx(freq, density * 1e9, label=f"{corner}, {referred * 1e6:.2f} uA rms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (nV/sqrt(Hz))")
    axes.set_ylim(bottom=0)
    axes.set_title(f"Differential output noise, extracted receiver\n{command('noise')}", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(title="corner, input-referred 10 MHz to 5 GHz", fontsize=9)
    figure.tight_layout()
    save(figure, path)


def eye(runs, corners, path, pattern=PATTERN):
    try:
        bits, unit_interval, start = read_header(pattern)
    except (OSError, ValueError) as error:
        raise MeasurementError(str(error)) from None
    figure = Figure(figsize=SIZE_INCHES)
    panels = figure.subplots(1, len(corners), sharey=True, squeeze=False)
    offsets = np.linspace(-unit_interval, unit_interval, 201)
    for axes, corner, role in zip(panels[0], corners, ["typical"] + ["worst of row eye"] * (len(corners) - 1)):
        time, differential = read_columns(run_folder(runs, "eye", corner) / "eye.dat", "time", "vout")
        opening, delay = vertical_eye(time, differential, bits, unit_interval, start)
        for index in range(SKIPPED_BITS, len(bits)):
            centre = start + index * unit_interval + delay
            if centre + unit_interval > time[-1]:
                break
            trace = np.interp(centre + offsets, time, differential)
            axes.plot(offsets * 1e12, trace * 1e3, color="tab:blue", linewidth=0.6)
        axes.axvline(0, color="black", linestyle="--", linewidth=0.8)
        axes.set_title(f"{corner} ({role}), eye {opening * 1e3:.1f} mV", fontsize=10)
        axes.set_xlabel("time from the sampling instant (ps)")
        axes.grid(True, alpha=0.3)
    panels[0][0].set_ylabel("v(outp, outn) (mV)")
    figure.suptitle(f"5 Gb/s PRBS7, 100 uA peak-to-peak, extracted receiver\n{command('eye')}", fontsize=10)
    figure.tight_layout()
    save(figure, path)


def loop(runs, path, corner="tt"):
    folders = sorted((runs / "loop").glob(f"{corner}_ipd_dc_*"), key=lambda folder: float(folder.name.rpartition("_")[2]))
    if len(folders) < 2:
        raise MeasurementError(f"{runs / 'loop'}: fewer than two DC light levels at {corner}")
    figure = Figure(figsize=SIZE_INCHES)
    magnitude, phase = figure.subplots(2, 1, sharex=True)
    for folder in folders:
        freq, gain = loop_gain(run_folder(runs, "loop", folder.name))
        margin, crossover = phase_margin(freq, gain)
        light = float(folder.name.rpartition("_")[2]) * 1e6
        label = f"{light:g} uA, margin {margin:.1f} deg at {crossover / 1e6:.3g} MHz"
        magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.axhline(0, color="black", linewidth=0.8)
    phase.axhline(-180, color="black", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    magnitude.legend(title="DC photocurrent", fontsize=9)
    magnitude.set_title(f"Cancellation loop gain T at {corner}, Tian probe, extracted receiver\n"
                        f"{command('loop', corner)}", fontsize=10)
    figure.tight_layout()
    save(figure, path)


def wake(runs, path, light="0.0002"):
    figure = Figure(figsize=SIZE_INCHES)
    output, current = figure.subplots(2, 1, sharex=True)
    for corner in CORNERS:
        folder = run_folder(runs, "wake", f"{corner}_ipd_dc_{light}")
        time, vout, supply_current, host, rail = read_columns(
            folder / "wake.dat", "time", "vout", "current", "host", "rail")
        fall, rise = edges(time, host, rail)
        shown = (time >= fall - 0.2e-6) & (time < rise)
        after = (time[shown] - fall) * 1e6
        output.plot(after, vout[shown] * 1e3, label=corner)
        current.plot(after, supply_current[shown] * 1e3)
    for bound in (OUTPUT_BOUND, -OUTPUT_BOUND):
        output.axhline(bound * 1e3, color="black", linestyle="--", linewidth=0.8)
    output.axvline(2, color="black", linewidth=0.8)
    current.axvline(2, color="black", linewidth=0.8)
    output.set_ylim(-40, 200)
    output.set_ylabel("v(outp, outn) (mV)")
    current.set_ylabel("supply current (mA)")
    current.set_xlabel("time from the falling edge of pd (us)")
    for axes in (output, current):
        axes.grid(True, alpha=0.3)
    output.legend(title="corner", fontsize=9)
    output.set_title(f"Wake-up under {float(light) * 1e6:g} uA of DC light, extracted receiver\n{command('wake')}",
                     fontsize=10)
    figure.tight_layout()
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder of copied runs, as runs/BENCH/CORNER")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    parser.add_argument("--eye", nargs="+", default=["tt"], metavar="CORNER", help="typical corner, then the worst")
    arguments = parser.parse_args(argv)
    try:
        transimpedance(arguments.runs, arguments.output / "zt.png")
        noise(arguments.runs, arguments.output / "noise.png")
        supply(arguments.runs, arguments.output / "supply.png")
        eye(arguments.runs, arguments.eye, arguments.output / "eye.png")
        loop(arguments.runs, arguments.output / "loop.png")
        wake(arguments.runs, arguments.output / "wake.png")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
