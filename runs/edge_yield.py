"""Band-edge yield over mismatch seeds"""

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "runs"))
import crossings  # noqa: E402

CONFIG = crossings.CONFIG
SCRATCH = "build/edge_yield/gaivo_edge_yield.toml"
RUNS = "build/edge_yield"
CROSSINGS_REPORT = "runs/crossings.txt"
REPORT = "runs/edge_yield.txt"
SAMPLES = 100
CORES = 2

# edge row: bench, figure
EDGES = {
    "f_upper_hi": ("ac_hi", "f_upper_khz"),
    "f_upper_lo": ("ac_lo", "f_upper_hz"),
}

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
CELL_HEADER = re.compile(r"^\* (\S+?)(, extracted by \S+)?$")


class EdgeError(Exception):
    pass


# corner choice

def crossing_spreads(text, bench, figure):
    """Return {crossing: (nominal, 20-seed sigma)} for one bench from the crossings' report."""
    spreads = {}
    for line in text.splitlines():
        match = re.match(rf"^(\S+) {re.escape(bench)}: (.*)$", line)
        if not match:
            continue
        corner_name, rest = match.groups()
        nominal = re.match(rf"^(?:.*, )?{re.escape(figure)}=({NUMBER})(?:,|;|$)", rest)
        spread = re.search(rf"; mismatch (?:.*, )?{re.escape(figure)}=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)", rest)
        if not nominal or not spread:
            raise EdgeError(f"{CROSSINGS_REPORT}: no {figure} figure or spread for {bench} at {corner_name}")
        if corner_name in spreads:
            raise EdgeError(f"{CROSSINGS_REPORT}: {bench} at {corner_name} is there twice")
        sigma = float(spread.group(3))
        if not sigma > 0:
            raise EdgeError(f"{CROSSINGS_REPORT}: {bench} at {corner_name} has sigma {sigma:g}")
        spreads[corner_name] = (float(nominal.group(1)), sigma)
    if not spreads:
        raise EdgeError(f"{CROSSINGS_REPORT}: no {bench} runs")
    return spreads


def limit_margins(spreads, low, high):
    """Return, against each limit, the crossings ordered by the nominal's distance in sigma, nearest first."""
    below = sorted(((nominal - low) / sigma, name) for name, (nominal, sigma) in spreads.items())
    above = sorted(((high - nominal) / sigma, name) for name, (nominal, sigma) in spreads.items())
    return [(name, margin) for margin, name in below], [(name, margin) for margin, name in above]


# statistics

def statistics(values, low, high):
    """Return mean, sigma, extremes and the mean's distance to each limit in sigma."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise EdgeError(f"values are not numbers ({error})") from None
    if array.ndim != 1 or array.size < 2:
        raise EdgeError(f"need at least 2 values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise EdgeError("values hold nan or inf")
    if not low < high:
        raise EdgeError(f"lower limit {low:g} is not below upper limit {high:g}")
    mean = float(array.mean())
    sigma = float(array.std(ddof=1))
    if not sigma > 0:
        raise EdgeError("every value is the same, so the margins in sigma are undefined")
    return {
        "count": int(array.size),
        "mean": mean,
        "sigma": sigma,
        "min": float(array.min()),
        "max": float(array.max()),
        "to_low": (mean - low) / sigma,
        "to_high": (high - mean) / sigma,
        "outside": int(np.sum((array < low) | (array > high))),
    }


# run results

def read_samples(path, row):
    """Return {sample: value} of one row from a values.csv that signoff sim wrote."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise EdgeError(f"{path}: {error}") from None
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise EdgeError(f"{path}: no row, where and value columns")
    samples = {}
    for record in records:
        if None in record or None in record.values():
            raise EdgeError(f"{path}: garbled line {record}")
        if record["row"] != row:
            continue
        where = re.fullmatch(r"\S+ sample (\d+)", record["where"] or "")
        if not where:
            raise EdgeError(f"{path}: {row} at '{record['where']}' names no sample")
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise EdgeError(f"{path}: {row} sample {where.group(1)} reads '{record['value']}'") from None
        if not math.isfinite(value):
            raise EdgeError(f"{path}: {row} sample {where.group(1)} is {value}")
        index = int(where.group(1))
        if index in samples:
            raise EdgeError(f"{path}: {row} sample {index} is there twice")
        samples[index] = value
    if not samples:
        raise EdgeError(f"{path}: no samples of {row}")
    return samples


def cell_sources(folder, cells):
    """Return {cell: 'extracted' or 'schematic'} from the cells.spice of every run folder under folder."""
    found = None
    paths = sorted(Path(folder).glob("*/cells.spice"))
    if not paths:
        raise EdgeError(f"{folder}: no run folder with a cells.spice")
    for path in paths:
        sources = {}
        for line in path.read_text().splitlines():
            header = CELL_HEADER.match(line)
            if header and header.group(1) in cells:
                if header.group(1) in sources:
                    raise EdgeError(f"{path}: {header.group(1)} is there twice")
                sources[header.group(1)] = "extracted" if header.group(2) else "schematic"
        missing = [cell for cell in cells if cell not in sources]
        if missing:
            raise EdgeError(f"{path}: no {', '.join(missing)}")
        if found is not None and sources != found:
            raise EdgeError(f"{path}: simulated other netlists than the first run folder")
        found = sources
    return found


