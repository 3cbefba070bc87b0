"""Bias line errors with boost high against the normal current, from bias_boost"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

# averaging windows of the bias_boost deck, s: the last 90 us of boost and of
# each range (low range 0 to 4 ms, high range 4 to 8 ms)
WINDOWS = {
    "lo": ((900e-6, 990e-6), (3900e-6, 3990e-6)),
    "hi": ((4900e-6, 4990e-6), (7900e-6, 7990e-6)),
}
LINES = {"vb2": "v(vline2)", "vb3": "v(vb3)", "vb4": "v(vb4)"}


def main():
    folder = measure.run_folder(sys.argv, 1)
    try:
        time, signals = measure.read_table(folder / "lines.txt", list(LINES.values()))
        names = []
        errors = []
        for band, (boosted, normal) in WINDOWS.items():
            for line, signal in zip(LINES, signals):
                error = measure.time_average(time, signal, *boosted) - measure.time_average(time, signal, *normal)
                names.append(f"{line}_error_{band}_mv")
                errors.append(error * 1e3)
        worst = measure.largest_magnitude(errors)
    except measure.MeasureError as error:
        sys.exit(f"post_lines: {error}")
    for name, error in zip(names, errors):
        print(f"{name} = {error:.3f}")
    print(f"line_error_mv = {abs(errors[worst]):.3f}")


if __name__ == "__main__":
    main()
