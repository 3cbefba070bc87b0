# Sequencer as sky130_fd_sc_hd cells: generator and timing

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import seq_cells  # noqa: E402
from seq_cells import NetlistError  # noqa: E402
from test_seq_cosim import SPICE_INIT, kit_header  # noqa: E402

ROUTED = CASES / "seq_cells_routed.v"
SPEF = CASES / "seq_cells_routed.spef"
CELLS = ROOT / "rtl" / "gaivo_seq_cells.spice"
SEQUENCER = ROOT / "benches" / "sequencer_cells.spice"
CASE_DECK = CASES / "seq_cells.sp"

MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def kit_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the kit's cells cannot be found")
    path = Path(pdk_root) / seq_cells.KIT_CELLS
    if not path.is_file():
        pytest.fail(f"missing {path}")
    return path


def generate(verilog_text, spef_text):
    module, ports, instances = seq_cells.read_netlist(verilog_text)
    capacitance, unrouted = seq_cells.read_spef_capacitance(spef_text)
    pins = seq_cells.read_kit_pins(kit_library().read_text(), {cell for cell, _, _ in instances})
    return seq_cells.write_subcircuit(module, ports, instances, pins, capacitance, unrouted, "test case")


def edited(case, old, new):
    text = case.read_text()
    assert old in text
    return text.replace(old, new)


# generator

def test_generator_known_netlist():
    text = generate(ROUTED.read_text(), SPEF.read_text())
    print(text)
    lines = text.splitlines()
    assert lines[0] == "* GAIVO sequencer as sky130_fd_sc_hd cells"
    assert ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in lines
    assert ".subckt gaivo_seq_cells vddl vss clk range count0 count1 count2 count3 ready settle boost" in lines

    # kit pin order, supplies, ports and an escaped bus bit
    assert "xstep_0__dffe_pn0p n_clknet_0_clk n_000 ready vss vss vddl vddl n_step_0 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "x010 count2 range vss vss vddl vddl n_000 sky130_fd_sc_hd__nand2_1" in lines
    assert "x012 n_net count1 count3 vss vss vddl vddl boost sky130_fd_sc_hd__and3_2" in lines

    # open and unrouted outputs
    assert "x011 count0 n_step_0 vss vss vddl vddl n_001 n_002 sky130_fd_sc_hd__ha_1" in lines
    assert ("xstep_0__dffe_pn0p__1 vss vss vddl vddl n_net xstep_0__dffe_pn0p__1_lo_open "
            "sky130_fd_sc_hd__conb_1") in lines

    # routed capacitance in fF, none for the unrouted sum
    assert "cn_clknet_0_clk n_clknet_0_clk vss 7.7000f" in lines
    assert "cn_step_0 n_step_0 vss 3.1000f" in lines
    assert "cclk clk vss 4.0000f" in lines
    assert "ccount3 count3 vss 1.2000f" in lines
    assert not any(line.startswith("cn_002 ") for line in lines)
    assert lines[-1] == ".ends gaivo_seq_cells"


def test_generator_spef_unit():
    text = generate(ROUTED.read_text(), edited(SPEF, "*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert "cn_clknet_0_clk n_clknet_0_clk vss 0.0077f" in text.splitlines()


@pytest.mark.parametrize("old, new, message", [
    (".Y(_000_));", ".Y(_000_)) garbage;", "unreadable statement"),
    (".A(count[2]),", ".A(count[2]) extra,", "unreadable connection"),
    (".B(range),", ".B(ranges),", "undeclared net"),
    (".B(count[1]),", "", "input pin B of sky130_fd_sc_hd__and3_2 is not connected"),
    ("sky130_fd_sc_hd__inv_1 _013_", "sky130_fd_sc_hd__inv_77 _013_", "has no sky130_fd_sc_hd__inv_77"),
    (" input rst_n;\n", "", "undeclared net"),
    ("module gaivo_seq (", "module other_block (", "not gaivo_seq"),
    ("endmodule", "", "does not end with endmodule"),
])
def test_generator_garbled_netlist(old, new, message):
    with pytest.raises(NetlistError, match=message):
        generate(edited(ROUTED, old, new), SPEF.read_text())


@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 PF", "*C_UNIT one PF", "C_UNIT"),
    ("*D_NET *5 0.0077", "*D_NET *5 lots", "not a number"),
    ("*D_NET *5 0.0077", "*D_NET *5 -0.0077", "negative"),
    ("*5 clknet_0_clk\n", "", "no capacitance for net clknet_0_clk"),
    ("*D_NET *5 0.0077", "*D_NOTE *5 0.0077", "no wire for net clknet_0_clk"),
])
def test_generator_garbled_spef(old, new, message):
    with pytest.raises(NetlistError, match=message):
        generate(ROUTED.read_text(), edited(SPEF, old, new))


def test_generator_missing_flow(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "seq_cells.py"), str(tmp_path),
                             "--out", str(tmp_path / "cells.spice")], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "run make flow first" in result.stderr
    assert not (tmp_path / "cells.spice").exists()


def test_committed_netlist_names_its_source():
    head = CELLS.read_text().splitlines()[:8]
    print("\n".join(head))
    assert head[0] == "* GAIVO sequencer as sky130_fd_sc_hd cells"
    assert any("flow/seq_cells.py" in line for line in head)
    assert any("flow/run_flow.sh" in line and "make flow" in line for line in head)
    assert any("sky130hd" in line for line in head) and any("gaivo_seq" in line for line in head)


# timing of the committed netlist



@pytest.fixture(scope="module")
def edges(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    work = tmp_path_factory.mktemp("seq_cells")
    (work / ".spiceinit").write_text(SPICE_INIT)

    # Fill in the kit path that signoff expands and ngspice does not
    cells = work / "gaivo_seq_cells.spice"
    cells.write_text(CELLS.read_text().replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "")))
    sequencer = SEQUENCER.read_text().replace(".include rtl/gaivo_seq_cells.spice", f".include {cells}")
    assert str(cells) in sequencer, "benches/sequencer_cells.spice no longer includes the cell netlist"
    deck = work / "case.sp"
    deck.write_text(kit_header() + ".param count_value=6\n" + sequencer + CASE_DECK.read_text() + ".end\n")

    print(f"running ngspice on the cell netlist in {work}, about a minute")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(work))
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=work, env=environment,
                            capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    print(f"ngspice finished with code {result.returncode}, log in {work / 'run.log'}")
    assert result.returncode == 0, f"ngspice failed:\n{log[-3000:]}"

    times = {}
    for line in log.splitlines():
        match = MEASURE_LINE.match(line)
        if match and re.match(r"(settle|boost)_\w+$", match.group(1)):
            times[match.group(1)] = float(match.group(2)) * 1e6
    for name in sorted(times):
        print(f"  {name} = {times[name]:.3f} us")
    return times


def check(edges, name, expected_us, tolerance_us=0.5):
    assert name in edges, f"{name} was not printed"
    print(f"{name}: {edges[name]:.3f} us, expected {expected_us:.3f} us")
    assert abs(edges[name] - expected_us) < tolerance_us


def test_cells_reset_holds_settle(edges):
    # settle starts high under reset, so its first rise is the one after ready falls
    check(edges, "settle_rise", 120.0)


def test_cells_count_6(edges):
    # ready at 20 us, clock edges at 2.5 us plus whole periods: edge 1 at 22.5 us,
    # boost falls on edge 5 and settle on edge 9
    check(edges, "boost_fall", 62.5)
    check(edges, "settle_fall", 102.5)
    assert "settle_again" not in edges
