from pathlib import Path

import numpy as np
import pytest

from model import fit
from hairo.table import MeasurementError

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(0, np.log10(50e9), 538)
S = 2j * np.pi * FREQ

KNOWN = {
    "vin": 0.457, "rin": 67.4, "cin": 74e-15, "g_boost": 0.0101, "f_boost": 2.56e9, "q_boost": 0.47,
    "fz_boost": 6.2e9, "rin_dc": 181.0, "f_couple": 0.76e6,
    "zt_core": 410.0, "zt_dc_ratio": 0.81, "f_zt_dc": 0.28e6, "f_out": 4.07e9, "q_out": 0.66, "fz_out": 9.7e9,
    "gain_pa": 2.1, "f_pa": 5.85e9, "q_pa": 0.6, "fz_pa": 5.8e9, "f_pa_far": 56e9,
    "gain_buf": 0.837, "fz_buf": 29e9, "rout": 282.0, "cout": 35e-15, "vcm": 0.4, "vos": 2e-4,
    "g_loop": 0.97, "f_loop": 396.0, "f_loop_filter": 6.2e6, "q_loop_filter": 0.83, "fz_loop": 21e6,
    "in_white": 18.8e-12, "in_rise": 4.5e-12, "in_flicker": 2.7e-12,
    "idd": 2.817e-3, "rref": 5568.0, "idd_off": 0.2e-6, "rclamp": 80.0, "rref_off": 520.0,
}


def section(f0, q, fz):
    w0, wz = 2 * np.pi * f0, 2 * np.pi * fz
    return (1 + S / wz) / (1 + S / (q * w0) + (S / w0) ** 2)


def pole(fp):
    return 1 / (1 + S / (2 * np.pi * fp))


def admittance(p, high=True, low=True):
    value = 1 / p["rin"] * np.ones_like(S)
    if high:
        value = value + S * p["cin"] + p["g_boost"] * (section(p["f_boost"], p["q_boost"], p["fz_boost"]) - 1)
    if low:
        value = value - (1 / p["rin"] - 1 / p["rin_dc"]) * pole(p["f_couple"])
    return value


def core(p, high=True, low=True):
    value = p["zt_core"] * np.ones_like(S)
    if high:
        value = value * section(p["f_out"], p["q_out"], p["fz_out"])
    if low:
        value = value * (1 - (1 - p["zt_dc_ratio"]) * pole(p["f_zt_dc"]))
    return value


def postamp(p):
    return p["gain_pa"] * section(p["f_pa"], p["q_pa"], p["fz_pa"]) * pole(p["f_pa_far"])


def buffer_pole(p):
    return 1 / (2 * np.pi * p["rout"] * (p["cout"] + fit.LOAD_CAPACITANCE))


def buffer(p):
    return p["gain_buf"] * (1 + S / (2 * np.pi * p["fz_buf"])) * pole(buffer_pole(p))


def loop(p):
    return p["g_loop"] * pole(p["f_loop"]) * section(p["f_loop_filter"], p["q_loop_filter"], p["fz_loop"])


def noise_density(p, freq):
    return np.sqrt(p["in_white"] ** 2 + p["in_rise"] ** 2 * (freq / 1e9) ** 2 + p["in_flicker"] ** 2 * 1e9 / freq)


def write_complex(table_writer, path, freq, columns):
    flat = {"frequency": freq}
    for name, values in columns.items():
        flat[f"re_{name}"] = values.real
        flat[f"im_{name}"] = values.imag
    table_writer(path, flat)


