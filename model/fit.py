"""The hairo_rx model fitted from block simulations at one corner, and its bandwidth against the transistors."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hairo import ac, noise
from hairo.loop import low_cutoff
from hairo.power import mean_over_tail
from hairo.table import MeasurementError, column, complex_column, read_single_row, read_table, report

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "hairo_rx.va"
TRANSISTOR_DECK = ROOT / "benches" / "ac.sp"

PD_CAPACITANCE = 100e-15
PD_RESISTANCE = 20.0
LOAD_CAPACITANCE = 50e-15
REFERENCE_CURRENT = 100e-6
CLAMP_CURRENT = 1e-3

# The signal blocks are fitted above the loop and the booster coupling, their low-frequency side below OUT's pole.
SIGNAL_BAND = (50e6, 15e9)
SIGNAL_CHECK = (50e6, 8e9)
LOW_BAND = (10.0, 20e6)
LOOP_BAND = (1.0, 3e6)
LOOP_CHECK = (1.0, 1e6)
HIGH_SCALE = 1e9
LOW_SCALE = 1e6
FIT_TOLERANCE = 0.1
OUTPUT_RESISTANCE_AT = 100e6


def model_parameters(source=MODEL_SOURCE):
    """Names and units of the model's parameters, in the order of the Verilog-A source."""
    text = Path(source).read_text()
    found = re.findall(r'\(\*([^*]*)\*\)\s*parameter\s+real\s+(\w+)', text)
    if not found:
        raise MeasurementError(f"{source}: no parameters found")
    units = {}
    for attributes, name in found:
        unit = re.search(r'units\s*=\s*"([^"]*)"', attributes)
        units[name] = unit.group(1) if unit else ""
    return units


# rational fits

