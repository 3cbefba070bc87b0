# Model bench measurements and search

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "model"))

import measure_model  # noqa: E402
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

ENABLE = 20e-6
TONE = 5e3
AMPLITUDE = 9e-3
COMMON = 0.9


def wake_record(amplitude, common=None, stop=1.3e-3, step=0.5e-6):
    """Return time, outp and outn for a 5 kHz tone whose amplitude and common mode follow the functions given."""
    time = np.arange(0, stop + step / 2, step)
    differential = amplitude(time) * np.sin(2 * np.pi * TONE * (time - ENABLE) + 0.3)
    level = common(time) if common else np.full(time.size, COMMON)
    return time, level + differential / 2, level - differential / 2


def amplitude_step(before, after, at):
    return lambda time: np.where(time < ENABLE + at, before, after)


# tone projection

def test_projection_known_amplitude():
    time, outp, outn = wake_record(lambda time: np.full(time.size, AMPLITUDE))
    amplitude = measure_model.tone_projection(time, outp - outn, TONE, 100e-6)
    print(f"projection: {amplitude * 1e3:.5f} mV for {AMPLITUDE * 1e3} mV")
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-4)


def test_projection_rejects_offset_and_other_tone():
    time, outp, outn = wake_record(lambda time: np.full(time.size, AMPLITUDE))
    signal = outp - outn + 0.05 + 4e-3 * np.sin(2 * np.pi * 3 * TONE * time)
    assert measure_model.tone_projection(time, signal, TONE, 100e-6) == pytest.approx(AMPLITUDE, rel=1e-4)


def test_projection_window_outside_record():
    time, outp, outn = wake_record(lambda time: np.full(time.size, AMPLITUDE))
    with pytest.raises(MeasureError, match="not inside the record"):
        measure_model.tone_projection(time, outp - outn, TONE, 1.2e-3)


# wake-up time on one-period windows

def test_wake_amplitude_rising_step():
    # The tone starts at 137.5 us. The window from 130 us is 7.1% short of the
    # final amplitude and the one from 135 us 2.5%.
    time, outp, outn = wake_record(amplitude_step(0.0, AMPLITUDE, 137.5e-6))
    wake = measure_model.wake_projection_us(time, outp, outn, ENABLE, ENABLE + 30e-6, TONE, COMMON, AMPLITUDE)
    print(f"wake, rising step: {wake} us")
    assert wake == pytest.approx(135.0)


def test_wake_amplitude_falling_step():
    # Four times the amplitude until 126 us leaves the window from 120 us 13%
    # over the final amplitude and the one from 125 us 2.4%.
    time, outp, outn = wake_record(amplitude_step(4 * AMPLITUDE, AMPLITUDE, 126e-6))
    wake = measure_model.wake_projection_us(time, outp, outn, ENABLE, ENABLE + 30e-6, TONE, COMMON, AMPLITUDE)
    print(f"wake, falling step: {wake} us")
    assert wake == pytest.approx(125.0)


def test_wake_swapped_outputs_same_answer():
    time, outp, outn = wake_record(amplitude_step(0.0, AMPLITUDE, 137.5e-6))
    wake = measure_model.wake_projection_us(time, outn, outp, ENABLE, ENABLE + 30e-6, TONE, COMMON, AMPLITUDE)
    assert wake == pytest.approx(135.0)


def test_wake_wrong_final_amplitude_fails():
    time, outp, outn = wake_record(amplitude_step(0.0, AMPLITUDE, 137.5e-6))
    with pytest.raises(MeasureError, match="last window"):
        measure_model.wake_projection_us(time, outp, outn, ENABLE, ENABLE + 30e-6, TONE, COMMON, 2 * AMPLITUDE)