def write_blocks(folder, table_writer, p=KNOWN):
    """The chain's runs for a receiver built of the known blocks, one ampere into the core."""
    core_current = np.ones_like(S)
    vin = 1 / admittance(p)
    vcore = core(p)
    vamp = vcore * postamp(p)
    vout = vamp * buffer(p)
    write_complex(table_writer, folder / "blocks.dat", FREQ, {
        "vin": vin, "icore": core_current, "isink": loop(p) * vout, "vcore": vcore, "vamp": vamp, "vout": vout})
    high = FREQ >= 10e6
    write_complex(table_writer, folder / "zout.dat", FREQ[high],
                  {"zout": (2 * p["rout"] * pole(buffer_pole(p)))[high]})
    noise_freq = np.logspace(7, np.log10(6e9), 140)
    table_writer(folder / "noise.dat", {"frequency": noise_freq, "inoise_spectrum": noise_density(p, noise_freq),
                                        "onoise_spectrum": 700 * noise_density(p, noise_freq)})
    time = np.linspace(0, 10e-9, 101)
    flat = np.ones_like(time)
    table_writer(folder / "op.dat", {
        "time": time, "supply": p["idd"] * flat, "vin": p["vin"] * flat, "outp": (p["vcm"] + p["vos"] / 2) * flat,
        "outn": (p["vcm"] - p["vos"] / 2) * flat, "iref": p["rref"] * fit.REFERENCE_CURRENT * flat})
    (folder / "off.dat").write_text(
        f" supply_off iref_off\n {p['idd_off']:.9e} {p['rref_off'] * fit.REFERENCE_CURRENT:.9e}\n")
    (folder / "clamp.dat").write_text(f" clamp\n {p['rclamp'] * fit.CLAMP_CURRENT:.9e}\n")


def assert_close(found, names, rel):
    for name in names:
        assert found[name] == pytest.approx(KNOWN[name], rel=rel), name


def test_input_admittance_fitted_back():
    found, error = fit.fit_input(FREQ, 1 / admittance(KNOWN), FREQ, 1 / admittance(KNOWN))
    assert error < 1e-3
    assert_close(found, ["rin", "cin", "g_boost", "f_boost", "q_boost", "fz_boost", "rin_dc", "f_couple"], 1e-3)


def test_input_stage_fitted_back():
    found, error = fit.fit_core(FREQ, core(KNOWN), FREQ, core(KNOWN))
    assert error < 1e-3
    assert_close(found, ["zt_core", "f_out", "q_out", "fz_out", "zt_dc_ratio", "f_zt_dc"], 1e-3)


def test_postamp_fitted_back():
    found, error = fit.fit_postamp(FREQ, postamp(KNOWN))
    assert error < 1e-3
    assert_close(found, ["gain_pa", "f_pa", "q_pa", "fz_pa", "f_pa_far"], 1e-3)


def test_buffer_fitted_back():
    high = FREQ >= 10e6
    found, error = fit.fit_buffer(FREQ, buffer(KNOWN), FREQ[high], (2 * KNOWN["rout"] * pole(buffer_pole(KNOWN)))[high])
    assert error < 1e-3
    assert_close(found, ["gain_buf", "fz_buf", "rout"], 1e-3)
    assert found["cout"] == pytest.approx(KNOWN["cout"], rel=0.01)


def test_loop_fitted_back():
    found, error = fit.fit_loop(FREQ, loop(KNOWN))
    assert error < 1e-3
    assert_close(found, ["g_loop", "f_loop", "f_loop_filter", "q_loop_filter", "fz_loop"], 1e-3)


def test_noise_fitted_back():
    freq = np.logspace(7, np.log10(6e9), 140)
    found, error = fit.fit_noise(freq, noise_density(KNOWN, freq))
    assert error < 1e-6
    assert_close(found, ["in_white", "in_rise", "in_flicker"], 1e-6)


def test_a_noise_term_with_a_negative_share_is_dropped():
    freq = np.logspace(7, np.log10(6e9), 140)
    density = np.sqrt(20e-12**2 + (5e-12 * freq / 1e9) ** 2 - 1e-24 * np.log10(freq / 1e7))
    found, _ = fit.fit_noise(freq, density)
    assert min(found.values()) >= 0
    assert found["in_white"] == pytest.approx(20e-12, rel=0.05)


