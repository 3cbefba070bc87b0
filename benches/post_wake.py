"""Wake-up and release times from the wake testbench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

# The enable source rises in 50 ns from the enable time, so its 50% crossing is 25 ns later.
ENABLE_RISE = 50e-9


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: post_wake.py ENABLE_TIME_S [run folder]")
    enable_time = float(sys.argv[1])
    folder = measure.run_folder(sys.argv, 2)

    try:
        supply = measure.corner_value("SIGNOFF_VDD")
        cm_final = measure.read_value(folder / "final.txt", "cm_final")
        pp_final = measure.read_value(folder / "final.txt", "pp_final")
        time, (vin, outp, outn, settle) = measure.read_table(
            folder / "wake.txt", ["vin", "v(outp)", "v(outn)", "v(settle)"])
        wake = measure.wake_time_us(time, vin, outp, outn, enable_time, cm_final, pp_final)
        release = measure.release_time_us(time, settle, enable_time + ENABLE_RISE / 2, supply / 2)
    except measure.MeasureError as error:
        sys.exit(f"post_wake: {error}")
    print(f"cm_final_v = {cm_final:.5f}")
    print(f"pp_final_mv = {pp_final * 1e3:.4f}")
    print(f"t_wake_us = {wake:.2f}")
    print(f"t_release_us = {release:.3f}")


if __name__ == "__main__":
    main()
