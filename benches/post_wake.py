"""Wake-up and release times from the wake testbench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

# The enable source rises in 50 ns from the enable time, so its 50% crossing is 25 ns later.
ENABLE_RISE = 50e-9

# The probe run and the full run must release settle on the same clock edge, which is
# 10 us from its neighbours, so 0.5 us only allows for the time step.
RELEASE_AGREEMENT = 0.5e-6
PP_TOLERANCE = 0.05


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: post_wake.py ENABLE_TIME_S [run folder]")
    enable_time = float(sys.argv[1])
    folder = measure.run_folder(sys.argv, 2)

    try:
        supply = measure.corner_value("SIGNOFF_VDD")
        cm_final = measure.read_value(folder / "final.txt", "cm_final")
        pp_final = measure.read_value(folder / "final.txt", "pp_final")

        # read the tone's phase where the deck sets it
        # A deck that prints neither name starts its tone at phase 0 on the enable edge.
        tone_phase, placed = None, 0
        names = {line.partition("=")[0].strip().lower() for line in (folder / "final.txt").read_text().splitlines()}
        if names & {"tone_phase", "tone_placed"}:
            tone_phase = measure.read_value(folder / "final.txt", "tone_phase")
            placed = measure.read_value(folder / "final.txt", "tone_placed")
            if placed not in (0, 1):
                raise measure.MeasureError(f"{folder / 'final.txt'}: tone_placed is {placed:g}, not 0 or 1")

        time, (vin, outp, outn, settle) = measure.read_table(
            folder / "wake.txt", ["vin", "v(outp)", "v(outn)", "v(settle)"])
        wake = measure.wake_time_us(time, vin, outp, outn, enable_time, cm_final, pp_final,
                                    pp_tolerance=PP_TOLERANCE)
        enable_edge = enable_time + ENABLE_RISE / 2
        release = measure.release_time_us(time, settle, enable_edge, supply / 2)

        # check that the placed phase took effect
        # A tone placed from a probe whose release differs, or whose release cycle
        # still holds its peak-to-peak, is not at the worst phase, so the figure fails.
        if placed:
            probe_release = measure.read_value(folder / "final.txt", "probe_release")
            release_time = enable_edge + release * 1e-6
            if abs(release_time - probe_release) > RELEASE_AGREEMENT:
                raise measure.MeasureError(
                    f"settle falls at {release_time * 1e6:.3f} us, the probe run at {probe_release * 1e6:.3f} us, "
                    "so the tone was placed for another release")
            cycle_error = measure.release_cycle_error(time, vin, outp, outn, enable_time, pp_final, release_time)
            if abs(cycle_error) <= PP_TOLERANCE:
                raise measure.MeasureError(
                    f"the cycle that holds the release is {cycle_error * 100:+.2f} % from final, inside "
                    f"{PP_TOLERANCE * 100:g} %, so the placed phase is not the worst")
    except measure.MeasureError as error:
        sys.exit(f"post_wake: {error}")
    print(f"cm_final_v = {cm_final:.5f}")
    print(f"pp_final_mv = {pp_final * 1e3:.4f}")
    if tone_phase is not None:
        print(f"tone_phase_deg = {tone_phase:.2f}")
    if placed:
        print(f"release_cycle_pct = {cycle_error * 100:.2f}")
    print(f"t_wake_us = {wake:.2f}")
    print(f"t_release_us = {release:.3f}")


if __name__ == "__main__":
    main()