def resolution(text):
    """Return the step of the last digit of a printed number."""
    mantissa, _, exponent = text.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return 10.0 ** (int(exponent or 0) - decimals)


def check_against_printed(stats, spread, label):
    """Fail when the seeds read back disagree with the range and sigma that signoff sim printed."""
    match = re.search(rf"({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)", spread)
    if not match:
        raise EdgeError(f"{label}: cannot read the printed spread '{spread}'")
    for name, text, read in zip(("min", "max", "sigma"), match.groups(),
                                (stats["min"], stats["max"], stats["sigma"])):
        if abs(float(text) - read) > 0.51 * resolution(text):
            raise EdgeError(f"{label}: {name} read back as {read:g}, signoff sim printed {text}")


# runs

def run_edge(data, row, bench, figure, corner_name, samples, schematic, cores, log):
    """Run one edge at one corner and return its statistics and sources."""
    spec = next(entry for entry in data["spec"] if entry["name"] == row)
    seeds_row = next((entry["name"] for entry in data["spec"] if entry.get("figure") == f"{bench}.{figure}"
                      and entry.get("samples")), None)
    if seeds_row is None:
        raise EdgeError(f"{CONFIG} has no row with samples on {bench}.{figure}")
    out = f"{RUNS}/{bench}_{corner_name}{'_schematic' if schematic else ''}"
    command = ["signoff", "sim", SCRATCH, bench, "--corner", corner_name, "--samples", str(samples),
               "-j", str(cores), "--out", out] + (["--schematic"] if schematic else [])
    log(f"edge-yield: {' '.join(command)}")
    begin = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    expected = [entry["name"] for entry in data["spec"] if entry.get("figure", "").partition(".")[0] == bench]
    parsed = crossings.parse_run(bench, corner_name, result.returncode, result.stdout + result.stderr, expected)
    if parsed["failures"]:
        raise EdgeError(f"{bench} at {corner_name}: exit {result.returncode}: " + " / ".join(parsed["failures"]))
    log(f"edge-yield: {bench} at {corner_name} done in {time.monotonic() - begin:.0f} s")

    # read every seed back
    values = read_samples(ROOT / out / "spec" / "values.csv", seeds_row)
    if sorted(values) != list(range(1, samples + 1)):
        raise EdgeError(f"{bench} at {corner_name}: samples {sorted(values)[:5]}... are not 1 to {samples}")
    stats = statistics([values[index] for index in sorted(values)], spec["min"], spec["max"])
    spreads = [text for text in parsed["mismatch"] for item in text.split(", ") if item.startswith(f"{figure}=")]
    if len(spreads) != 1:
        raise EdgeError(f"{bench} at {corner_name}: {len(spreads)} printed spreads of {figure}")
    spread = next(item for item in spreads[0].split(", ") if item.startswith(f"{figure}="))
    check_against_printed(stats, spread, f"{bench} at {corner_name}")

    stats["nominal"] = parsed["figures"].get(figure)
    stats["unit"] = spec.get("unit", "")
    stats["worst_sample"] = min(values, key=lambda index: min(values[index] - spec["min"], spec["max"] - values[index]))
    stats["command"] = " ".join(command)
    cells = data["library"]["cells"]
    stats["sources"] = cell_sources(ROOT / out / "spec" / bench, cells)
    stats["statements"] = parsed["statements"]
    return stats


def describe_sources(sources):
    extracted = [cell for cell, source in sources.items() if source == "extracted"]
    schematic = [cell for cell, source in sources.items() if source == "schematic"]
    parts = []
    if extracted:
        parts.append(f"the extracted layout of {', '.join(extracted)}")
    if schematic:
        parts.append(f"the schematic of {', '.join(schematic)}")
    return " and ".join(parts)


