# Make's tool checks and its LVS stop

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WRONG_DEVICE = ROOT / "tests" / "cases" / "ota_wrong_device.patch"
LAYOUT_CELLS = ["gaivo_cmfb", "gaivo_ota", "gaivo_bias"]


def make(*arguments, cwd=ROOT, env=None):
    print(f"running make {' '.join(arguments)} in {cwd}", flush=True)
    result = subprocess.run(["make", "--no-print-directory", *arguments], cwd=cwd, env=env,
                            capture_output=True, text=True, timeout=900)
    return result.returncode, result.stdout + result.stderr


# copy what make lvs reads, keeping the GDS newer than its script
def project_copy(target):
    for name in ["Makefile", "rtl", "cells", "layout", "signoff", "benches", "tests/cases"]:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, target / name, symlinks=True)
        else:
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    (target / "build" / "gds").mkdir(parents=True)
    for cell in LAYOUT_CELLS:
        gds = ROOT / "build" / "gds" / f"{cell}.gds"
        if not gds.is_file():
            pytest.fail(f"{gds} is missing: run make build first")
        shutil.copy2(gds, target / "build" / "gds")
    return target


def test_missing_pdk_is_named():
    status, output = make("tools", "PDK_ROOT=/nonexistent/nokit")
    assert status != 0
    assert "missing: PDK_ROOT (/nonexistent/nokit holds no sky130A)" in output


def test_unset_pdk_is_named():
    status, output = make("tools", "PDK_ROOT=")
    assert status != 0
    assert "PDK_ROOT (not set)" in output


def test_missing_simulator_is_named(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in ["make", "magic", "signoff"]:
        path = shutil.which(tool)
        if path is None:
            pytest.fail(f"{tool} is not on PATH")
        (bin_dir / tool).symlink_to(path)
    env = dict(os.environ, PATH=str(bin_dir))
    status, output = make("tools", env=env)
    assert status != 0
    assert "missing: ngspice" in output
    assert "magic" not in output.split("missing:")[1].split("\n")[0]


def test_tools_present():
    status, output = make("tools")
    assert status == 0, output
    assert "missing" not in output


def test_lvs_passes_on_the_project(tmp_path):
    copy = project_copy(tmp_path)
    status, output = make("lvs", cwd=copy)
    assert status == 0, output
    for cell in LAYOUT_CELLS:
        assert f"== lvs {cell}" in output


def test_wrong_device_stops_the_typical_run(tmp_path):
    copy = project_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(WRONG_DEVICE)], cwd=copy, check=True,
                   capture_output=True)
    assert "nfet_01v8_lvt w=16" in (copy / "cells" / "gaivo_ota.spice").read_text()
    status, output = make("typ", cwd=copy)
    assert status != 0
    assert "lvs of gaivo_ota failed" in output
    assert "== ac_hi at" not in output
