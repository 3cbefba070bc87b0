"""Common-gate share of the side current, schematic against extracted core"""

import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "runs"))
import crossings  # noqa: E402
import edge_yield  # noqa: E402

CONFIG = crossings.CONFIG
SCRATCH = "build/cg_share/gaivo_cg_share.toml"
RUNS = "build/cg_share"
REPORT = "runs/cg_share.txt"
BENCH = {"name": "cg_share", "deck": "benches/cg_share.sp", "post": "python3 benches/post_cg_share.py"}
CORNERS = ["tt_27C_1v80", "ss_0C_1v62", "ff_70C_1v98"]
NETLISTS = {"schematic": ["--schematic"], "extracted": []}
FIGURE = re.compile(r"^([a-z0-9_]+)=(\S+)$")


class ShareError(Exception):
    pass


def parse_output(output, corners):
    """Return {corner: {figure: value}} from the lines that signoff sim printed for cg_share."""
    results, statements = {}, []
    for line in output.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("Not a sign-off."):
            statements.append(line.partition("; runs in ")[0])
            continue
        match = re.match(r"^cg_share (\S+): (.*)$", line)
        if not match or match.group(1) not in corners or match.group(1) in results:
            raise ShareError(f"unexpected line: {line[:120]}")
        figures = {}
        for item in match.group(2).split(", "):
            figure = FIGURE.match(item)
            if not figure:
                raise ShareError(f"garbled figure '{item}' at {match.group(1)}")
            try:
                figures[figure.group(1)] = float(figure.group(2))
            except ValueError:
                raise ShareError(f"garbled figure '{item}' at {match.group(1)}") from None
        results[match.group(1)] = figures
    missing = [corner for corner in corners if corner not in results]
    if missing:
        raise ShareError(f"no figures at {', '.join(missing)}")
    return results, statements


def main():
    # write the scratch configuration with the share bench added
    data = crossings.load(CONFIG)
    data.pop("name", None)
    if any(entry["name"] == BENCH["name"] for entry in data.get("bench", [])):
        sys.exit(f"cg-share: {CONFIG} already has a bench {BENCH['name']}")
    data["bench"] = data.get("bench", []) + [BENCH]
    path = ROOT / SCRATCH
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(crossings.write_toml(data, "runs/cg_share.py (make cg-share)"))
    check = subprocess.run(["signoff", "validate", SCRATCH], cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0:
        sys.exit(f"cg-share: signoff validate {SCRATCH} failed: {(check.stdout + check.stderr).strip()}")
    print(f"cg-share: wrote {SCRATCH}", flush=True)

    # run both netlists at every corner
    results, commands, sources, statements = {}, [], {}, set()
    for netlist, flags in NETLISTS.items():
        out = f"{RUNS}/{netlist}"
        command = ["signoff", "sim", SCRATCH, BENCH["name"], "--corner", ",".join(CORNERS), "-j", "1",
                   "--out", out] + flags
        commands.append(" ".join(command))
        print(f"cg-share: {' '.join(command)}", flush=True)
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print((run.stdout + run.stderr).strip(), flush=True)
        try:
            if run.returncode != 0:
                raise ShareError(f"signoff sim exited with {run.returncode}")
            results[netlist], said = parse_output(run.stdout + run.stderr, CORNERS)
            sources[netlist] = edge_yield.cell_sources(ROOT / out / "spec" / BENCH["name"], data["library"]["cells"])
        except (ShareError, edge_yield.EdgeError) as error:
            sys.exit(f"cg-share: {netlist}: {error}")
        statements.update(said)

    # the schematic run must simulate no layout, and the other one the drawn core
    drawn = [cell for cell, source in sources["extracted"].items() if source == "extracted"]
    if any(source != "schematic" for source in sources["schematic"].values()) or not drawn:
        sys.exit(f"cg-share: the runs simulated {sources}, not the schematic against the extracted core")

    # write the record
    lines = [
        f"# Written by runs/cg_share.py (make cg-share) on {datetime.date.today().isoformat()}; do not edit.",
        f"# Configuration {SCRATCH}: {CONFIG} and its included limits, with the bench {BENCH['deck']} added.",
        "# Operating point of the whole circuit as the AC testbench of the high range has it, no input signal.",
        f"# schematic: {edge_yield.describe_sources(sources['schematic'])}.",
        f"# extracted: {edge_yield.describe_sources(sources['extracted'])}.",
    ]
    lines += [f"# signoff sim said: {statement}" for statement in sorted(statements)]
    lines += [f"# {command}" for command in commands]
    lines += [
        "",
        "Currents in nA. M5 is the bottom common-gate branch, its share taken of M1; M6 is the top one,",
        "its share taken of M4, the top side's current. p and n are the two sides.",
        "",
        f"{'netlist':<10} {'corner':<12} {'side':<4} {'M1':>7} {'M5':>7} {'M5/M1 %':>8} {'M4':>7} {'M6':>7} {'M6/M4 %':>8}",
    ]
    for netlist in NETLISTS:
        for corner in CORNERS:
            figures = results[netlist][corner]
            for side in ("p", "n"):
                try:
                    row = [figures[f"{name}{side}_{unit}"] for name, unit in
                           (("i_m1", "na"), ("i_m5", "na"), ("share_m5", "pct"),
                            ("i_m4", "na"), ("i_m6", "na"), ("share_m6", "pct"))]
                except KeyError as error:
                    sys.exit(f"cg-share: {netlist} at {corner}: no figure {error}")
                lines.append(f"{netlist:<10} {corner:<12} {side:<4} {row[0]:>7.1f} {row[1]:>7.1f} {row[2]:>8.1f} "
                             f"{row[3]:>7.1f} {row[4]:>7.1f} {row[5]:>8.1f}")
    (ROOT / REPORT).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"cg-share: wrote {REPORT}")


if __name__ == "__main__":
    main()
