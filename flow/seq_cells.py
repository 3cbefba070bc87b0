#!/usr/bin/env python3
"""Sequencer netlist as sky130_fd_sc_hd cells"""

import argparse
import hashlib
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = Path("orfs/results/sky130hd/gaivo_seq/base")
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUBCIRCUIT = "gaivo_seq_cells"

# subcircuit pins, as gaivo_seq_io, against the routed module's ports
PINS = ["vddl", "vss", "clk", "range", "count0", "count1", "count2", "count3", "ready", "settle", "boost"]
PORTS = {
    "clk": "clk", "range": "range", "rst_n": "ready", "settle": "settle", "boost": "boost",
    "count[0]": "count0", "count[1]": "count1", "count[2]": "count2", "count[3]": "count3",
}
SUPPLIES = {"VPWR": "vddl", "VPB": "vddl", "VGND": "vss", "VNB": "vss"}

# cell outputs that the flow may leave open (load cells and the unused tie)
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^\s*(sky130_fd_sc_hd__\w+)\s+({IDENTIFIER})\s*\((.*)\)\s*;\s*$", re.S)
CONNECTION = re.compile(rf"^\.(\w+)\(\s*({IDENTIFIER}(?:\s*\[\d+\])?)?\s*\)$")
DECLARATION = re.compile(rf"^\s*(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s+)?({IDENTIFIER})\s*;\s*$")


class NetlistError(Exception):
    pass


def clean(name):
    """Verilog name as a SPICE node or instance name."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    name = re.sub(r"\s*\[(\d+)\]\s*$", r"[\1]", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", "")).strip("_").lower()


def bit_name(name):
    """Verilog net as written in a connection, with a bus bit as name[i]."""
    name = name.strip()
    match = re.fullmatch(r"(\\?\S+?)\s*\[(\d+)\]", name)
    if match and not name.startswith("\\"):
        return f"{match.group(1)}[{match.group(2)}]"
    return name.rstrip()


def read_statements(text):
    """Split a Verilog netlist into statements, comments removed."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    statements = []
    current = []
    for line in text.splitlines():
        if not line.strip():
            continue
        current.append(line)
        joined = "\n".join(current)
        if joined.rstrip().endswith(";") or joined.strip() == "endmodule":
            statements.append(joined.strip())
            current = []
    if current:
        raise NetlistError(f"netlist ends inside a statement: {' '.join(current)[:80]}")
    return statements


def read_netlist(text):
    """Return the module name, its ports and its instances from a routed netlist."""
    statements = read_statements(text)
    if not statements or not statements[0].startswith("module "):
        raise NetlistError("netlist does not begin with a module")
    if statements[-1] != "endmodule":
        raise NetlistError("netlist does not end with endmodule")
    header = re.fullmatch(r"module\s+(\w+)\s*\(([^)]*)\)\s*;", statements[0], re.S)
    if not header:
        raise NetlistError(f"unreadable module header: {statements[0][:80]}")
    module = header.group(1)

    # Read declarations and instances
    ports = {}
    wires = set()
    instances = []
    for statement in statements[1:-1]:
        declaration = DECLARATION.match(statement)
        if declaration:
            kind, high, low, name = declaration.groups()
            names = [name]
            if high is not None:
                first, last = sorted((int(high), int(low)))
                names = [f"{name}[{bit}]" for bit in range(first, last + 1)]
            for each in names:
                if kind == "wire":
                    wires.add(bit_name(each))
                else:
                    ports[bit_name(each)] = kind
            continue
        instance = INSTANCE.match(statement)
        if not instance:
            raise NetlistError(f"unreadable statement: {' '.join(statement.split())[:80]}")
        cell, name, body = instance.groups()
        connections = {}
        for item in [part.strip() for part in body.split(",")] if body.strip() else []:
            connection = CONNECTION.match(item)
            if not connection:
                raise NetlistError(f"{name.strip()}: unreadable connection '{item}'")
            pin, net = connection.groups()
            if pin in connections:
                raise NetlistError(f"{name.strip()}: pin {pin} connected twice")
            connections[pin] = bit_name(net) if net else None
        instances.append((cell, name.strip(), connections))

    # Every connected net must be declared
    for cell, name, connections in instances:
        for pin, net in connections.items():
            if net is not None and net not in wires and net not in ports:
                raise NetlistError(f"{name}: pin {pin} on undeclared net '{net}'")
    return module, ports, instances


def read_kit_pins(text, cells):
    """Return the pin order of each named cell in the kit's SPICE library."""
    pins = {}
    for match in re.finditer(r"^\.subckt\s+(sky130_fd_sc_hd__\w+)\s+([^\n]*)$", text, re.M | re.I):
        if match.group(1) in cells:
            pins[match.group(1)] = match.group(2).split()
    missing = sorted(set(cells) - set(pins))
    if missing:
        raise NetlistError(f"the kit's library has no {', '.join(missing)}")
    return pins


