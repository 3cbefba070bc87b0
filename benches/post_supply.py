"""Average supply power or power-down current from a transient"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

# averaging windows, s
WINDOWS = {"power": (0.15e-3, 0.25e-3), "powerdown": (0.2e-3, 0.4e-3)}
COLUMNS = {
    "power": ["supply_current", "sequencer_current", "sequencer_settle"],
    "powerdown": ["supply_current", "sequencer_current"],
}


def restarts(time, level, supply, start, stop):
    """Count the rises of level through half supply from start to stop."""
    time = measure._scale(time, "restart time")
    level = measure._signal(level, "restart level")
    measure._same_length(time, level, "restart level")
    measure._window(time, start, stop, "restart")
    inside = (time >= start) & (time <= stop)
    high = level[inside] > supply / 2
    return int(np.count_nonzero(high[1:] & ~high[:-1]))


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in WINDOWS:
        sys.exit("usage: post_supply.py power|powerdown [run folder]")
    kind = sys.argv[1]
    folder = measure.run_folder(sys.argv, 2)
    start, stop = WINDOWS[kind]

    try:
        supply = measure.corner_value("SIGNOFF_VDD")
        time, columns = measure.read_table(folder / "supply.txt", COLUMNS[kind])
        average = measure.time_average(time, columns[0], start, stop)
        sequencer = measure.time_average(time, columns[1], start, stop)
        if kind == "power":
            count = restarts(time, columns[2], supply, start, stop)
    except measure.MeasureError as error:
        sys.exit(f"post_supply: {error}")

    if kind == "power":
        print(f"p_uw = {average * supply * 1e6:.4f}")
        print(f"i_supply_ua = {average * 1e6:.4f}")
        print(f"p_sequencer_nw = {sequencer * supply * 1e9:.3f}")
        print(f"i_sequencer_na = {sequencer * 1e9:.3f}")
        print(f"sequencer_restarts = {count}")
    else:
        print(f"i_pd_na = {average * 1e9:.4f}")
        print(f"i_pd_sequencer_na = {sequencer * 1e9:.4f}")


if __name__ == "__main__":
    main()