def fit_rational(freq, response, zeros, poles, scale):
    """Coefficients, in ascending powers of s / (2 pi scale), of N / D with D(0) = 1, fitted to a complex response.

    Sanathanan-Koerner iteration on the relative error, so every point counts alike whatever its magnitude.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(freq) < 2 * (zeros + poles + 1) or len(freq) != len(response):
        raise MeasurementError(f"{len(freq)} points are too few for a fit of order {zeros}/{poles}")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasurementError("the response to fit is zero or not finite")
    s = 1j * freq / scale
    weight = 1 / np.abs(response)
    denominator = np.ones_like(s)
    previous = None
    for _ in range(60):
        row_weight = weight / np.abs(denominator)
        columns = [s**k for k in range(zeros + 1)] + [-response * s**k for k in range(1, poles + 1)]
        matrix = np.array(columns).T * row_weight[:, None]
        target = response * row_weight
        real_matrix = np.vstack([matrix.real, matrix.imag])
        norms = np.linalg.norm(real_matrix, axis=0)
        if np.any(norms == 0):
            raise MeasurementError("the fit has a column of zeros")
        solution = np.linalg.lstsq(real_matrix / norms, np.concatenate([target.real, target.imag]), rcond=None)[0]
        solution = solution / norms
        if not np.all(np.isfinite(solution)):
            raise MeasurementError("the rational fit did not converge")
        numerator = solution[: zeros + 1]
        coefficients = np.concatenate(([1.0], solution[zeros + 1:]))
        denominator = np.polyval(coefficients[::-1], s)
        if previous is not None and np.allclose(solution, previous, rtol=1e-9, atol=0):
            break
        previous = solution
    return numerator, coefficients


def rational(numerator, denominator, freq, scale):
    s = 1j * np.asarray(freq, dtype=float) / scale
    return np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)


def fit_error(freq, response, fitted, band):
    """Largest relative error of a fit within a band."""
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 2:
        raise MeasurementError(f"the sweep holds no points in {band[0]:g}-{band[1]:g} Hz")
    return float(np.max(np.abs(fitted[inside] / response[inside] - 1)))


def pair(a1, a2, scale, name):
    """Natural frequency and quality factor of 1 + a1 s + a2 s^2."""
    if not (a1 > 0 and a2 > 0):
        raise MeasurementError(f"{name}: the fitted pole pair is not in the left half plane")
    return scale / np.sqrt(a2), np.sqrt(a2) / a1


def zero(b0, b1, scale, name):
    """Frequency of the zero of b0 + b1 s, negative in the right half plane."""
    if b0 == 0 or b1 == 0:
        raise MeasurementError(f"{name}: the fitted zero is degenerate")
    return scale * b0 / b1


def split_cubic(denominator, scale, keep, name):
    """One real pole and a pair out of 1 + a1 s + a2 s^2 + a3 s^3.

    keep is "fastest" or "slowest": which real root stands alone when all three are real; with one real root,
    that root. Returns the lone pole's frequency and the pair's (a1, a2).
    """
    roots = np.roots(denominator[::-1])
    if len(roots) != 3 or np.any(roots.real >= 0):
        raise MeasurementError(f"{name}: a fitted pole is not in the left half plane")
    real = [index for index, root in enumerate(roots) if abs(root.imag) <= 1e-9 * abs(root)]
    if not real:
        raise MeasurementError(f"{name}: the fitted poles have no real root")
    pick = max if keep == "fastest" else min
    alone = pick(real, key=lambda index: abs(roots[index]))
    if keep == "slowest" and abs(roots[alone]) > np.min(np.abs(roots)):
        raise MeasurementError(f"{name}: the slowest fitted pole is complex")
    first, second = np.delete(roots, alone)
    a1 = float(np.real(-(1 / first + 1 / second)))
    a2 = float(np.real(1 / (first * second)))
    return float(-roots[alone].real) * scale, a1, a2


# block fits

def fit_input(freq, zin, low_freq, zin_low, passes=4):
    """Input admittance: cin, the mid-band conductance, the booster's second-order share and its dc coupling.

    The high and low ends are fitted in turn, each with the other's fitted share taken out of its data, so that no
    term is counted twice.
    """
    band = (freq >= SIGNAL_BAND[0]) & (freq <= SIGNAL_BAND[1])
    low = (low_freq >= LOW_BAND[0]) & (low_freq <= LOW_BAND[1])
    deficit = np.zeros(len(freq), dtype=complex)
    for _ in range(passes):
        # Z = N / D with N of order 2 and D of order 3
        high_data = 1 / (1 / zin + deficit)
        numerator, denominator = fit_rational(freq[band], high_data[band], 2, 3, HIGH_SCALE)
        excess = (1 / rational(numerator, denominator, low_freq, HIGH_SCALE)
                  - denominator[0] / numerator[0])

        # Z = (b0 + b1 s) / (1 + a1 s)
        low_data = 1 / (1 / zin_low - excess)
        (b0, b1), (_, a1) = fit_rational(low_freq[low], low_data[low], 1, 1, LOW_SCALE)
        if not (b0 > 0 and b1 > 0 and a1 > 0):
            raise MeasurementError("input: the booster coupling fit has no positive resistance and corner")
        deficit = (a1 / b1 - 1 / b0) / (1 + 1j * freq / (LOW_SCALE * b0 / b1))

    error = fit_error(freq, zin, 1 / (1 / rational(numerator, denominator, freq, HIGH_SCALE) - deficit), SIGNAL_CHECK)
    low_fitted = 1 / (1 / rational(np.array([b0, b1]), np.array([1, a1]), low_freq, LOW_SCALE) + excess)
    error = max(error, fit_error(low_freq, zin_low, low_fitted, LOW_BAND))

    # Y = D / N = q1 s + q0 + (r0 + r1 s) / N
    quotient, remainder = np.polydiv(denominator[::-1], numerator[::-1])
    if len(quotient) != 2 or len(remainder) != 2:
        raise MeasurementError("input: the admittance does not split into a capacitance and a booster term")
    q1, q0 = quotient
    r1, r0 = remainder
    n0, n1, n2 = numerator
    if n0 <= 0:
        raise MeasurementError("input: the fitted mid-band input resistance is not positive")
    g_boost = r0 / n0
    f_boost, q_boost = pair(n1 / n0, n2 / n0, HIGH_SCALE, "input booster")
    parameters = {
        "cin": q1 / (2 * np.pi * HIGH_SCALE),
        "rin": 1 / (q0 + g_boost),
        "g_boost": g_boost,
        "f_boost": f_boost,
        "q_boost": q_boost,
        "fz_boost": zero(r0, r1, HIGH_SCALE, "input booster"),
        "rin_dc": b0,
        "f_couple": LOW_SCALE * b0 / b1,
    }
    if parameters["cin"] <= 0 or parameters["rin"] <= 0:
        raise MeasurementError("input: the fitted capacitance or mid-band resistance is not positive")
    return parameters, error


def fit_core(freq, transimpedance, low_freq, transimpedance_low, passes=4):
    """Input stage, from the input current to v(outa, outr): gain, the pair of OUT with the booster and its zero, and
    the step at dc from the booster's coupling. The two ends are fitted in turn, as for the input."""
    band = (freq >= SIGNAL_BAND[0]) & (freq <= SIGNAL_BAND[1])
    low = (low_freq >= LOW_BAND[0]) & (low_freq <= LOW_BAND[1])
    step = np.ones(len(freq), dtype=complex)
    for _ in range(passes):
        # H = (b0 + b1 s) / (1 + a1 s + a2 s^2)
        numerator, denominator = fit_rational(freq[band], (transimpedance / step)[band], 1, 2, HIGH_SCALE)
        shape = rational(numerator, denominator, low_freq, HIGH_SCALE) / numerator[0]

        # H = (b0 + b1 s) / (1 + a1 s)
        (b0, b1), (_, a1) = fit_rational(low_freq[low], (transimpedance_low / shape)[low], 1, 1, LOW_SCALE)
        if not (b0 > 0 and b1 > 0 and a1 > 0):
            raise MeasurementError("input stage: the dc step fit has no positive gain and corner")
        ratio = b0 * a1 / b1
        step = 1 - (1 - ratio) / (1 + 1j * freq / (LOW_SCALE / a1))

    error = fit_error(freq, transimpedance, rational(numerator, denominator, freq, HIGH_SCALE) * step, SIGNAL_CHECK)
    low_fitted = rational(np.array([b0, b1]), np.array([1, a1]), low_freq, LOW_SCALE) * shape
    error = max(error, fit_error(low_freq, transimpedance_low, low_fitted, LOW_BAND))
    f_out, q_out = pair(denominator[1], denominator[2], HIGH_SCALE, "input stage")
    return {
        "zt_core": numerator[0],
        "f_out": f_out,
        "q_out": q_out,
        "fz_out": zero(numerator[0], numerator[1], HIGH_SCALE, "input stage"),
        "zt_dc_ratio": ratio,
        "f_zt_dc": LOW_SCALE / a1,
    }, error


