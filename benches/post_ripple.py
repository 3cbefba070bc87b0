"""Output ripple at the sequencer clock and its harmonics"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
from post_supply import restarts

CLOCK_PERIOD = 10e-6
WINDOW = (0.2e-3, 0.4e-3)
GAIN_DB = 26.0
POINTS_PER_PERIOD = 200


def clock_ripple(time, signal, period, start, stop, points=POINTS_PER_PERIOD):
    """Return the rms and peak of the part of signal that repeats every period.

    The window is cut to whole periods and folded. A straight line through the
    period means removes slow drift, and the mean over the periods is the
    repeating waveform, so anything not locked to the clock averages out.
    """
    time = measure._scale(time, "ripple time")
    signal = measure._signal(signal, "ripple signal")
    measure._same_length(time, signal, "ripple signal")
    period = measure._number(period, "ripple period", positive=True)
    start = measure._number(start, "ripple start")
    stop = measure._number(stop, "ripple stop")
    measure._window(time, start, stop, "ripple")
    periods = int(math.floor((stop - start) / period * (1 + 1e-9)))
    if periods < 2:
        raise measure.MeasureError(f"ripple: window {start:g} to {stop:g} s holds fewer than 2 periods")

    # Fold whole periods
    phase = (np.arange(points) + 0.5) / points
    grid = start + period * (np.arange(periods)[:, None] + phase[None, :])
    folded = np.interp(grid.ravel(), time, signal).reshape(periods, points)

    # Remove the drift line through the period means
    means = folded.mean(axis=1)
    index = np.arange(periods)
    slope, offset = np.polyfit(index, means, 1)
    drift = offset + slope * (index[:, None] + phase[None, :] - 0.5)
    waveform = (folded - drift).mean(axis=0)
    waveform -= waveform.mean()

    return float(np.sqrt(np.mean(waveform ** 2))), float(np.max(np.abs(waveform)))


def main():
    folder = measure.run_folder(sys.argv, 1)
    start, stop = WINDOW
    names = ["differential", "common", "supply", "sequencer_current", "sequencer_settle", "sequencer_rail"]
    try:
        supply_voltage = measure.corner_value("SIGNOFF_VDD")
        time, (differential, common, supply, current, settle, rail) = measure.read_table(
            folder / "ripple.txt", names)
        count = restarts(time, settle, supply_voltage, start, stop)
        inside = (time >= start) & (time <= stop)
        rail_lowest = float(np.min(rail[inside]))
        output = clock_ripple(time, differential, CLOCK_PERIOD, start, stop)
        common_mode = clock_ripple(time, common, CLOCK_PERIOD, start, stop)
        rail = clock_ripple(time, supply, CLOCK_PERIOD, start, stop)
        sequencer = measure.time_average(time, current, start, stop)
    except measure.MeasureError as error:
        sys.exit(f"post_ripple: {error}")

    gain = 10 ** (GAIN_DB / 20)
    print(f"ripple_rms_uv = {output[0] * 1e6:.4g}")
    print(f"ripple_peak_uv = {output[1] * 1e6:.4g}")
    print(f"ripple_in_rms_uv = {output[0] / gain * 1e6:.4g}")
    print(f"ripple_in_peak_uv = {output[1] / gain * 1e6:.4g}")
    print(f"ripple_cm_rms_uv = {common_mode[0] * 1e6:.4g}")
    print(f"ripple_cm_peak_uv = {common_mode[1] * 1e6:.4g}")
    print(f"supply_ripple_rms_uv = {rail[0] * 1e6:.4g}")
    print(f"supply_ripple_peak_uv = {rail[1] * 1e6:.4g}")
    print(f"i_sequencer_na = {sequencer * 1e9:.4g}")
    print(f"sequencer_rail_min_v = {rail_lowest:.4f}")
    print(f"sequencer_restarts = {count}")


if __name__ == "__main__":
    main()
