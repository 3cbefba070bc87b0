"""Common-gate share measurement tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import post_cg_share  # noqa: E402
from measure import MeasureError  # noqa: E402

MODELS = {"x3": "pfet_01v8_lvt", "x7": "pfet_01v8_lvt", "x9": "pfet_01v8_lvt", "x11": "pfet_01v8_lvt",
          "x12": "pfet_01v8_lvt", "x14": "pfet_01v8_lvt", "x15": "pfet_01v8_lvt",
          "x10": "nfet_01v8_lvt", "x13": "nfet_01v8_lvt"}

# drain currents in nA: M1p in two fingers, one of them written source first
CURRENTS = {"x1": 100, "x2": 100, "x3": -150, "x4": 50, "x5": 0,
            "x6": 200, "x7": -120, "x8": 80,
            "x9": -200, "x10": 140, "x11": -60,
            "x12": -200, "x13": 110, "x14": -90, "x15": -400}


def write_raw(path, currents=CURRENTS, extra=()):
    names = ["v(outp)", "i(@m.xdut.xbias.x1.msky130_fd_pr__nfet_01v8[id])"]
    values = ["0.9", "1e-6"]
    for device, current in currents.items():
        model = MODELS.get(device, "nfet_01v8")
        for terminal in ("ib", "id", "ig", "is"):
            names.append(f"i(@m.xdut.xota.{device}.msky130_fd_pr__{model}[{terminal}])")
            values.append(f"{current * 1e-9:.6e}" if terminal == "id" else "0")
    names += [name for name, _ in extra]
    values += [value for _, value in extra]
    lines = ["Title: test", "Date: today", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tcurrent" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]}"] + [f"\t{value}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(tmp_path, currents=CURRENTS, cells=CASES / "cg_share_cells.spice"):
    vectors = post_cg_share.read_raw(write_raw(tmp_path / "cg_op.raw", currents))
    figures = post_cg_share.shares(post_cg_share.group_currents(post_cg_share.read_devices(cells), vectors))
    print(f"shares: {figures}")
    return figures


def test_known_shares_on_both_sides(tmp_path):
    figures = figures_of(tmp_path)
    assert figures["i_m1p_na"] == pytest.approx(200)
    assert figures["i_m5p_na"] == pytest.approx(50)
    assert figures["share_m5p_pct"] == pytest.approx(25)
    assert figures["share_m5n_pct"] == pytest.approx(40)
    assert figures["i_m4p_na"] == pytest.approx(200)
    assert figures["share_m6p_pct"] == pytest.approx(30)
    assert figures["share_m6n_pct"] == pytest.approx(45)


def test_sides_keep_their_own_values(tmp_path):
    # swap the branch currents between the sides, keeping each node's sum
    currents = dict(CURRENTS, x3=-120, x4=80, x7=-150, x8=50)
    figures = figures_of(tmp_path, currents)
    assert figures["share_m5p_pct"] == pytest.approx(40)
    assert figures["share_m5n_pct"] == pytest.approx(25)


def test_missing_device_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "cg_share_cells.spice").read_text().replace("X8 nbn vbc5 outn", "X8 nbn vbc5 nbn"))
    with pytest.raises(MeasureError, match="m5n"):
        figures_of(tmp_path, cells=cells)


def test_missing_current_or_cell_fails(tmp_path):
    currents = {device: current for device, current in CURRENTS.items() if device != "x4"}
    with pytest.raises(MeasureError, match="x4"):
        figures_of(tmp_path, currents)
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "cg_share_cells.spice").read_text().replace("subckt gaivo_ota", "subckt other"))
    with pytest.raises(MeasureError, match="gaivo_ota"):
        post_cg_share.read_devices(cells)
    with pytest.raises(MeasureError):
        post_cg_share.read_devices(tmp_path / "absent.spice")


def test_currents_that_do_not_add_up_fail(tmp_path):
    with pytest.raises(MeasureError, match="nbp"):
        figures_of(tmp_path, dict(CURRENTS, x3=-300))


def test_garbled_raw_fails(tmp_path):
    path = write_raw(tmp_path / "cg_op.raw")
    text = path.read_text()
    for garbled in (text.replace("\t1.000000e-07", "\tabc", 1), text.replace("Flags: real", "Flags: complex"),
                    text.rsplit("\n", 2)[0] + "\n", text.replace("Values:", "Valeurs:")):
        path.write_text(garbled)
        with pytest.raises(MeasureError):
            post_cg_share.read_raw(path)
    with pytest.raises(MeasureError):
        post_cg_share.read_raw(tmp_path / "absent.raw")


def test_script_prints_figures_and_fails_without_input(tmp_path):
    write_raw(tmp_path / "cg_op.raw")
    shutil.copy(CASES / "cg_share_cells.spice", tmp_path / "cells.spice")
    script = ROOT / "benches" / "post_cg_share.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "share_m5p_pct = 25" in result.stdout
    (tmp_path / "cg_op.raw").unlink()
    result = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
