"""Long records on the fitted Verilog-A model, too long for CI, written to a text file under doc/runs.

At each corner the model is fitted by the model bench (signoff sim), then driven by a 5 Gb/s PRBS15 photocurrent
with the model's own input noise as a seeded noise current, for the eye, the Q-factor bathtub and the sensitivity
at a bit error ratio of 1e-12, and by long runs of equal bits for the baseline wander.
"""

import argparse
import json
import shutil
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hairo import ber, prbs  # noqa: E402
from hairo.eye import vertical_eye  # noqa: E402
from hairo.table import MeasurementError, read_columns  # noqa: E402
from model.fit import run_deck  # noqa: E402
from record_sim import parse_figures  # noqa: E402

UNIT_INTERVAL = prbs.UNIT_INTERVAL
START = prbs.START
BITS = (1 << 15) - 1
AMPLITUDE = 100e-6
SENSITIVITY_AMPLITUDES = [8e-6, 12e-6, 16e-6, 24e-6, 32e-6, 48e-6, 64e-6, 80e-6, 100e-6]
RUNS = [72, 1000, 4000]
SETTLE_BITS = 1016
AFTER_BITS = 100
SKIPPED = 64
SEED = 20261223
STEP = 5e-12
NOISE_TOP_HZ = 20e9
RAMP = 1e-9
FOLDER = ROOT / "build" / "records"


# model of one corner

def fit_corner(corner, folder):
    """The model bench's fit at one corner: its compiled model, instance include, parameters and figures."""
    command = ["signoff", "sim", "signoff/hairo.toml", "model", "--corner", corner, "-j", "2"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "model_bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{' '.join(command)} exits with {result.returncode}")
    run = ROOT / "build" / "signoff" / "hairo.sim.model" / "spec" / "model" / corner
    for name in ("hairo_rx.osdi", "hairo_rx_model.inc", "hairo_rx_model.json"):
        if not (run / name).is_file():
            raise MeasurementError(f"{run / name}: the model bench left no such file")
        shutil.copy(run / name, folder / name)
    fitted = json.loads((folder / "hairo_rx_model.json").read_text())
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith(f"model {corner}: "):
            pairs = parse_figures(line.partition(": ")[2])
            if pairs is None:
                raise MeasurementError(f"{folder / 'model_bench.log'}: unreadable figures in {line!r}")
            figures.update({key: float(value) for key, value in pairs})
    if "flow_mhz" not in figures:
        raise MeasurementError(f"{folder / 'model_bench.log'}: the model bench printed no flow_mhz")
    fitted["figures"] = figures
    return fitted


# noise

def noise_density(freq, parameters):
    """Input noise current density of the model in A^2/Hz: white, the f^2 rise and flicker, as in hairo_rx.va."""
    freq = np.maximum(freq, 1.0)
    return (parameters["in_white"] ** 2 + parameters["in_rise"] ** 2 * (freq / 1e9) ** 2
            + parameters["in_flicker"] ** 2 * 1e9 / freq)


def noise_waveform(duration, parameters, seed, step=STEP, top=NOISE_TOP_HZ):
    """A seeded Gaussian current with the model's input noise density up to top, sampled every step."""
    count = int(np.ceil(duration / step)) + 2
    freq = np.fft.rfftfreq(count, step)
    amplitude = np.sqrt(noise_density(freq, parameters) * count / (2 * step))
    amplitude[0] = 0.0
    amplitude[freq > top] = 0.0
    rng = np.random.default_rng(seed)
    spectrum = amplitude * (rng.normal(size=len(freq)) + 1j * rng.normal(size=len(freq))) / np.sqrt(2)
    time = np.arange(count) * step
    # faded in over the first nanosecond: the operating point would take the first sample as DC light, and the
    # loop would then spend microseconds releasing it
    return time, np.fft.irfft(spectrum, n=count) * np.minimum(time / RAMP, 1.0)


def noise_rms(parameters, low, high=NOISE_TOP_HZ):
    freq = np.logspace(np.log10(low), np.log10(high), 4000)
    return float(np.sqrt(np.trapezoid(noise_density(freq, parameters), freq)))


