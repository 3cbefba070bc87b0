"""Real-number model against the transistors"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "model"))

import measure  # noqa: E402
import measure_model  # noqa: E402
from measure import MeasureError  # noqa: E402

DECKS = ROOT / "benches" / "model"
MODEL_SOURCES = ["rtl/gaivo_seq.sv", "model/gaivo_model.sv", "model/gaivo_model_tb.sv"]
SEQUENCER_FILES = [ROOT / "build" / "rtl" / "gaivo_seq_cosim.so", ROOT / "build" / "rtl" / "gaivo_seq_cosim.spice"]

# stimulus and tolerances of the wake bench
ENABLE_TIME = 20e-6
ENABLE_RISE = 50e-9
WAKE_TONE = 5e3
WAKE_VPP = 1e-3
WAKE_COUNT = 6
WAKE_STOP = 1.3e-3
WAKE_AMPLITUDE_TOLERANCE = 0.01
WAKE_CM_TOLERANCE = 1e-3
SETTLED_STOP = 5e-3
SETTLED_SPACING = 1e-3
ADC_LOAD = 2e-12

# the second wake-up, with the shortest fast-settle, ends once it has settled
QUICK_COUNT = 0
QUICK_STOP = 0.6e-3

# tones of the frequency response, and the time the model gets to settle first
MIDBAND = {1: 200.0, 0: 50.0}
SEARCH = {1: (1e3, 100e3), 0: (50.0, 5e3)}
SETTLED = {1: 1e-3, 0: 5e-3}
MEASURED = {1: 1e-3, 0: 10e-3}
SEARCH_STEPS = 10

PARAMETERS = ["cs", "cf", "cg", "cl_hi", "cl_lo", "gm_hi", "gm_lo", "go_hi", "go_lo", "r_pseudo", "vcm",
              "t_ready_hi", "t_ready_lo", "tau_bias", "tau_cm", "vcm_pd"]
SHOWN = {
    "cs": ("cs_pf", 1e12), "cf": ("cf_pf", 1e12), "cg": ("cg_pf", 1e12),
    "cl_hi": ("cl_hi_pf", 1e12), "cl_lo": ("cl_lo_pf", 1e12),
    "gm_hi": ("gm_hi_us", 1e6), "gm_lo": ("gm_lo_us", 1e6),
    "go_hi": ("go_hi_ns", 1e9), "go_lo": ("go_lo_ns", 1e9),
    "r_pseudo": ("r_pseudo_gohm", 1e-9), "vcm": ("vcm_v", 1.0),
    "t_ready_hi": ("t_ready_hi_us", 1e6), "t_ready_lo": ("t_ready_lo_us", 1e6),
    "tau_bias": ("tau_bias_us", 1e6), "tau_cm": ("tau_cm_us", 1e6), "vcm_pd": ("vcm_pd_v", 1.0),
}

NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR)\b|\bcan't find\b|\bcould not\b|\bsimulation\(s\) aborted\b",
                           re.IGNORECASE)


class BenchError(Exception):
    pass


def log(text):
    print(f"model: {text}", flush=True)


def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set; run this bench through signoff")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names no file: {values[name]}")
    return values


def run_deck(name, folder, env, params="", fields=None, label=None):
    """Write a deck from its template in benches/model and run it in folder under label."""
    label = label or name
    text = (DECKS / f"{name}.sp").read_text()
    text = (text.replace("@HEADER@", env["SIGNOFF_HEADER"]).replace("@NETLIST@", env["SIGNOFF_NETLIST"])
            .replace("@ROOT@", str(ROOT)).replace("@PARAMS@", params))
    for field, setting in (fields or {}).items():
        text = text.replace(f"@{field}@", setting)
    left = re.search(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"{name}.sp: placeholder {left.group(0)} is left in the deck")
    deck = folder / f"{label}.sp"
    deck.write_text(text)

    log(f"ngspice {label}")
    with open(folder / f"{label}.log", "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    output = (folder / f"{label}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice {label} exited with status {result.returncode}, see {label}.log")
    errors = [line.strip() for line in output.splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice {label}: {errors[0][:120]}")


def value(folder, file, name):
    return measure.read_value(folder / file, name)


# block runs

def closed_loop(folder, env):
    run_deck("closed_loop", folder, env)
    levels = {}
    for suffix in ("hi", "lo"):
        for name in ("vcm", "line2", "line3", "line4", "gate1", "gate2", "gate3", "gate4"):
            levels[f"{name}_{suffix}"] = value(folder, f"op_{suffix}.txt", name)
    bands = {}
    for suffix in ("hi", "lo"):
        frequency, (transfer,) = measure.read_table(folder / f"ac_{suffix}.txt", ["transfer"])
        bands[suffix] = measure.band(frequency, transfer)
    return levels, bands


def core_fixture(folder, env, params):
    run_deck("core_fixture", folder, env, params)
    return {name: value(folder, "core.txt", name)
            for name in ("gm_hi", "gm_lo", "go_hi", "go_lo", "c_gate_hi", "c_out_hi", "c_out_lo")}


def capnet_fixture(folder, env, params):
    run_deck("capnet_fixture", folder, env, params)
    return {name: value(folder, "capnet.txt", name) for name in ("cs", "cf", "c_gate", "c_out_hi", "c_out_lo")}


def startup(folder, env, vcm, supply):
    run_deck("startup", folder, env)
    timing = {}
    for suffix in ("hi", "lo"):
        time, (ready, outp, outn, core) = measure.read_table(
            folder / f"startup_{suffix}.txt", ["v(ready)", "v(outp)", "v(outn)", "core"])
        edge = ENABLE_TIME + ENABLE_RISE / 2
        timing[f"t_ready_{suffix}"] = measure_model.first_rise(time, ready, edge, supply / 2) - edge
        if suffix == "hi":
            # The OTA's ground lead carries the bottom-tail current, positive into the lead.
            final = measure.time_average(time, core, time[-1] - 50e-6, time[-1])
            timing["tau_bias"] = measure_model.recovery_time(time, core, edge, final)
            # The common mode slews rather than decays, so the constant is fitted at
            # the tolerance that the wake-up comparison judges.
            timing["tau_cm"] = measure_model.settling_constant(time, (outp + outn) / 2, edge, vcm,
                                                               WAKE_CM_TOLERANCE)
            timing["cm_power_down"] = float((outp[0] + outn[0]) / 2)
    return timing


def derive_parameters(folder, env, supply):
    log("closed loop: operating point and transfer")
    levels, bands = closed_loop(folder, env)
    params = ".param " + " ".join(f"{name}={number:.9g}" for name, number in levels.items())

    log("core fixture: transconductance and output conductance")
    core = core_fixture(folder, env, params)
    log("capacitor network fixture: capacitances")
    capnet = capnet_fixture(folder, env, params)
    log("start-up: ready, core current and common mode")
    timing = startup(folder, env, levels["vcm_hi"], supply)

    # assemble the model's parameters
    # The feedback capacitors carry their own current in the load measurement,
    # so cf is taken off the output's total.
    cf = capnet["cf"]
    parameters = {
        "cs": capnet["cs"],
        "cf": cf,
        "cg": capnet["c_gate"] - capnet["cs"] - cf + core["c_gate_hi"],
        "cl_hi": ADC_LOAD + capnet["c_out_hi"] - cf + core["c_out_hi"],
        "cl_lo": ADC_LOAD + capnet["c_out_lo"] - cf + core["c_out_lo"],
        "gm_hi": core["gm_hi"],
        "gm_lo": core["gm_lo"],
        "go_hi": core["go_hi"],
        "go_lo": core["go_lo"],
        # The model's lower edge is 1 / (2 pi r_pseudo cf), so r_pseudo is set
        # from the transistors' lower edge, gmin and junctions included.
        "r_pseudo": 1 / (2 * math.pi * bands["hi"][1] * cf),
        "vcm": levels["vcm_hi"],
        "t_ready_hi": timing["t_ready_hi"],
        "t_ready_lo": timing["t_ready_lo"],
        "tau_bias": timing["tau_bias"],
        "tau_cm": timing["tau_cm"],
        "vcm_pd": timing["cm_power_down"],
    }
    for name, number in parameters.items():
        if not (math.isfinite(number) and number > 0):
            raise BenchError(f"derived parameter {name} is {number:g}, not a positive number")
    extras = {"cm_power_down": timing["cm_power_down"], "bands": bands}
    return parameters, extras


# model runs

def compile_model(folder):
    for source in MODEL_SOURCES:
        if not (ROOT / source).is_file():
            raise BenchError(f"{source} is missing")
    binary = folder / "model.vvp"
    log("iverilog: compiling the model")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in MODEL_SOURCES],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed: {(result.stdout + result.stderr).strip()[:400]}")
    return binary


def run_model(binary, folder, name, parameter_file, range_level, count, tone, vpp, stop, sample):
    trace = folder / f"{name}.txt"
    trace.unlink(missing_ok=True)
    arguments = ["vvp", "-n", str(binary), f"+params={parameter_file}", f"+trace={trace}",
                 f"+range={range_level}", f"+count={count}", f"+enable_us={ENABLE_TIME * 1e6:.6g}",
                 f"+tone_hz={tone:.9g}", f"+tone_vpp={vpp:.9g}", f"+stop_us={stop * 1e6:.9g}",
                 f"+sample_ns={sample * 1e9:.6g}"]
    with open(folder / f"{name}.log", "w") as handle:
        result = subprocess.run(arguments, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    output = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b", output, re.IGNORECASE):
        raise BenchError(f"model run {name} failed (status {result.returncode}): {output.strip()[-300:]}")
    return measure_model.read_trace(trace)


def tone_gain_db(binary, folder, parameter_file, range_level, frequency, name):
    """Return the model's gain in dB for a settled tone."""
    start = SETTLED[range_level]
    periods = max(2, math.ceil(MEASURED[range_level] * frequency))
    stop = start + periods / frequency
    sample = min(20e-6, max(50e-9, 1 / frequency / 200))
    trace = run_model(binary, folder, name, parameter_file, range_level, WAKE_COUNT, frequency, WAKE_VPP,
                      stop + 10 * sample, sample)
    amplitude = measure.tone_amplitude(trace["time_s"], trace["voutp"] - trace["voutn"], frequency, start, stop)
    return 20 * math.log10(amplitude / (WAKE_VPP / 2))


