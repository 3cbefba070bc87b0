"""Crossing report parser tests"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))

import crossings  # noqa: E402

OUTPUT = """ac_hi ss_70C_1v62: gain_db=25.655, f_upper_khz=12.265
ac_hi ss_70C_1v62 mismatch: gain_db=25.31..25.757(sigma 0.113), f_upper_khz=10.904..13.957(sigma 0.811)
row gain_hi, met on the schematic: 25.6552 dB (at least 25, at most 27) at ss_70C_1v62
row f_upper_hi, missed on the schematic: 9.2 kHz (at least 10, at most 20) at ss_70C_1v62
Not a sign-off. Schematic of gaivo_capnet, gaivo_settle; runs in build/x/spec
"""


def parse(output, rows=("gain_hi", "f_upper_hi"), returncode=0):
    result = crossings.parse_run("ac_hi", "ss_70C_1v62", returncode, output, list(rows))
    print(f"parse_run: {result}")
    return result


def test_parse_run_reads_figures_rows_and_spread():
    result = parse(OUTPUT)
    assert result["figures"] == {"gain_db": 25.655, "f_upper_khz": 12.265}
    assert result["rows"]["gain_hi"][0] == "met"
    assert result["rows"]["f_upper_hi"][0] == "missed"
    assert result["mismatch"] == [OUTPUT.splitlines()[1].split("mismatch: ")[1]]
    assert result["failures"] == []


def test_parse_run_fails_on_garbled_or_missing_lines():
    garbled = OUTPUT.replace("gain_db=25.655", "gain_db=25.6x5")
    assert parse(garbled)["failures"]
    assert any("unparsed" in failure for failure in parse(OUTPUT + "Segmentation fault\n")["failures"])
    assert any("no verdict" in failure for failure in parse(OUTPUT, rows=("gain_hi", "f_upper_hi", "other"))["failures"])
    assert any("figure lines" in failure for failure in parse(OUTPUT.split("\n", 1)[1])["failures"])


def test_parse_run_fails_on_a_silent_exit():
    quiet = OUTPUT.replace("missed on the schematic", "met on the schematic")
    assert parse(quiet, returncode=1)["failures"]