def test_wake_not_before_release():
    # The tone starts at 37.5 us, so windows pass from 35 us on, but those
    # before the release at 93 us are not judged and the first judged start,
    # 95 us, is the answer.
    time, outp, outn = wake_record(amplitude_step(0.0, AMPLITUDE, 37.5e-6))
    early = measure_model.wake_projection_us(time, outp, outn, ENABLE, ENABLE, TONE, COMMON, AMPLITUDE)
    late = measure_model.wake_projection_us(time, outp, outn, ENABLE, ENABLE + 93e-6, TONE, COMMON, AMPLITUDE)
    on_grid = measure_model.wake_projection_us(time, outp, outn, ENABLE, ENABLE + 95e-6, TONE, COMMON, AMPLITUDE)
    print(f"wake: {early} us released at enable, {late} us released at 93 us, {on_grid} us released at 95 us")
    assert early == pytest.approx(35.0)
    assert late == pytest.approx(95.0)
    assert on_grid == pytest.approx(95.0)


def test_wake_window_straddling_release_is_not_judged():
    # The window from 55 us would pass, and the one from 60 us holds the release.
    time, outp, outn = wake_record(amplitude_step(0.0, AMPLITUDE, 57.5e-6))
    early = measure_model.wake_projection_us(time, outp, outn, ENABLE, ENABLE, TONE, COMMON, AMPLITUDE)
    late = measure_model.wake_projection_us(time, outp, outn, ENABLE, ENABLE + 61e-6, TONE, COMMON, AMPLITUDE)
    assert early == pytest.approx(55.0)
    assert late == pytest.approx(65.0)


def test_wake_common_mode_excursion():
    # 20 mV off until 150.2 us: every window that holds a point before it fails.
    common = lambda time: np.where(time < ENABLE + 150.2e-6, COMMON + 0.020, COMMON)  # noqa: E731
    time, outp, outn = wake_record(lambda time: np.full(time.size, AMPLITUDE), common)
    wake = measure_model.wake_projection_us(time, outp, outn, ENABLE, ENABLE + 30e-6, TONE, COMMON, AMPLITUDE)
    print(f"wake, common-mode step: {wake} us")
    assert wake == pytest.approx(155.0)


def test_wake_common_mode_inside_tolerance():
    common = lambda time: np.where(time < ENABLE + 150.2e-6, COMMON - 0.009, COMMON)  # noqa: E731
    time, outp, outn = wake_record(lambda time: np.full(time.size, AMPLITUDE), common)
    wake = measure_model.wake_projection_us(time, outp, outn, ENABLE, ENABLE + 30e-6, TONE, COMMON, AMPLITUDE)
    assert wake == pytest.approx(30.0)


def test_wake_short_tail_fails():
    # Settled at 735 us, which leaves 545 us of record.
    time, outp, outn = wake_record(amplitude_step(0.0, AMPLITUDE, 737.5e-6))
    with pytest.raises(MeasureError, match="periods of record"):
        measure_model.wake_projection_us(time, outp, outn, ENABLE, ENABLE + 30e-6, TONE, COMMON, AMPLITUDE)


@pytest.mark.parametrize("change, message", [
    ("nan", "nan or inf"),
    ("short", "points against"),
    ("release_early", "release time"),
    ("release_late", "release time"),
    ("enable_outside", "enable time"),
    ("zero_final", "must be positive"),
    ("time_back", "not strictly increasing"),
])
def test_wake_garbled_inputs(change, message):
    time, outp, outn = wake_record(amplitude_step(0.0, AMPLITUDE, 137.5e-6))
    release, enable, final = ENABLE + 30e-6, ENABLE, AMPLITUDE
    if change == "nan":
        outp[100] = np.nan
    elif change == "short":
        outn = outn[:-1]
    elif change == "release_early":
        release = ENABLE - 1e-6
    elif change == "release_late":
        release = time[-1] + 1e-6
    elif change == "enable_outside":
        enable = -1e-6
    elif change == "zero_final":
        final = 0.0
    elif change == "time_back":
        time = time.copy()
        time[50] = time[49]
    with pytest.raises(MeasureError, match=message):
        measure_model.wake_projection_us(time, outp, outn, enable, release, TONE, COMMON, final)


def test_tail_finals():
    time, outp, outn = wake_record(lambda time: np.full(time.size, AMPLITUDE))
    common, amplitude = measure_model.tail_finals(time, outp + 0.01, outn + 0.01, TONE)
    assert common == pytest.approx(COMMON + 0.01, abs=1e-6)
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-4)