def upper_edge(binary, folder, parameter_file, range_level, midband_db):
    """Return the frequency at which the model's gain is 3 dB below its mid-band gain."""
    level = midband_db + measure.HALF_POWER_DB
    low, high = SEARCH[range_level]
    label = "hi" if range_level else "lo"
    gain_low = tone_gain_db(binary, folder, parameter_file, range_level, low, f"edge_{label}_start")
    gain_high = tone_gain_db(binary, folder, parameter_file, range_level, high, f"edge_{label}_end")
    if not gain_low > level > gain_high:
        raise BenchError(f"upper edge, range {range_level}: {gain_low:.3f} dB at {low:g} Hz and {gain_high:.3f} dB "
                         f"at {high:g} Hz do not bracket {level:.3f} dB")

    # bisect in log frequency, then interpolate between the last two
    for step in range(SEARCH_STEPS):
        middle = math.sqrt(low * high)
        gain = tone_gain_db(binary, folder, parameter_file, range_level, middle, f"edge_{label}_{step}")
        if gain > level:
            low, gain_low = middle, gain
        else:
            high, gain_high = middle, gain
    fraction = (gain_low - level) / (gain_low - gain_high)
    return 10 ** (math.log10(low) + fraction * (math.log10(high) - math.log10(low)))


def model_wake(binary, folder, parameter_file, count=WAKE_COUNT, stop=WAKE_STOP):
    """Return the model's wake-up, release and ready times in us and its settled amplitude."""
    sample = 500e-9

    # take the final values from a run that has settled for milliseconds
    # The end of the wake-up record itself could still be moving in a wrong
    # model, so a 5 ms run is used and its last period must agree with the one
    # 1 ms before it.
    settled = run_model(binary, folder, f"wake_settled_{count}", parameter_file, 1, count, WAKE_TONE, WAKE_VPP,
                        SETTLED_STOP, sample)
    cm_final, amplitude_final = measure_model.settled_finals(
        settled["time_s"], settled["voutp"], settled["voutn"], WAKE_TONE, SETTLED_SPACING)

    # time the wake-up
    trace = run_model(binary, folder, f"wake_model_{count}", parameter_file, 1, count, WAKE_TONE, WAKE_VPP,
                      stop, sample)
    time = trace["time_s"]
    release = measure_model.release_time(time, trace["settle"], ENABLE_TIME, 0.5)
    wake = measure_model.wake_settling_us(time, trace["voutp"], trace["voutn"], ENABLE_TIME, WAKE_TONE,
                                          cm_final, amplitude_final, amplitude_tolerance=WAKE_AMPLITUDE_TOLERANCE,
                                          cm_tolerance=WAKE_CM_TOLERANCE)
    ready = measure_model.first_rise(time, trace["ready"], ENABLE_TIME, 0.5)
    return wake, (release - ENABLE_TIME) * 1e6, (ready - ENABLE_TIME) * 1e6, amplitude_final


