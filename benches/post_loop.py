"""Phase margins of the loops by Tian's method"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

LOOPS = (("signal", "pm_dm_deg", "f_dm_khz"), ("common", "pm_cm_deg", "f_cm_khz"),
         ("replica", "pm_mid_deg", "f_mid_khz"))


def parse_loops(text):
    """Read loops given as vector:margin_name:unity_name, separated by commas."""
    loops = []
    for item in text.split(","):
        parts = item.split(":")
        if len(parts) != 3 or not all(parts):
            raise measure.MeasureError(f"a loop must be vector:margin:unity, not {item!r}")
        loops.append(tuple(parts))
    return tuple(loops)


def main():
    arguments = list(sys.argv)
    loops = LOOPS
    try:
        if len(arguments) > 2 and arguments[1] == "--loops":
            loops = parse_loops(arguments[2])
            del arguments[1:3]
        folder = measure.run_folder(arguments, 1)
        names = [f"{loop}_{run}" for loop, _, _ in loops for run in ("v1", "i2")]
        frequency, columns = measure.read_table(folder / "loop.txt", names)
        results = []
        for index, (loop, margin_name, unity_name) in enumerate(loops):
            loop_gain = measure.tian_loop_gain(columns[2 * index], columns[2 * index + 1])
            margin, unity = measure.phase_margin(frequency, loop_gain)
            results.append((margin_name, margin, unity_name, unity))
    except measure.MeasureError as error:
        sys.exit(f"post_loop: {error}")
    for margin_name, margin, unity_name, unity in results:
        print(f"{margin_name} = {margin:.3f}")
        print(f"{unity_name} = {unity / 1e3:.4f}")


if __name__ == "__main__":
    main()