# simulation

def deck(title, stop, noisy):
    noise_source = ""
    if noisy:
        # the noise is a current into iin, where the model's own noise sources sit
        # filesource drives a voltage that a 1 S source turns into current: its own current output came out wrong
        noise_source = ("anoise %v([noise_volts]) noise_source\n"
                        ".model noise_source filesource (file=\"noise.txt\" amploffset=[0] amplscale=[1] "
                        "timeoffset=0 timescale=1 timerelative=false amplstep=false)\n"
                        "gnoise 0 iin noise_volts 0 1\n")
    return f"""HAIRO long record on the model: {title}
.control
pre_osdi hairo_rx.osdi
.endc
.include hairo_rx_model.inc
.include supply.inc

vdd vdd 0 {{vdd}}
iref vdd iref 100u
* pd held low by the host's logic, behind 1 kOhm
vhost host 0 dc 0
rhost host pdown 1k

* photodiode
cpd pd 0 100f
rpd pd iin 20
.include pattern.inc
{noise_source}
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran {STEP:g} {stop:g} 0 {STEP:g}
let vout = v(outp) - v(outn)
wrdata out.dat vout
.endc
.end
"""


def simulate(corner_folder, fitted, name, bits, high, noise=None):
    """One transient of the model under a pattern of bits at a peak-to-peak current, optionally with noise."""
    folder = corner_folder / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for file in ("hairo_rx.osdi", "hairo_rx_model.inc"):
        shutil.copy(corner_folder / file, folder / file)
    (folder / "supply.inc").write_text(f".param vdd={fitted['vdd']:g}\n")
    with open(folder / "pattern.inc", "w") as stream:
        prbs.write_source(stream, bits=bits, high=high, minus="pd", generator="design/long_records.py")
    stop = START + (len(bits) + 2) * UNIT_INTERVAL
    if noise is not None:
        time, current = noise
        if time[-1] < stop:
            raise MeasurementError("the noise record is shorter than the pattern")
        np.savetxt(folder / "noise.txt", np.column_stack([time, current]), fmt="%.6e")
    run_deck(folder, "run", deck(name, stop, noise is not None))
    time, voltage = read_columns(folder / "out.dat", "time", "vout")
    (folder / "out.dat").unlink()
    return time, voltage


# records

