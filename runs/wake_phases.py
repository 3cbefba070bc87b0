"""Wake-up against the tone's phase at the enable edge"""

import argparse
import datetime
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CONFIG = "signoff/gaivo.toml"
BENCH = "wake"
CORNER = "tt_27C_1v80"
REPORT = "runs/wake_phase.txt"
LIMIT_US = 300
PHASES = list(range(0, 360, 10))

# A tone_phase of -1 lets the deck place the tone itself, as the sign-off runs it.
PLACED = -1

FIGURES = re.compile(rf"^{BENCH} {CORNER} tone_phase=(-?[0-9.]+): (.*)$")


class PhaseError(Exception):
    pass


def parse(output):
    """Return the figures of each tone_phase value that signoff sim printed."""
    runs = {}
    for line in output.splitlines():
        match = FIGURES.match(line.strip())
        if not match:
            continue
        phase = float(match.group(1))
        if phase in runs:
            raise PhaseError(f"tone_phase={phase:g} is printed twice")
        figures = {}
        for item in match.group(2).split(", "):
            name, equals, value = item.partition("=")
            try:
                figures[name] = float(value) if equals else None
            except ValueError:
                figures[name] = None
        runs[phase] = figures
    return runs


def figure(runs, phase, name):
    value = runs.get(phase, {}).get(name)
    if value is None:
        raise PhaseError(f"tone_phase={phase:g} printed no {name}")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/signoff/wake_phases", help="signoff sim run folder")
    parser.add_argument("-j", type=int, default=2, help="simulations at a time")
    arguments = parser.parse_args()

    # run the placed tone and every fixed phase in one call
    values = ",".join(str(phase) for phase in [PLACED] + PHASES)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--at", f"tone_phase={values}",
               "-j", str(arguments.j), "--out", arguments.out]
    print(f"wake_phases: {' '.join(command)}", flush=True)
    start = time.monotonic()
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line.rstrip("\n"))
    status = process.wait()
    minutes = (time.monotonic() - start) / 60
    output = "\n".join(lines)

    # collect each phase's figures
    runs = parse(output)
    rows, failures = [], []
    for phase in PHASES:
        try:
            rows.append((phase, figure(runs, phase, "t_release_us"), figure(runs, phase, "t_wake_us")))
        except PhaseError as error:
            failures.append(str(error))
    try:
        placed_phase = figure(runs, PLACED, "tone_phase_deg")
        placed_release = figure(runs, PLACED, "t_release_us")
        placed_wake = figure(runs, PLACED, "t_wake_us")
        placed_cycle = figure(runs, PLACED, "release_cycle_pct")
    except PhaseError as error:
        failures.append(str(error))
        placed_wake = None

    # pick the sweep's worst against the limit
    summary = []
    if rows:
        worst = rows[measure.worst_against_limits([row[2] for row in rows], maximum=LIMIT_US)]
        summary.append(f"sweep worst: {worst[2]:.2f} us at {worst[0]} deg, release at {worst[1]:.3f} us")
    if placed_wake is not None:
        summary.append(f"placed: {placed_wake:.2f} us at {placed_phase:.2f} deg, release at {placed_release:.3f} us, "
                       f"release cycle {placed_cycle:+.2f} % from final")
    if rows and placed_wake is not None:
        summary.append(f"placed minus sweep worst: {placed_wake - worst[2]:+.2f} us")

    # write the record, failures too
    stamp = datetime.date.today().isoformat()
    source = next((line.strip() for line in lines if line.startswith("Not a sign-off.")), "no source line printed")
    record = [
        f"# Written by runs/wake_phases.py (make wake-phases) on {stamp}; do not edit.",
        f"# Wake-up (t_wake_us) and release of settle (t_release_us) at {CORNER} against the tone's phase",
        "# at the enable edge, and the phase that the wake bench places itself (tone_phase = -1).",
        "# Circuit: extracted core (gaivo_ota, gaivo_bias, gaivo_cmfb) with the schematic capacitor network",
        f"# and settle switches. signoff sim said: {source}",
        f"# Command: {' '.join(command)}",
        f"# Exit status {status}, {minutes:.1f} min, {len(failures)} failures.",
        "",
        "## phases",
        "phase_deg t_release_us t_wake_us",
    ]
    record += [f"{phase:9d} {release:12.3f} {wake:9.2f}" for phase, release, wake in rows]
    record += ["", "## summary"] + summary
    if failures:
        record += ["", "## failures"] + failures
    record += ["", "## signoff sim output"] + lines
    (ROOT / REPORT).write_text("\n".join(record) + "\n")

    for line in summary:
        print(f"wake_phases: {line}")
    print(f"wake_phases: wrote {REPORT}, {len(failures)} failures, {minutes:.1f} min")
    if status != 0 or failures:
        sys.exit(f"wake_phases: signoff sim exit status {status}, {len(failures)} failures")


if __name__ == "__main__":
    main()
