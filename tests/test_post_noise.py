# Noise post script and its band

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post_noise.py"


# flat 100 nV/sqrt(Hz) at the input, a fifth of it flicker, gain 20
def write_run(folder, density=1e-7):
    frequency = np.logspace(np.log10(0.5), np.log10(12e3), 200)
    lines = [" frequency inoise_spectrum onoise_spectrum onoise.m.x1.1overf"]
    for value in frequency:
        lines.append(f" {value:.6e} {density:.6e} {20 * density:.6e} {4 * density:.6e}")
    (folder / "noise.txt").write_text("\n".join(lines) + "\n")
    (folder / "supply.txt").write_text("supply_current = 1.0e-06\n")


def run(folder, *arguments):
    print(f"running post_noise.py {' '.join(arguments)}", flush=True)
    env = dict(os.environ, SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments, str(folder)],
                            env=env, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_default_band(tmp_path):
    write_run(tmp_path)
    status, figures, _ = run(tmp_path)
    assert status == 0
    assert figures["vn_uvrms"] == pytest.approx(0.1 * np.sqrt(10e3 - 250), rel=0.01)


def test_low_band(tmp_path):
    write_run(tmp_path)
    status, figures, _ = run(tmp_path, "--band", "1", "500")
    assert status == 0
    assert figures["vn_uvrms"] == pytest.approx(0.1 * np.sqrt(499), rel=0.01)
    assert figures["vn_flicker_uvrms"] == pytest.approx(0.02 * np.sqrt(499), rel=0.01)


def test_band_order_matters(tmp_path):
    write_run(tmp_path)
    status, _, error = run(tmp_path, "--band", "500", "1")
    assert status != 0
    assert "not a band" in error


def test_band_needs_two_numbers(tmp_path):
    write_run(tmp_path)
    status, _, error = run(tmp_path, "--band", "1")
    assert status != 0


def test_garbled_band(tmp_path):
    write_run(tmp_path)
    status, _, error = run(tmp_path, "--band", "one", "500")
    assert status != 0
    assert "two frequencies" in error


def test_missing_spectrum(tmp_path):
    (tmp_path / "supply.txt").write_text("supply_current = 1.0e-06\n")
    status, _, error = run(tmp_path, "--band", "1", "500")
    assert status != 0
