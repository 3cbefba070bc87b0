"""Electrical characteristics table from the whole sign-off run (make datasheet)"""

import csv
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "build" / "signoff" / "gaivo" / "spec" / "values.csv"
TABLE = ROOT / "doc" / "characteristics.rst"
TYPICAL = "tt_27C_1v80"
CORNERS = ["tt_27C_1v80", "ss_0C_1v62", "ff_70C_1v98"]

# row: parameter, conditions, unit, source
ROWS = [
    ("gain_hi", "Passband gain", "high range", "dB", "extracted core"),
    ("gain_lo", "Passband gain", "low range", "dB", "extracted core"),
    ("f_upper_hi", "Upper -3 dB frequency", "high range", "kHz", "extracted core"),
    ("f_upper_lo", "Upper -3 dB frequency", "low range", "Hz", "extracted core"),
    ("noise_hi", "Input noise", "250 Hz to 10 kHz, high range", "µVrms", "extracted core, .noise"),
    ("nef", "Noise efficiency factor", "250 Hz to 10 kHz, high range, tt only", "", "extracted core, .noise"),
    ("power_hi", "Supply power", "high range, reference included, tt only", "µW", "extracted core"),
    ("pd_current", "Power-down current", "en low, ff_70C_1v98 only", "nA", "extracted core"),
    ("wake", "Wake-up time", "count 6, high range, 5 kHz tone", "µs", "extracted core, sequencer RTL"),
    ("startup", "Start-up time", "supply ramp from 0 V, count 6, high range", "µs", "extracted core, sequencer RTL"),
    ("function", "Gain after wake-up", "1 kHz, high range", "dB", "extracted core, sequencer RTL"),
    ("function_lo", "Gain after wake-up", "100 Hz, low range", "dB", "extracted core, sequencer RTL"),
    ("cm_range_gain", "Gain with 50 Hz common mode", "100 mV peak, high range", "dB", "extracted core"),
    ("cm_range_lo_gain", "Gain with 50 Hz common mode", "100 mV peak, low range", "dB", "extracted core"),
    ("pm_signal_hi", "Phase margin, signal loop", "high range", "°", "extracted core"),
    ("pm_cmfb_hi", "Phase margin, common-mode loop", "high range", "°", "extracted core"),
    ("cmrr", "CMRR", "1 kHz, 20 mismatch seeds (worst, median, best)", "dB", "extracted core"),
]


def read_values(path):
    """Return {row: {where: value}} from a values.csv of signoff."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ValueError("no row, where and value columns")
            for line in reader:
                values.setdefault(line["row"], {})[line["where"]] = float(line["value"])
    except (OSError, ValueError, TypeError) as error:
        raise SystemExit(f"characteristics: {path}: {error}") from None
    return values


def spread(name, found):
    """Return minimum, typical and maximum of one row as text."""
    if name not in found:
        raise SystemExit(f"characteristics: row {name} is not in the run")
    points = found[name]
    samples = [value for where, value in points.items() if " sample " in where]
    if samples:
        return f"{min(samples):.5g}", f"{statistics.median(samples):.5g}", f"{max(samples):.5g}"
    corners = [points[corner] for corner in CORNERS if corner in points]
    if len(points) == 1 and len(corners) == 1:
        return "", f"{corners[0]:.5g}", ""
    if TYPICAL not in points:
        raise SystemExit(f"characteristics: row {name} has no value at {TYPICAL}")
    if len(corners) != len(CORNERS):
        raise SystemExit(f"characteristics: row {name} misses a corner")
    return f"{min(corners):.5g}", f"{points[TYPICAL]:.5g}", f"{max(corners):.5g}"


def table(found):
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source"]
    body = [[parameter, conditions, *spread(name, found), unit, source]
            for name, parameter, conditions, unit, source in ROWS]
    widths = [max(len(row[index]) for row in [header] + body) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in body] + [rule])


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else VALUES
    found = read_values(source)
    text = table(found)
    TABLE.write_text(
        ".. Written by doc/characteristics.py (make datasheet) from the values.csv of the whole\n"
        "   signoff run signoff/gaivo.toml; do not edit.\n\n" + text + "\n")
    print(f"characteristics: wrote {TABLE.relative_to(ROOT)} from {source}")


if __name__ == "__main__":
    main()
