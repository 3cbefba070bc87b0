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


# wake-up settling on one-period windows from enable

def step_excess(delay, scale):
    """Return the projected amplitude, relative to final, of a window that starts delay before a step at a trough.

    Before the step the amplitude is (1 + scale) times its final value. Only
    the part of the window before the step differs, and its projection on the
    tone integrates in closed form.
    """
    omega = 2 * np.pi * TONE
    period = 1 / TONE
    real = period + scale * (delay + np.sin(2 * omega * delay) / (2 * omega))
    imaginary = scale * (1 - np.cos(2 * omega * delay)) / (2 * omega)
    return abs(complex(real, imaginary)) / period


def step_answer_us(step_at, scale, tolerance=0.01):
    """Return the settling time in us for an amplitude step at step_at, bisecting the closed form."""
    level = 1 + tolerance if scale > 0 else 1 - tolerance
    low, high = 0.0, 0.25 / TONE
    for _ in range(80):
        middle = (low + high) / 2
        if (step_excess(middle, scale) - level) * (step_excess(low, scale) - level) <= 0:
            high = middle
        else:
            low = middle
    return (step_at - low) * 1e6


def settling_record(before, step_at, deviation=None, stop=0.8e-3, step=0.02e-6):
    """Return time, outp and outn for a 5 kHz tone from enable whose amplitude steps from before to AMPLITUDE."""
    time = np.arange(0, stop + step / 2, step)
    amplitude = np.where(time < ENABLE + step_at, before, AMPLITUDE)
    differential = amplitude * np.sin(2 * np.pi * TONE * (time - ENABLE))
    level = COMMON + (deviation(time - ENABLE) if deviation else 0.0)
    return time, level + differential / 2, level - differential / 2


def common_decay(initial, constant):
    return lambda after: np.where(after < 0, initial, initial * np.exp(-np.maximum(after, 0) / constant))


@pytest.mark.parametrize("before, scale", [(2 * AMPLITUDE, 1.0), (0.5 * AMPLITUDE, -0.5), (0.0, -1.0)])
def test_settling_amplitude_step(before, scale):
    # The step falls on the trough at 150 us after enable, where a window that
    # starts 1 to 2 us earlier first misses by 1 %.
    time, outp, outn = settling_record(before, 150e-6)
    wake = measure_model.wake_settling_us(time, outp, outn, ENABLE, TONE, COMMON, AMPLITUDE)
    expected = step_answer_us(150e-6, scale)
    print(f"settling, amplitude {before / AMPLITUDE:g} times final before 150 us: {wake:.3f} us, "
          f"closed form {expected:.3f} us")
    # The trapezoid rule places a jump half a 0.1 us step early.
    assert wake == pytest.approx(expected - 0.05, abs=0.02)


def test_settling_amplitude_tolerance_scales():
    time, outp, outn = settling_record(2 * AMPLITUDE, 150e-6)
    wide = measure_model.wake_settling_us(time, outp, outn, ENABLE, TONE, COMMON, AMPLITUDE, amplitude_tolerance=0.02)
    assert wide == pytest.approx(step_answer_us(150e-6, 1.0, 0.02) - 0.05, abs=0.02)
    assert 150 - wide > 1.8 * (150 - step_answer_us(150e-6, 1.0))


def test_settling_swapped_outputs_same_answer():
    time, outp, outn = settling_record(2 * AMPLITUDE, 150e-6)
    forward = measure_model.wake_settling_us(time, outp, outn, ENABLE, TONE, COMMON, AMPLITUDE)
    swapped = measure_model.wake_settling_us(time, outn, outp, ENABLE, TONE, COMMON, AMPLITUDE)
    assert swapped == pytest.approx(forward, abs=1e-9)


def test_settling_common_mode_decay():
    # 5 mV decaying with 20 us crosses 1 mV at 20 ln 5 = 32.19 us.
    time, outp, outn = settling_record(AMPLITUDE, 0.0, common_decay(5e-3, 20e-6))
    wake = measure_model.wake_settling_us(time, outp, outn, ENABLE, TONE, COMMON, AMPLITUDE)
    print(f"settling, common mode 5 mV with 20 us: {wake:.3f} us")
    assert wake == pytest.approx(20 * np.log(5), abs=0.01)


def test_settling_common_mode_below_final():
    time, outp, outn = settling_record(AMPLITUDE, 0.0, common_decay(-5e-3, 20e-6))
    wake = measure_model.wake_settling_us(time, outp, outn, ENABLE, TONE, COMMON, AMPLITUDE)
    assert wake == pytest.approx(20 * np.log(5), abs=0.01)


