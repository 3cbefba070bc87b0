"""Common-gate share of the side current from an operating point"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

CELL = "gaivo_ota"
INSTANCE = "xdut.xota"
KCL_TOLERANCE = 0.02

# device group: gate, net the current leaves, net it enters
GROUPS = {
    "m1p": ("g1p", "nbp", "tail"),
    "m1n": ("g1n", "nbn", "tail"),
    "m2p": ("g2p", "vmid", "nbp"),
    "m2n": ("g2n", "vmid", "nbn"),
    "m5p": ("vbc5", "outp", "nbp"),
    "m5n": ("vbc5", "outn", "nbn"),
    "m4p": ("g4p", "top", "ntp"),
    "m4n": ("g4n", "top", "ntn"),
    "m3p": ("g3p", "ntp", "vmid"),
    "m3n": ("g3n", "ntn", "vmid"),
    "m6p": ("vbc6", "ntp", "outp"),
    "m6n": ("vbc6", "ntn", "outn"),
}


def read_raw(path):
    """Return {vector: value} from an ASCII raw file of one real operating point."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    header, names, values = {}, [], []
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if header.get("Flags") != "real" or header.get("No. Points") != "1":
        raise measure.MeasureError(f"{path}: not an ASCII raw file of one real point")
    try:
        count = int(header["No. Variables"])
    except (KeyError, ValueError):
        raise measure.MeasureError(f"{path}: no variable count") from None
    index += 1
    while index < len(lines) and not lines[index].startswith("Values:"):
        fields = lines[index].split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise measure.MeasureError(f"{path}: garbled variable line '{lines[index]}'")
        names.append(fields[1])
        index += 1
    tokens = " ".join(lines[index + 1:]).split()
    if len(names) != count or len(tokens) != count + 1 or tokens[0] != "0":
        raise measure.MeasureError(f"{path}: {len(names)} names and {len(tokens) - 1} values, expected {count}")
    for text in tokens[1:]:
        try:
            value = float(text)
        except ValueError:
            raise measure.MeasureError(f"{path}: value '{text}' is not a number") from None
        if not math.isfinite(value):
            raise measure.MeasureError(f"{path}: value '{text}' is not finite")
        values.append(value)
    return dict(zip(names, values))


def read_devices(path, cell=CELL):
    """Return [(instance, drain, gate, source)] of the subcircuit cell in a netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from None

    # join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices, inside, found = [], False, 0
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found += inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 5:
                raise measure.MeasureError(f"{path}: device line '{line}' has too few nodes")
            devices.append((fields[0].lower(), nodes[0], nodes[1], nodes[2]))
    if found != 1:
        raise measure.MeasureError(f"{path}: {found} subcircuits named {cell}, expected 1")
    return devices


def group_currents(devices, vectors, instance=INSTANCE):
    """Return each group's current in A, summed over its devices."""
    currents = {}
    for group, (gate, leaving, entering) in GROUPS.items():
        total, count = 0.0, 0
        for name, drain, device_gate, source in devices:
            if device_gate != gate or {drain, source} != {leaving, entering}:
                continue
            prefix = f"i(@m.{instance}.{name}."
            matches = [vector for vector in vectors if vector.startswith(prefix) and vector.endswith("[id])")]
            if len(matches) != 1:
                raise measure.MeasureError(f"{group}: {len(matches)} drain currents saved for {instance}.{name}")
            # Take the magnitude because the kit's [id] follows the channel's own direction, not the
            # netlist's drain; the node sums in shares() catch a group that conducts the other way.
            total += abs(vectors[matches[0]])
            count += 1
        if count == 0:
            raise measure.MeasureError(f"{group}: no device with gate {gate} between {leaving} and {entering}")
        if not total > 0:
            raise measure.MeasureError(f"{group}: no current from {leaving} to {entering}")
        currents[group] = total
    return currents


def shares(currents):
    """Return the figures: currents in nA and each common-gate branch's share in percent."""
    figures = {}
    for side in ("p", "n"):
        bottom, middle, branch = (currents[f"m{digit}{side}"] for digit in (1, 2, 5))
        top, upper, top_branch = (currents[f"m{digit}{side}"] for digit in (4, 3, 6))

        # check that the groups add up at the drain nodes
        for label, whole, parts in ((f"nb{side}", bottom, middle + branch), (f"nt{side}", top, upper + top_branch)):
            if abs(whole - parts) > KCL_TOLERANCE * whole:
                raise measure.MeasureError(f"{label}: {whole:g} A in, {parts:g} A out, beyond {KCL_TOLERANCE:.0%}")

        figures[f"i_m1{side}_na"] = bottom * 1e9
        figures[f"i_m5{side}_na"] = branch * 1e9
        figures[f"share_m5{side}_pct"] = 100 * branch / bottom
        figures[f"i_m4{side}_na"] = top * 1e9
        figures[f"i_m6{side}_na"] = top_branch * 1e9
        figures[f"share_m6{side}_pct"] = 100 * top_branch / top
    return figures


def main():
    folder = measure.run_folder(sys.argv, 1)
    try:
        vectors = read_raw(folder / "cg_op.raw")
        devices = read_devices(folder / "cells.spice")
        figures = shares(group_currents(devices, vectors))
    except measure.MeasureError as error:
        sys.exit(f"post_cg_share: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