def fit_postamp(freq, gain):
    """Post-amplifier, v(amp_p, amp_n) over v(outa, outr): gain, a pair with a zero, and a far pole."""
    band = (freq >= SIGNAL_BAND[0]) & (freq <= SIGNAL_BAND[1])
    numerator, denominator = fit_rational(freq[band], gain[band], 1, 3, HIGH_SCALE)
    error = fit_error(freq, gain, rational(numerator, denominator, freq, HIGH_SCALE), SIGNAL_CHECK)
    f_far, a1, a2 = split_cubic(denominator, HIGH_SCALE, "fastest", "post-amplifier")
    f_pa, q_pa = pair(a1, a2, HIGH_SCALE, "post-amplifier")
    return {
        "gain_pa": numerator[0],
        "f_pa": f_pa,
        "q_pa": q_pa,
        "fz_pa": zero(numerator[0], numerator[1], HIGH_SCALE, "post-amplifier"),
        "f_pa_far": f_far,
    }, error


def fit_buffer(freq, gain, zout_freq, zout):
    """Buffer into its 50 fF loads: gain, feedthrough zero, and the output resistance and capacitance whose pole
    with the load is the fitted one."""
    band = (freq >= SIGNAL_BAND[0]) & (freq <= SIGNAL_BAND[1])
    numerator, denominator = fit_rational(freq[band], gain[band], 1, 1, HIGH_SCALE)
    error = fit_error(freq, gain, rational(numerator, denominator, freq, HIGH_SCALE), SIGNAL_CHECK)
    if denominator[1] <= 0:
        raise MeasurementError("buffer: the fitted pole is not in the left half plane")
    pole = HIGH_SCALE / denominator[1]
    if not zout_freq[0] <= OUTPUT_RESISTANCE_AT <= zout_freq[-1]:
        raise MeasurementError("buffer: the output impedance sweep misses 100 MHz")
    rout = float(np.interp(np.log10(OUTPUT_RESISTANCE_AT), np.log10(zout_freq), zout.real)) / 2
    if rout <= 0:
        raise MeasurementError("buffer: the output resistance is not positive")
    cout = 1 / (2 * np.pi * pole * rout) - LOAD_CAPACITANCE
    if cout < 0:
        raise MeasurementError(f"buffer: the pole at {pole / 1e9:.3g} GHz is faster than {rout:.4g} Ohm into the load")
    return {
        "gain_buf": numerator[0],
        "fz_buf": zero(numerator[0], numerator[1], HIGH_SCALE, "buffer"),
        "rout": rout,
        "cout": cout,
    }, error