# transistors

def settled_finals(folder, env):
    """Return the settled circuit's output common mode and 5 kHz amplitude."""
    run_deck("settled_finals", folder, env)
    return value(folder, "final.txt", "cm_final"), value(folder, "final.txt", "amplitude_final")


def transistor_wake(folder, env, supply, finals, count=WAKE_COUNT, stop=WAKE_STOP):
    """Return the transistors' wake-up, release and ready times in us against the settled finals."""
    for path in SEQUENCER_FILES:
        if not path.is_file():
            raise BenchError(f"{path.relative_to(ROOT)} is missing; run make seq-cosim")
    fields = {"COUNT": str(count), "STOP": f"{stop * 1e6:.6g}u"}
    run_deck("wake_tran", folder, env, fields=fields, label=f"wake_tran_{count}")
    cm_final, amplitude_final = finals

    # time the wake-up
    time, (outp, outn, settle, ready) = measure.read_table(
        folder / f"wake_{count}.txt", ["v(outp)", "v(outn)", "v(settle)", "v(ready)"])
    edge = ENABLE_TIME + ENABLE_RISE / 2
    release = measure_model.release_time(time, settle, edge, supply / 2)
    wake = measure_model.wake_settling_us(time, outp, outn, ENABLE_TIME, WAKE_TONE, cm_final, amplitude_final,
                                          amplitude_tolerance=WAKE_AMPLITUDE_TOLERANCE, cm_tolerance=WAKE_CM_TOLERANCE)
    ready_time = measure_model.first_rise(time, ready, edge, supply / 2)
    return wake, (release - ENABLE_TIME) * 1e6, (ready_time - ENABLE_TIME) * 1e6