# edges of settle and ready

def ramp_signal(levels):
    time = np.linspace(0, 200e-6, 2001)
    return time, np.interp(time, [point[0] for point in levels], [point[1] for point in levels])


def test_release_last_fall():
    time, settle = ramp_signal([(0, 0), (20e-6, 0), (21e-6, 1.8), (60e-6, 1.8), (61e-6, 0),
                                (80e-6, 0), (81e-6, 1.8), (134e-6, 1.8), (135e-6, 0), (200e-6, 0)])
    release = measure_model.release_time(time, settle, 20e-6, 0.9)
    print(f"release: {release * 1e6:.3f} us")
    assert release == pytest.approx(134.5e-6, abs=1e-9)


@pytest.mark.parametrize("levels, message", [
    ([(0, 1.8), (200e-6, 1.8)], "still above"),
    ([(0, 0), (200e-6, 0)], "never falls"),
])
def test_release_failures(levels, message):
    time, settle = ramp_signal(levels)
    with pytest.raises(MeasureError, match=message):
        measure_model.release_time(time, settle, 20e-6, 0.9)


def test_first_rise():
    time, ready = ramp_signal([(0, 0), (46e-6, 0), (47e-6, 1.8), (200e-6, 1.8)])
    assert measure_model.first_rise(time, ready, 20e-6, 0.9) == pytest.approx(46.5e-6, abs=1e-9)


@pytest.mark.parametrize("levels, message", [
    ([(0, 1.8), (200e-6, 1.8)], "already at or above"),
    ([(0, 0), (200e-6, 0.5)], "never rises"),
])
def test_first_rise_failures(levels, message):
    time, ready = ramp_signal(levels)
    with pytest.raises(MeasureError, match=message):
        measure_model.first_rise(time, ready, 20e-6, 0.9)


# recovery and settling constants

def test_recovery_time_constant():
    time = np.linspace(0, 200e-6, 20001)
    final = 490e-9
    current = np.where(time > 20e-6, final * (1 - np.exp(-(time - 20e-6) / 17e-6)), 0.0)
    recovery = measure_model.recovery_time(time, current, 20e-6, final)
    print(f"recovery: {recovery * 1e6:.3f} us for 17 us")
    assert recovery == pytest.approx(17e-6, abs=0.2e-6)


def test_recovery_ignores_short_spike():
    time = np.linspace(0, 200e-6, 20001)
    final = 490e-9
    current = np.where(time > 20e-6, final * (1 - np.exp(-(time - 20e-6) / 30e-6)), 0.0)
    current = current + np.where((time > 25e-6) & (time < 25.1e-6), 3 * final, 0.0)
    recovery = measure_model.recovery_time(time, current, 20e-6, final)
    assert recovery == pytest.approx(30e-6, abs=0.3e-6)


@pytest.mark.parametrize("final, message", [(-490e-9, "must be positive"), (2e-6, "never reaches")])
def test_recovery_failures(final, message):
    time = np.linspace(0, 200e-6, 2001)
    current = np.where(time > 20e-6, 490e-9, 0.0)
    with pytest.raises(MeasureError, match=message):
        measure_model.recovery_time(time, current, 20e-6, final)


@pytest.mark.parametrize("start_level, constant", [(1.6, 13e-6), (0.2, 21e-6)])
def test_settling_constant_both_directions(start_level, constant):
    time = np.linspace(0, 400e-6, 40001)
    final = 0.9
    signal = np.where(time < 20e-6, start_level,
                      final + (start_level - final) * np.exp(-(time - 20e-6) / constant))
    result = measure_model.settling_constant(time, signal, 20e-6, final, 0.010)
    print(f"settling constant from {start_level} V: {result * 1e6:.3f} us for {constant * 1e6} us")
    assert result == pytest.approx(constant, rel=2e-3)


@pytest.mark.parametrize("start_level, end_level, message", [
    (0.905, 0.9, "starts within"),
    (1.6, 1.0, "still outside"),
])
def test_settling_constant_failures(start_level, end_level, message):
    time = np.linspace(0, 400e-6, 4001)
    signal = np.interp(time, [0, 20e-6, 400e-6], [start_level, start_level, end_level])
    with pytest.raises(MeasureError, match=message):
        measure_model.settling_constant(time, signal, 20e-6, 0.9, 0.010)


