"""Record a run outside the sign-off to runs/BENCH.txt"""

import datetime
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = "tt_27C_1v80"
CORNERS = ["tt_27C_1v80", "ss_0C_1v62", "ff_70C_1v98"]

# bench: configuration, source of the blocks, runs as (corner, samples), what it records
RECORDS = {
    "range_change": ("runs/records.toml", "schematic", [(TYPICAL, 0)],
                     "1 kHz gain from 300 us to 1.3 ms after range rises from the low to the high range while enabled"),
    "supply_step_quiet": ("runs/records.toml", "schematic", [(corner, 0) for corner in CORNERS],
                          "1 kHz gain 1 to 2 ms after a 50 mV supply step down with the reference's gate supply held"
                          " at its starting level, so that the reference current falls with the step"),
    "psrr": ("signoff/gaivo.toml", "extracted core", [(corner, 0) for corner in CORNERS] + [(TYPICAL, 20)],
             "supply rejection at 1 kHz in both ranges, to the differential output and to the output common mode"),
    "seq_ripple": ("runs/records_extracted.toml", "extracted core, sequencer as the kit's hd cells", [(TYPICAL, 0)],
                   "output ripple at the clock rate from the sequencer cells, supply through 10 Ohm with 100 pF"),
    "thd_lo": ("runs/records_extracted.toml", "extracted core", [(corner, 0) for corner in CORNERS],
               "distortion of a 5 mVpp 100 Hz tone, harmonics 2 to 5, low range"),
    "thd_hi": ("runs/records_extracted.toml", "extracted core",
               [(corner, 0, "input_pp=20m,40m,60m") for corner in CORNERS],
               "gain, distortion (harmonics 2 to 5) and output swing of a 1 kHz tone of 20 to 60 mVpp, high range"),
    "noise_lo": ("runs/records_extracted.toml", "extracted core, .noise", [(corner, 0) for corner in CORNERS],
                 "input noise 1 Hz to 500 Hz and supply current at the operating point, low range"),
}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in RECORDS:
        sys.exit(f"usage: record.py {'|'.join(RECORDS)}")
    bench = sys.argv[1]
    config, source, runs, about = RECORDS[bench]

    # run the bench and keep every line it prints
    stamp = datetime.date.today().isoformat()
    lines = [
        f"# Written by runs/record.py {bench} (make runs) on {stamp}; do not edit.",
        f"# {about}, {source}, signoff sim with {config}",
    ]
    failed = 0
    for corner, samples, *at in runs:
        command = ["signoff", "sim", config, bench, "--corner", corner] + (["--samples", str(samples)] if samples else [])
        command += ["--at", at[0]] if at else []
        print(f"record: {' '.join(command)}", flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output = (result.stdout + result.stderr).strip()
        print(output)
        failed += result.returncode != 0

        # keep failures too
        lines += [f"# {' '.join(command)}: exit status {result.returncode}", output]

    (ROOT / "runs" / f"{bench}.txt").write_text("\n".join(lines) + "\n")
    print(f"record: wrote runs/{bench}.txt")
    if failed:
        sys.exit(f"record: {failed} of {len(runs)} runs failed")


if __name__ == "__main__":
    main()
