# Clock ripple and supply measurements

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import post_ripple  # noqa: E402
import post_supply  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 10e-6


def record(function, start=0.0, stop=1e-3, points=20001):
    time = np.linspace(start, stop, points)
    return time, function(time)


# clock ripple

def test_ripple_two_harmonics():
    # 3 uV at the clock and 4 uV at its third harmonic: 3.536 uVrms
    def signal(time):
        return (3e-6 * np.sin(2 * np.pi * time / PERIOD)
                + 4e-6 * np.sin(2 * np.pi * 3 * time / PERIOD))
    time, values = record(signal)
    rms, peak = post_ripple.clock_ripple(time, values, PERIOD, 0.2e-3, 0.8e-3)
    expected_peak = np.max(np.abs(signal(np.linspace(0, PERIOD, 100001))))
    print(f"rms {rms * 1e6:.4f} uV, peak {peak * 1e6:.4f} uV (expected {expected_peak * 1e6:.4f})")
    assert rms == pytest.approx(np.sqrt((3e-6 ** 2 + 4e-6 ** 2) / 2), rel=0.01)
    assert peak == pytest.approx(expected_peak, rel=0.01)


def test_ripple_ignores_drift_and_unlocked_tone():
    # a 1 mV drift, a 50 uV offset and a 1 kHz tone that is not locked to the clock
    def signal(time):
        return (0.05e-3 + 1.0 * time + 2e-6 * np.sin(2 * np.pi * time / PERIOD)
                + 10e-6 * np.sin(2 * np.pi * 1.03e3 * time + 0.3))
    time, values = record(signal, points=40001)
    rms, peak = post_ripple.clock_ripple(time, values, PERIOD, 0.1e-3, 0.9e-3)
    print(f"rms {rms * 1e6:.4f} uV, peak {peak * 1e6:.4f} uV")
    assert rms == pytest.approx(2e-6 / np.sqrt(2), rel=0.05)
    assert peak == pytest.approx(2e-6, rel=0.08)


@pytest.mark.parametrize("high, low", [(2e-6, -1e-6), (1e-6, -2e-6)])
def test_ripple_peak_either_sign(high, low):
    # a short pulse of one sign after each edge and a longer one of the other sign
    def signal(time):
        phase = (time / PERIOD) % 1
        return np.where(phase < 0.1, high, 0.0) + np.where((phase > 0.5) & (phase < 0.7), low, 0.0)
    time, values = record(signal, points=200001)
    rms, peak = post_ripple.clock_ripple(time, values, PERIOD, 0.1e-3, 0.5e-3, points=1000)
    mean = 0.1 * high + 0.2 * low
    expected = max(abs(high - mean), abs(low - mean))
    print(f"high {high:g}, low {low:g}: peak {peak * 1e6:.4f} uV, expected {expected * 1e6:.4f}")
    assert peak == pytest.approx(expected, rel=0.02)


def test_ripple_scales_with_signal():
    time, values = record(lambda time: 1e-6 * np.sin(2 * np.pi * time / PERIOD))
    single = post_ripple.clock_ripple(time, values, PERIOD, 0.1e-3, 0.5e-3)
    double = post_ripple.clock_ripple(time, 2 * values, PERIOD, 0.1e-3, 0.5e-3)
    assert double[0] == pytest.approx(2 * single[0], rel=1e-6)


@pytest.mark.parametrize("start, stop, message", [
    (0.2e-3, 0.215e-3, "fewer than 2 periods"),
    (0.5e-3, 1.2e-3, "not inside the record"),
    (0.5e-3, 0.4e-3, "empty"),
])
def test_ripple_bad_window(start, stop, message):
    time, values = record(lambda time: np.sin(time))
    with pytest.raises(MeasureError, match=message):
        post_ripple.clock_ripple(time, values, PERIOD, start, stop)


def test_ripple_garbled_signal():
    time, values = record(lambda time: np.sin(time))
    values[500] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        post_ripple.clock_ripple(time, values, PERIOD, 0.1e-3, 0.5e-3)
    with pytest.raises(MeasureError, match="points against"):
        post_ripple.clock_ripple(time, np.sin(time)[:-1], PERIOD, 0.1e-3, 0.5e-3)


# sequencer restarts

def test_restarts_counts_rises_in_window():
    # settle high from 0.1 to 0.2 ms (before the window), 0.6 to 0.65 and 0.8 to the end
    time = np.linspace(0, 1e-3, 1001)
    settle = np.where(((time > 0.1e-3) & (time < 0.2e-3)) | ((time > 0.6e-3) & (time < 0.65e-3))
                      | (time > 0.8e-3), 1.8, 0.0)
    assert post_supply.restarts(time, settle, 1.8, 0.5e-3, 1e-3) == 2
    assert post_supply.restarts(time, settle, 1.8, 0.0, 1e-3) == 3
    assert post_supply.restarts(time, 1.8 - settle, 1.8, 0.5e-3, 1e-3) == 1