def fit_loop(freq, transconductance):
    """Cancellation loop, sink current over v(outp, outn): dc transconductance, dominant pole, a pair and a zero."""
    band = (freq >= LOOP_BAND[0]) & (freq <= LOOP_BAND[1])
    numerator, denominator = fit_rational(freq[band], transconductance[band], 1, 3, LOW_SCALE)
    error = fit_error(freq, transconductance, rational(numerator, denominator, freq, LOW_SCALE), LOOP_CHECK)
    if numerator[0] <= 0:
        raise MeasurementError("loop: the sink current does not rise with the output, so the loop is not negative")
    f_loop, a1, a2 = split_cubic(denominator, LOW_SCALE, "slowest", "loop")
    f_filter, q_filter = pair(a1, a2, LOW_SCALE, "loop")
    return {
        "g_loop": numerator[0],
        "f_loop": f_loop,
        "f_loop_filter": f_filter,
        "q_loop_filter": q_filter,
        "fz_loop": zero(numerator[0], numerator[1], LOW_SCALE, "loop"),
    }, error


def fit_noise(freq, density, band=noise.BAND_HZ):
    """Input noise density as white, f^2 and 1/f terms, least squares in relative power over the band.

    A term whose coefficient comes out negative is dropped and the rest refitted.
    """
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 4:
        raise MeasurementError("the noise sweep has too few points in the band")
    power = density[inside] ** 2
    if np.any(power <= 0):
        raise MeasurementError("the input noise density is not positive")
    terms = {
        "in_white": np.ones(inside.sum()),
        "in_rise": (freq[inside] / 1e9) ** 2,
        "in_flicker": 1e9 / freq[inside],
    }
    names = list(terms)
    while names:
        matrix = np.array([terms[name] / power for name in names]).T
        solution = np.linalg.lstsq(matrix, np.ones(inside.sum()), rcond=None)[0]
        if np.all(solution >= 0):
            break
        names.pop(int(np.argmin(solution)))
    else:
        raise MeasurementError("no noise term fits with a positive coefficient")
    parameters = {name: 0.0 for name in terms}
    parameters.update({name: float(np.sqrt(value)) for name, value in zip(names, solution)})
    fitted = sum(parameters[name] ** 2 * terms[name] for name in terms)
    return parameters, float(np.max(np.abs(np.sqrt(fitted / power) - 1)))


def input_stability(parameters):
    """Roots of the bench's photodiode loaded by the model's input admittance; all must lie in the left half plane."""
    scale = 2 * np.pi * HIGH_SCALE
    poly = np.polynomial.Polynomial
    booster = poly([1, 1 / (parameters["q_boost"] * parameters["f_boost"] / HIGH_SCALE),
                    (HIGH_SCALE / parameters["f_boost"]) ** 2])
    booster_zero = poly([1, HIGH_SCALE / parameters["fz_boost"]])
    coupling = poly([1, HIGH_SCALE / parameters["f_couple"]])
    mid = 1 / parameters["rin"]
    admittance_denominator = booster * coupling
    admittance_numerator = (
        poly([mid - parameters["g_boost"], parameters["cin"] * scale]) * admittance_denominator
        + parameters["g_boost"] * booster_zero * coupling
        - (mid - 1 / parameters["rin_dc"]) * booster
    )
    closed = (admittance_numerator * poly([1, PD_CAPACITANCE * PD_RESISTANCE * scale])
              + poly([0, PD_CAPACITANCE * scale]) * admittance_denominator)
    return closed.roots() * HIGH_SCALE


