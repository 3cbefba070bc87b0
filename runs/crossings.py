"""Crossing corners outside the sign-off"""

import datetime
import json
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CONFIG = "signoff/gaivo.toml"
SCRATCH = "build/crossings/gaivo_crossings.toml"
REPORT = "runs/crossings.txt"
WORKERS = 2
BENCHES = ["ac_hi", "ac_lo", "noise_hi", "power_hi", "powerdown", "loop_hi", "loop_lo", "wake", "startup"]


def corner(name, process, vdd, temp, passives=None):
    entry = {"name": name, "process": process, "vdd": vdd, "temp": temp}
    if passives:
        entry["res"] = passives
        entry["cap"] = passives
    return entry


# temperature and supply crossed, passives following the transistors
CROSSINGS = [
    corner("ss_70C_1v62", "ss", 1.62, 70, "high"),
    corner("ff_0C_1v98", "ff", 1.98, 0, "low"),
    corner("ff_70C_1v62", "ff", 1.62, 70, "low"),
    corner("ss_0C_1v98", "ss", 1.98, 0, "high"),
    corner("tt_0C_1v62", "tt", 1.62, 0),
    corner("tt_70C_1v62", "tt", 1.62, 70),
]

# passives crossed against the transistors
CROSSINGS += [
    corner("ss_0C_1v62_rc_low", "ss", 1.62, 0, "low"),
    corner("ff_70C_1v62_rc_high", "ff", 1.62, 70, "high"),
    corner("ff_70C_1v98_rc_high", "ff", 1.98, 70, "high"),
    corner("ss_70C_1v62_rc_low", "ss", 1.62, 70, "low"),
]

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")
AT_LINE = re.compile(r"^(\S+ \S+) ((?:[A-Za-z_][A-Za-z0-9_]*=\S+)(?: [A-Za-z_][A-Za-z0-9_]*=\S+)*): (.*)$")
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
SAMPLE = re.compile(r" at \S+ (sample \d+)(?:;|$)")


class CrossingError(Exception):
    pass


# configuration

def merge(target, source, where):
    for key, value in source.items():
        if key not in target:
            target[key] = value
        elif isinstance(target[key], list) and isinstance(value, list):
            target[key] = target[key] + value
        elif isinstance(target[key], dict) and isinstance(value, dict):
            merge(target[key], value, f"{where}.{key}")
        else:
            raise CrossingError(f"{where}: '{key}' is set in more than one included file")