# model traces

TRACE_HEADER = "time_s vin voutp voutn settle ready boost\n"


def test_read_trace(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(TRACE_HEADER + "5e-7 0 0.9 0.9 1 0 1\n1e-6 1e-4 0.91 0.89 0 1 0\n")
    trace = measure_model.read_trace(path)
    assert np.array_equal(trace["time_s"], [5e-7, 1e-6])
    assert np.array_equal(trace["voutp"], [0.9, 0.91])
    assert np.array_equal(trace["settle"], [1, 0])


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "empty file"),
    ("time vin voutp voutn settle ready boost\n0 0 0 0 0 0 0\n1 0 0 0 0 0 0\n", "header"),
    (TRACE_HEADER + "0 0 0 0 1 0 1\n", "need at least 2"),
    (TRACE_HEADER + "0 0 0 0 1 0 1\n1e-6 0 0 0 x 0 1\n", "line 3 is not numeric"),
    (TRACE_HEADER + "0 0 0 0 1 0 1\n1e-6 0 0 0 1 0\n", "line 3 has 6 fields"),
    (TRACE_HEADER + "0 0 0 0 1 0 1\n1e-6 0 nan 0 1 0 1\n", "nan or inf"),
    (TRACE_HEADER + "1e-6 0 0 0 1 0 1\n1e-6 0 0 0 1 0 1\n", "not strictly increasing"),
])
def test_read_trace_garbled(tmp_path, text, message):
    path = tmp_path / "trace.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure_model.read_trace(path)


# upper edge search

def first_order(edge):
    return lambda binary, folder, parameter_file, range_level, frequency, name: \
        26.0 - 10 * math.log10(1 + (frequency / edge) ** 2)


@pytest.mark.parametrize("range_level, edge", [(1, 14.2e3), (0, 530.0), (1, 11e3), (0, 700.0)])
def test_upper_edge_search(monkeypatch, range_level, edge):
    monkeypatch.setattr(model_bench, "tone_gain_db", first_order(edge))
    found = model_bench.upper_edge(None, None, None, range_level, 26.0)
    print(f"upper edge, range {range_level}: {found:.2f} Hz for {edge} Hz")
    assert found == pytest.approx(edge, rel=2e-3)


def test_upper_edge_outside_search_fails(monkeypatch):
    monkeypatch.setattr(model_bench, "tone_gain_db", first_order(200e3))
    with pytest.raises(model_bench.BenchError, match="do not bracket"):
        model_bench.upper_edge(None, None, None, 1, 26.0)


# bench environment and the model runner

def test_environment_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_HEADER is not set"):
        model_bench.environment()


def test_model_wake_through_runner(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    parameters = tmp_path / "params.txt"
    shutil.copy(CASES / "model_bench_params_tt.txt", parameters)
    binary = model_bench.compile_model(tmp_path)
    wake, release, ready, amplitude = model_bench.model_wake(binary, tmp_path, parameters)
    print(f"model: ready {ready:.2f} us, release {release:.2f} us, wake {wake:.2f} us, {amplitude * 1e3:.4f} mV")

    # Ready falls between the clock edges at 25 and 35 us after enable, so the
    # sequencer releases nine edges later and the first window starts at 115 us.
    assert ready == pytest.approx(26.2, abs=0.6)
    assert release == pytest.approx(115.0, abs=0.5)
    assert wake == pytest.approx(115.0)
    assert amplitude == pytest.approx(9.35e-3, rel=0.02)


def test_model_runner_rejects_garbled_parameters(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    parameters = tmp_path / "params.txt"
    text = (CASES / "model_bench_params_tt.txt").read_text().replace("gm_hi ", "gm_hi x")
    parameters.write_text(text)
    binary = model_bench.compile_model(tmp_path)
    with pytest.raises(model_bench.BenchError, match="failed"):
        model_bench.model_wake(binary, tmp_path, parameters)
