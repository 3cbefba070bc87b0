# Sequencer d_cosim timing

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE_DECK = ROOT / "tests" / "cases" / "seq_cosim.sp"
LIBRARY = ROOT / "build" / "rtl" / "gaivo_seq_cosim.so"
MODEL_CARD = ROOT / "build" / "rtl" / "gaivo_seq_cosim.spice"

KIT_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Clock period of the case deck and the allowed error of every edge. The
# output path adds well under 0.1 us, and a lost or extra cycle moves 10 us.
CYCLE_US = 10.0
TOLERANCE_US = 0.5

MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def kit_header():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the SKY130 models cannot be found")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    lines = [
        "* tt models at 27 C and 1.8 V",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in KIT_FILES:
        path = combined / name
        if not path.is_file():
            pytest.fail(f"missing kit model file {path}")
        lines.append(f".include {path}")
    lines += [".option seed=1", ".temp 27", ".param vdd=1.8"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def edges(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    for built in (LIBRARY, MODEL_CARD):
        if not built.is_file():
            pytest.fail(f"{built.relative_to(ROOT)} is missing, run make seq-cosim first")

    # Write the wrapper deck and the init file
    work = tmp_path_factory.mktemp("seq_cosim")
    (work / ".spiceinit").write_text(SPICE_INIT)
    wrapper = work / "wrapper.sp"
    wrapper.write_text(kit_header() + f".include {CASE_DECK}\n.end\n")

    # Run from the project root, which the case deck's include expects
    print(f"running ngspice on {CASE_DECK.relative_to(ROOT)} in {work}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(work))
    result = subprocess.run(
        [ngspice, "-b", str(wrapper)],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    print(f"ngspice finished with code {result.returncode}, log in {work / 'run.log'}")

    # Reject a run whose library did not load
    assert result.returncode == 0, f"ngspice failed:\n{log[-3000:]}"
    assert "d_cosim failed" not in log and "Cannot open shared library" not in log, (
        f"the sequencer library did not load:\n{log[-3000:]}"
    )
    for line in log.splitlines():
        if "failed!" in line:
            print(f"  {line.strip()}")

    # Collect the measures in microseconds
    times = {}
    for line in log.splitlines():
        match = MEASURE_LINE.match(line)
        if match and re.match(r"(settle|boost)_(fall|rise)_\d+$", match.group(1)):
            times[match.group(1)] = float(match.group(2)) * 1e6
    for name in sorted(times):
        print(f"  {name} = {times[name]:.3f} us")
    return times


def check(edges, name, expected_us):
    assert name in edges, f"{name} was not printed"
    measured = edges[name]
    print(f"{name}: {measured:.3f} us, expected {expected_us:.3f} us")
    assert abs(measured - expected_us) < TOLERANCE_US, (
        f"{name} at {measured:.3f} us, expected {expected_us:.3f} us"
    )


def test_reset_at_start(edges):
    assert "settle_rise_1" in edges, "settle_rise_1 was not printed"
    assert edges["settle_rise_1"] < 1.0, "settle is not high from the start of reset"


def test_count_6_high_range(edges):
    # ready at 20 us, release seen on the edge at 45 us, six steps of one cycle
    check(edges, "settle_fall_1", 105.0)
    check(edges, "boost_fall_1", 65.0)
    cycles = (edges["settle_fall_1"] - 20.0) / CYCLE_US
    print(f"settle falls {cycles:.2f} cycles after ready")
    assert 8.0 < cycles < 9.0


def test_ready_fall_restarts(edges):
    check(edges, "settle_rise_2", 150.0)
    check(edges, "settle_rise_3", 250.0)
    check(edges, "settle_rise_5", 1100.0)


def test_count_0(edges):
    # boost drops on the first edge after the synchronised release, and settle
    # four steps later, because a count under four holds settle for four steps
    check(edges, "boost_fall_2", 205.0)
    check(edges, "settle_fall_2", 245.0)


def test_count_1(edges):
    # boost falls on the first step because the count is shorter than four
    check(edges, "boost_fall_3", 305.0)
    check(edges, "settle_fall_3", 345.0)


def test_range_change_restarts(edges):
    # range falls at 350 us and rises at 1850 us, each seen after two flops
    check(edges, "settle_rise_4", 375.0)
    check(edges, "settle_rise_6", 1875.0)

    # count 2 in the high range after the second restart, held for four steps
    check(edges, "boost_fall_6", 1885.0)
    check(edges, "settle_fall_6", 1925.0)


def test_low_range_step_is_16_cycles(edges):
    # count 1 after the restart at 375 us: one cycle to start, then four steps
    check(edges, "settle_fall_4", 1025.0)
    check(edges, "boost_fall_4", 385.0)
    step = ((edges["settle_fall_4"] - edges["settle_rise_4"]) / CYCLE_US - 1) / 4
    print(f"one low-range step lasts {step:.2f} cycles")
    assert abs(step - 16) < 0.1

    # count 2 from ready at 1130 us: boost falls on the first step, four ahead
    check(edges, "boost_fall_5", 1155.0)
    check(edges, "settle_fall_5", 1795.0)
    lead = (edges["settle_fall_5"] - edges["boost_fall_5"]) / CYCLE_US
    print(f"boost leads settle by {lead:.2f} cycles in the low range")
    assert abs(lead - 64) < 0.1