def test_settling_common_mode_inside_tolerance():
    time, outp, outn = settling_record(AMPLITUDE, 0.0, common_decay(0.9e-3, 1e-3))
    assert measure_model.wake_settling_us(time, outp, outn, ENABLE, TONE, COMMON, AMPLITUDE) == pytest.approx(0.0)


@pytest.mark.parametrize("constant, later", [(20e-6, "amplitude"), (100e-6, "common mode")])
def test_settling_takes_the_later_figure(constant, later):
    # The amplitude settles near 149 us; the common mode at 32.19 us or 160.94 us.
    time, outp, outn = settling_record(2 * AMPLITUDE, 150e-6, common_decay(5e-3, constant))
    wake = measure_model.wake_settling_us(time, outp, outn, ENABLE, TONE, COMMON, AMPLITUDE)
    amplitude_time = step_answer_us(150e-6, 1.0) - 0.05
    common_time = constant * 1e6 * np.log(5)
    print(f"settling, {later} later: {wake:.3f} us")
    assert wake == pytest.approx(max(amplitude_time, common_time), abs=0.02)


def test_settling_judges_windows_before_the_release():
    # A record that is settled from enable reads 0, wherever settle falls.
    time, outp, outn = settling_record(AMPLITUDE, 0.0)
    assert measure_model.wake_settling_us(time, outp, outn, ENABLE, TONE, COMMON, AMPLITUDE) == pytest.approx(0.0)


def test_settling_wrong_final_amplitude_fails():
    time, outp, outn = settling_record(0.0, 150e-6)
    with pytest.raises(MeasureError, match="still outside"):
        measure_model.wake_settling_us(time, outp, outn, ENABLE, TONE, COMMON, 1.02 * AMPLITUDE)


def test_settling_wrong_final_common_mode_fails():
    time, outp, outn = settling_record(0.0, 150e-6)
    with pytest.raises(MeasureError, match="common mode: still outside"):
        measure_model.wake_settling_us(time, outp, outn, ENABLE, TONE, COMMON + 1.5e-3, AMPLITUDE)


def test_settling_short_tail_fails():
    # Settled near 449 us, which leaves 331 us of record.
    time, outp, outn = settling_record(0.0, 450e-6)
    with pytest.raises(MeasureError, match="periods of record"):
        measure_model.wake_settling_us(time, outp, outn, ENABLE, TONE, COMMON, AMPLITUDE)


@pytest.mark.parametrize("change, message", [
    ("nan", "nan or inf"),
    ("short", "points against"),
    ("enable_outside", "enable time"),
    ("zero_final", "must be positive"),
    ("time_back", "not strictly increasing"),
    ("no_period", "less than one period"),
    ("negative_tolerance", "must be positive"),
])
def test_settling_garbled_inputs(change, message):
    time, outp, outn = settling_record(0.0, 150e-6, stop=0.6e-3, step=0.5e-6)
    enable, final, tolerance = ENABLE, AMPLITUDE, 0.01
    if change == "nan":
        outp[100] = np.nan
    elif change == "short":
        outn = outn[:-1]
    elif change == "enable_outside":
        enable = -1e-6
    elif change == "zero_final":
        final = 0.0
    elif change == "time_back":
        time = time.copy()
        time[50] = time[49]
    elif change == "no_period":
        enable = time[-1] - 150e-6
    elif change == "negative_tolerance":
        tolerance = -0.01
    with pytest.raises(MeasureError, match=message):
        measure_model.wake_settling_us(time, outp, outn, enable, TONE, COMMON, final, amplitude_tolerance=tolerance)


# final values of a settled record

def test_tail_finals():
    time, outp, outn = wake_record(lambda time: np.full(time.size, AMPLITUDE))
    common, amplitude = measure_model.tail_finals(time, outp + 0.01, outn + 0.01, TONE)
    assert common == pytest.approx(COMMON + 0.01, abs=1e-6)
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-4)


def test_tail_finals_before_the_end():
    time, outp, outn = wake_record(amplitude_step(2 * AMPLITUDE, AMPLITUDE, 800e-6))
    common, amplitude = measure_model.tail_finals(time, outp, outn, TONE, ENABLE + 700e-6)
    assert common == pytest.approx(COMMON, abs=1e-6)
    assert amplitude == pytest.approx(2 * AMPLITUDE, rel=1e-4)


def test_settled_finals_known_answer():
    time, outp, outn = wake_record(lambda time: np.full(time.size, AMPLITUDE))
    common, amplitude = measure_model.settled_finals(time, outp - 0.02, outn - 0.02, TONE, 1e-3)
    print(f"settled finals: {common:.6f} V, {amplitude * 1e3:.5f} mV")
    assert common == pytest.approx(COMMON - 0.02, abs=1e-6)
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-4)