# block measurements

def read_blocks(folder):
    """Block responses from the chain's sweeps: each block from its own input node to its own output node."""
    path = folder / "blocks.dat"
    table = read_table(path)
    freq = column(table, "frequency", path)
    vin = complex_column(table, "vin", path)
    core_current = complex_column(table, "icore", path)
    sink_current = complex_column(table, "isink", path)
    core_out = complex_column(table, "vcore", path)
    amp_out = complex_column(table, "vamp", path)
    out = complex_column(table, "vout", path)
    for name, values in [("the input stage", core_out), ("the post-amplifier", amp_out), ("the output", out),
                         ("the input current", core_current + sink_current)]:
        if np.any(values == 0):
            raise MeasurementError(f"{path}: {name} has no signal")
    pin_current = core_current + sink_current
    zout_path = folder / "zout.dat"
    zout_table = read_table(zout_path)
    return {
        "freq": freq,
        "zin": vin / pin_current,
        "zin_core": vin / core_current,
        "core": core_out / pin_current,
        "core_low": core_out / core_current,
        "postamp": amp_out / core_out,
        "buffer": out / amp_out,
        "loop": sink_current / out,
        "zt": np.abs(out),
        "zout_freq": column(zout_table, "frequency", zout_path),
        "zout": complex_column(zout_table, "zout", zout_path),
    }


def read_power_down(folder):
    """Supply current, reference input and input clamp of the chain with pd high, the clamp under 1 mA of light."""
    supply, reference = read_single_row(folder / "off.dat", "supply_off", "iref_off")
    (clamp,) = read_single_row(folder / "clamp.dat", "clamp")
    if reference <= 0 or clamp <= 0:
        raise MeasurementError("with pd high the reference or the input sits at or under ground")
    return {"idd_off": max(supply, 0.0), "rclamp": clamp / CLAMP_CURRENT, "rref_off": reference / REFERENCE_CURRENT}


def read_operating_point(folder):
    """Levels and the supply current, each the mean over the last 2 ns of a short transient with no light."""
    path = folder / "op.dat"
    table = read_table(path)
    time = column(table, "time", path)
    mean = {name: mean_over_tail(time, column(table, name, path)) for name in ["supply", "vin", "outp", "outn", "iref"]}
    if mean["supply"] <= 0 or mean["iref"] <= 0:
        raise MeasurementError(f"{path}: the supply or the reference carries no current")
    return {
        "vin": mean["vin"],
        "vcm": (mean["outp"] + mean["outn"]) / 2,
        "vos": mean["outp"] - mean["outn"],
        "idd": mean["supply"],
        "rref": mean["iref"] / REFERENCE_CURRENT,
    }


