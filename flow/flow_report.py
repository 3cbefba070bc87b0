#!/usr/bin/env python3
"""Sequencer flow figures"""

import argparse
import math
import re
import sys
from pathlib import Path

CORNER_LIBERTY = {"slow": "__ss_", "fast": "__ff_"}

# Physical-only rows of the cell type report, left out of the standard cell figures
PHYSICAL_ONLY = ("Fill cell", "Tap cell", "Endcap cell")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not finite")
    return value


def route_violations(text):
    # The detailed router logs a count after every iteration. Only the one
    # before its completion message is final.
    done = re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", text, re.M)
    if not done:
        raise ReportError("route log: detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (.*)$", text[: done.start()], re.M)
    if not counts:
        raise ReportError("route log: no violation count before completion")
    match = re.fullmatch(r"(\d+)\.", counts[-1].strip())
    if not match:
        raise ReportError(f"route log: unreadable violation count '{counts[-1].strip()}'")
    return int(match.group(1))


def cell_usage(text):
    starts = [match.end() for match in re.finditer(r"^Cell type report:.*\n", text, re.M)]
    if len(starts) != 1:
        raise ReportError(f"cell log: expected one cell type report, found {len(starts)}")

    # Read rows until the first line that is not indented
    rows = {}
    for line in text[starts[0]:].splitlines():
        if not line.startswith("  "):
            break
        match = re.fullmatch(r"\s+(\S.*?)\s+(\S+)\s+(\S+)\s*", line)
        if not match:
            raise ReportError(f"cell log: unreadable row '{line.strip()}'")
        name, count, area = match.groups()
        if not re.fullmatch(r"\d+", count):
            raise ReportError(f"cell log: unreadable count in '{line.strip()}'")
        if name in rows:
            raise ReportError(f"cell log: row '{name}' appears twice")
        rows[name] = (int(count), parse_number(area, f"cell log, {name} area"))

    if "Total" not in rows:
        raise ReportError("cell log: the cell type report has no Total row")
    count, area = rows["Total"]
    for name in PHYSICAL_ONLY:
        if name in rows:
            count -= rows[name][0]
            area -= rows[name][1]
    if count <= 0 or area <= 0:
        raise ReportError(f"cell log: {count} standard cells in {area:.2f} um2 after fill and tap")
    return count, area


def single(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0].strip()


def corner_timing(text, name):
    corner = single(r"^corner = (.*)$", text, f"{name}, corner")
    if corner not in CORNER_LIBERTY:
        raise ReportError(f"{name}: unknown corner '{corner}'")
    liberty = single(r"^liberty = (.*)$", text, f"{name}, liberty")
    if CORNER_LIBERTY[corner] not in liberty:
        raise ReportError(f"{name}: corner {corner} was timed with {liberty}")

    # Every port and endpoint must be constrained
    check = re.search(r"^== check_setup\n(.*?)^== end check_setup$", text, re.M | re.S)
    if not check:
        raise ReportError(f"{name}: no check_setup section")
    if check.group(1).strip():
        first = check.group(1).strip().splitlines()[0]
        raise ReportError(f"{name}: check_setup is not clean: {first}")

    setup = single(r"^worst slack max (.*)$", text, f"{name}, worst setup slack")
    hold = single(r"^worst slack min (.*)$", text, f"{name}, worst hold slack")
    return corner, {
        "setup": parse_number(setup, f"{name}, setup slack"),
        "hold": parse_number(hold, f"{name}, hold slack"),
    }


def figures(route_log, cell_log, timing_reports):
    timing = {}
    for path in timing_reports:
        corner, slacks = corner_timing(read_text(path), str(path))
        if corner in timing:
            raise ReportError(f"{path}: corner {corner} is timed twice")
        timing[corner] = slacks
    for corner in CORNER_LIBERTY:
        if corner not in timing:
            raise ReportError(f"no timing report for the {corner} corner")

    count, area = cell_usage(read_text(cell_log))
    result = {"route_violations": route_violations(read_text(route_log))}
    for corner in CORNER_LIBERTY:
        result[f"setup_slack_{corner}_ns"] = timing[corner]["setup"]
        result[f"hold_slack_{corner}_ns"] = timing[corner]["hold"]
    result["cell_count"] = count
    result["area_um2"] = area
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True, help="log of the detailed routing step")
    parser.add_argument("--cell-log", required=True, help="log of the final report step")
    parser.add_argument("timing", nargs="+", help="one timing report for each Liberty corner")
    args = parser.parse_args(argv)

    try:
        result = figures(args.route_log, args.cell_log, args.timing)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
