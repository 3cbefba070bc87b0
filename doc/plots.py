"""Datasheet plots from the whole sign-off run (make plots)"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

RUN = ROOT / "build" / "signoff" / "gaivo" / "spec"
TYPICAL = "tt_27C_1v80"
CORNERS = ["tt_27C_1v80", "ss_0C_1v62", "ff_70C_1v98"]
SOURCE = "extracted core, signoff run signoff/gaivo.toml"


def run_file(bench, corner, name):
    path = RUN / bench / corner / name
    if not path.is_file():
        raise measure.MeasureError(f"{path.relative_to(ROOT)} is missing; run make signoff first")
    return path


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)
    plt.close(figure)
    print(f"plots: wrote doc/{name}")


def plot_gain():
    # draw both ranges at every corner
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for bench, style in (("ac_hi", "-"), ("ac_lo", "--")):
        for corner in CORNERS:
            frequency, (transfer,) = measure.read_table(run_file(bench, corner, "ac.txt"), ["transfer"])
            range_name = "high" if bench == "ac_hi" else "low"
            axis.semilogx(frequency, 20 * np.log10(np.abs(transfer)), style, label=f"{range_name}, {corner}")
    axis.set_xlim(0.1, 1e6)
    axis.set_ylim(-20, 30)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.set_title(f"Gain, {SOURCE}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "gain.png")


def plot_noise():
    # input-referred density at every corner
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        frequency, (density,) = measure.read_table(run_file("noise_hi", corner, "noise.txt"), ["inoise_spectrum"])
        axis.loglog(frequency, density * 1e9, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/√Hz)")
    axis.set_title(f"Input-referred noise, high range, {SOURCE}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "noise.png")


def plot_wake():
    # outputs from power-down to a settled tone
    time, (outp, outn, settle) = measure.read_table(run_file("wake", TYPICAL, "wake.txt"),
                                                    ["v(outp)", "v(outn)", "v(settle)"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    top.plot(time * 1e6, (outp + outn) / 2, label="output common mode")
    top.plot(time * 1e6, settle / 2, label="settle / 2")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=8)
    top.set_title(f"Wake-up from power-down, {TYPICAL}, {SOURCE}", fontsize=9)
    bottom.plot(time * 1e6, (outp - outn) * 1e3)
    bottom.set_ylabel("differential output (mV)")
    bottom.set_xlabel("time (µs), enable at 20 µs")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    save(figure, "wake.png")


def plot_cmrr():
    # one point for each mismatch seed
    with open(run_file(".", ".", "values.csv"), newline="") as handle:
        values = [float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "cmrr"]
    if len(values) != 20:
        raise measure.MeasureError(f"values.csv holds {len(values)} CMRR seeds, expected 20")
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    axis.plot(range(1, 21), values, "o")
    axis.axhline(70, color="gray", linestyle="--", label="70 dB")
    axis.axhline(float(np.median(values)), color="tab:green", linestyle=":",
                 label=f"median {np.median(values):.1f} dB")
    axis.set_xticks(range(1, 21))
    axis.set_xlabel("mismatch seed")
    axis.set_ylabel("CMRR at 1 kHz (dB)")
    axis.set_title(f"CMRR over 20 seeds, {TYPICAL}, {SOURCE}", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "cmrr.png")


def main():
    try:
        plot_gain()
        plot_noise()
        plot_wake()
        plot_cmrr()
    except (OSError, measure.MeasureError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