def fit_model(folder):
    """Every model parameter, and each block's largest fit error, from the block runs in folder."""
    blocks = read_blocks(folder)
    freq = blocks["freq"]
    errors = {}
    input_parameters, errors["input"] = fit_input(freq, blocks["zin"], freq, blocks["zin_core"])
    core, errors["core"] = fit_core(freq, blocks["core"], freq, blocks["core_low"])
    postamp, errors["postamp"] = fit_postamp(freq, blocks["postamp"])
    buffer, errors["buffer"] = fit_buffer(freq, blocks["buffer"], blocks["zout_freq"], blocks["zout"])
    loop, errors["loop"] = fit_loop(freq, blocks["loop"])
    noise_table = read_table(folder / "noise.dat")
    noise_parameters, errors["noise"] = fit_noise(column(noise_table, "frequency", folder / "noise.dat"),
                                                   column(noise_table, "inoise_spectrum", folder / "noise.dat"))
    for name in ["input", "core", "postamp", "buffer", "loop"]:
        if errors[name] > FIT_TOLERANCE:
            raise MeasurementError(f"{name}: the fit misses the simulation by {100 * errors[name]:.1f}%")

    parameters = {}
    parameters.update(input_parameters)
    parameters.update(core)
    parameters.update(postamp)
    parameters.update(buffer)
    parameters.update(loop)
    parameters.update(noise_parameters)
    parameters.update(read_operating_point(folder))
    parameters.update(read_power_down(folder))
    parameters["zt"] = parameters.pop("zt_core") * parameters.pop("gain_pa") * parameters.pop("gain_buf")
    if parameters["zt"] <= 0:
        raise MeasurementError("the fitted chain has no positive transimpedance")
    names = list(model_parameters())
    if set(parameters) != set(names):
        raise MeasurementError(f"the fit and the model differ in {sorted(set(parameters) ^ set(names))}")
    if not all(np.isfinite(value) for value in parameters.values()):
        raise MeasurementError("a fitted parameter is not finite")
    unstable = [root for root in input_stability(parameters) if root.real >= 0]
    if unstable:
        raise MeasurementError(f"the model's input with the photodiode has a pole at {unstable[0] / 1e9:.3g} GHz")
    return {name: float(parameters[name]) for name in names}, errors


# decks

def inline(path, seen=()):
    """A deck's text with every relative .include of the project replaced by the file it names."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            target = ROOT / match.group(1)
            if target in seen:
                raise MeasurementError(f"{path}: {target} includes itself")
            lines.extend(inline(target, seen + (target,)).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def chain(title, header, netlist):
    return f"""HAIRO model fit: {title}
.include {header}
.include {netlist}
.include {ROOT / "cells" / "hairo_rx.sp"}

vdd vdd 0 {{vdd}}
vsupply vdd supply 0
iref vdd iref 100u
* pd held low by the host's logic, behind 1 kOhm
vhost host 0 dc 0
rhost host pdown 1k

* photodiode
ipd 0 pd dc 0 ac 1
cpd pd 0 {PD_CAPACITANCE:g}
rpd pd iin {PD_RESISTANCE:g}

* chain as in hairo_rx, with ammeters into the core and the cancellation sink
vcore iin core_in 0
vsink iin sink_in 0
xbias iref ib_core ib_dcoc ib_pa ib_buf pdown supply 0 bias
xcore core_in inr outa outr ib_core pdown supply 0 tia_core
xpostamp outa outr amp_p amp_n ib_pa supply 0 postamp
xbuffer amp_p amp_n outp outn ib_buf pdown supply 0 obuf
xdcoc outp outn sink_in inr ctl ctl ib_dcoc pdown supply 0 dcoc
xwires core_in inr outa outr amp_p amp_n outp outn ib_core ib_pa ib_buf ib_dcoc 0 hairo_wires
cloadp outp 0 {LOAD_CAPACITANCE:g}
cloadn outn 0 {LOAD_CAPACITANCE:g}
"""


def blocks_deck(header, netlist):
    return chain("each block between its own nodes in the receiver's chain", header, netlist) + """
* test current into the outputs
iout outn outp dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(iin) v(outa) v(outr) v(amp_p) v(amp_n) v(outp) v(outn) vcore#branch vsink#branch

