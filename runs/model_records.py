"""Record the model's frequency response and wake-up against count"""

import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "model"))

import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNER = "tt_27C_1v80"
WORK = ROOT / "build" / "model_records"
RESPONSE = {1: (10.0, 100e3), 0: (10.0, 10e3)}
POINTS_PER_DECADE = 4


def log(text):
    print(f"model_records: {text}", flush=True)


def bench_parameters(config):
    """Run the model bench at the typical corner and return its parameter file."""
    command = ["signoff", "sim", config, "model", "--corner", CORNER]
    log(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = (result.stdout + result.stderr).strip()
    print(output, flush=True)
    folder = re.search(r"runs in (\S+)", output)
    if result.returncode != 0 or folder is None:
        sys.exit(f"model_records: the model bench failed (status {result.returncode})")
    parameters = ROOT / folder.group(1) / "model" / CORNER / "model_params.txt"
    if not parameters.is_file():
        sys.exit(f"model_records: {parameters.relative_to(ROOT)} was not written")
    return command, parameters


def header(command, parameters, about):
    lines = ["# Written by runs/model_records.py (make records); do not edit.",
             f"# {about}, real-number model (model/gaivo_model.sv), Icarus Verilog",
             f"# parameters from block runs of {' '.join(command)}:"]
    lines += [f"#   {line}" for line in parameters.read_text().splitlines() if not line.startswith("#")]
    return lines


def response(binary, parameters):
    rows = []
    for range_level in (1, 0):
        low, high = RESPONSE[range_level]
        steps = round(POINTS_PER_DECADE * math.log10(high / low))
        for index in range(steps + 1):
            frequency = low * (high / low) ** (index / steps)
            log(f"range {range_level}, {frequency:.4g} Hz")
            gain = model_bench.tone_gain_db(binary, WORK, parameters, range_level, frequency,
                                            f"response_{range_level}_{index}")
            rows.append(f"{range_level:5d}  {frequency:12.5g}  {gain:9.4f}")
    return ["range  frequency_hz  gain_db"] + rows


def wake_against_count(binary, parameters):
    rows = []
    for count in range(16):
        log(f"wake-up, count {count}")
        try:
            wake, release, ready, _ = model_bench.model_wake(binary, WORK, parameters, count)
            rows.append(f"{count:5d}  {ready:8.2f}  {release:10.2f}  {wake:7.2f}")
        except (model_bench.BenchError, MeasureError) as error:
            rows.append(f"{count:5d}  failed: {error}")
    return ["count  ready_us  release_us  wake_us"] + rows


def main():
    config = sys.argv[1] if len(sys.argv) > 1 else "signoff/gaivo.toml"
    WORK.mkdir(parents=True, exist_ok=True)
    command, parameters = bench_parameters(config)
    try:
        binary = model_bench.compile_model(WORK)

        # frequency response of both ranges
        lines = header(command, parameters, "gain of a settled 1 mVpp tone in both ranges, count 6")
        lines += response(binary, parameters)
        (ROOT / "runs" / "model_response.txt").write_text("\n".join(lines) + "\n")
        log("wrote runs/model_response.txt")

        # wake-up against count
        lines = header(command, parameters,
                       "wake-up from enable with a 1 mVpp 5 kHz tone, high range, one-period windows every 0.1 us,"
                       " within 1 % of amplitude and 1 mV of common mode")
        lines += wake_against_count(binary, parameters)
        (ROOT / "runs" / "model_wake_count.txt").write_text("\n".join(lines) + "\n")
        log("wrote runs/model_wake_count.txt")
    except (model_bench.BenchError, MeasureError, OSError) as error:
        sys.exit(f"model_records: {error}")


if __name__ == "__main__":
    main()
