# Sequencer benches and the model they run around

import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
SOURCES = [
    "rtl/gaivo_seq.sv",
    "model/gaivo_model.sv",
    "model/gaivo_model_tb.sv",
    "model/seq_bench.sv",
    "model/seq_reset.sv",
    "model/run_seq.sh",
]
FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.M)


def need_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the sequencer benches cannot run")


def copy_tree(destination):
    for name in SOURCES:
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return destination


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not found in {path}"
    path.write_text(text.replace(old, new, 1))


def run_bench(tree, bench, work):
    need_icarus()
    print(f"running {bench} in {tree}")
    result = subprocess.run(
        ["sh", str(tree / "model" / "run_seq.sh"), bench],
        cwd=tree, env={"PATH": shutil.os.environ["PATH"], "SIGNOFF_DIR": str(work)},
        capture_output=True, text=True, timeout=600,
    )
    figures = {name: int(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


# seq_bench

def test_bench_passes_on_the_rtl(tmp_path):
    result, figures = run_bench(ROOT, "seq_bench", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] == 0
    assert figures["checks"] > 1000


@pytest.mark.parametrize("old, new, signal", [
    # settle one step late
    ("settle_due = (step >= count) &&", "settle_due = (step > count) &&", "settle"),
    # counts under four release settle before boost has led it by four steps
    ("(step >= 4'd4);", "(step >= 4'd0);", "settle"),
    # boost three steps ahead of settle instead of four
    ("5'd4 >= {1'b0, count}", "5'd3 >= {1'b0, count}", "boost"),
    # low-range step one cycle short
    ("prescale == 4'd15", "prescale == 4'd14", "settle"),
    # reset release after one edge instead of two
    ("assign core_rst_n = reset_pipe[1];", "assign core_rst_n = reset_pipe[0];", "settle"),
    # no restart on a range change
    ("restart    = tracking && (range_sync != range_last);", "restart    = 1'b0;", "settle"),
])
def test_bench_catches_sequencer_slips(tmp_path, old, new, signal):
    tree = copy_tree(tmp_path / "tree")
    edit(tree / "rtl" / "gaivo_seq.sv", old, new)
    result, figures = run_bench(tree, "seq_bench", tmp_path / "work")
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0
    assert re.search(rf"^FAIL at .*: {signal} ", result.stdout, re.M)


def test_bench_catches_swapped_outputs(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    model = tree / "model" / "gaivo_model.sv"
    edit(model, ".settle (settle),", ".settle (boost_swapped),")
    edit(model, ".boost  (boost)", ".boost  (settle)")
    edit(model, ".settle (boost_swapped),", ".settle (boost),")
    result, figures = run_bench(tree, "seq_bench", tmp_path / "work")
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0


def test_bench_fails_without_the_model(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "model" / "gaivo_model.sv").unlink()
    result, figures = run_bench(tree, "seq_bench", tmp_path / "work")
    assert result.returncode != 0
    assert "failures" not in figures


def test_unknown_bench_is_refused(tmp_path):
    result, figures = run_bench(ROOT, "nobench", tmp_path)
    assert result.returncode != 0
    assert not figures


# seq_reset

def test_reset_passes_on_the_rtl(tmp_path):
    result, figures = run_bench(ROOT, "seq_reset", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["unknown_outputs"] == 0
    assert figures["checks"] > 1000


@pytest.mark.parametrize("line", [
    "            settle     <= 1'b1;\n            boost      <= 1'b1;\n        end else begin",
])
def test_reset_catches_a_flop_left_out_of_reset(tmp_path, line):
    tree = copy_tree(tmp_path / "tree")
    edit(tree / "rtl" / "gaivo_seq.sv", line,
         "            settle     <= 1'b1;\n        end else begin")
    result, figures = run_bench(tree, "seq_reset", tmp_path / "work")
    assert result.returncode == 0, result.stderr
    assert figures["unknown_outputs"] > 0
    assert "boost x" in result.stdout


# model runner

def read_params(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


def expected_gain(params, frequency, high):
    """Half-circuit gain vo/vh from the charge equations, solved in frequency."""
    cs, cf, cg = params["cs"], params["cf"], params["cg"]
    cl = params["cl_hi" if high else "cl_lo"]
    gm = params["gm_hi" if high else "gm_lo"]
    go = params["go_hi" if high else "go_lo"]
    conductance = 1.0 / params["r_pseudo"]
    s = 2j * math.pi * frequency
    a11 = s * (cs + cf + cg) + conductance
    a12 = -s * cf - conductance
    a21 = -s * cf + gm - conductance
    a22 = s * (cl + cf) + go + conductance
    determinant = a11 * a22 - a12 * a21
    return (-a21 * s * cs) / determinant


def run_model(tmp_path, params_file, *plusargs):
    need_icarus()
    binary = tmp_path / "model.vvp"
    trace = tmp_path / "trace.txt"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), "rtl/gaivo_seq.sv",
         "model/gaivo_model.sv", "model/gaivo_model_tb.sv"],
        cwd=ROOT, check=True, capture_output=True, text=True,
    )
    result = subprocess.run(
        ["vvp", "-n", str(binary), f"+params={params_file}", f"+trace={trace}", *plusargs],
        cwd=ROOT, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL,
    )
    return result, trace


def tone_fit(trace, frequency, start_s):
    lines = trace.read_text().splitlines()
    assert lines[0] == "time_s vin voutp voutn settle ready boost"
    rows = [[float(field) for field in line.split()[:4]] for line in lines[1:]]
    rows = [row for row in rows if row[0] >= start_s]
    whole = int(len(rows) * frequency * (rows[1][0] - rows[0][0]))
    step = rows[1][0] - rows[0][0]
    rows = rows[:round(whole / frequency / step)]

    def phasor(values):
        total = sum(v * cmath.exp(-2j * math.pi * frequency * row[0])
                    for v, row in zip(values, rows))
        return 2 * total / len(rows)

    vin = phasor([row[1] for row in rows])
    vout = phasor([row[2] - row[3] for row in rows])
    return vout / vin, rows


@pytest.mark.parametrize("high, frequency, start_us, stop_us, sample_ns, in_band", [
    (True, 1000.0, 1000, 3000, 100, True),
    (True, 14000.0, 1000, 2000, 100, False),
    (False, 100.0, 20000, 40000, 1000, True),
    (False, 530.0, 20000, 40000, 1000, False),
])
def test_model_gain_matches_its_equations(tmp_path, high, frequency, start_us, stop_us,
                                          sample_ns, in_band):
    params = read_params(PARAMS)
    result, trace = run_model(
        tmp_path, PARAMS, f"+range={int(high)}", f"+tone_hz={frequency}",
        f"+stop_us={stop_us}", f"+sample_ns={sample_ns}")
    assert result.returncode == 0, result.stdout + result.stderr
    gain, _ = tone_fit(trace, frequency, start_us * 1e-6)
    want = expected_gain(params, frequency, high)
    print(f"{frequency} Hz: model {20 * math.log10(abs(gain)):.3f} dB, "
          f"equations {20 * math.log10(abs(want)):.3f} dB")
    assert abs(20 * math.log10(abs(gain) / abs(want))) < 0.05
    assert abs(cmath.phase(gain / want)) < 0.05
    # inverting and near Cs/Cf in the band, 3 dB down near the upper edge
    if in_band:
        assert gain.real < 0
        assert 19 < abs(gain) < 20
    else:
        assert 13 < abs(gain) < 15


def test_model_rests_and_wakes(tmp_path):
    params = read_params(PARAMS)
    result, trace = run_model(tmp_path, PARAMS, "+stop_us=600", "+tone_vpp=0")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in trace.read_text().splitlines()[1:]]
    before = [row for row in rows if float(row[0]) < 19.9e-6]
    assert before and all(float(row[2]) == params["vcm_pd"] and float(row[3]) == params["vcm_pd"] for row in before)
    assert all(row[5] == "0" and row[4] == "1" for row in before)
    ready_rise = next(float(row[0]) for row in rows if row[5] == "1")
    assert ready_rise == pytest.approx(20e-6 + params["t_ready_hi"], abs=1e-6)
    settle_fall = next(float(row[0]) for row in rows if row[4] == "0")
    assert 100e-6 < settle_fall < 140e-6
    assert float(rows[-1][2]) == pytest.approx(params["vcm"], abs=1e-3)
    assert float(rows[-1][3]) == pytest.approx(params["vcm"], abs=1e-3)


@pytest.mark.parametrize("change", ["drop", "garble", "repeat", "unknown", "negative"])
def test_model_refuses_bad_parameters(tmp_path, change):
    lines = PARAMS.read_text().splitlines()
    body = [line for line in lines if line and not line.startswith("#")]
    if change == "drop":
        body = [line for line in body if not line.startswith("tau_cm")]
    elif change == "garble":
        body = [line.replace("0.9", "0.9V") if line.startswith("vcm") else line for line in body]
    elif change == "repeat":
        body.append("cs 1e-12")
    elif change == "unknown":
        body.append("cx 1e-12")
    else:
        body = [line.replace("0.9", "-0.9") if line.startswith("vcm") else line for line in body]
    params = tmp_path / "params.txt"
    params.write_text("\n".join(body) + "\n")
    result, trace = run_model(tmp_path, params, "+stop_us=50")
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
