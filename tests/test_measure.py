"""Measurement function tests"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def jittered_time(stop, step, seed):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# read_table

def test_read_table_complex_columns():
    frequency, (vout, current) = measure.read_table(CASES / "meas_wrdata_ac.txt", ["v(out)", "i(v1)"])
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-6)
    print(f"read_table: {frequency.size} rows, worst error {np.max(np.abs(vout - expected)):.2e}")
    assert frequency.size == 5
    assert np.allclose(vout, expected, rtol=1e-8)
    assert np.allclose(current, -(1 - expected) / 1e3, rtol=1e-8)


def test_read_table_real_column_and_case(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" time  v(outp)  v(outn)\n 0 0.9 0.8\n 1e-6 1.0 0.7\n\n")
    time, (outn, outp) = measure.read_table(path, ["V(OUTN)", "v(outp)"])
    assert np.array_equal(time, [0, 1e-6])
    assert np.array_equal(outp, [0.9, 1.0])
    assert np.array_equal(outn, [0.8, 0.7])
    assert not np.iscomplexobj(outp)


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "empty file"),
    (" time v(out)\n", "no data rows"),
    (" 0 1\n 1 2\n", "wr_vecnames"),
    (" time v(out)\n 0 1\n 1\n", "line 3 has 1 fields"),
    (" time v(out)\n 0 1\n 1 2 3\n", "line 3 has 3 fields"),
    (" time v(out)\n 0 1\n 1 abc\n", "line 3 is not numeric"),
    (" time v(out)\n 0 nan\n", "line 2 holds nan"),
    (" time v(out)\n\n 0 1\n", "line 2 has 0 fields"),
    (" frequency v(a) v(a) frequency v(b) v(b)\n 1 0 0 1 0 0\n", "wr_singlescale"),
])
def test_read_table_garbled(tmp_path, text, message):
    path = tmp_path / "table.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_table(path, ["v(out)"])


def test_read_table_missing_name():
    with pytest.raises(MeasureError, match=r"meas_wrdata_ac\.txt: no column 'v\(outp\)'"):
        measure.read_table(CASES / "meas_wrdata_ac.txt", ["v(out)", "v(outp)"])


def test_corner_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    assert measure.corner_value("SIGNOFF_TEMP") == 70.0
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(MeasureError, match="not a number"):
        measure.corner_value("SIGNOFF_TEMP")
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(MeasureError, match="not set"):
        measure.corner_value("SIGNOFF_TEMP")


def test_run_folder(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/runs/a")
    assert measure.run_folder(["post.py", "hi"], 2) == Path("/runs/a")
    assert measure.run_folder(["post.py", "hi", "/runs/b"], 2) == Path("/runs/b")


def test_table_names_folds_complex_pairs(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency  inoise_spectrum  onoise.m.x1.1overf  v(a)  v(a)\n 1 2 3 4 5\n")
    assert measure.table_names(path) == ["frequency", "inoise_spectrum", "onoise.m.x1.1overf", "v(a)"]


def test_read_table_whole_plot(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency frequency inoise_spectrum\n 10 10 3e-8\n 20 20 2e-8\n")
    frequency, (density,) = measure.read_table(path, ["inoise_spectrum"])
    assert list(frequency) == [10, 20]
    assert list(density) == [3e-8, 2e-8]
    path.write_text(" frequency frequency inoise_spectrum\n 10 10 3e-8\n 20 21 2e-8\n")
    with pytest.raises(MeasureError, match="differs from the scale"):
        measure.read_table(path, ["inoise_spectrum"])
    path.write_text(" frequency frequency v(a) frequency v(b)\n 10 10 1 10 2\n")
    with pytest.raises(MeasureError, match="wr_singlescale"):
        measure.read_table(path, ["v(a)"])


def test_table_names_garbled(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" 1 2 3\n")
    with pytest.raises(MeasureError, match="no header"):
        measure.table_names(path)
    with pytest.raises(MeasureError, match="no such file"):
        measure.table_names(tmp_path / "missing.txt")


def test_read_value(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("supply_current = 1.2345000000e-06\n")
    assert measure.read_value(path, "supply_current") == pytest.approx(1.2345e-6, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("", "found 0"),
    ("supply_current = abc\n", "not a number"),
    ("supply_current = 1\nsupply_current = 2\n", "found 2"),
    ("other = 1\n", "found 0"),
    ("supply_current = nan\n", "not finite"),
])
def test_read_value_garbled(tmp_path, text, message):
    path = tmp_path / "supply.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_value(path, "supply_current")


# band

def test_band_piecewise_edges():
    frequency = np.logspace(0, 6, 601)
    log_frequency = np.log10(frequency)
    gain_db = 26 - 20 * np.clip(2 - log_frequency, 0, None) - 20 * np.clip(log_frequency - 4, 0, None)
    peak, lower, upper = measure.band(frequency, 10 ** (gain_db / 20))
    print(f"band: {peak:.3f} dB, {lower:.3f} Hz to {upper:.1f} Hz")
    assert peak == pytest.approx(26, abs=1e-9)
    assert lower == pytest.approx(100 * 10 ** (-3.0103 / 20), rel=1e-5)
    assert upper == pytest.approx(1e4 * 10 ** (3.0103 / 20), rel=1e-5)


def test_band_complex_bandpass():
    frequency = np.logspace(-2, 6, 801)
    s = 2j * np.pi * frequency
    low, high = 2 * np.pi * 1.0, 2 * np.pi * 14e3
    transfer = 20 * (s / low) / ((1 + s / low) * (1 + s / high))
    peak, lower, upper = measure.band(frequency, transfer)
    assert peak == pytest.approx(20 * math.log10(20), abs=1e-3)
    assert lower == pytest.approx(1.0, rel=2e-3)
    assert upper == pytest.approx(14e3, rel=2e-3)
    assert measure.band(frequency, np.abs(transfer)) == pytest.approx((peak, lower, upper))


def test_band_edges_outside_sweep():
    frequency = np.logspace(0, 6, 601)
    s = 2j * np.pi * frequency
    transfer = 20 * (s / 62.8) / ((1 + s / 62.8) * (1 + s / 8.8e4))
    with pytest.raises(MeasureError, match="lower"):
        measure.band(frequency[200:], transfer[200:])
    with pytest.raises(MeasureError, match="upper"):
        measure.band(frequency[:400], transfer[:400])


def test_band_garbled():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError, match="30 points against 31"):
        measure.band(frequency, np.ones(30))
    with pytest.raises(MeasureError, match="nan"):
        measure.band(frequency, np.where(frequency > 100, np.nan, 1.0))
    with pytest.raises(MeasureError, match="strictly increasing"):
        measure.band(frequency[::-1], np.ones(31))


# tone amplitude

def test_tone_amplitude_with_offset_and_mains():
    time = jittered_time(0.05, 5e-6, seed=1)
    signal = 0.9 + 0.25 * np.sin(2 * np.pi * 1e3 * time + 0.7) + 0.1 * np.sin(2 * np.pi * 50 * time)
    amplitude = measure.tone_amplitude(time, signal, 1e3, 0.005, 0.045)
    print(f"tone: amplitude {amplitude * 1e3:.4f} mV")
    assert amplitude == pytest.approx(0.25, rel=1e-3)


def test_tone_amplitude_with_drift():
    # A 100 mV ramp over the window would read about 8% high in a plain lock-in sum.
    time = jittered_time(0.05, 2e-6, seed=8)
    signal = 0.9 + 2.5 * time + 0.01 * np.sin(2 * np.pi * 1e3 * time)
    amplitude = measure.tone_amplitude(time, signal, 1e3, 0.005, 0.045)
    print(f"tone: amplitude {amplitude * 1e3:.4f} mV on a drifting baseline")
    assert amplitude == pytest.approx(0.01, rel=1e-3)


def test_tone_amplitude_with_a_second_tone():
    # 4.3 mV of 50 Hz beside 9.7 mV of 100 Hz leaks about 0.3 dB through the
    # drift term when the 50 Hz tone is not fitted.
    time = jittered_time(0.2, 10e-6, seed=11)
    for phase in (0.0, 1.1, 2.3):
        signal = (0.9 + 9.7e-3 * np.sin(2 * np.pi * 100 * time + 0.4)
                  + 4.3e-3 * np.sin(2 * np.pi * 50 * time + phase))
        amplitude = measure.tone_amplitude(time, signal, 100, 0.08, 0.16, others=[50])
        print(f"tone: amplitude {amplitude * 1e3:.4f} mV beside 50 Hz at phase {phase}")
        assert amplitude == pytest.approx(9.7e-3, rel=1e-3)


def test_tone_amplitude_other_tone_garbled():
    time = jittered_time(0.05, 5e-6, seed=12)
    signal = np.sin(2 * np.pi * 1e3 * time)
    with pytest.raises(MeasureError, match="another tone has the measured frequency"):
        measure.tone_amplitude(time, signal, 1e3, 0.005, 0.045, others=[1e3])
    with pytest.raises(MeasureError, match="other tone frequency"):
        measure.tone_amplitude(time, signal, 1e3, 0.005, 0.045, others=[-50])


def test_tone_amplitude_garbled():
    time = jittered_time(0.01, 5e-6, seed=2)
    signal = np.sin(2 * np.pi * 1e3 * time)
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.tone_amplitude(time, signal, 1e3, 0.002, 0.02)
    with pytest.raises(MeasureError, match="shorter than one period"):
        measure.tone_amplitude(time, signal, 1e3, 0.002, 0.0025)
    with pytest.raises(MeasureError, match="tone signal: holds nan"):
        measure.tone_amplitude(time, np.where(time > 0.005, np.nan, signal), 1e3, 0.001, 0.009)


# harmonic distortion

@pytest.mark.parametrize("second, third", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_harmonic_distortion_known(second, third):
    # 0.2 % and 0.1 % of a 50 mV tone give 0.2236 %, whichever harmonic is larger.
    time = jittered_time(0.062, 10e-6, seed=21)
    phase = 2 * np.pi * 100 * time
    signal = (0.9 + 0.05 * np.sin(phase) + 0.05 * second * np.sin(2 * phase + 0.3)
              + 0.05 * third * np.sin(3 * phase + 1.2) + 0.002 * time)
    distortion = measure.harmonic_distortion(time, signal, 100, 0.02, 0.06)
    print(f"distortion: {distortion * 100:.5f} %")
    assert distortion == pytest.approx(math.hypot(second, third), rel=1e-3)


def test_harmonic_distortion_stops_at_its_last_harmonic():
    time = jittered_time(0.062, 10e-6, seed=22)
    phase = 2 * np.pi * 100 * time
    signal = 0.05 * np.sin(phase) + 0.05e-2 * np.sin(6 * phase)
    assert measure.harmonic_distortion(time, signal, 100, 0.02, 0.06) < 1e-4
    assert measure.harmonic_distortion(time, signal, 100, 0.02, 0.06, harmonics=6) == pytest.approx(1e-2, rel=1e-3)


def test_harmonic_distortion_garbled():
    time = jittered_time(0.062, 10e-6, seed=23)
    signal = 0.05 * np.sin(2 * np.pi * 100 * time)
    with pytest.raises(MeasureError, match="harmonics must be"):
        measure.harmonic_distortion(time, signal, 100, 0.02, 0.06, harmonics=1)
    with pytest.raises(MeasureError, match="no fundamental"):
        measure.harmonic_distortion(time, np.zeros_like(time), 100, 0.02, 0.06)
    with pytest.raises(MeasureError, match="holds nan"):
        measure.harmonic_distortion(time, np.where(time > 0.03, np.nan, signal), 100, 0.02, 0.06)


# wake-up, cycle by cycle

ENABLE = 100e-6
TONE = 5e3
PP_FINAL = 0.02
CM_FINAL = 0.9


def wake_record(stop=ENABLE + 1.5e-3, tau_amplitude=110e-6, tau_cm=50e-6, final_fraction=1.0,
                input_sign=1.0, seed=3):
    # Build a tone whose peak-to-peak settles as 1 - exp(-t/tau) from the enable edge,
    # with the common mode 0.3 V off at the edge and settling exponentially.
    time = jittered_time(stop, 1e-6, seed)
    after = np.clip(time - ENABLE, 0, None)
    running = time >= ENABLE
    phase = np.sin(2 * np.pi * TONE * after) * running
    vin = input_sign * 0.5e-3 * phase
    envelope = final_fraction * PP_FINAL * (1 - np.exp(-after / tau_amplitude))
    differential = envelope / 2 * phase
    common = np.where(running, CM_FINAL + 0.3 * np.exp(-after / tau_cm), 0.0)
    return time, vin, common + differential / 2, common - differential / 2


def test_wake_amplitude_later():
    # Cycle 1 (200 to 400 us) reaches 92.8% of final, cycle 2 reaches 98.8%, so the amplitude
    # time is 400 us. The common mode is back within 10 mV at 50 us * ln(30) = 170 us.
    time, vin, outp, outn = wake_record()
    wake = measure.wake_time_us(time, vin, outp, outn, ENABLE, CM_FINAL, PP_FINAL)
    print(f"wake: {wake:.2f} us, amplitude later")
    assert wake == pytest.approx(400, abs=0.05)


def test_wake_common_mode_later():
    time, vin, outp, outn = wake_record(tau_cm=150e-6)
    wake = measure.wake_time_us(time, vin, outp, outn, ENABLE, CM_FINAL, PP_FINAL)
    print(f"wake: {wake:.2f} us, common mode later")
    assert wake == pytest.approx(150 * math.log(30), abs=0.5)


def test_wake_swapped_input():
    # The inverted input first rises through zero at 100 us, so the cycles run 100 to 300 us
    # (82% of final) and 300 to 500 us (97%), and the amplitude time becomes 300 us.
    time, vin, outp, outn = wake_record(input_sign=-1.0)
    wake = measure.wake_time_us(time, vin, outp, outn, ENABLE, CM_FINAL, PP_FINAL)
    assert wake == pytest.approx(300, abs=0.05)


def test_wake_frozen_short_fails():
    time, vin, outp, outn = wake_record(final_fraction=0.9)
    with pytest.raises(MeasureError, match="last complete cycle"):
        measure.wake_time_us(time, vin, outp, outn, ENABLE, CM_FINAL, PP_FINAL)


def test_wake_common_mode_unsettled_fails():
    time, vin, outp, outn = wake_record(tau_cm=2e-3)
    with pytest.raises(MeasureError, match="common mode: still outside"):
        measure.wake_time_us(time, vin, outp, outn, ENABLE, CM_FINAL, PP_FINAL)


def test_wake_short_tail_fails():
    time, vin, outp, outn = wake_record(stop=ENABLE + 0.85e-3)
    with pytest.raises(MeasureError, match="2 complete cycles after the settling point"):
        measure.wake_time_us(time, vin, outp, outn, ENABLE, CM_FINAL, PP_FINAL)
    time, vin, outp, outn = wake_record(stop=ENABLE + 1.05e-3)
    assert measure.wake_time_us(time, vin, outp, outn, ENABLE, CM_FINAL, PP_FINAL) == pytest.approx(400, abs=0.05)


def test_wake_garbled():
    time, vin, outp, outn = wake_record()
    with pytest.raises(MeasureError, match="wake outn: holds nan"):
        measure.wake_time_us(time, vin, outp, np.where(time > 5e-4, np.nan, outn), ENABLE, CM_FINAL, PP_FINAL)
    with pytest.raises(MeasureError, match="wake vin"):
        measure.wake_time_us(time, vin[:-3], outp, outn, ENABLE, CM_FINAL, PP_FINAL)
    with pytest.raises(MeasureError, match="pp_final: must be positive"):
        measure.wake_time_us(time, vin, outp, outn, ENABLE, CM_FINAL, 0.0)
    with pytest.raises(MeasureError, match="0 complete input cycles"):
        measure.wake_time_us(time, np.zeros_like(vin), outp, outn, ENABLE, CM_FINAL, PP_FINAL)
    with pytest.raises(MeasureError, match="enable time"):
        measure.wake_time_us(time, vin, outp, outn, 1.0, CM_FINAL, PP_FINAL)


# wake-up, sliding windows

def window_record(stop=ENABLE + 1.5e-3, step_fraction=0.8, late_fraction=1.0, tau_cm=50e-6, seed=4):
    # The output lags the enable edge by 2.5 us and steps from 80% to full amplitude at its
    # zero crossing 402.5 us after enable, with the new trough at 552.5 us.
    time = jittered_time(stop, 0.5e-6, seed)
    after = time - ENABLE
    lagged = after - 2.5e-6
    running = lagged >= 0
    amplitude = np.where(lagged < 400e-6, step_fraction, late_fraction) * PP_FINAL / 2
    differential = amplitude * np.sin(2 * np.pi * TONE * lagged) * running
    common = np.where(after >= 0, CM_FINAL + 0.3 * np.exp(-np.clip(after, 0, None) / tau_cm), 0.0)
    return time, common + differential / 2, common - differential / 2


def test_wake_windows_amplitude_later():
    # The window from 335 us holds the new peak, the old trough (-0.40 of pp_final) and ends
    # at -0.43, so it reads 93% of final. The window from 340 us ends at -0.46 and reads 96%.
    time, outp, outn = window_record()
    wake = measure.wake_time_windows_us(time, outp, outn, ENABLE, CM_FINAL, PP_FINAL, TONE)
    print(f"wake windows: {wake:.2f} us, amplitude later")
    assert wake == pytest.approx(340, abs=1e-6)


def test_wake_windows_common_mode_later():
    time, outp, outn = window_record(tau_cm=150e-6)
    wake = measure.wake_time_windows_us(time, outp, outn, ENABLE, CM_FINAL, PP_FINAL, TONE)
    assert wake == pytest.approx(150 * math.log(30), abs=0.5)


def test_wake_windows_frozen_short_fails():
    time, outp, outn = window_record(late_fraction=0.9)
    with pytest.raises(MeasureError, match="last window"):
        measure.wake_time_windows_us(time, outp, outn, ENABLE, CM_FINAL, PP_FINAL, TONE)


def test_wake_windows_short_tail_fails():
    time, outp, outn = window_record(stop=ENABLE + 0.9e-3)
    with pytest.raises(MeasureError, match="less than 3 periods"):
        measure.wake_time_windows_us(time, outp, outn, ENABLE, CM_FINAL, PP_FINAL, TONE)


def test_wake_windows_garbled():
    time, outp, outn = window_record()
    with pytest.raises(MeasureError, match="wake windows outp: holds nan"):
        measure.wake_time_windows_us(time, np.full_like(outp, np.nan), outn, ENABLE, CM_FINAL, PP_FINAL, TONE)
    with pytest.raises(MeasureError, match="frequency: must be positive"):
        measure.wake_time_windows_us(time, outp, outn, ENABLE, CM_FINAL, PP_FINAL, -TONE)
    with pytest.raises(MeasureError, match="shorter than one period"):
        measure.wake_time_windows_us(time[:300], outp[:300], outn[:300], ENABLE, CM_FINAL, PP_FINAL, TONE)


# cycle that holds the release

def held_record(release_phase, seed=4):
    # The differential output is held at zero until the release, then follows the input
    # inverted, with no lag, from its value at the release. The release falls in the cycle
    # from 300 to 500 us, release_phase degrees after its rising zero crossing.
    time = jittered_time(ENABLE + 1.5e-3, 1e-6, seed)
    release = ENABLE + (1 + release_phase / 360) / TONE
    after = np.clip(time - ENABLE, 0, None)
    vin = 0.5e-3 * np.sin(2 * np.pi * TONE * after) * (time >= ENABLE)
    held = 0.5e-3 * math.sin(2 * np.pi * release_phase / 360)
    differential = np.where(time < release, 0.0, -PP_FINAL / 2 * (vin / 0.5e-3 - held / 0.5e-3))
    return time, vin, CM_FINAL + differential / 2, CM_FINAL - differential / 2, release


@pytest.mark.parametrize("release_phase, expected", [
    (60, 0.0),
    (150, (math.cos(math.radians(60)) - 1) / 2),
    (330, -0.75),
])
def test_release_cycle_error_known(release_phase, expected):
    # A release 60 degrees after the input's peak loses (1 - cos 60) / 2 of the swing. One
    # 60 degrees after its trough keeps only the last 30 degrees, half the amplitude.
    time, vin, outp, outn, release = held_record(release_phase)
    error = measure.release_cycle_error(time, vin, outp, outn, ENABLE, PP_FINAL, release)
    print(f"release cycle: {error * 100:+.2f} % at {release_phase} deg")
    assert error == pytest.approx(expected, abs=2e-3)


def test_release_cycle_error_takes_the_cycle_of_the_release():
    # The same record judged at a release one cycle later sees a full cycle.
    time, vin, outp, outn, release = held_record(150)
    assert measure.release_cycle_error(time, vin, outp, outn, ENABLE, PP_FINAL, release + 1 / TONE) == \
        pytest.approx(0.0, abs=2e-3)
    assert measure.release_cycle_error(time, vin, outp, outn, ENABLE, PP_FINAL, release - 1 / TONE) == \
        pytest.approx(-1.0, abs=1e-9)


def test_release_cycle_error_garbled():
    time, vin, outp, outn, release = held_record(150)
    with pytest.raises(MeasureError, match="release cycle outp: holds nan"):
        measure.release_cycle_error(time, vin, np.where(time > 4e-4, np.nan, outp), outn, ENABLE, PP_FINAL, release)
    with pytest.raises(MeasureError, match="release cycle vin"):
        measure.release_cycle_error(time, vin[:-1], outp, outn, ENABLE, PP_FINAL, release)
    with pytest.raises(MeasureError, match="lies in no complete input cycle"):
        measure.release_cycle_error(time, vin, outp, outn, ENABLE, PP_FINAL, ENABLE - 10e-6)
    with pytest.raises(MeasureError, match="lies in no complete input cycle"):
        measure.release_cycle_error(time, vin, outp, outn, ENABLE, PP_FINAL, time[-1])
    with pytest.raises(MeasureError, match="release time: not a number"):
        measure.release_cycle_error(time, vin, outp, outn, ENABLE, PP_FINAL, "late")
    with pytest.raises(MeasureError, match="pp_final: must be positive"):
        measure.release_cycle_error(time, vin, outp, outn, ENABLE, -PP_FINAL, release)


# release of fast-settle

SETTLE_HIGH = 1.8
SETTLE_EDGE = 5e-6
ENABLE_EDGE = ENABLE + 25e-9


def settle_record(time, rises, falls):
    # Each edge is a 5 us ramp between 0 and 1.8 V, so the 50% crossing is 2.5 us after its start.
    ramps = [np.clip((time - start) / SETTLE_EDGE, 0, 1) for start in rises]
    ramps += [-np.clip((time - start) / SETTLE_EDGE, 0, 1) for start in falls]
    return SETTLE_HIGH * np.sum([np.zeros_like(time)] + ramps, axis=0)


def test_release_known_time():
    time = jittered_time(ENABLE + 1.5e-3, 1e-6, seed=8)
    settle = settle_record(time, [ENABLE + 1e-6], [ENABLE + 130e-6])
    release = measure.release_time_us(time, settle, ENABLE_EDGE, SETTLE_HIGH / 2)
    print(f"release: {release:.3f} us")
    assert release == pytest.approx(132.475, abs=1e-6)


def test_release_takes_the_last_fall():
    time = jittered_time(ENABLE + 1.5e-3, 1e-6, seed=9)
    settle = settle_record(time, [ENABLE + 1e-6, ENABLE + 90e-6], [ENABLE + 60e-6, ENABLE + 170e-6])
    assert measure.release_time_us(time, settle, ENABLE_EDGE, SETTLE_HIGH / 2) == pytest.approx(172.475, abs=1e-6)


def test_release_ignores_a_fall_before_enable():
    time = jittered_time(ENABLE + 1.5e-3, 1e-6, seed=10)
    settle = settle_record(time, [0.0, ENABLE + 1e-6], [20e-6, ENABLE + 110e-6])
    assert measure.release_time_us(time, settle, ENABLE_EDGE, SETTLE_HIGH / 2) == pytest.approx(112.475, abs=1e-6)


def test_release_failures():
    time = jittered_time(ENABLE + 1.5e-3, 1e-6, seed=11)
    with pytest.raises(MeasureError, match="still above"):
        measure.release_time_us(time, settle_record(time, [ENABLE + 1e-6], []), ENABLE_EDGE, 0.9)
    with pytest.raises(MeasureError, match="never falls"):
        measure.release_time_us(time, settle_record(time, [], []), ENABLE_EDGE, 0.9)
    with pytest.raises(MeasureError, match="never falls"):
        measure.release_time_us(time, settle_record(time, [0.0], [20e-6]), ENABLE_EDGE, 0.9)


def test_release_garbled():
    time = jittered_time(ENABLE + 1.5e-3, 1e-6, seed=12)
    settle = settle_record(time, [ENABLE + 1e-6], [ENABLE + 130e-6])
    with pytest.raises(MeasureError, match="release settle: holds nan"):
        measure.release_time_us(time, np.where(time > 5e-4, np.nan, settle), ENABLE_EDGE, 0.9)
    with pytest.raises(MeasureError, match="release settle: .* points against"):
        measure.release_time_us(time, settle[:-1], ENABLE_EDGE, 0.9)
    with pytest.raises(MeasureError, match="level: must be positive"):
        measure.release_time_us(time, settle, ENABLE_EDGE, 0.0)
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.release_time_us(time, settle, 1.0, 0.9)


# wake post script

def write_wake_run(folder, settle=None, columns=None):
    time, vin, outp, outn = wake_record()
    if settle is None:
        settle = settle_record(time, [ENABLE + 1e-6], [ENABLE + 130e-6])
    names = columns or ["time", "vin", "v(outp)", "v(outn)", "v(settle)", "v(ready)"]
    table = np.column_stack([time, vin, outp, outn, settle, np.full_like(time, SETTLE_HIGH)])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    (folder / "wake.txt").write_text("\n".join(lines) + "\n")
    (folder / "final.txt").write_text(f"cm_final = {CM_FINAL}\npp_final = {PP_FINAL}\n")


def run_post_wake(folder, supply="1.8"):
    environment = {"PATH": "/usr/bin:/bin"}
    if supply is not None:
        environment["SIGNOFF_VDD"] = supply
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post_wake.py"), str(ENABLE), str(folder)],
                            capture_output=True, text=True, env=environment)
    print(f"post_wake: exit {result.returncode}, {result.stdout.strip()!r} {result.stderr.strip()!r}")
    return result


def test_post_wake_prints_both_times(tmp_path):
    write_wake_run(tmp_path)
    result = run_post_wake(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["t_wake_us"]) == pytest.approx(400, abs=0.05)
    assert float(figures["t_release_us"]) == pytest.approx(132.475, abs=1e-3)


@pytest.mark.parametrize("damage", ["no_fall", "no_file", "garbled", "no_settle", "no_supply"])
def test_post_wake_fails_without_figures(tmp_path, damage):
    time, _, _, _ = wake_record()
    if damage == "no_fall":
        write_wake_run(tmp_path, settle=settle_record(time, [ENABLE + 1e-6], []))
    elif damage == "no_settle":
        write_wake_run(tmp_path, columns=["time", "vin", "v(outp)", "v(outn)", "v(boost)", "v(ready)"])
    else:
        write_wake_run(tmp_path)
    if damage == "no_file":
        (tmp_path / "wake.txt").unlink()
    elif damage == "garbled":
        lines = (tmp_path / "wake.txt").read_text().splitlines()
        lines[700] = lines[700].replace("e", "x", 1)
        (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    result = run_post_wake(tmp_path, supply=None if damage == "no_supply" else "1.8")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "post_wake:" in result.stderr


def write_placed_run(folder, release_phase=150, probe_shift=0.0, final_lines=None):
    time, vin, outp, outn, release = held_record(release_phase)
    settle = settle_record(time, [ENABLE + 1e-6], [release - SETTLE_EDGE / 2])
    names = ["time", "vin", "v(outp)", "v(outn)", "v(settle)", "v(ready)"]
    table = np.column_stack([time, vin, outp, outn, settle, np.full_like(time, SETTLE_HIGH)])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    (folder / "wake.txt").write_text("\n".join(lines) + "\n")
    if final_lines is None:
        final_lines = [f"tone_phase = {release_phase - 360 * (release - ENABLE) * TONE % 360:.6f}",
                       "tone_placed = 1", f"probe_release = {release + probe_shift:.9e}"]
    (folder / "final.txt").write_text("\n".join([f"cm_final = {CM_FINAL}", f"pp_final = {PP_FINAL}"]
                                                 + final_lines) + "\n")
    return release


def test_post_wake_placed_phase(tmp_path):
    # The release cycle (300 to 500 us) misses by 25 %, so wake-up ends at 500 us, 400 us after enable.
    release = write_placed_run(tmp_path)
    result = run_post_wake(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["t_wake_us"]) == pytest.approx(400, abs=0.05)
    assert float(figures["t_release_us"]) == pytest.approx((release - ENABLE_EDGE) * 1e6, abs=1e-3)
    assert float(figures["release_cycle_pct"]) == pytest.approx(-25, abs=0.2)
    assert float(figures["tone_phase_deg"]) == pytest.approx(0, abs=1e-3)


def test_post_wake_fixed_phase_skips_the_placement_checks(tmp_path):
    # A release before the input's peak keeps the whole swing, which a fixed phase may do.
    write_placed_run(tmp_path, release_phase=60, final_lines=["tone_phase = 0", "tone_placed = 0"])
    result = run_post_wake(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert "release_cycle_pct" not in figures
    assert float(figures["t_wake_us"]) == pytest.approx(200, abs=0.05)


@pytest.mark.parametrize("damage, message", [
    ("passing_cycle", "placed phase is not the worst"),
    ("probe_early", "placed for another release"),
    ("probe_late", "placed for another release"),
    ("no_probe", "probe_release"),
    ("no_placed", "tone_placed"),
    ("placed_garbled", "tone_placed is 2"),
    ("phase_garbled", "tone_phase"),
])
def test_post_wake_placed_phase_fails(tmp_path, damage, message):
    phase_line = "tone_phase = 0"
    if damage == "passing_cycle":
        write_placed_run(tmp_path, release_phase=60)
    elif damage == "probe_early":
        write_placed_run(tmp_path, probe_shift=-10e-6)
    elif damage == "probe_late":
        write_placed_run(tmp_path, probe_shift=10e-6)
    elif damage == "no_probe":
        write_placed_run(tmp_path, final_lines=[phase_line, "tone_placed = 1"])
    elif damage == "no_placed":
        write_placed_run(tmp_path, final_lines=[phase_line])
    elif damage == "placed_garbled":
        write_placed_run(tmp_path, final_lines=[phase_line, "tone_placed = 2", "probe_release = 4e-4"])
    else:
        write_placed_run(tmp_path, final_lines=["tone_phase = east", "tone_placed = 0"])
    result = run_post_wake(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# Tian loop gain

def analytic_loops(frequency):
    s = 2j * np.pi * frequency
    first = 1e-3 * 100e3 / (1 + s * 100e3 * 1.5915e-9)
    unilateral = first / (1 + s * 10e3 * 318.31e-12)
    far_side = 1 / (1 / 10e3 + s * (330e-12 + 300e-12))
    bilateral = first * far_side / (10e3 + far_side)
    return unilateral, bilateral


@pytest.fixture(scope="module")
def tian_runs(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the Tian loop test cannot run"
    folder = tmp_path_factory.mktemp("tian")
    result = subprocess.run([ngspice, "-b", str(CASES / "meas_tian_loop.sp")], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    run1 = measure.read_table(folder / "meas_tian_run1.txt", ["v(xa)", "v(ya)", "v(xb)", "v(yb)"])
    run2 = measure.read_table(folder / "meas_tian_run2.txt", ["i(via)", "i(vib)"])
    assert np.array_equal(run1[0], run2[0])
    return run1, run2


def test_tian_matches_analytic(tian_runs):
    (frequency, (xa, ya, xb, yb)), (_, (current_a, current_b)) = tian_runs
    assert np.allclose(xb - yb, 1, atol=1e-6)
    unilateral, bilateral = analytic_loops(frequency)
    loop_a = measure.tian_loop_gain(xa, current_a)
    loop_b = measure.tian_loop_gain(xb, current_b)
    error_a = np.max(np.abs(loop_a / unilateral - 1))
    error_b = np.max(np.abs(loop_b / bilateral - 1))
    print(f"tian: worst error {error_a:.1e} unilateral, {error_b:.1e} bilateral over {frequency.size} points")
    assert error_a < 1e-3
    assert error_b < 1e-3

    # show that a voltage ratio fails on the bilateral loop
    naive_a = -xa / ya
    naive_b = -xb / yb
    assert np.max(np.abs(naive_a / unilateral - 1)) < 1e-3
    assert abs(naive_b[0] / bilateral[0]) > 1.9


def test_tian_phase_margin_matches_analytic(tian_runs):
    (frequency, (_, _, xb, _)), (_, (_, current_b)) = tian_runs
    margin, unity = measure.phase_margin(frequency, measure.tian_loop_gain(xb, current_b))
    dense = np.logspace(1, 7, 6001)
    expected_margin, expected_unity = measure.phase_margin(dense, analytic_loops(dense)[1])
    print(f"tian: {margin:.2f} deg at {unity / 1e3:.2f} kHz, analytic {expected_margin:.2f} deg")
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_tian_garbled():
    with pytest.raises(MeasureError, match="run 1 has 3 points, run 2 has 2"):
        measure.tian_loop_gain([1, 2, 3], [1, 2])
    with pytest.raises(MeasureError, match="i_run2: holds nan"):
        measure.tian_loop_gain([1, 2], [1, np.nan])


# phase margin

def test_phase_margin_two_pole():
    frequency = np.logspace(0, 8, 401)
    gain, pole1, pole2 = 1e4, 2 * np.pi * 100, 2 * np.pi * 1e6
    loop = gain / ((1 + 2j * np.pi * frequency / pole1) * (1 + 2j * np.pi * frequency / pole2))
    margin, unity = measure.phase_margin(frequency, loop)

    # solve |T| = 1 in closed form
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(omega / pole1) + math.atan(omega / pole2))
    print(f"phase margin: {margin:.2f} deg at {unity / 1e3:.1f} kHz, closed form {expected:.2f} deg")
    assert margin == pytest.approx(expected, abs=0.2)
    assert unity == pytest.approx(omega / (2 * np.pi), rel=0.005)


@pytest.mark.parametrize("phase_offset, phase_slope, expected_margin, expected_log_unity", [
    (-30.0, -20.0, 180 - 30 - 20 * 11 / 3, 11 / 3),
    (-150.0, 20.0, 180 - 150 + 20 * 4 / 3, 4 / 3),
])
def test_phase_margin_two_crossings(phase_offset, phase_slope, expected_margin, expected_log_unity):
    # |T| falls through 1 at 10^(4/3) Hz and at 10^(11/3) Hz, with a rising crossing between.
    log_frequency = np.linspace(0, 6, 601)
    gain_db = np.interp(log_frequency, [0, 2, 3, 5, 6], [20, -10, 10, -20, -30])
    phase = np.radians(phase_offset + phase_slope * log_frequency)
    loop = 10 ** (gain_db / 20) * np.exp(1j * phase)
    margin, unity = measure.phase_margin(10 ** log_frequency, loop)
    assert margin == pytest.approx(expected_margin, abs=1e-6)
    assert math.log10(unity) == pytest.approx(expected_log_unity, abs=1e-6)


def test_phase_margin_no_crossing():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="never falls through 1"):
        measure.phase_margin(frequency, 10 / (1 + 1j * frequency / 1e9))
    with pytest.raises(MeasureError, match="highest frequency"):
        measure.phase_margin(frequency, 10 / (1 + 1j * frequency / 10) - (frequency / 1e5) ** 2)
    with pytest.raises(MeasureError, match="lowest frequency"):
        measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))


def test_phase_margin_garbled():
    frequency = np.logspace(0, 6, 61)
    loop = 1e3 / (1 + 1j * frequency / 10)
    with pytest.raises(MeasureError, match="60 points against 61"):
        measure.phase_margin(frequency, loop[:-1])
    with pytest.raises(MeasureError, match="must be positive"):
        measure.phase_margin(frequency - 10, loop)


# noise

NOISE_FREQUENCY = np.logspace(0, 6, 301)


def test_noise_white():
    vn = measure.integrate_noise(NOISE_FREQUENCY, np.full(301, 10e-9), 250, 1e4)
    print(f"noise: white {vn * 1e6:.5f} uVrms")
    assert vn == pytest.approx(10e-9 * math.sqrt(9750), rel=1e-9)


def test_noise_flicker_and_sum():
    flicker = np.sqrt(1e-14 / NOISE_FREQUENCY)
    thermal = np.full(301, 10e-9)
    vn_flicker = measure.integrate_noise(NOISE_FREQUENCY, flicker, 250, 1e4)
    vn_thermal = measure.integrate_noise(NOISE_FREQUENCY, thermal, 250, 1e4)
    vn_total = measure.integrate_noise(NOISE_FREQUENCY, np.sqrt(flicker ** 2 + thermal ** 2), 250, 1e4)
    print(f"noise: flicker {vn_flicker * 1e6:.4f}, total {vn_total * 1e6:.4f} uVrms")
    assert vn_flicker == pytest.approx(math.sqrt(1e-14 * math.log(40)), rel=1e-3)
    assert vn_total == pytest.approx(math.hypot(vn_flicker, vn_thermal), rel=1e-4)


def test_noise_garbled():
    density = np.full(301, 10e-9)
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.integrate_noise(NOISE_FREQUENCY, density, 0.5, 1e4)
    with pytest.raises(MeasureError, match="must be positive"):
        measure.integrate_noise(NOISE_FREQUENCY, -density, 250, 1e4)
    with pytest.raises(MeasureError, match="300 points against 301"):
        measure.integrate_noise(NOISE_FREQUENCY, density[1:], 250, 1e4)


def test_flicker_split_known_parts():
    frequency = np.logspace(np.log10(250), 4, 50)
    gain = 20 / np.sqrt(1 + (frequency / 14e3) ** 2)
    flicker_in = 40e-9 * np.sqrt(1e3 / frequency)
    thermal_in = 30e-9 * np.ones_like(frequency)
    total_in = np.sqrt(flicker_in ** 2 + thermal_in ** 2)
    # two devices share the flicker output
    devices = [np.sqrt(0.3) * flicker_in * gain, np.sqrt(0.7) * flicker_in * gain]
    flicker, thermal = measure.flicker_split(total_in, total_in * gain, devices)
    assert np.allclose(flicker, flicker_in, rtol=1e-9)
    assert np.allclose(thermal, thermal_in, rtol=1e-6)


def test_flicker_split_garbled():
    ones = np.ones(4)
    with pytest.raises(MeasureError, match="no flicker"):
        measure.flicker_split(ones, ones, [])
    with pytest.raises(MeasureError, match="exceeds the total"):
        measure.flicker_split(ones, ones, [2 * ones])
    with pytest.raises(MeasureError, match="positive"):
        measure.flicker_split(0 * ones, ones, [ones])
    with pytest.raises(MeasureError):
        measure.flicker_split(ones, ones, [np.ones(3)])


def test_nef_hand_value():
    # U_T = 25.865 mV and 4kT = 1.6576e-20 J at 300.15 K, BW = 9750 Hz, so
    # NEF = 5 uV * sqrt(2 * 0.75 uA / (pi * U_T * 4kT * BW)) = 1.6898.
    nef = measure.noise_efficiency_factor(5e-6, 0.75e-6, 27, 250, 1e4)
    print(f"nef: {nef:.4f}")
    assert nef == pytest.approx(1.6898, abs=1e-4)
    with pytest.raises(MeasureError, match="supply current: must be positive"):
        measure.noise_efficiency_factor(5e-6, 0.0, 27, 250, 1e4)
    with pytest.raises(MeasureError, match="empty"):
        measure.noise_efficiency_factor(5e-6, 0.75e-6, 27, 1e4, 250)


def test_electrode_noise_hand_value():
    # 4kT * 20 kOhm * 9750 Hz = (1.7979 uV)^2, so the total is sqrt(5^2 + 1.7979^2) = 5.3134 uV.
    total = measure.with_electrode_noise(5e-6, 27, 250, 1e4)
    assert total == pytest.approx(5.3134e-6, rel=1e-4)
    with pytest.raises(MeasureError, match="vn_rms: not finite"):
        measure.with_electrode_noise(float("nan"), 27, 250, 1e4)


# time average

def test_time_average():
    time = jittered_time(0.004, 2e-6, seed=5)
    ripple = 2.0 + np.sin(2 * np.pi * 1e3 * time)
    assert measure.time_average(time, ripple, 0.00025, 0.00325) == pytest.approx(2.0, rel=1e-4)
    assert measure.time_average(time, 3 * time, 0.001, 0.003) == pytest.approx(0.006, rel=1e-12)


def test_time_average_garbled():
    time = jittered_time(0.004, 2e-6, seed=6)
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.time_average(time, np.ones_like(time), 0.001, 0.005)
    with pytest.raises(MeasureError, match="is empty"):
        measure.time_average(time, np.ones_like(time), 0.002, 0.001)
    with pytest.raises(MeasureError, match="not numeric"):
        measure.time_average(time, ["x"] * time.size, 0.001, 0.002)


# settling time

def settling_record(tau_first, tau_second, stop=2e-3):
    time = jittered_time(stop, 0.5e-6, seed=7)
    after = np.clip(time - 1e-4, 0, None)
    first = 1.0 + 0.5 * np.exp(-after / tau_first)
    second = -0.2 * np.exp(-after / tau_second)
    return time, [first, second], [1.0, 0.0], [0.01, 0.001]


@pytest.mark.parametrize("tau_first, tau_second", [(60e-6, 20e-6), (20e-6, 60e-6)])
def test_settling_time_worst_signal(tau_first, tau_second):
    time, signals, finals, tolerances = settling_record(tau_first, tau_second)
    settle = measure.settling_time(time, signals, finals, tolerances, 1e-4, 1e-4)
    expected = max(tau_first * math.log(50), tau_second * math.log(200))
    print(f"settling: {settle * 1e6:.2f} us")
    assert settle == pytest.approx(expected, rel=1e-3)


def test_settling_time_failures():
    time, signals, finals, tolerances = settling_record(60e-6, 2e-3)
    with pytest.raises(MeasureError, match="signal 1: still outside"):
        measure.settling_time(time, signals, finals, tolerances, 1e-4, 1e-4)
    time, signals, finals, tolerances = settling_record(60e-6, 20e-6, stop=4e-4)
    with pytest.raises(MeasureError, match="of settled record"):
        measure.settling_time(time, signals, finals, tolerances, 1e-4, 1e-4)
    with pytest.raises(MeasureError, match="equal count"):
        measure.settling_time(time, signals, finals[:1], tolerances, 1e-4, 1e-4)
    with pytest.raises(MeasureError, match="signal 0: holds nan"):
        measure.settling_time(time, [signals[0] * np.nan, signals[1]], finals, tolerances, 1e-4, 1e-4)


# CMRR

def test_cmrr():
    assert measure.cmrr_db(100.0, 0.01) == pytest.approx(80.0)
    assert measure.cmrr_db(0.01, 100.0) == pytest.approx(-80.0)
    assert measure.cmrr_db(-60 + 80j, 0.01j) == pytest.approx(80.0)


def test_cmrr_garbled():
    with pytest.raises(MeasureError, match="common gain: must be positive"):
        measure.cmrr_db(100.0, 0.0)
    with pytest.raises(MeasureError, match="differential gain: must be positive"):
        measure.cmrr_db(-100.0, 0.01)
    with pytest.raises(MeasureError, match="common gain: zero magnitude"):
        measure.cmrr_db(100.0, 0j)
    with pytest.raises(MeasureError, match="not finite"):
        measure.cmrr_db(complex(np.nan, 1), 0.01)


# worst figure against its limits

@pytest.mark.parametrize("values, minimum, maximum, expected", [
    ([25.9, 25.2, 26.1], 25, 27, 1),
    ([25.2, 25.9, 26.1], 25, 27, 0),
    ([25.9, 26.8, 25.3], 25, 27, 1),
    ([25.3, 25.9, 26.8], 25, 27, 2),
    ([200.0, 240.0, 310.0], None, 300, 2),
    ([310.0, 240.0, 200.0], None, 300, 0),
    ([61.0, 89.6, 75.0], 60, None, 0),
    ([89.6, 75.0, 61.0], 60, None, 2),
    ([24.0, 26.9], 25, 27, 0),
    ([26.9, 24.0], 25, 27, 1),
])
def test_worst_against_limits(values, minimum, maximum, expected):
    assert measure.worst_against_limits(values, minimum, maximum) == expected


def test_worst_against_limits_garbled():
    with pytest.raises(MeasureError, match="no limit"):
        measure.worst_against_limits([1.0, 2.0])
    with pytest.raises(MeasureError, match="worst values: holds nan"):
        measure.worst_against_limits([1.0, float("nan")], maximum=3)
    with pytest.raises(MeasureError, match="non-empty"):
        measure.worst_against_limits([], maximum=3)
    with pytest.raises(MeasureError, match="worst maximum: not a number"):
        measure.worst_against_limits([1.0], maximum="high")


# start-up with the release of fast-settle

STARTUP_ENABLE = 1.05e-3


def write_startup_run(folder, release=1.15e-3, settled=1.4e-3, settle_column=True):
    time = np.arange(0, 3e-3, 1e-6)
    current = np.where(time < settled, 3e-7, 1.5e-7)
    mid = np.full_like(time, 0.9)
    cm = np.where(time < STARTUP_ENABLE + 50e-6, 0.5, 0.9)
    settle = np.where((time > STARTUP_ENABLE) & (time < release), 1.8, 0.0)
    names = ["time", "mid", "cm", "current"]
    columns = [time, mid, cm, current]
    if settle_column:
        names.append("v(settle)")
        columns.append(settle)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")
    (folder / "final.txt").write_text("mid_final = 0.9\ncm_final = 0.9\ncurrent_final = 1.5e-7\n")


def run_post_startup(folder, release=True):
    arguments = [sys.executable, str(ROOT / "benches" / "post_startup.py"), str(STARTUP_ENABLE)]
    arguments += ["--release"] if release else []
    result = subprocess.run(arguments + [str(folder)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_VDD": "1.8"})
    print(f"post_startup: exit {result.returncode}, {result.stdout.strip()!r} {result.stderr.strip()!r}")
    return result


@pytest.mark.parametrize("release, settled", [(1.15e-3, 1.4e-3), (1.35e-3, 1.2e-3)])
def test_post_startup_time_after_release(tmp_path, release, settled):
    write_startup_run(tmp_path, release=release, settled=settled)
    result = run_post_startup(tmp_path)
    assert result.returncode == 0
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["t_start_us"] == pytest.approx((settled - STARTUP_ENABLE) * 1e6, abs=1.5)
    assert figures["t_release_us"] == pytest.approx((release - STARTUP_ENABLE) * 1e6 - 0.025, abs=1.0)
    assert figures["t_after_release_us"] == pytest.approx((settled - release) * 1e6, abs=2.0)


def test_post_startup_without_release(tmp_path):
    write_startup_run(tmp_path)
    result = run_post_startup(tmp_path, release=False)
    assert result.returncode == 0
    assert "t_release_us" not in result.stdout
    assert float(result.stdout.split("t_start_us = ")[1]) == pytest.approx(350, abs=1.5)


@pytest.mark.parametrize("release", [True, False])
def test_post_startup_restart_at_the_end_fails(tmp_path, release):
    write_startup_run(tmp_path)
    lines = (tmp_path / "startup.txt").read_text().splitlines()
    for index in range(len(lines) - 50, len(lines)):
        fields = lines[index].split()
        fields[-1] = "1.8e+00"
        lines[index] = " ".join(fields)
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    result = run_post_startup(tmp_path, release=release)
    assert result.returncode != 0
    assert "settle is high at 2.95" in result.stderr


@pytest.mark.parametrize("damage", ["no_settle", "garbled", "never_released"])
def test_post_startup_release_fails(tmp_path, damage):
    if damage == "no_settle":
        write_startup_run(tmp_path, settle_column=False)
    elif damage == "never_released":
        write_startup_run(tmp_path, release=4e-3)
    else:
        write_startup_run(tmp_path)
        lines = (tmp_path / "startup.txt").read_text().splitlines()
        lines[500] = lines[500].replace("e", "x", 1)
        (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    result = run_post_startup(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "post_startup:" in result.stderr


# largest magnitude

@pytest.mark.parametrize("values, expected", [
    ([3.0, -7.0, 5.0], 1),
    ([-7.0, 3.0, 5.0], 0),
    ([5.0, 3.0, -7.0], 2),
    ([2.0, -2.5], 1),
    ([-2.5, 2.0], 0),
    ([2.5, -2.0], 0),
    ([-2.0, 2.5], 1),
])
def test_largest_magnitude(values, expected):
    assert measure.largest_magnitude(values) == expected


def test_largest_magnitude_garbled():
    with pytest.raises(MeasureError, match="non-empty"):
        measure.largest_magnitude([])
    with pytest.raises(MeasureError, match="largest values: holds nan"):
        measure.largest_magnitude([1.0, float("nan")])
    with pytest.raises(MeasureError, match="largest values: not numeric"):
        measure.largest_magnitude(["x", 1.0])


# bias line post script

LINE_LEVELS = {"v(vline2)": 0.54, "v(vb3)": 1.22, "v(vb4)": 1.10}


def write_lines_run(folder, steps, columns=None):
    """Each line at its level, plus a step (V) while boost is high in a range."""
    time = jittered_time(8e-3, 2e-6, seed=21)
    names = list(LINE_LEVELS)
    table = [time]
    for name in names:
        line = np.full_like(time, LINE_LEVELS[name])
        for band, (start, stop) in {"lo": (10e-6, 1e-3), "hi": (4.01e-3, 5e-3)}.items():
            line = np.where((time > start) & (time < stop), line + steps.get((name, band), 0.0), line)
        table.append(line)
    header = " ".join(columns or ["time"] + names)
    rows = [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(table)]
    (folder / "lines.txt").write_text("\n".join([header] + rows) + "\n")


def run_post_lines(folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post_lines.py"), str(folder)],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    print(f"post_lines: exit {result.returncode}, {result.stdout.strip()!r} {result.stderr.strip()!r}")
    return result


@pytest.mark.parametrize("steps, worst", [
    ({("v(vb4)", "hi"): 15e-3, ("v(vline2)", "lo"): -10e-3}, 15.0),
    ({("v(vb4)", "hi"): 10e-3, ("v(vline2)", "lo"): -15e-3}, 15.0),
    ({("v(vb3)", "lo"): 6e-3, ("v(vb4)", "lo"): -3e-3}, 6.0),
])
def test_post_lines_known_steps(tmp_path, steps, worst):
    write_lines_run(tmp_path, steps)
    result = run_post_lines(tmp_path)
    assert result.returncode == 0
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["line_error_mv"] == pytest.approx(worst, abs=1e-3)
    short = {"v(vline2)": "vb2", "v(vb3)": "vb3", "v(vb4)": "vb4"}
    for (name, band), step in steps.items():
        assert figures[f"{short[name]}_error_{band}_mv"] == pytest.approx(step * 1e3, abs=1e-3)
    assert len(figures) == 7


@pytest.mark.parametrize("damage", ["no_file", "garbled", "no_vb4", "short"])
def test_post_lines_fails_without_figures(tmp_path, damage):
    if damage == "no_vb4":
        write_lines_run(tmp_path, {}, columns=["time", "v(vline2)", "v(vb3)", "v(vbc6)"])
    else:
        write_lines_run(tmp_path, {})
    path = tmp_path / "lines.txt"
    if damage == "no_file":
        path.unlink()
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        lines[900] = lines[900].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "short":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:2000]) + "\n")
    result = run_post_lines(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "post_lines:" in result.stderr


# input capacitance

def test_input_capacitance_known():
    frequency = np.logspace(0, 5, 101)
    voltage = 0.5 * np.ones(101, dtype=complex)
    current = 1j * 2 * np.pi * frequency * 2e-12 * voltage + 1e-12
    assert measure.input_capacitance(frequency, current, voltage, 100.0) == pytest.approx(2e-12, rel=1e-3)
    assert measure.input_capacitance(frequency, current / 2, voltage, 100.0) == pytest.approx(1e-12, rel=1e-3)


def test_input_capacitance_sign():
    frequency = np.logspace(0, 5, 101)
    voltage = np.ones(101, dtype=complex)
    current = -1j * 2 * np.pi * frequency * 2e-12
    with pytest.raises(measure.MeasureError, match="not capacitive"):
        measure.input_capacitance(frequency, current, voltage, 100.0)


def test_input_capacitance_outside_sweep():
    frequency = np.logspace(3, 5, 51)
    voltage = np.ones(51, dtype=complex)
    current = 1j * 2 * np.pi * frequency * 2e-12
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.input_capacitance(frequency, current, voltage, 100.0)


def test_input_capacitance_garbled():
    frequency = np.logspace(0, 5, 101)
    with pytest.raises(measure.MeasureError):
        measure.input_capacitance(frequency, np.ones(50), np.ones(101), 100.0)
    with pytest.raises(measure.MeasureError, match="zero input voltage"):
        measure.input_capacitance(frequency, np.ones(101), np.zeros(101), 100.0)


# settle held low after the bench clock stops

def test_stays_low_passes_and_fails():
    time = np.linspace(0, 1e-3, 1001)
    settle = np.where(time < 0.2e-3, 1.8, 0.0)
    measure.stays_low(time, settle, 0.3e-3, 0.9, "settle")
    with pytest.raises(MeasureError, match=r"settle is high at 0\.10[01]0 ms"):
        measure.stays_low(time, settle, 0.1e-3, 0.9, "settle")
    restart = np.where(time > 0.8e-3, 1.8, settle)
    with pytest.raises(MeasureError, match=r"settle is high at 0\.80[01]0 ms"):
        measure.stays_low(time, restart, 0.3e-3, 0.9, "settle")


def test_stays_low_garbled():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.stays_low(time, np.zeros(11), 2e-3, 0.9, "settle")
    with pytest.raises(MeasureError):
        measure.stays_low(time, np.zeros(10), 0.0, 0.9, "settle")


def write_tone_run(folder, restart_at=None):
    time = np.arange(0, 2.5e-3, 2e-6)
    vin = 0.5e-3 * np.sin(2 * np.pi * 1e3 * time)
    vout = -10 * vin
    settle = np.zeros_like(time) if restart_at is None else np.where(time > restart_at, 1.8, 0.0)
    lines = ["time vin vout v(settle)"] + [f"{a:.9e} {b:.9e} {c:.9e} {d:.9e}"
                                           for a, b, c, d in zip(time, vin, vout, settle)]
    (folder / "tone.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("restart_at, fails", [(None, False), (2.2e-3, True), (1.0e-3, False)])
def test_post_tone_settle_low(tmp_path, restart_at, fails):
    write_tone_run(tmp_path, restart_at)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post_tone.py"), "1.2e-3", "2.2e-3",
                             str(tmp_path), "--settle-low"], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_VDD": "1.8"})
    print(result.stdout, result.stderr)
    if restart_at == 1.0e-3:
        # settle high from 1.0 ms is already high at the window start
        assert result.returncode != 0
        return
    assert (result.returncode != 0) == fails
    if not fails:
        assert float(result.stdout.split("gain_db = ")[1]) == pytest.approx(20.0, abs=0.01)


def test_post_tone_settle_low_needs_the_column(tmp_path):
    write_tone_run(tmp_path)
    text = (tmp_path / "tone.txt").read_text().replace("v(settle)", "v(other)")
    (tmp_path / "tone.txt").write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post_tone.py"), "1.2e-3", "2.2e-3",
                             str(tmp_path), "--settle-low"], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_VDD": "1.8"})
    assert result.returncode != 0
    assert "v(settle)" in result.stderr


def test_read_table_drops_a_repeated_time_point(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-6 2\n 2e-6 3\n 2e-6 4\n")
    time, (value,) = measure.read_table(path, ["v(a)"])
    assert list(time) == [0, 1e-6, 2e-6]
    assert list(value) == [1, 2, 4]


def test_read_table_keeps_a_time_that_runs_back(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" time v(a)\n 0 1\n 2e-6 2\n 1e-6 3\n")
    time, (value,) = measure.read_table(path, ["v(a)"])
    with pytest.raises(MeasureError, match="not strictly increasing"):
        measure.time_average(time, value, 0, 1e-6)
