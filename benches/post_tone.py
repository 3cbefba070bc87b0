"""Gain of a tone over a window of a transient"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure


def main():
    parser = argparse.ArgumentParser(description="gain of a tone over a window of a transient")
    parser.add_argument("start", type=float, help="window start, s")
    parser.add_argument("stop", type=float, help="window end, s")
    parser.add_argument("folder", nargs="?", help="run folder, $SIGNOFF_DIR if left out")
    parser.add_argument("--tone", type=float, default=1e3, help="tone frequency, Hz")
    parser.add_argument("--other", type=float, action="append", default=[],
                        help="frequency of another tone on the output to fit beside it, Hz")
    parser.add_argument("--harmonics", type=int, default=0,
                        help="also print the output's distortion up to this harmonic")
    parser.add_argument("--settle-low", action="store_true",
                        help="fail when settle is high from the window start to the end of the record")
    arguments = parser.parse_args()
    start, stop, tone = arguments.start, arguments.stop, arguments.tone
    folder = measure.run_folder([arguments.folder] if arguments.folder else [], 0)

    try:
        names = ["vin", "vout"] + (["v(settle)"] if arguments.settle_low else [])
        time, (vin, vout, *settle) = measure.read_table(folder / "tone.txt", names)
        amplitude_in = measure.tone_amplitude(time, vin, tone, start, stop)
        amplitude_out = measure.tone_amplitude(time, vout, tone, start, stop, others=arguments.other)
        if amplitude_in <= 0 or amplitude_out <= 0:
            raise measure.MeasureError("tone.txt: no tone found")
        if arguments.harmonics:
            distortion = measure.harmonic_distortion(time, vout, tone, start, stop, arguments.harmonics)
        # A restart after the bench clock stops leaves settle high for good.
        if arguments.settle_low:
            measure.stays_low(time, settle[0], start, measure.corner_value("SIGNOFF_VDD") / 2, "settle")
    except measure.MeasureError as error:
        sys.exit(f"post_tone: {error}")
    print(f"gain_db = {20 * math.log10(amplitude_out / amplitude_in):.4f}")
    if arguments.harmonics:
        print(f"thd_pct = {100 * distortion:.4f}")
        print(f"vout_pp_mv = {2e3 * amplitude_out:.3f}")


if __name__ == "__main__":
    main()