def read_spef_capacitance(text):
    """Return each net's total capacitance in farads from a SPEF file.

    A net in the name map without a *D_NET has no wire, and reads as zero.
    """
    unit = re.search(r"^\*C_UNIT\s+(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s+(FF|PF|NF|UF|F)\s*$", text, re.M)
    if not unit:
        raise NetlistError("SPEF has no readable *C_UNIT")
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "F": 1.0}[unit.group(2)]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.M))
    capacitance = {}
    for name, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.M):
        net = names.get(name, name).replace("\\", "")
        try:
            farads = float(value) * scale
        except ValueError:
            raise NetlistError(f"SPEF: capacitance of {net} is not a number ({value})") from None
        if not farads >= 0:
            raise NetlistError(f"SPEF: capacitance of {net} is negative ({value})")
        capacitance[net] = farads
    if not capacitance:
        raise NetlistError("SPEF holds no *D_NET")
    unrouted = {name.replace("\\", "") for name in names.values()} - set(capacitance)
    return capacitance, unrouted


def node(net):
    if net in PORTS:
        return PORTS[net]
    return f"n_{clean(net)}"


def write_subcircuit(module, ports, instances, kit_pins, capacitance, unrouted, source):
    if module != "gaivo_seq":
        raise NetlistError(f"the netlist holds module {module}, not gaivo_seq")
    if set(ports) != set(PORTS):
        raise NetlistError(f"ports {sorted(ports)} differ from {sorted(PORTS)}")

    lines = [
        "* GAIVO sequencer as sky130_fd_sc_hd cells",
        "* Generated by flow/seq_cells.py (make seq-cells); do not edit. Its source is the",
        "* routed netlist and SPEF that flow/run_flow.sh (make flow) writes with the stock",
        "* OpenROAD-flow-scripts flow on platform sky130hd for design gaivo_seq",
        f"* ({source}).",
        "* The routed netlist holds no tap, fill or decap cell, so none is placed here.",
        "* Each net carries its routed capacitance from the SPEF, lumped to vss.",
        "",
        f".include $PDK_ROOT/{KIT_CELLS}",
        "",
        f".subckt {SUBCIRCUIT} {' '.join(PINS)}",
    ]

    # Place the cells
    seen = set()
    for cell, name, connections in instances:
        instance = f"x{clean(name)}"
        if instance in seen:
            raise NetlistError(f"instance name {instance} is not unique after cleaning")
        seen.add(instance)
        unknown = set(connections) - set(kit_pins[cell])
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in kit_pins[cell]:
            if pin in SUPPLIES:
                if connections.get(pin) is not None:
                    raise NetlistError(f"{name}: supply pin {pin} is connected in the netlist")
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin) is not None:
                nodes.append(node(connections[pin]))
            elif pin in OUTPUT_PINS:
                nodes.append(f"{instance}_{pin.lower()}_open")
            else:
                raise NetlistError(f"{name}: input pin {pin} of {cell} is not connected")
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    # Load the routed nets
    # A net with no wire in the SPEF must be a lone pin, such as an unused sum.
    pins_on = {}
    for _, _, connections in instances:
        for net in connections.values():
            if net is not None:
                pins_on[net] = pins_on.get(net, 0) + 1
    nets = set(pins_on)
    nodes_used = {}
    for net in nets:
        other = nodes_used.setdefault(node(net), net)
        if other != net:
            raise NetlistError(f"nets {other} and {net} both become node {node(net)}")
    lines.append("")
    for net in sorted(nets, key=node):
        key = net.replace("\\", "").strip()
        if key in unrouted:
            if pins_on[net] > 1 or net in ports:
                raise NetlistError(f"SPEF has no wire for net {net}, which joins several pins")
            continue
        if key not in capacitance:
            raise NetlistError(f"SPEF has no capacitance for net {net}")
        lines.append(f"c{node(net)} {node(net)} vss {capacitance[key] * 1e15:.4f}f")

    lines += [f".ends {SUBCIRCUIT}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("flow", nargs="?", default=str(ROOT / "build" / "flow"),
                        help="work folder of flow/run_flow.sh (default build/flow)")
    parser.add_argument("--out", default=str(ROOT / "rtl" / "gaivo_seq_cells.spice"))
    arguments = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("seq_cells: PDK_ROOT must point at the PDK")
    results = Path(arguments.flow) / RESULTS
    verilog = results / "6_final.v"
    spef = results / "6_final.spef"
    library = Path(pdk_root) / KIT_CELLS

    try:
        for path in (verilog, spef, library):
            if not path.is_file():
                raise NetlistError(f"missing {path}" + ("" if path == library else ", run make flow first"))

        # Read the flow's netlist and parasitics
        print(f"reading {verilog}")
        verilog_text = verilog.read_text()
        module, ports, instances = read_netlist(verilog_text)
        print(f"  {len(instances)} cells, {len(ports)} port bits")
        print(f"reading {spef}")
        capacitance, unrouted = read_spef_capacitance(spef.read_text())
        print(f"  {len(capacitance)} nets, {sum(capacitance.values()) * 1e15:.1f} fF in all")

        # Take the pin order from the kit
        print(f"reading pin order from {library}")
        kit_pins = read_kit_pins(library.read_text(), {cell for cell, _, _ in instances})

        digest = hashlib.sha256(verilog_text.encode()).hexdigest()[:16]
        source = f"results/sky130hd/gaivo_seq/base/6_final.v, sha256 {digest}, and 6_final.spef"
        text = write_subcircuit(module, ports, instances, kit_pins, capacitance, unrouted, source)
    except NetlistError as error:
        sys.exit(f"seq_cells: {error}")

    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