def scratch_configuration(corner_names):
    """Write the scratch configuration with the chosen crossings added, and return it."""
    data = crossings.load(CONFIG)
    data.pop("name", None)
    known = {entry["name"] for entry in data.get("corner", [])}
    added = [entry for entry in crossings.CROSSINGS if entry["name"] in corner_names and entry["name"] not in known]
    unknown = set(corner_names) - known - {entry["name"] for entry in added}
    if unknown:
        raise EdgeError(f"no corner {', '.join(sorted(unknown))} in {CONFIG} or runs/crossings.py")
    data["corner"] = data.get("corner", []) + added
    path = ROOT / SCRATCH
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(crossings.write_toml(data, "runs/edge_yield.py (make edge-yield)"))
    result = subprocess.run(["signoff", "validate", SCRATCH], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise EdgeError(f"signoff validate {SCRATCH} failed: {(result.stdout + result.stderr).strip()}")
    return data


def main():
    parser = argparse.ArgumentParser(description="band-edge yield over mismatch seeds at the worst crossings")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic of every block")
    parser.add_argument("--edges", default=",".join(EDGES), help="edge rows, with commas between them")
    parser.add_argument("--corners", help="these corners in place of the two worst crossings of each edge")
    parser.add_argument("--cores", type=int, default=CORES, choices=range(1, 9))
    parser.add_argument("--report", default=REPORT)
    arguments = parser.parse_args()
    edges = arguments.edges.split(",")
    if any(edge not in EDGES for edge in edges) or arguments.samples < 2:
        parser.error(f"edges come from {', '.join(EDGES)} and samples must be at least 2")
    started = time.monotonic()

    try:
        # pick each edge's worst crossing against either limit
        text = (ROOT / CROSSINGS_REPORT).read_text()
        limits = {entry["name"]: (entry["min"], entry["max"]) for entry in crossings.load(CONFIG)["spec"]
                  if entry["name"] in EDGES}
        choice, plan = [], []
        for edge in edges:
            bench, figure = EDGES[edge]
            low, high = limits[edge]
            below, above = limit_margins(crossing_spreads(text, bench, figure), low, high)
            choice.append((edge, low, high, below, above))
            corners = arguments.corners.split(",") if arguments.corners else [below[0][0], above[0][0]]
            for corner_name in dict.fromkeys(corners):
                plan.append((edge, corner_name))
        data = scratch_configuration({corner_name for _, corner_name in plan})
        print(f"edge-yield: wrote {SCRATCH}; {len(plan)} runs of {arguments.samples} seeds, one at a time", flush=True)

        # run every edge at its corners
        results = {}
        for edge, corner_name in plan:
            bench, figure = EDGES[edge]
            results[(edge, corner_name)] = run_edge(data, edge, bench, figure, corner_name, arguments.samples,
                                                    arguments.schematic, arguments.cores,
                                                    lambda line: print(line, flush=True))
    except (EdgeError, OSError, KeyError) as error:
        sys.exit(f"edge-yield: {error}")

    # write the record
    sources = {describe_sources(stats["sources"]) for stats in results.values()}
    statements = sorted({line for stats in results.values() for line in stats["statements"]})
    invocation = "make edge-yield" + (f" EDGE_YIELD_FLAGS='{' '.join(sys.argv[1:])}'" if sys.argv[1:] else "")
    lines = [
        f"# Written by runs/edge_yield.py ({invocation}) on {datetime.date.today().isoformat()}; do not edit.",
        f"# Configuration {SCRATCH}: {CONFIG} and its included limits, with the crossing corners below added.",
        f"# Figures come from {' / '.join(sorted(sources))}.",
        f"# Each run is the default fixed draw of signoff sim, samples 1 to {arguments.samples}, "
        f"{arguments.cores} at a time; {time.monotonic() - started:.0f} s in all.",
    ]
    lines += [f"# signoff sim said: {statement}" for statement in statements]
    lines += [
        "",
        "## corners",
        f"The corners come from {CROSSINGS_REPORT}: for each edge, the crossing whose nominal edge lies the fewest",
        "20-seed sigmas above the lower limit, and the one that lies the fewest below the upper limit.",
    ]
    for edge, low, high, below, above in choice:
        for word, limit, order in (("lower", low, below), ("upper", high, above)):
            ranked = ", ".join(f"{name} {margin:.2f}" for name, margin in order[:3])
            lines.append(f"{edge}, {word} limit {limit:g}: {ranked} sigma")
    if arguments.corners:
        lines.append(f"These runs used the corners {arguments.corners} in place of that choice.")
    lines += [
        "",
        "## spread",
        "Margins are the distance of the mean to each limit in sigma (sample sigma, n-1).",
        "",
        f"{'edge':<11} {'unit':<4} {'corner':<12} {'seeds':>5} {'nominal':>9} {'mean':>9} {'sigma':>8} {'min':>9} {'max':>9} "
        f"{'to lower':>9} {'to upper':>9} {'outside':>7}  worst seed",
    ]
    for (edge, corner_name), stats in results.items():
        nominal = f"{stats['nominal']:.4g}" if stats["nominal"] is not None else "-"
        lines.append(
            f"{edge:<11} {stats['unit']:<4} {corner_name:<12} {stats['count']:>5} {nominal:>9} {stats['mean']:>9.4g} {stats['sigma']:>8.3g} "
            f"{stats['min']:>9.4g} {stats['max']:>9.4g} {stats['to_low']:>9.2f} {stats['to_high']:>9.2f} "
            f"{stats['outside']:>7}  sample {stats['worst_sample']}")
    lines += ["", "## commands"]
    lines += [stats["command"] for stats in results.values()]
    (ROOT / arguments.report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[lines.index("## spread"):]))
    print(f"edge-yield: wrote {arguments.report}")


if __name__ == "__main__":
    main()
