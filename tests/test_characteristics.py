"""Datasheet table tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import characteristics  # noqa: E402


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_spread_of_corners_in_either_order(tmp_path, order):
    lines = ["gain_hi,tt_27C_1v80,25.9,dB,x", "gain_hi,ss_0C_1v62,25.1,dB,x", "gain_hi,ff_70C_1v98,26.7,dB,x"]
    found = characteristics.read_values(write(tmp_path / "values.csv", [lines[index] for index in order]))
    assert characteristics.spread("gain_hi", found) == ("25.1", "25.9", "26.7")


def test_spread_of_samples_and_single_corner(tmp_path):
    lines = [f"cmrr,tt_27C_1v80 sample {seed},{value},dB,x" for seed, value in enumerate([80, 72, 95, 90, 85], 1)]
    lines.append("power_hi,tt_27C_1v80,1.61,uW,x")
    found = characteristics.read_values(write(tmp_path / "values.csv", lines))
    assert characteristics.spread("cmrr", found) == ("72", "85", "95")
    assert characteristics.spread("power_hi", found) == ("", "1.61", "")


def test_missing_or_garbled_values_fail(tmp_path):
    found = characteristics.read_values(write(tmp_path / "values.csv",
                                              ["gain_hi,tt_27C_1v80,25.9,dB,x", "gain_hi,ss_0C_1v62,25.1,dB,x"]))
    with pytest.raises(SystemExit, match="misses a corner"):
        characteristics.spread("gain_hi", found)
    with pytest.raises(SystemExit, match="not in the run"):
        characteristics.spread("gain_lo", found)
    with pytest.raises(SystemExit, match="could not convert"):
        characteristics.read_values(write(tmp_path / "garbled.csv", ["gain_hi,tt_27C_1v80,2x5.9,dB,x"]))
    with pytest.raises(SystemExit):
        characteristics.read_values(tmp_path / "missing.csv")
