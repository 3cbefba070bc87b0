"""Flow report reader tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402

ROUTE = CASES / "flow_route.log"
CELLS = CASES / "flow_report.log"
SLOW = CASES / "flow_timing_slow.rpt"
FAST = CASES / "flow_timing_fast.rpt"


def edited(tmp_path, case, old, new):
    text = case.read_text()
    assert old in text
    path = tmp_path / case.name
    path.write_text(text.replace(old, new))
    return path


# route violations

def test_route_takes_final_count():
    # The counts run 12, 2 and 3, so the final one is neither the first, the largest nor the smallest.
    violations = flow_report.route_violations(ROUTE.read_text())
    print(f"route_violations: {violations}")
    assert violations == 3


@pytest.mark.parametrize("old, new, message", [
    ("[INFO DRT-0198] Complete detail routing.\n", "", "did not complete"),
    ("Number of violations = 3.", "Number of violations = three.", "unreadable violation count"),
    ("Number of violations = 3.", "Number of violations = -3.", "unreadable violation count"),
])
def test_route_garbled(tmp_path, old, new, message):
    path = edited(tmp_path, ROUTE, old, new)
    with pytest.raises(ReportError, match=message):
        flow_report.route_violations(path.read_text())


def test_route_without_counts():
    with pytest.raises(ReportError, match="no violation count"):
        flow_report.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# cell usage

def test_cells_leave_out_fill_and_tap():
    count, area = flow_report.cell_usage(CELLS.read_text())
    print(f"cells: {count}, {area:.2f} um2")
    assert count == 93
    assert area == pytest.approx(2409.82 - 1323.77 - 37.54, abs=1e-6)


@pytest.mark.parametrize("old, new, message", [
    ("Cell type report:", "Cell usage:", "found 0"),
    ("  Total                                   335    2409.82\n", "", "no Total row"),
    ("2409.82", "24o9.82", "Total area"),
    ("    51    ", "    5l    ", "unreadable count"),
    ("  Inverter                                 10      37.54\n",
     "  Inverter                                 10\n", "unreadable row"),
    ("Report metrics", "Cell type report:\n  Total  1  1.0\nReport metrics", "found 2"),
])
def test_cells_garbled(tmp_path, old, new, message):
    path = edited(tmp_path, CELLS, old, new)
    with pytest.raises(ReportError, match=message):
        flow_report.cell_usage(path.read_text())


# corner timing

@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_corners_in_either_order(order):
    result = flow_report.figures(ROUTE, CELLS, order)
    print(f"timing in order {[path.name for path in order]}: {result}")
    assert result["setup_slack_slow_ns"] == pytest.approx(7996.5405, abs=1e-9)
    assert result["hold_slack_slow_ns"] == pytest.approx(-0.0412, abs=1e-9)
    assert result["setup_slack_fast_ns"] == pytest.approx(7998.7905, abs=1e-9)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.1591, abs=1e-9)


@pytest.mark.parametrize("case, old, new, message", [
    (SLOW, "__ss_100C_1v60", "__ff_n40C_1v95", "corner slow was timed with"),
    (FAST, "corner = fast", "corner = typical", "unknown corner"),
    (SLOW, "corner = slow\n", "", "corner: expected one line, found 0"),
    (FAST, "worst slack min 0.1591\n", "", "hold slack: expected one line, found 0"),
    (SLOW, "worst slack max 7996.5405", "worst slack max 7996.54O5", "not a number"),
    (SLOW, "worst slack max 7996.5405", "worst slack max INF", "not finite"),
    (FAST, "worst slack min 0.1591", "worst slack min 0.1591\nworst slack min 0.2", "found 2"),
    (FAST, "== end check_setup", "Warning: There are 2 unconstrained endpoints.\n== end check_setup",
     "check_setup is not clean"),
    (SLOW, "== end check_setup\n", "", "no check_setup section"),
])
def test_timing_garbled(tmp_path, case, old, new, message):
    path = edited(tmp_path, case, old, new)
    reports = [path, FAST] if case == SLOW else [SLOW, path]
    with pytest.raises(ReportError, match=message):
        flow_report.figures(ROUTE, CELLS, reports)


def test_corner_missing():
    with pytest.raises(ReportError, match="no timing report for the fast corner"):
        flow_report.figures(ROUTE, CELLS, [SLOW])


def test_corner_twice():
    with pytest.raises(ReportError, match="timed twice"):
        flow_report.figures(ROUTE, CELLS, [SLOW, FAST, SLOW])


# command line

def run_reader(*args):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "flow_report.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_command_prints_figures():
    done = run_reader("--route-log", ROUTE, "--cell-log", CELLS, FAST, SLOW)
    print(done.stdout)
    assert done.returncode == 0
    assert done.stdout.splitlines() == [
        "route_violations = 3",
        "setup_slack_slow_ns = 7996.5405",
        "hold_slack_slow_ns = -0.0412",
        "setup_slack_fast_ns = 7998.7905",
        "hold_slack_fast_ns = 0.1591",
        "cell_count = 93",
        "area_um2 = 1048.5100",
    ]


def test_command_missing_report(tmp_path):
    done = run_reader("--route-log", tmp_path / "5_2_route.log", "--cell-log", CELLS, SLOW, FAST)
    print(done.stderr)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "cannot read" in done.stderr