def transistor_runs(folder, env, supply):
    """Return the settled finals and the transistors' wake-ups at count 6 and at count 0."""
    # The final values come from the settled circuit in a deck of its own,
    # because a settled copy beside the wake-up doubles its time.
    log("settled circuit: final common mode and amplitude")
    finals = settled_finals(folder, env)
    log(f"wake-up on the transistors, count {WAKE_COUNT}, sequencer RTL")
    wake = transistor_wake(folder, env, supply, finals)
    log(f"wake-up on the transistors, count {QUICK_COUNT}, sequencer RTL")
    quick = transistor_wake(folder, env, supply, finals, QUICK_COUNT, QUICK_STOP)
    return finals, wake, quick


def relative_error_pct(model, transistors):
    """Return the model's figure against the transistors' in percent, positive when the model reads high."""
    if not (math.isfinite(model) and math.isfinite(transistors) and transistors > 0):
        raise BenchError(f"cannot compare {model:g} with {transistors:g}")
    return 100 * (model - transistors) / transistors


def write_parameters(path, parameters, corner):
    lines = [f"# model parameters from block runs at {corner}"]
    lines += [f"{name} {parameters[name]:.9e}" for name in PARAMETERS]
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        supply = measure.corner_value("SIGNOFF_VDD")
        log(f"corner {env['SIGNOFF_CORNER']}")

        # derive the parameters and write them for the runner
        parameters, extras = derive_parameters(folder, env, supply)
        parameter_file = folder / "model_params.txt"
        write_parameters(parameter_file, parameters, env["SIGNOFF_CORNER"])
        log(f"parameters written to {parameter_file.name}")

        # run the transistors beside the model
        # The two share nothing, and the transistor runs are the longer part, so
        # they take a second core while the model runs in Icarus.
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            transistors = pool.submit(transistor_runs, folder, env, supply)

            log(f"wake-up in the model, count {WAKE_COUNT}")
            binary = compile_model(folder)
            wake_model_us, release_model_us, ready_model_us, amplitude_model = model_wake(binary, folder,
                                                                                         parameter_file)
            log(f"wake-up in the model, count {QUICK_COUNT}")
            quick_model_us, quick_release_model_us, _, _ = model_wake(binary, folder, parameter_file, QUICK_COUNT,
                                                                      QUICK_STOP)
            log("mid-band gain and upper edges in the model")
            gain_hi = tone_gain_db(binary, folder, parameter_file, 1, MIDBAND[1], "gain_hi")
            gain_lo = tone_gain_db(binary, folder, parameter_file, 0, MIDBAND[0], "gain_lo")
            edge_hi = upper_edge(binary, folder, parameter_file, 1, gain_hi)
            edge_lo = upper_edge(binary, folder, parameter_file, 0, gain_lo)

            finals, (wake_tran_us, release_tran_us, ready_tran_us), (quick_tran_us, quick_release_tran_us, _) = \
                transistors.result()
        amplitude_tran = finals[1]

        # compare the model with the transistors
        bands = extras["bands"]
        error_pct = relative_error_pct(wake_model_us, wake_tran_us)
        quick_error_pct = relative_error_pct(quick_model_us, quick_tran_us)
        edge_hi_error_pct = relative_error_pct(edge_hi, bands["hi"][2])
        edge_lo_error_pct = relative_error_pct(edge_lo, bands["lo"][2])
    except (BenchError, MeasureError, OSError) as error:
        sys.exit(f"model: {error}")

    # print the wake-up figures
    print(f"wake_us = {wake_model_us:.2f}")
    print(f"wake_tran_us = {wake_tran_us:.2f}")
    print(f"wake_error_pct = {abs(error_pct):.2f}")
    print(f"wake_error_signed_pct = {error_pct:.2f}")
    print(f"wake_count0_us = {quick_model_us:.2f}")
    print(f"wake_count0_tran_us = {quick_tran_us:.2f}")
    print(f"wake_error_count0_pct = {abs(quick_error_pct):.2f}")
    print(f"wake_error_count0_signed_pct = {quick_error_pct:.2f}")
    print(f"release_us = {release_model_us:.2f}")
    print(f"release_tran_us = {release_tran_us:.2f}")
    print(f"release_count0_us = {quick_release_model_us:.2f}")
    print(f"release_count0_tran_us = {quick_release_tran_us:.2f}")
    print(f"ready_us = {ready_model_us:.2f}")
    print(f"ready_tran_us = {ready_tran_us:.2f}")
    print(f"amplitude_5khz_mv = {amplitude_model * 1e3:.4f}")
    print(f"amplitude_5khz_tran_mv = {amplitude_tran * 1e3:.4f}")

    # print the gain and edges beside the transistors'
    print(f"gain_db = {gain_hi:.4f}")
    print(f"tran_gain_db = {bands['hi'][0]:.4f}")
    print(f"gain_error_db = {gain_hi - bands['hi'][0]:.4f}")
    print(f"gain_lo_db = {gain_lo:.4f}")
    print(f"tran_gain_lo_db = {bands['lo'][0]:.4f}")
    print(f"gain_lo_error_db = {gain_lo - bands['lo'][0]:.4f}")
    print(f"f_upper_hi_khz = {edge_hi / 1e3:.4f}")
    print(f"tran_f_upper_hi_khz = {bands['hi'][2] / 1e3:.4f}")
    print(f"f_upper_hi_error_pct = {edge_hi_error_pct:.3f}")
    print(f"f_upper_lo_hz = {edge_lo:.3f}")
    print(f"tran_f_upper_lo_hz = {bands['lo'][2]:.3f}")
    print(f"f_upper_lo_error_pct = {edge_lo_error_pct:.3f}")
    print(f"tran_f_lower_hz = {bands['hi'][1]:.4f}")
    print(f"cm_power_down_v = {extras['cm_power_down']:.4f}")
    for name in PARAMETERS:
        shown, scale = SHOWN[name]
        print(f"{shown} = {parameters[name] * scale:.5g}")


if __name__ == "__main__":
    main()
