from pathlib import Path

import numpy as np
import pytest

from hairo import jitter, prbs
from hairo.table import MeasurementError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
UI = 200e-12
START = 100e-12
STEP = 0.5e-12


def received(bits, latency, shifts=None, rise_delay=0.0, edge=40e-12, amplitude=0.2, unit_interval=UI):
    """A pattern whose transition at boundary k crosses zero at start + k UI + latency + shifts[k], with linear
    edges; rising transitions are further delayed by rise_delay."""
    shifts = shifts or {}
    time = np.arange(0, START + (len(bits) + 2) * unit_interval, STEP)
    levels = np.where(np.asarray(bits) == 1, amplitude, -amplitude)
    voltage = np.full_like(time, levels[0])
    for index in range(1, len(bits)):
        if levels[index] == levels[index - 1]:
            continue
        centre = START + index * unit_interval + latency + shifts.get(index, 0.0)
        if levels[index] > 0:
            centre += rise_delay
        ramp = np.clip((time - centre) / edge + 0.5, 0, 1)
        voltage = np.where(time >= centre - edge / 2, levels[index - 1] + ramp * (levels[index] - levels[index - 1]),
                           voltage)
    return time, voltage


def transitions(bits, skipped=jitter.SKIPPED_BITS):
    return [index for index in range(skipped + 1, len(bits)) if bits[index] != bits[index - 1]]


def test_crossings_of_a_sine_are_its_zeros():
    time = np.linspace(0, 1e-9, 997)
    found = jitter.crossings(time, np.sin(2 * np.pi * 3e9 * time + 0.3))
    expected = (np.arange(1, 7) * np.pi - 0.3) / (2 * np.pi * 3e9)
    assert np.allclose(found, expected, atol=0.05e-12)


def test_clean_pattern_has_no_jitter_and_keeps_its_latency():
    bits = prbs.prbs7(100)
    time, voltage = received(bits, 37e-12)
    spread, phase, count = jitter.crossing_jitter(time, voltage, UI, START)
    assert spread < 0.05e-12
    assert phase == pytest.approx(37e-12, abs=0.05e-12)
    assert count == len(transitions(bits))


def test_spread_adds_the_earliest_and_latest_crossings():
    bits = prbs.prbs7(100)
    early, late = transitions(bits)[3], transitions(bits)[20]
    for shifts in ({early: -3e-12, late: 7e-12}, {early: 7e-12, late: -3e-12}):
        time, voltage = received(bits, 60e-12, shifts)
        spread, _, _ = jitter.crossing_jitter(time, voltage, UI, START)
        assert spread == pytest.approx(10e-12, abs=0.1e-12)


def test_rising_and_falling_crossings_apart():
    bits = prbs.prbs7(100)
    for delay in (4e-12, -4e-12):
        time, voltage = received(bits, 60e-12, rise_delay=delay)
        spread, phase, _ = jitter.crossing_jitter(time, voltage, UI, START)
        assert spread == pytest.approx(4e-12, abs=0.1e-12)
        assert phase == pytest.approx(60e-12 + delay / 2, abs=0.5e-12)


def test_crossings_either_side_of_a_bit_boundary_are_close():
    bits = prbs.prbs7(100)
    index = transitions(bits)[10]
    time, voltage = received(bits, UI - 2e-12, {index: 5e-12})
    spread, phase, _ = jitter.crossing_jitter(time, voltage, UI, START)
    assert spread == pytest.approx(5e-12, abs=0.1e-12)
    assert min(phase, UI - phase) < 3e-12


def test_skipped_bits_are_left_out():
    bits = prbs.prbs7(100)
    first = next(index for index in range(1, 100) if bits[index] != bits[index - 1])
    assert first < jitter.SKIPPED_BITS
    time, voltage = received(bits, 60e-12, {first: 50e-12})
    spread, _, _ = jitter.crossing_jitter(time, voltage, UI, START)
    assert spread < 0.05e-12


def test_a_stray_crossing_inside_a_bit_counts():
    bits = prbs.prbs7(100)
    time, voltage = received(bits, 60e-12)
    long_run = next(index for index in range(20, 90) if bits[index] == bits[index + 1] == bits[index + 2])
    middle = START + (long_run + 1.5) * UI
    glitch = np.abs(time - middle) < 10e-12
    voltage[glitch] = -voltage[glitch]
    spread, _, _ = jitter.crossing_jitter(time, voltage, UI, START)
    assert spread > 40e-12


def test_flat_waveform_fails():
    time = np.linspace(0, 20e-9, 1000)
    with pytest.raises(MeasurementError):
        jitter.crossing_jitter(time, np.full_like(time, 0.1), UI, START)


def test_too_few_crossings_fail():
    time = np.linspace(0, 20e-9, 10000)
    voltage = np.sin(2 * np.pi * 0.15e9 * time + 0.5)
    assert 0 < len(jitter.crossings(time, voltage)) < jitter.MINIMUM_CROSSINGS
    with pytest.raises(MeasurementError):
        jitter.crossing_jitter(time, voltage, UI, START)