@pytest.mark.parametrize("change, message", [
    ("amplitude_up", "amplitude moves"),
    ("amplitude_down", "amplitude moves"),
    ("common_up", "common mode moves"),
    ("common_down", "common mode moves"),
    ("too_early", "not inside the record"),
])
def test_settled_finals_moving_record_fails(change, message):
    # The amplitude moves by 0.3 % and the common mode by 0.3 mV over the last millisecond.
    drift = lambda time: np.clip((time - 0.25e-3) / 1e-3, 0, None)  # noqa: E731
    amplitude, common, earlier = None, None, 1e-3
    if change == "amplitude_up":
        amplitude = lambda time: AMPLITUDE * (1 + 0.003 * drift(time))  # noqa: E731
    elif change == "amplitude_down":
        amplitude = lambda time: AMPLITUDE * (1 - 0.003 * drift(time))  # noqa: E731
    elif change == "common_up":
        common = lambda time: COMMON + 0.3e-3 * drift(time)  # noqa: E731
    elif change == "common_down":
        common = lambda time: COMMON - 0.3e-3 * drift(time)  # noqa: E731
    elif change == "too_early":
        earlier = 1.2e-3
    time, outp, outn = wake_record(amplitude or (lambda time: np.full(time.size, AMPLITUDE)), common)
    with pytest.raises(MeasureError, match=message):
        measure_model.settled_finals(time, outp, outn, TONE, earlier)


# model against transistors

@pytest.mark.parametrize("model, transistors, expected", [(125.0, 100.0, 25.0), (100.0, 125.0, -20.0),
                                                          (14.3, 14.2, 0.704225)])
def test_relative_error_both_orders(model, transistors, expected):
    assert model_bench.relative_error_pct(model, transistors) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("model, transistors", [(125.0, 0.0), (125.0, -3.0), (float("nan"), 100.0)])
def test_relative_error_garbled(model, transistors):
    with pytest.raises(model_bench.BenchError, match="cannot compare"):
        model_bench.relative_error_pct(model, transistors)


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

    # Ready rises between the clock edges at 25 and 35 us after enable, so the
    # sequencer releases nine edges later, and the loop takes about 10 us more.
    assert ready == pytest.approx(26.2, abs=0.6)
    assert release == pytest.approx(115.0, abs=0.5)
    assert wake == pytest.approx(125.0, abs=1.0)
    assert amplitude == pytest.approx(9.35e-3, rel=0.02)


# The transistors' wake-up at count 6, wake_tran_us of the model bench at
# tt_27C_1v80 with the extracted core.
TRANSISTOR_WAKE_TT_US = 121.42


def scaled_parameters(folder, name, scale):
    """Write the recorded tt parameters with gm_hi multiplied by scale."""
    lines = []
    for line in (CASES / "model_bench_params_tt.txt").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "gm_hi":
            line = f"gm_hi {float(fields[1]) * scale:.9e}"
        lines.append(line)
    path = folder / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_model_wake_row_sees_half_gm(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    binary = model_bench.compile_model(tmp_path)

    # run the recorded model and one with half its transconductance
    wakes = {}
    for name, scale in (("unchanged", 1.0), ("half_gm", 0.5)):
        parameters = scaled_parameters(tmp_path, name, scale)
        wakes[name] = model_bench.model_wake(binary, tmp_path, parameters)[0]
    errors = {name: abs(model_bench.relative_error_pct(wake, TRANSISTOR_WAKE_TT_US)) for name, wake in wakes.items()}
    against_unchanged = abs(model_bench.relative_error_pct(wakes["half_gm"], wakes["unchanged"]))
    for name in wakes:
        print(f"model, {name}: wake {wakes[name]:.2f} us, {errors[name]:.1f} % from the transistors' "
              f"{TRANSISTOR_WAKE_TT_US} us")
    print(f"model, half gm against unchanged: {against_unchanged:.1f} %")

    # judge both against the row's 20 %
    assert errors["unchanged"] <= 20
    assert errors["half_gm"] > 20
    assert against_unchanged > 20


def test_model_runner_rejects_garbled_parameters(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    parameters = tmp_path / "params.txt"
    text = (CASES / "model_bench_params_tt.txt").read_text().replace("gm_hi ", "gm_hi x")
    parameters.write_text(text)
    binary = model_bench.compile_model(tmp_path)
    with pytest.raises(model_bench.BenchError, match="failed"):
        model_bench.model_wake(binary, tmp_path, parameters)
