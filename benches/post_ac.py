"""Gain and band edges from an AC testbench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

# input capacitance is read in the passband of both ranges
INPUT_FREQUENCY = 100.0


def main():
    # pick the range and the run folder
    if len(sys.argv) < 2 or sys.argv[1] not in ("hi", "lo"):
        sys.exit("usage: post_ac.py hi|lo [run folder]")
    folder = measure.run_folder(sys.argv, 2)

    # read the differential transfer
    try:
        frequency, (transfer, current, voltage) = measure.read_table(
            folder / "ac.txt", ["transfer", "input_current", "input_voltage"])
        gain_db, f_lower, f_upper = measure.band(frequency, transfer)
        input_capacitance = measure.input_capacitance(frequency, current, voltage, INPUT_FREQUENCY)
    except measure.MeasureError as error:
        sys.exit(f"post_ac: {error}")

    # print the figures
    print(f"gain_db = {gain_db:.4f}")
    if sys.argv[1] == "hi":
        print(f"f_upper_khz = {f_upper / 1e3:.4f}")
    else:
        print(f"f_upper_hz = {f_upper:.3f}")
    print(f"f_lower_hz = {f_lower:.4f}")
    print(f"c_in_pf = {input_capacitance * 1e12:.4f}")


if __name__ == "__main__":
    main()