def test_restarts_ignores_small_levels():
    time = np.linspace(0, 1e-3, 1001)
    settle = 0.8 * (np.sin(2 * np.pi * time / PERIOD) > 0)
    assert post_supply.restarts(time, settle, 1.8, 0.5e-3, 1e-3) == 0


def test_restarts_bad_input():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError, match="not inside the record"):
        post_supply.restarts(time, np.zeros(1001), 1.8, 0.5e-3, 2e-3)
    with pytest.raises(MeasureError, match="points against"):
        post_supply.restarts(time, np.zeros(1000), 1.8, 0.5e-3, 1e-3)


# post scripts on written tables

def write_table(path, names, columns):
    lines = [" ".join(["time"] + names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def run_post(script, arguments, folder):
    environment = {"SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)] + arguments + [str(folder)],
                            capture_output=True, text=True, env=environment)
    print(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_post_supply_power(tmp_path):
    # 1 uA from the supply, 50 nA of it into the sequencer cells, one restart at 0.2 ms
    time = np.linspace(0, 0.25e-3, 501)
    ones = np.ones_like(time)
    settle = np.where((time > 0.2e-3) & (time < 0.23e-3), 1.8, 0.0)
    write_table(tmp_path / "supply.txt",
                ["supply_current", "sequencer_current", "sequencer_settle"],
                [time, 1e-6 * ones, 50e-9 * ones, settle])
    code, figures, _ = run_post("post_supply.py", ["power"], tmp_path)
    assert code == 0
    assert figures["p_uw"] == pytest.approx(1.8)
    assert figures["i_supply_ua"] == pytest.approx(1.0)
    assert figures["i_sequencer_na"] == pytest.approx(50)
    assert figures["p_sequencer_nw"] == pytest.approx(90)
    assert figures["sequencer_restarts"] == 1


def test_post_supply_powerdown(tmp_path):
    time = np.linspace(0, 2e-3, 2001)
    ones = np.ones_like(time)
    write_table(tmp_path / "supply.txt", ["supply_current", "sequencer_current"],
                [time, 2e-9 * ones, 0.3e-9 * ones])
    code, figures, _ = run_post("post_supply.py", ["powerdown"], tmp_path)
    assert code == 0
    assert figures["i_pd_na"] == pytest.approx(2.0)
    assert figures["i_pd_sequencer_na"] == pytest.approx(0.3)


def test_post_supply_powerdown_missing_column(tmp_path):
    time = np.linspace(0, 2e-3, 1001)
    write_table(tmp_path / "supply.txt", ["supply_current"], [time, 1e-9 * np.ones_like(time)])
    code, figures, error = run_post("post_supply.py", ["powerdown"], tmp_path)
    assert code != 0 and not figures
    assert "sequencer_current" in error


def test_post_ripple_known_answer(tmp_path):
    # 20 uV at the clock on the differential output is 1.0 uV at the input
    time = np.linspace(0, 0.8e-3, 80001)
    zeros = np.zeros_like(time)
    differential = 20e-6 * np.sqrt(2) * np.sin(2 * np.pi * time / PERIOD)
    rail = 1.8 - 0.2 * (np.abs(time - 0.35e-3) < 1e-8)
    write_table(tmp_path / "ripple.txt",
                ["differential", "common", "supply", "sequencer_current", "sequencer_settle", "sequencer_rail"],
                [time, differential, 0.9 + zeros, 1.8 + 5e-6 * np.cos(2 * np.pi * time / PERIOD),
                 30e-9 + zeros, zeros, rail])
    code, figures, _ = run_post("post_ripple.py", [], tmp_path)
    assert code == 0
    assert figures["ripple_rms_uv"] == pytest.approx(20, rel=0.01)
    assert figures["ripple_in_rms_uv"] == pytest.approx(20 / 10 ** (26 / 20), rel=0.01)
    assert figures["ripple_peak_uv"] == pytest.approx(20 * np.sqrt(2), rel=0.01)
    assert figures["supply_ripple_peak_uv"] == pytest.approx(5, rel=0.01)
    assert figures["ripple_cm_rms_uv"] == pytest.approx(0, abs=1e-6)
    assert figures["i_sequencer_na"] == pytest.approx(30)
    assert figures["sequencer_rail_min_v"] == pytest.approx(1.6)
    assert figures["sequencer_restarts"] == 0


def test_post_ripple_missing_file(tmp_path):
    code, figures, error = run_post("post_ripple.py", [], tmp_path)
    assert code != 0 and not figures
    assert "no such file" in error


def test_post_ripple_garbled_file(tmp_path):
    (tmp_path / "ripple.txt").write_text("time differential\n0 1\n1e-3 oops\n")
    code, figures, error = run_post("post_ripple.py", [], tmp_path)
    assert code != 0 and not figures
    assert "not numeric" in error