def pattern_record(corner_folder, fitted, bits):
    """Eye, bathtub and sensitivity under PRBS15 with the model's noise."""
    stop = START + (len(bits) + 2) * UNIT_INTERVAL
    noise = noise_waveform(stop, fitted["parameters"], SEED)
    plans = [("prbs15_clean", AMPLITUDE, None), ("prbs15_noisy", AMPLITUDE, noise), ("noise_only", 0.0, noise)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        waveforms = dict(zip([plan[0] for plan in plans],
                             pool.map(lambda plan: simulate(corner_folder, fitted, plan[0], bits, *plan[1:]), plans)))

    time, clean = waveforms["prbs15_clean"]
    noisy = np.interp(time, *waveforms["prbs15_noisy"])
    noise_out = np.interp(time, *waveforms["noise_only"])
    settled = time > START + SKIPPED * UNIT_INTERVAL
    result = {}
    result["clean_eye_mv"], delay = vertical_eye(time, clean, bits, UNIT_INTERVAL, START, skipped=SKIPPED)
    result["clean_eye_mv"] *= 1e3
    result["noisy_eye_mv"] = vertical_eye(time, noisy, bits, UNIT_INTERVAL, START, skipped=SKIPPED)[0] * 1e3
    result["delay_ps"] = delay * 1e12
    result["noise_rms_mv"] = float(np.std(noise_out[settled])) * 1e3
    # the model is linear, so the noisy run is the clean one plus the noise-only one; any gap is solver error
    result["superposition_uv"] = float(np.std((noisy - clean - noise_out)[settled])) * 1e6
    phases, quality, ratio = ber.bathtub(time, noisy, bits, UNIT_INTERVAL, START, delay, skipped=SKIPPED)
    result["bathtub"] = list(zip(phases.tolist(), quality.tolist(), ratio.tolist()))

    qualities = []
    for high in SENSITIVITY_AMPLITUDES:
        scaled = clean * (high / AMPLITUDE) + noise_out
        centre = vertical_eye(time, clean, bits, UNIT_INTERVAL, START, skipped=SKIPPED)[1]
        quality = ber.bathtub(time, scaled, bits, UNIT_INTERVAL, START, centre, skipped=SKIPPED)[1]
        qualities.append(float(quality.max()))
    result["sensitivity_q"] = list(zip(SENSITIVITY_AMPLITUDES, qualities))
    result["sensitivity_ua"] = ber.sensitivity(SENSITIVITY_AMPLITUDES, qualities) * 1e6
    return result


def wander_record(corner_folder, fitted):
    """Drift over runs of equal bits, and the eye just after each run, without noise."""
    settle = prbs.prbs7(SETTLE_BITS)
    reference = None
    rows = []
    for run in RUNS:
        bits = settle + [1] * run + settle[:AFTER_BITS + SKIPPED]
        time, voltage = simulate(corner_folder, fitted, f"wander_{run}", bits, AMPLITUDE)
        if reference is None:
            early = time < START + SETTLE_BITS * UNIT_INTERVAL
            opening, delay = vertical_eye(time[early], voltage[early], settle, UNIT_INTERVAL, START,
                                          skipped=SKIPPED)
            samples = np.interp(START + np.arange(SETTLE_BITS) * UNIT_INTERVAL + delay, time, voltage)[SKIPPED:]
            levels = np.asarray(settle[SKIPPED:])
            swing = float(samples[levels == 1].mean() - samples[levels == 0].mean())
            reference = opening, delay, swing
        opening, delay, swing = reference
        drift = ber.wander(time, voltage, SETTLE_BITS, run, UNIT_INTERVAL, START, delay, swing)
        after_start = START + (SETTLE_BITS + run) * UNIT_INTERVAL
        keep = time >= after_start
        after_bits = np.asarray(bits[SETTLE_BITS + run:SETTLE_BITS + run + AFTER_BITS])
        samples = np.interp(after_start + np.arange(len(after_bits)) * UNIT_INTERVAL + delay, time[keep],
                            voltage[keep])
        # a differential slicer decides about zero, so the drift closes the eye on one side
        after = 2 * min(samples[after_bits == 1].min(), -samples[after_bits == 0].max())
        expected = ber.expected_wander(run, UNIT_INTERVAL, fitted["figures"]["flow_mhz"] * 1e6)
        rows.append({"run": run, "drift_pct": 100 * drift, "expected_pct": 100 * expected,
                     "eye_after_mv": after * 1e3, "eye_settled_mv": opening * 1e3, "swing_mv": swing * 1e3})
    return rows


def corner_records(corner):
    folder = FOLDER / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    started = clock.time()
    fitted = fit_corner(corner, folder)
    bits = prbs.prbs15(BITS)
    result = {"corner": corner, "fitted": fitted}
    result["pattern"] = pattern_record(folder, fitted, bits)
    result["wander"] = wander_record(folder, fitted)
    result["noise_expected_ua"] = noise_rms(fitted["parameters"], 1 / (START + (BITS + 2) * UNIT_INTERVAL)) * 1e6
    result["seconds"] = clock.time() - started
    (folder / "records.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


# report

def report(results, command):
    lines = [f"# long records on the Verilog-A model (model), generated by: {command}",
             f"# PRBS15 ({BITS} bits) at 5 Gb/s, {AMPLITUDE * 1e6:g} uA peak-to-peak with 30 ps edges from the "
             "pattern's mean, photodiode 100 fF and 20 Ohm, 50 fF loads",
             f"# noise: the model's input noise density (in_white, in_rise, in_flicker) as a seeded Gaussian current "
             f"into iin, seed {SEED}, sampled every {STEP * 1e12:g} ps, cut at {NOISE_TOP_HZ / 1e9:g} GHz",
             "# the first 64 bits are not judged; Q = (mean of ones - mean of zeros) / (sigma of ones + sigma of zeros)"
             " at each sampling phase, BER = erfc(Q / sqrt 2) / 2",
             "# sensitivity: the peak-to-peak current at which the best Q is 7.03 (BER 1e-12), from the clean run scaled"
             " plus the noise-only run, which the linear model allows (superposition gap printed)",
             "# wander: PRBS7, a run of ones, PRBS7; drift of the sampled level over the run against the settled"
             " swing, a first-order high-pass at the model's low cut-off for comparison, and the eye about zero"
             " (a differential slicer's threshold) over the 100 bits after the run", ""]
    for result in results:
        corner, pattern, fitted = result["corner"], result["pattern"], result["fitted"]
        figures = fitted["figures"]
        lines.append(f"[{corner}] vdd {fitted['vdd']:g} V, {fitted['temp']:g} C; model zt {figures['zt_dbohm']:.2f} "
                     f"dBOhm, bw {figures['bw_ghz']:.3f} GHz, irn {figures['irn_ua']:.3f} uA rms, low cut-off "
                     f"{figures['flow_mhz']:.3f} MHz; {result['seconds']:.0f} s")
        lines.append(f"eye_clean_mv = {pattern['clean_eye_mv']:.2f}")
        lines.append(f"eye_noisy_mv = {pattern['noisy_eye_mv']:.2f}")
        lines.append(f"sampling_delay_ps = {pattern['delay_ps']:.1f}")
        lines.append(f"output_noise_rms_mv = {pattern['noise_rms_mv']:.3f}")
        lines.append(f"input_noise_rms_ua = {result['noise_expected_ua']:.3f}  (the injected density, integrated "
                     f"from 1/record to {NOISE_TOP_HZ / 1e9:g} GHz)")
        lines.append(f"superposition_gap_rms_uv = {pattern['superposition_uv']:.3f}")
        best = max(pattern["bathtub"], key=lambda row: row[1])
        lines.append(f"best_q = {best[1]:.2f}  (phase {best[0]:+.3f} UI from the clean eye's centre)")
        open_phases = [row[0] for row in pattern["bathtub"] if row[2] <= 1e-12]
        width = (max(open_phases) - min(open_phases)) if open_phases else 0.0
        lines.append(f"bathtub_width_ui_at_1e-12 = {width:.3f}")
        lines.append("bathtub (phase UI, Q, BER):")
        for phase, quality, ratio in pattern["bathtub"]:
            shown = f"{ratio:10.3g}" if ratio >= 1e-99 else "    <1e-99"
            lines.append(f"  {phase:+.3f} {quality:8.3f} {shown}")
        lines.append("sensitivity sweep (uA pp, best Q):")
        for high, quality in pattern["sensitivity_q"]:
            lines.append(f"  {high * 1e6:5.1f} {quality:8.3f}")
        lines.append(f"sensitivity_ua_pp_at_1e-12 = {pattern['sensitivity_ua']:.2f}")
        lines.append(f"wander (settled swing {result['wander'][0]['swing_mv']:.2f} mV, settled eye "
                     f"{result['wander'][0]['eye_settled_mv']:.2f} mV; run bits, drift in % of the swing, "
                     "first-order high-pass in %, eye about zero over the 100 bits after the run in mV):")
        for row in result["wander"]:
            lines.append(f"  {row['run']:5d} {row['drift_pct']:7.2f} {row['expected_pct']:7.2f} "
                         f"{row['eye_after_mv']:7.2f}")
        lines.append("")
    worst = max(results, key=lambda result: result["pattern"]["sensitivity_ua"])
    lines.append(f"worst corner for the sensitivity: {worst['corner']}, "
                 f"{worst['pattern']['sensitivity_ua']:.2f} uA peak-to-peak at BER 1e-12")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="text file to write")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)
    results = []
    for corner in arguments.corners:
        try:
            results.append(corner_records(corner))
        except MeasurementError as error:
            print(f"error at {corner}: {error}", file=sys.stderr)
            return 1
    command = "python3 design/long_records.py " + " ".join([arguments.output] + arguments.corners)
    Path(arguments.output).write_text(report(results, command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