def test_time_running_backwards_fails():
    with pytest.raises(MeasurementError):
        jitter.crossings(np.array([0.0, 2e-12, 1e-12]), np.array([-1.0, 1.0, -1.0]))


def test_measure_reads_the_pattern_of_its_bench(tmp_path, table_writer):
    pattern = ROOT / "benches" / "lrx_prbs7_8g.inc"
    bits, unit_interval, start = prbs.read_header(pattern)
    assert unit_interval == pytest.approx(125e-12) and start == pytest.approx(START)
    index = transitions(bits)[5]
    time, voltage = received(bits, 30e-12, {index: 6e-12}, unit_interval=unit_interval)
    table_writer(tmp_path / "eye.dat", {"time": time[::4], "vout": voltage[::4], "cm": np.full_like(time[::4], 0.9)})
    figures = jitter.measure(tmp_path, pattern)
    assert figures["jitter_ps"] == pytest.approx(6.0, abs=0.2)
    assert figures["eye_mv"] == pytest.approx(400.0, abs=1.0)
    assert figures["swing_mv"] == pytest.approx(400.0, abs=1.0)
    assert figures["cm_v"] == pytest.approx(0.9)


def test_main_takes_the_pattern_and_the_folder(tmp_path, table_writer, capsys):
    bits = prbs.prbs7(100)
    time, voltage = received(bits, 50e-12)
    table_writer(tmp_path / "eye.dat", {"time": time[::4], "vout": voltage[::4], "cm": np.full_like(time[::4], 0.9)})
    assert jitter.main([str(tmp_path), "--pattern", str(ROOT / "benches" / "lrx_prbs7.inc")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["jitter_ps"]) < 0.1
    assert float(printed["crossings"]) == len(transitions(bits))


def test_swing_is_the_distance_between_the_two_levels_and_keeps_its_sign():
    bits = prbs.prbs7(100)
    time, voltage = received(bits, 50e-12, amplitude=0.15)
    _, delay = jitter.eye_opening(time, voltage, bits, UI, START)
    assert jitter.output_swing(time, voltage, bits, UI, START, delay) == pytest.approx(0.3, abs=1e-6)
    assert jitter.output_swing(time, -voltage, bits, UI, START, delay) == pytest.approx(-0.3, abs=1e-6)


def test_common_mode_is_averaged_after_the_skipped_bits(tmp_path, table_writer):
    bits = prbs.prbs7(100)
    time, voltage = received(bits, 50e-12)
    common = np.where(time < START + jitter.SKIPPED_BITS * UI, 0.2, 1.1)
    table_writer(tmp_path / "eye.dat", {"time": time, "vout": voltage, "cm": common})
    assert jitter.measure(tmp_path, ROOT / "benches" / "lrx_prbs7.inc")["cm_v"] == pytest.approx(1.1)


def test_a_run_without_its_common_mode_fails(tmp_path, table_writer):
    time, voltage = received(prbs.prbs7(100), 50e-12)
    table_writer(tmp_path / "eye.dat", {"time": time, "vout": voltage})
    with pytest.raises(MeasurementError):
        jitter.measure(tmp_path, ROOT / "benches" / "lrx_prbs7.inc")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError):
        jitter.measure(tmp_path, ROOT / "benches" / "lrx_prbs7.inc")


def test_garbled_waveform_fails():
    with pytest.raises(MeasurementError):
        jitter.measure(CASES / "garbled", ROOT / "benches" / "lrx_prbs7.inc")


def test_pattern_without_header_fails(tmp_path, table_writer):
    time, voltage = received(prbs.prbs7(100), 50e-12)
    table_writer(tmp_path / "eye.dat", {"time": time, "vout": voltage})
    with pytest.raises(MeasurementError):
        jitter.measure(tmp_path, CASES / "noheader" / "prbs7.inc")


def test_eye_is_found_past_two_unit_intervals_of_latency():
    bits = prbs.prbs7(100)
    time, voltage = received(bits, 2.6 * UI)
    opening, delay = jitter.eye_opening(time, voltage, bits, UI, START)
    assert opening == pytest.approx(0.4, abs=1e-3)
    assert 2.6 * UI + 20e-12 <= delay <= 3.6 * UI
    short, _ = jitter.eye_opening(time, voltage, bits, UI, START, longest=2 * UI)
    assert short < 0.3


def test_eye_within_two_unit_intervals_is_kept():
    bits = prbs.prbs7(100)
    time, voltage = received(bits, 0.7 * UI)
    opening, delay = jitter.eye_opening(time, voltage, bits, UI, START)
    assert opening == pytest.approx(0.4, abs=1e-3)
    assert 0.7 * UI < delay < 1.7 * UI


@pytest.mark.parametrize("name, options", [
    ("lrx_prbs7.inc", ["--level-param", "ipd_pp"]),
    ("lrx_prbs7_8g.inc", ["--unit-interval", "125e-12"]),
    ("lrx_burst_prbs7.inc", ["--start", "3.3e-6", "--grid"]),
])
def test_committed_chain_patterns_are_the_generator_output(tmp_path, name, options):
    written = tmp_path / name
    assert prbs.main([str(written), *options]) == 0
    assert written.read_text() == (ROOT / "benches" / name).read_text()
