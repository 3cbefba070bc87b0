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


AT_OUTPUT = """wake ss_70C_1v62: t_wake_us=240.5, t_release_us=112.54
wake ss_70C_1v62 count_value=0.0: t_wake_us=220.25, t_release_us=92.54
row wake, met on the schematic: 240.5 us (at most 300) at ss_70C_1v62
row wake_count0, met on the schematic: 220.25 us (at most 300) at ss_70C_1v62 count_value=0.0
Not a sign-off. Schematic of gaivo_capnet, gaivo_settle; runs in build/x/spec
"""


def test_parse_run_keeps_the_setting_of_a_row_with_at():
    result = crossings.parse_run("wake", "ss_70C_1v62", 0, AT_OUTPUT, ["wake", "wake_count0"])
    print(f"parse_run: {result}")
    assert result["failures"] == []
    assert result["figures"]["t_wake_us"] == 240.5
    assert result["figures"]["t_wake_us [count_value=0.0]"] == 220.25
    assert result["judged"]["wake"][0] == 240.5
    assert result["judged"]["wake_count0"][0] == 220.25
    assert result["rows"]["wake_count0"][2].startswith("220.25 us (at most 300)")

    # the setting's line alone is not the bench's own line
    alone = "\n".join(line for line in AT_OUTPUT.splitlines() if not line.startswith("wake ss_70C_1v62:"))
    result = crossings.parse_run("wake", "ss_70C_1v62", 0, alone, ["wake", "wake_count0"])
    assert any("figure lines" in failure for failure in result["failures"])

    # a garbled figure on the setting's line fails
    garbled = AT_OUTPUT.replace("t_wake_us=220.25", "t_wake_us=22x.25")
    assert crossings.parse_run("wake", "ss_70C_1v62", 0, garbled, ["wake", "wake_count0"])["failures"]


def test_parse_run_fails_on_a_silent_exit():
    quiet = OUTPUT.replace("missed on the schematic", "met on the schematic")
    assert parse(quiet, returncode=1)["failures"]


SEEDS = """ac_hi {corner}: gain_db=25.9, f_upper_khz={nominal}
ac_hi {corner} mismatch: f_upper_khz={worst}..16(sigma 1)
row f_upper_hi, met on the schematic: {nominal} kHz (at least 10, at most 20) at {corner}
row f_upper_hi_seeds, met on the schematic: {worst} kHz (at least 10, at most 20) at {corner} sample {sample}; 20 values from {worst} to 16
"""

SPECS = {"spec": [
    {"name": "f_upper_hi", "figure": "ac_hi.f_upper_khz", "min": 10, "max": 20, "unit": "kHz"},
    {"name": "f_upper_hi_seeds", "figure": "ac_hi.f_upper_khz", "min": 10, "max": 20, "unit": "kHz",
     "samples": 20, "corners": ["ss_0C_1v62"]},
]}


def seeds_run(corner, nominal, worst, sample):
    output = SEEDS.format(corner=corner, nominal=nominal, worst=worst, sample=sample)
    result = crossings.parse_run("ac_hi", corner, 0, output, ["f_upper_hi", "f_upper_hi_seeds"])
    print(f"parse_run: {result}")
    return result


def test_parse_run_keeps_the_judged_worst_sample():
    result = seeds_run("ss_70C_1v62", 12.16, 10.4079, 18)
    assert result["failures"] == []
    assert result["judged"]["f_upper_hi"] == (12.16, "")
    assert result["judged"]["f_upper_hi_seeds"] == (10.4079, "sample 18")


def summary(monkeypatch, runs):
    monkeypatch.setattr(crossings, "CROSSINGS", [{"name": corner} for corner, *_ in runs])
    results = {("ac_hi", corner): seeds_run(corner, *rest) for corner, *rest in runs}
    lines = crossings.summary_lines(SPECS, results)
    print("\n".join(lines))
    return lines


def test_summary_judges_a_row_with_samples_on_its_worst_sample(monkeypatch):
    # nominal edges 12.2 and 14 kHz; the seeds go down to 10.4 at the first crossing and 11.9 at the second
    lines = summary(monkeypatch, [("ss_70C_1v62", 12.2, 10.4, 18), ("ff_0C_1v98", 14.0, 11.9, 3)])
    assert lines[0].startswith("f_upper_hi: worst 12.2 kHz at ss_70C_1v62 ")
    assert lines[1].startswith("f_upper_hi_seeds: worst 10.4 kHz at ss_70C_1v62 sample 18 ")
    # the same values in the other order pick the other crossing
    lines = summary(monkeypatch, [("ss_70C_1v62", 14.0, 11.9, 3), ("ff_0C_1v98", 12.2, 10.4, 18)])
    assert lines[0].startswith("f_upper_hi: worst 12.2 kHz at ff_0C_1v98 ")
    assert lines[1].startswith("f_upper_hi_seeds: worst 10.4 kHz at ff_0C_1v98 sample 18 ")


def test_parse_run_fails_on_a_verdict_without_a_figure():
    output = SEEDS.format(corner="ss_70C_1v62", nominal=12.16, worst=10.4, sample=18)
    garbled = output.replace("met on the schematic: 10.4 kHz", "met on the schematic: l0.4 kHz")
    result = crossings.parse_run("ac_hi", "ss_70C_1v62", 0, garbled, ["f_upper_hi", "f_upper_hi_seeds"])
    assert any("no judged figure" in failure for failure in result["failures"])
    assert "f_upper_hi_seeds" not in result["judged"]