def test_every_parameter_fitted_back_from_the_runs(tmp_path, table_writer):
    write_blocks(tmp_path, table_writer)
    parameters, errors = fit.fit_model(tmp_path)
    assert list(parameters) == list(fit.model_parameters())
    assert max(errors[name] for name in ["input", "core", "postamp", "buffer", "loop"]) < 0.01
    expected = dict(KNOWN, zt=KNOWN["zt_core"] * KNOWN["gain_pa"] * KNOWN["gain_buf"])
    for name, value in parameters.items():
        assert value == pytest.approx(expected[name], rel=0.005), name


def test_the_include_holds_every_model_parameter():
    parameters = {name: 1.0 for name in fit.model_parameters()}
    text = fit.instance_include(parameters, "tt")
    written = [line[2:].split("=")[0] for line in text.splitlines() if line.startswith("+ ")]
    assert written == list(fit.model_parameters())
    assert "ndut iin outp outn iref pdown vdd 0 hairo_rx_fit" in text


def test_known_input_is_stable_and_a_negative_dc_resistance_is_not():
    parameters = dict(KNOWN)
    assert all(root.real < 0 for root in fit.input_stability(parameters))
    parameters["rin_dc"] = -50.0
    assert any(root.real > 0 for root in fit.input_stability(parameters))


def test_bandwidth_off_by_two_is_caught_either_way():
    freq = np.logspace(7, np.log10(50e9), 501)
    transistors = np.abs(700 / (1 + 1j * freq / 4e9))
    slow = np.abs(700 / (1 + 1j * freq / 2e9))
    fast = np.abs(700 / (1 + 1j * freq / 8e9))
    assert fit.bandwidth_error_pct(freq, transistors, freq, transistors) == pytest.approx(0, abs=1e-9)
    assert fit.bandwidth_error_pct(freq, slow, freq, transistors) == pytest.approx(50, abs=0.5)
    assert fit.bandwidth_error_pct(freq, fast, freq, transistors) == pytest.approx(100, abs=1)


def test_a_pole_pair_in_the_right_half_plane_fails():
    w0 = 2 * np.pi * 4e9
    unstable = 400 / (1 - S / (0.7 * w0) + (S / w0) ** 2)
    with pytest.raises(MeasurementError):
        fit.fit_core(FREQ, unstable, FREQ, core(KNOWN, high=False))


def test_a_buffer_faster_than_its_load_allows_fails():
    high = FREQ >= 10e6
    with pytest.raises(MeasurementError):
        fit.fit_buffer(FREQ, buffer(KNOWN), FREQ[high], np.full(high.sum(), 2 * KNOWN["rout"] * 10, dtype=complex))


def test_a_response_that_is_no_rational_fails(tmp_path, table_writer):
    write_blocks(tmp_path, table_writer)
    rng = np.random.default_rng(1)
    p = KNOWN
    vcore = core(p) * (1 + 0.5 * rng.standard_normal(len(FREQ)))
    vout = vcore * postamp(p) * buffer(p)
    write_complex(table_writer, tmp_path / "blocks.dat", FREQ, {
        "vin": 1 / admittance(p), "icore": np.ones_like(S), "isink": loop(p) * vout, "vcore": vcore,
        "vamp": vcore * postamp(p), "vout": vout})
    with pytest.raises(MeasurementError):
        fit.fit_model(tmp_path)


@pytest.mark.parametrize("case", ["garbled_fit", "missing"])
def test_broken_runs_fail(case):
    with pytest.raises(MeasurementError):
        fit.fit_model(CASES / case)


def test_a_failed_simulation_log_fails():
    with pytest.raises(MeasurementError):
        fit.check_log((CASES / "failed" / "noise.log").read_text(), "noise.log")
    fit.check_log("Note: Simulation executed from .control section\n", "ok.log")


def test_a_model_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.va"
    broken.write_text('`include "disciplines.vams"\nmodule broken(a);\n    inout a;\n    electrical a;\n'
                      "    analog begin\n        I(a) <+ ;\n    end\nendmodule\n")
    monkeypatch.setattr(fit, "MODEL_SOURCE", broken)
    with pytest.raises(MeasurementError):
        fit.compile_model(tmp_path)
    assert not (tmp_path / "hairo_rx.osdi").exists()
