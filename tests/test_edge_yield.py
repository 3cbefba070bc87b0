"""Band-edge yield tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))

import edge_yield  # noqa: E402
from edge_yield import EdgeError  # noqa: E402

REPORT = """## runs
ss_70C_1v62 ac_hi: gain_db=25.876, f_upper_khz=12.16, f_lower_hz=3.0622; mismatch gain_db=25.822..25.892(sigma 0.0154), f_upper_khz=10.408..14.098(sigma 0.922), f_lower_hz=2.9316..3.1764(sigma 0.0645); f_upper_hi met: 12.1599 kHz
ss_70C_1v62 ac_lo: gain_db=25.933, f_upper_hz=442.04, f_lower_hz=3.1097; mismatch f_upper_hz=382.11..481.06(sigma 29.2); f_upper_lo met: 442.038 Hz
ff_0C_1v98 ac_hi: gain_db=25.94, f_upper_khz=16.209, f_lower_hz=1.3953; mismatch f_upper_khz=13.458..19.289(sigma 1.46); f_upper_hi met: 16.2094 kHz
ff_0C_1v98 noise_hi: vn_uvrms=7.1; noise_hi met: 7.1 uVrms (at most 8)
"""


def test_crossing_spreads_reads_nominal_and_sigma():
    spreads = edge_yield.crossing_spreads(REPORT, "ac_hi", "f_upper_khz")
    print(f"crossing_spreads: {spreads}")
    assert spreads == {"ss_70C_1v62": (12.16, 0.922), "ff_0C_1v98": (16.209, 1.46)}
    assert edge_yield.crossing_spreads(REPORT, "ac_lo", "f_upper_hz") == {"ss_70C_1v62": (442.04, 29.2)}


def test_crossing_spreads_fails_on_garbled_or_missing_runs():
    with pytest.raises(EdgeError):
        edge_yield.crossing_spreads(REPORT.replace("(sigma 1.46)", "(sigma x)"), "ac_hi", "f_upper_khz")
    with pytest.raises(EdgeError):
        edge_yield.crossing_spreads(REPORT.replace("f_upper_khz=16.209, ", ""), "ac_hi", "f_upper_khz")
    with pytest.raises(EdgeError):
        edge_yield.crossing_spreads(REPORT, "power_hi", "p_uw")
    with pytest.raises(EdgeError):
        edge_yield.crossing_spreads(REPORT.replace("(sigma 0.922)", "(sigma 0)"), "ac_hi", "f_upper_khz")


def test_limit_margins_ranks_each_limit_in_both_orders():
    for spreads in ({"slow": (12.0, 1.0), "fast": (16.0, 2.0)}, {"fast": (16.0, 2.0), "slow": (12.0, 1.0)}):
        below, above = edge_yield.limit_margins(spreads, 10, 20)
        print(f"limit_margins: {below} {above}")
        assert below == [("slow", 2.0), ("fast", 3.0)]
        assert above == [("fast", 2.0), ("slow", 8.0)]


def test_statistics_known_answer():
    stats = edge_yield.statistics([9.0, 15.0, 11.0, 13.0], 2.0, 20.0)
    sigma = math.sqrt(20.0 / 3.0)
    print(f"statistics: {stats}")
    assert stats["mean"] == pytest.approx(12.0)
    assert stats["sigma"] == pytest.approx(sigma)
    assert (stats["min"], stats["max"]) == (9.0, 15.0)
    assert stats["to_low"] == pytest.approx(10.0 / sigma)
    assert stats["to_high"] == pytest.approx(8.0 / sigma)
    assert stats["outside"] == 0
    assert edge_yield.statistics([9.0, 15.0, 11.0, 21.0], 10.0, 20.0)["outside"] == 2


def test_statistics_fails_on_bad_input():
    for values in ([1.0], [], [1.0, float("nan")], ["a", "b"], [3.0, 3.0, 3.0]):
        with pytest.raises(EdgeError):
            edge_yield.statistics(values, 0.0, 10.0)
    with pytest.raises(EdgeError):
        edge_yield.statistics([1.0, 2.0], 10.0, 0.0)


VALUES = """row,where,value,unit,netlist
f_upper_hi,ss_70C_1v62,12.16,kHz,schematic
f_upper_hi_seeds,ss_70C_1v62 sample 2,13.5,kHz,schematic
f_upper_hi_seeds,ss_70C_1v62 sample 1,11.25,kHz,schematic
gain_hi,ss_70C_1v62,25.9,dB,schematic
"""


def test_read_samples_and_failures(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert edge_yield.read_samples(path, "f_upper_hi_seeds") == {1: 11.25, 2: 13.5}
    with pytest.raises(EdgeError):
        edge_yield.read_samples(path, "f_upper_lo_seeds")
    for garbled in (VALUES.replace("13.5", "13,5"), VALUES.replace("sample 1,", "sample 2,"),
                    VALUES.replace("row,where", "line,place"), VALUES.replace("11.25", "nan")):
        path.write_text(garbled)
        with pytest.raises(EdgeError):
            edge_yield.read_samples(path, "f_upper_hi_seeds")
    with pytest.raises(EdgeError):
        edge_yield.read_samples(tmp_path / "absent.csv", "f_upper_hi_seeds")


def test_cell_sources_reads_every_run_folder(tmp_path):
    cells = ["gaivo_ota", "gaivo_capnet"]
    text = "* The cells of bench ac_hi\n* gaivo_ota, extracted by Magic\n.subckt gaivo_ota a\n.ends\n* gaivo_capnet\n"
    for folder in ("tt", "tt_sample_1"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "cells.spice").write_text(text)
    assert edge_yield.cell_sources(tmp_path, cells) == {"gaivo_ota": "extracted", "gaivo_capnet": "schematic"}
    (tmp_path / "tt_sample_1" / "cells.spice").write_text(text.replace(", extracted by Magic", ""))
    with pytest.raises(EdgeError):
        edge_yield.cell_sources(tmp_path, cells)
    (tmp_path / "tt_sample_1" / "cells.spice").write_text(text.replace("* gaivo_capnet\n", ""))
    with pytest.raises(EdgeError):
        edge_yield.cell_sources(tmp_path, cells)
    with pytest.raises(EdgeError):
        edge_yield.cell_sources(tmp_path / "absent", cells)


def test_check_against_printed():
    stats = edge_yield.statistics([10.5, 12.0, 13.5], 10.0, 20.0)
    edge_yield.check_against_printed(stats, "f_upper_khz=10.5..13.5(sigma 1.5)", "test")

    # signoff sim prints a few digits, so a rounded figure passes and one a digit off fails
    rounded = dict(stats, sigma=1.16379)
    edge_yield.check_against_printed(rounded, "f_upper_khz=10.5..13.5(sigma 1.16)", "test")
    with pytest.raises(EdgeError):
        edge_yield.check_against_printed(rounded, "f_upper_khz=10.5..13.5(sigma 1.17)", "test")
    for printed in ("f_upper_khz=10.5..14.5(sigma 1.5)", "f_upper_khz=10.5..13.5(sigma 3)", "f_upper_khz=garbled"):
        with pytest.raises(EdgeError):
            edge_yield.check_against_printed(stats, printed, "test")
