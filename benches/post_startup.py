"""Start-up time from the start-up testbench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

# mid node and output common mode within 10 mV, supply current within 5 %
VOLTAGE_TOLERANCE = 10e-3
CURRENT_TOLERANCE = 0.05
SETTLED_TAIL = 200e-6

# The enable source rises in 50 ns from the enable time, so its 50% crossing is 25 ns later.
ENABLE_RISE = 50e-9


def main():
    arguments = [argument for argument in sys.argv if argument != "--release"]
    with_release = len(arguments) < len(sys.argv)
    if len(arguments) < 2:
        sys.exit("usage: post_startup.py ENABLE_TIME_S [--release] [run folder]")
    folder = measure.run_folder(arguments, 2)

    try:
        enable_time = float(arguments[1])
        finals = [measure.read_value(folder / "final.txt", name)
                  for name in ("mid_final", "cm_final", "current_final")]
        time, signals = measure.read_table(folder / "startup.txt", ["mid", "cm", "current", "v(settle)"])
        tolerances = [VOLTAGE_TOLERANCE, VOLTAGE_TOLERANCE, CURRENT_TOLERANCE * finals[2]]
        start = measure.settling_time(time, signals[:3], finals, tolerances, enable_time, SETTLED_TAIL)
        supply = measure.corner_value("SIGNOFF_VDD")

        # A restart after the bench clock stops leaves settle high for good.
        measure.stays_low(time, signals[3], time[-1] - SETTLED_TAIL, supply / 2, "settle")
        if with_release:
            release = measure.release_time_us(time, signals[3], enable_time + ENABLE_RISE / 2, supply / 2)
    except (ValueError, measure.MeasureError) as error:
        sys.exit(f"post_startup: {error}")
    print(f"i_final_ua = {finals[2] * 1e6:.4f}")
    print(f"t_start_us = {start * 1e6:.2f}")

    # time the circuit needs once the sequencer's hold ends
    if with_release:
        print(f"t_release_us = {release:.2f}")
        print(f"t_after_release_us = {start * 1e6 - release:.2f}")


if __name__ == "__main__":
    main()