ac dec 50 1 50g
let re_vin = real(v(iin))
let im_vin = imag(v(iin))
let re_icore = real(vcore#branch)
let im_icore = imag(vcore#branch)
let re_isink = real(vsink#branch)
let im_isink = imag(vsink#branch)
let re_vcore = real(v(outa) - v(outr))
let im_vcore = imag(v(outa) - v(outr))
let re_vamp = real(v(amp_p) - v(amp_n))
let im_vamp = imag(v(amp_p) - v(amp_n))
let re_vout = real(v(outp) - v(outn))
let im_vout = imag(v(outp) - v(outn))
wrdata blocks.dat re_vin im_vin re_icore im_icore re_isink im_isink re_vcore im_vcore re_vamp im_vamp re_vout im_vout

alter @ipd[acmag] = 0
alter @iout[acmag] = 1
ac dec 50 10meg 50g
let re_zout = real(v(outp) - v(outn))
let im_zout = imag(v(outp) - v(outn))
wrdata zout.dat re_zout im_zout
.endc
.end
"""


def noise_deck(header, netlist):
    return chain("input noise density of the receiver's chain", header, netlist) + """
* default solver: KLU gives wrong .noise results
.control
set wr_singlescale
set wr_vecnames
noise v(outp, outn) ipd dec 50 10meg 6g
setplot previous
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
"""


def operating_point_deck(header, netlist):
    return chain("levels and supply current with no light, from a short transient", header, netlist) + """
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(iin) v(outp) v(outn) v(iref) vsupply#branch
tran 10p 10n
let supply = vsupply#branch
let vin = v(iin)
let outp = v(outp)
let outn = v(outn)
let iref = v(iref)
wrdata op.dat supply vin outp outn iref
destroy all
let high = @vdd[dc]
alter @vhost[dc] = $&high
* 1e12 Ohm from every node to ground keeps the off state's start from a singular matrix, at a picoampere a node
option rshunt=1e12
op
let supply_off = vsupply#branch
let iref_off = v(iref)
wrdata off.dat supply_off iref_off
alter @ipd[dc] = 1e-3
op
let clamp = v(iin)
wrdata clamp.dat clamp
.endc
.end
"""


def transistor_deck(header, netlist):
    body = inline(TRANSISTOR_DECK).split("\n", 1)[1]
    return f"HAIRO model fit: the transistor receiver in the ac bench\n.include {header}\n.include {netlist}\n{body}"


def model_bench(osdi, instance, vdd, temp):
    return f"""\
.control
pre_osdi {osdi}
.endc
.temp {temp}
.param vdd={vdd}
.include {instance}

vdd vdd 0 {{vdd}}
iref vdd iref 100u
* pd held low by the host's logic, behind 1 kOhm
vhost host 0 dc 0
rhost host pdown 1k

* photodiode current
ipd 0 pd dc 0 ac 1
cpd pd 0 {PD_CAPACITANCE:g}
rpd pd iin {PD_RESISTANCE:g}

cloadp outp 0 {LOAD_CAPACITANCE:g}
cloadn outn 0 {LOAD_CAPACITANCE:g}
"""


def model_ac_deck(osdi, instance, vdd, temp):
    return "HAIRO model: the fitted model in the ac bench, and its low cut-off\n" + model_bench(
        osdi, instance, vdd, temp) + """
.control
set wr_singlescale
set wr_vecnames
ac dec 50 10meg 50g
let zt = abs(v(outp) - v(outn))
wrdata ac.dat zt
ac dec 20 1k 1g
let zt = abs(v(outp) - v(outn))
wrdata closed.dat zt
.endc
.end
"""


def model_noise_deck(osdi, instance, vdd, temp):
    return "HAIRO model: the fitted model in the noise bench\n" + model_bench(osdi, instance, vdd, temp) + """
.control
set wr_singlescale
set wr_vecnames
noise v(outp, outn) ipd dec 50 10meg 6g
setplot previous
wrdata noise.dat onoise_spectrum
ac dec 20 50meg 200meg
let zt = abs(v(outp) - v(outn))
wrdata zt.dat zt
.endc
.end
"""


def instance_include(parameters, corner, name="hairo_rx_fit"):
    lines = [f"* hairo_rx model fitted by model/fit.py at {corner}; load its compiled hairo_rx.osdi with pre_osdi",
             f".model {name} hairo_rx",
             f"ndut iin outp outn iref pdown vdd 0 {name}"]
    lines += [f"+ {key}={value:.9g}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"


# runs

LOG_FAILURES = re.compile(r"^\s*error|timestep too small|simulation interrupted|no simulations run|singular matrix",
                          re.IGNORECASE | re.MULTILINE)


def check_log(text, path):
    failure = LOG_FAILURES.search(text)
    if failure:
        line = text[failure.start():].splitlines()[0].strip()
        raise MeasurementError(f"{path}: {line}")


def run_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"ngspice does not start: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{log}: ngspice exits with {result.returncode}")
    check_log(result.stdout + result.stderr, log)


def compile_model(folder):
    osdi = folder / "hairo_rx.osdi"
    try:
        result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"openvaf does not start: {error}") from None
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        raise MeasurementError(f"openvaf fails on {MODEL_SOURCE.name}: {(result.stdout + result.stderr).strip()}")
    return osdi


# comparison

def bandwidth_error_pct(model_freq, model_zt, transistor_freq, transistor_zt):
    """Magnitude of the model's -3 dB bandwidth error against the transistors, in percent."""
    reference = ac.bandwidth(transistor_freq, transistor_zt)
    return 100 * abs(ac.bandwidth(model_freq, model_zt) / reference - 1)


def read_sweep(path, name):
    table = read_table(path)
    return column(table, "frequency", path), column(table, name, path)


def run(folder, header, netlist, corner, vdd, temp):
    blocks = folder / "blocks"
    run_deck(blocks, "blocks", blocks_deck(header, netlist))
    run_deck(blocks, "noise", noise_deck(header, netlist))
    run_deck(blocks, "op", operating_point_deck(header, netlist))
    parameters, errors = fit_model(blocks)

    osdi = compile_model(folder)
    instance = folder / "hairo_rx_model.inc"
    instance.write_text(instance_include(parameters, corner))
    (folder / "hairo_rx_model.json").write_text(json.dumps(
        {"corner": corner, "vdd": vdd, "temp": temp, "parameters": parameters, "units": model_parameters(),
         "fit_error_pct": {name: 100 * value for name, value in errors.items()}}, indent=2) + "\n")

    transistors = folder / "transistors"
    run_deck(transistors, "ac", transistor_deck(header, netlist))
    model_ac = folder / "model_ac"
    run_deck(model_ac, "ac", model_ac_deck(osdi, instance, vdd, temp))
    model_noise = folder / "model_noise"
    run_deck(model_noise, "noise", model_noise_deck(osdi, instance, vdd, temp))

    # model
    model_freq, model_zt = read_sweep(model_ac / "ac.dat", "zt")
    model_irn = noise.measure(model_noise)["irn_ua"]
    model_flow = low_cutoff(*read_sweep(model_ac / "closed.dat", "zt")) / 1e6

    # transistors: the ac bench, and the chain's own noise and low cut-off
    transistor_freq, transistor_zt = read_sweep(transistors / "ac.dat", "zt")
    transistor = ac.measure(transistors)
    measured = read_blocks(blocks)
    output_noise = noise.integrated_rms(*read_sweep(blocks / "noise.dat", "onoise_spectrum"))
    transistor_irn = output_noise / 10 ** (ac.magnitude_db_at(measured["freq"], measured["zt"], ac.REFERENCE_HZ) / 20)
    transistor_irn *= 1e6
    transistor_flow = low_cutoff(measured["freq"], measured["zt"]) / 1e6

    figures = {
        "bw_err_pct": bandwidth_error_pct(model_freq, model_zt, transistor_freq, transistor_zt),
        "zt_dbohm": ac.magnitude_db_at(model_freq, model_zt, ac.REFERENCE_HZ),
        "bw_ghz": ac.bandwidth(model_freq, model_zt) / 1e9,
        "peak_db": ac.peaking_db(model_freq, model_zt),
        "irn_ua": model_irn,
        "flow_mhz": model_flow,
        "transistor_bw_ghz": transistor["bw_ghz"],
        "transistor_zt_dbohm": transistor["zt_dbohm"],
        "transistor_irn_ua": transistor_irn,
        "transistor_flow_mhz": transistor_flow,
        "irn_err_pct": 100 * abs(model_irn / transistor_irn - 1),
        "flow_err_pct": 100 * abs(model_flow / transistor_flow - 1),
        "fit_err_pct": 100 * max(errors[name] for name in ["input", "core", "postamp", "buffer", "loop"]),
    }
    if not all(np.isfinite(value) for value in figures.values()):
        raise MeasurementError("a figure is not finite")
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"error: the bench's environment lacks {error}", file=sys.stderr)
        return 1
    try:
        figures = run(folder, header, netlist, corner, vdd, temp)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