def load(path):
    """Return a configuration with its included files added in."""
    try:
        data = tomllib.loads((ROOT / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from None
    includes = data.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    merged = {}
    for include in includes:
        merge(merged, load(include), include)
    merge(merged, data, path)
    return merged


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"cannot write {type(value).__name__} values to TOML")


def is_table_array(value):
    return isinstance(value, list) and value and all(isinstance(item, dict) for item in value)


def write_toml(data, header="runs/crossings.py (make crossings)"):
    lines = [f"# Written by {header} from signoff/gaivo.toml and its includes; do not edit."]
    lines += [f"{toml_key(key)} = {toml_value(value)}" for key, value in data.items()
              if not isinstance(value, dict) and not is_table_array(value)]
    for key, value in data.items():
        if isinstance(value, dict):
            lines += ["", f"[{toml_key(key)}]"]
            lines += [f"{toml_key(name)} = {toml_value(item)}" for name, item in value.items()]
    for key, value in data.items():
        if is_table_array(value):
            for entry in value:
                lines += ["", f"[[{toml_key(key)}]]"]
                lines += [f"{toml_key(name)} = {toml_value(item)}" for name, item in entry.items()]
    return "\n".join(lines) + "\n"


def scratch_configuration():
    """Write the scratch configuration and return it as read back."""
    data = load(CONFIG)
    data.pop("name", None)
    names = {entry["name"] for entry in data.get("corner", [])}
    clashes = names & {entry["name"] for entry in CROSSINGS}
    if clashes:
        raise CrossingError(f"crossing corners {', '.join(sorted(clashes))} are already in {CONFIG}")
    data["corner"] = data.get("corner", []) + CROSSINGS
    benches = {entry["name"] for entry in data.get("bench", [])}
    missing = [bench for bench in BENCHES if bench not in benches]
    if missing:
        raise CrossingError(f"{CONFIG} has no bench {', '.join(missing)}")

    path = ROOT / SCRATCH
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(write_toml(data))
    result = subprocess.run(["signoff", "validate", SCRATCH], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise CrossingError(f"signoff validate {SCRATCH} failed: {(result.stdout + result.stderr).strip()}")
    if tomllib.loads(path.read_text()) != data:
        raise CrossingError(f"{SCRATCH} does not read back as the configuration it was written from")
    return data


def netlist_source(data):
    """Say which blocks the configuration simulates from a layout and which from the schematic."""
    library = data.get("library", {})
    cells = library.get("cells", [])
    drawn = []
    for cell in cells:
        own = next((entry for entry in data.get("cell", []) if entry.get("name") == cell), {})
        layout = own.get("layout", library.get("layout", ""))
        extracted = own.get("extracted", library.get("extracted", ""))
        if layout or extracted:
            drawn.append(cell)
    schematic = [cell for cell in cells if cell not in drawn]
    if not drawn:
        return f"the schematic of every block ({', '.join(schematic)}), because {CONFIG} has no layout key"
    text = f"the extracted layout of {', '.join(drawn)}"
    if schematic:
        text += f" and the schematic of {', '.join(schematic)}"
    return text


# runs

def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def parse_run(bench, corner_name, returncode, output, expected_rows):
    """Return the figures, the row verdicts and the failures of one signoff sim run."""
    figures, rows, judged, failures, statements, mismatch = {}, {}, {}, [], [], []
    prefix = f"{bench} {corner_name}: "
    mismatch_prefix = f"{bench} {corner_name} mismatch: "
    figure_lines = 0
    for line in output.splitlines():
        line = line.strip()
        if not line:
            continue
        # a row with "at" adds a line of its own, whose figures keep their setting
        setting = AT_LINE.match(line)
        if line.startswith(prefix) or (setting and setting.group(1) == f"{bench} {corner_name}"):
            figure_lines += not setting
            text = setting.group(3) if setting else line[len(prefix):]
            suffix = f" [{setting.group(2)}]" if setting else ""
            items = text.split(", ")
            matches = [FIGURE.match(item) for item in items]
            values = [number(match.group(2)) if match else None for match in matches]
            if all(value is not None for value in values):
                figures.update((match.group(1) + suffix, value) for match, value in zip(matches, values))
            else:
                failures.append(text)
            continue
        # keep the spread of a row with samples, which signoff runs at the crossing too
        if line.startswith(mismatch_prefix):
            mismatch.append(line[len(mismatch_prefix):])
            continue
        row = ROW.match(line)
        if row:
            name, status, detail = row.groups()
            detail = re.sub(rf" at {re.escape(corner_name)}( \S+=\S+)*$", "", detail)
            verdict = "met" if status.startswith("met") else "missed" if status.startswith("missed") else "failed"
            rows[name] = (verdict, status, detail)
            if verdict == "failed":
                failures.append(f"row {name} {status}")
                continue
            # the figure that signoff judged, the worst sample for a row with samples
            value = number(detail.split(" ", 1)[0])
            if value is None:
                failures.append(f"row {name}: no judged figure in '{detail[:80]}'")
                continue
            sample = SAMPLE.search(detail)
            judged[name] = (value, sample.group(1) if sample else "")
            continue
        if line.startswith("Not a sign-off."):
            statements.append(line.partition("; runs in ")[0])
            continue
        failures.append(f"unparsed line: {line[:120]}")
    if figure_lines != 1:
        failures.append(f"{figure_lines} figure lines for {bench} at {corner_name}, expected 1")
    failures += [f"row {name} has no verdict" for name in expected_rows if name not in rows]
    if returncode != 0 and not failures and not any(verdict == "missed" for verdict, _, _ in rows.values()):
        failures.append(f"signoff sim exited with {returncode} and said why nowhere")
    return {"figures": figures, "rows": rows, "judged": judged, "failures": failures, "statements": statements,
            "mismatch": mismatch}


def run_all(jobs, expected_rows, log):
    """Run every job at most WORKERS at a time, never one bench twice at once."""
    results = {}
    pending = list(jobs)
    running = set()
    condition = threading.Condition()
    started = time.monotonic()

    def worker():
        while True:
            with condition:
                while True:
                    job = next((job for job in pending if job[0] not in running), None)
                    if job or not pending:
                        break
                    condition.wait()
                if job is None:
                    return
                pending.remove(job)
                running.add(job[0])
            bench, corner_name = job

            # run one bench at one crossing
            # signoff sim empties the bench's run folder first, so one bench never runs twice at once.
            begin = time.monotonic()
            returncode = -1
            try:
                result = subprocess.run(["signoff", "sim", SCRATCH, bench, "--corner", corner_name],
                                        cwd=ROOT, capture_output=True, text=True)
                returncode = result.returncode
                parsed = parse_run(bench, corner_name, returncode, result.stdout + result.stderr,
                                   expected_rows[bench])
            except Exception as error:
                parsed = {"figures": {}, "rows": {}, "judged": {}, "failures": [f"crossings crashed: {error!r}"],
                          "statements": [], "mismatch": []}

            with condition:
                results[job] = dict(parsed, returncode=returncode)
                running.discard(bench)
                state = "failed" if parsed["failures"] else "done"
                log(f"crossings: [{len(results)}/{len(jobs)}] {bench} at {corner_name}: {state}, "
                    f"exit {returncode}, {time.monotonic() - begin:.0f} s "
                    f"({(time.monotonic() - started) / 60:.1f} min in)")
                condition.notify_all()

    threads = [threading.Thread(target=worker) for _ in range(WORKERS)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results


# report

def run_line(bench, corner_name, result):
    parts = [", ".join(f"{name}={value:g}" for name, value in result["figures"].items()) or "no figures"]
    parts += [f"mismatch {spread}" for spread in result["mismatch"]]
    parts += [f"{name} {verdict}: {detail}" for name, (verdict, _, detail) in result["rows"].items()]
    if result["failures"]:
        parts.append(f"FAILED, signoff sim exit {result['returncode']}: " + " / ".join(result["failures"]))
    return f"{corner_name} {bench}: " + "; ".join(parts)


def summary_lines(data, results):
    lines = []
    for spec in data.get("spec", []):
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench not in BENCHES:
            continue
        measured, verdicts = [], {"met": 0, "missed": 0, "failed": 0}
        for entry in CROSSINGS:
            result = results[(bench, entry["name"])]
            verdict = result["rows"].get(spec["name"], ("failed",))[0]
            verdicts[verdict] += 1
            # a row with samples is judged on its worst sample, not on the nominal figure
            if spec.get("samples"):
                if spec["name"] in result["judged"]:
                    value, sample = result["judged"][spec["name"]]
                    measured.append((f"{entry['name']} {sample}".strip(), value))
            elif figure in result["figures"]:
                measured.append((entry["name"], result["figures"][figure]))
        limits = " and ".join(f"{word} {spec[key]:g}" for word, key in (("at least", "min"), ("at most", "max"))
                              if key in spec)
        count = ", ".join(f"{total} {verdict}" for verdict, total in verdicts.items())
        note = " (stretch)" if spec.get("stretch") else ""
        if spec.get("corners"):
            note += f" (the row itself stands at {', '.join(spec['corners'])})"
        if measured:
            worst = measure.worst_against_limits([value for _, value in measured], spec.get("min"), spec.get("max"))
            where, value = measured[worst]
            ties = sum(1 for _, other in measured if other == value) - 1
            if ties:
                where += f" and {ties} more"
            unit = f" {spec['unit']}" if spec.get("unit") else ""
            lines.append(f"{spec['name']}: worst {value:g}{unit} at {where} ({limits}); {count}{note}")
        else:
            lines.append(f"{spec['name']}: never measured ({limits}); {count}{note}")
    return lines


def main():
    started = time.monotonic()
    try:
        data = scratch_configuration()
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
    source = netlist_source(data)
    print(f"crossings: wrote {SCRATCH}; figures come from {source}")

    # run every bench at every crossing
    jobs = [(bench, entry["name"]) for entry in CROSSINGS for bench in BENCHES]
    expected_rows = {bench: [spec["name"] for spec in data.get("spec", [])
                             if spec.get("figure", "").partition(".")[0] == bench] for bench in BENCHES}
    print(f"crossings: {len(jobs)} runs, {WORKERS} at a time")
    results = run_all(jobs, expected_rows, lambda text: print(text, flush=True))
    minutes = (time.monotonic() - started) / 60
    failed = [job for job in jobs if results[job]["failures"]]

    # write the report
    statements = sorted({line for result in results.values() for line in result["statements"]})
    described = ", ".join(
        f"{entry['name']} ({entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C, "
        f"res and cap {entry.get('res', 'typical')})" for entry in CROSSINGS)
    lines = [
        f"# Written by runs/crossings.py (make crossings) on {datetime.date.today().isoformat()}; do not edit.",
        f"# Configuration {SCRATCH}: {CONFIG} and its included limits, with every locked corner and row,",
        "# and the crossing corners added. The locked corners were not run here.",
        f"# Figures come from {source}.",
        f"# Each bench ran once at each crossing with signoff sim, {WORKERS} at a time: "
        f"{len(jobs)} runs, {len(failed)} failed, {minutes:.1f} min.",
        f"# Benches: {', '.join(BENCHES)}.",
        f"# Crossings: {described}.",
    ]
    lines += [f"# signoff sim said: {statement}" for statement in statements]
    lines += ["", "## runs"]
    lines += [run_line(bench, corner_name, results[(bench, corner_name)]) for bench, corner_name in jobs]
    lines += ["", "## worst crossing for each row"]
    lines += summary_lines(data, results)
    (ROOT / REPORT).write_text("\n".join(lines) + "\n")
    print(f"crossings: wrote {REPORT}, {len(failed)} of {len(jobs)} runs failed, {minutes:.1f} min")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
