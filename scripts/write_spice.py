#!/usr/bin/env python3

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}


def fail(message):
    sys.exit(f"write_spice: {message}")


def read_kit_pins(path):
    """Pin order and device count of every .subckt in the kit netlist."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    pins, devices, current = {}, {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            pins[current] = words[2:]
            devices[current] = 0
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "xm" and re.search(r"\bsg13_\w+_(n|p)mos\b", line):
            devices[current] += 1
    if not pins:
        fail(f"no .subckt found in {path}")
    return pins, devices


def spice_name(text):
    name = re.sub(r"\[(\d+)\]", r"_\1", text.lstrip("\\"))
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    if not name or not re.match(r"[A-Za-z]", name):
        name = "n_" + name
    return name


def bit_labels(entry, name):
    """SPICE label of each bit of a port or netname, LSB first."""
    bits = entry["bits"]
    if len(bits) == 1 and entry.get("offset", 0) == 0:
        return [(bits[0], spice_name(name))]
    offset = entry.get("offset", 0)
    indices = range(offset, offset + len(bits))
    if entry.get("upto", 0):
        indices = reversed(list(indices))
    return [(bit, spice_name(f"{name}_{index}")) for bit, index in zip(bits, indices)]


class Netlist:
    def __init__(self, module):
        self.module = module
        self.names = {}
        self.taken = {"vdd", "vss"}
        self.ports = []

        # PORTS
        port_bits = {}
        for name, port in module["ports"].items():
            for bit, label in bit_labels(port, name):
                if bit in CONSTANTS or bit in ("x", "z"):
                    fail(f"port bit {label} is tied to {bit}; it needs a driving cell")
                if bit in port_bits:
                    fail(f"ports {port_bits[bit]} and {label} share one net; a buffer must separate them")
                port_bits[bit] = label
                self.claim(bit, label)
                self.ports.append(label)

        # INTERNAL NETS
        self.register_names = {}
        candidates = {}
        for name, net in module["netnames"].items():
            if net.get("hide_name", 0):
                continue
            is_port = name in module["ports"]
            for bit, label in bit_labels(net, name):
                if bit in CONSTANTS or bit in ("x", "z"):
                    continue
                rank = (is_port, len(net["bits"]) > 1, len(label), label)
                candidates.setdefault(bit, []).append(rank)
        for bit, options in candidates.items():
            best = sorted(options)[0][3]
            self.register_names[bit] = best
            if bit not in self.names:
                self.claim(bit, best)

    def claim(self, bit, label):
        name = label
        if name.lower() in self.taken:
            name = f"{label}_{bit}"
        if name.lower() in self.taken:
            fail(f"cannot give net {bit} a unique name from {label}")
        self.taken.add(name.lower())
        self.names[bit] = name

    def net(self, bit):
        if bit in CONSTANTS:
            return CONSTANTS[bit]
        if bit in ("x", "z"):
            fail("a cell pin is left undriven")
        if bit not in self.names:
            self.claim(bit, f"n{bit}")
        return self.names[bit]


def main():
    parser = argparse.ArgumentParser(
        description="Write the synthesised sequencer as one SPICE subcircuit of kit standard cells.")
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("kit_spice", help="kit standard-cell SPICE netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="sequencer")
    args = parser.parse_args()

    design = json.loads(Path(args.json).read_text())
    if args.top not in design["modules"]:
        fail(f"module {args.top} not found in {args.json}")
    module = design["modules"][args.top]
    kit_pins, kit_devices = read_kit_pins(args.kit_spice)
    netlist = Netlist(module)

    # INSTANCES
    flops, kept, logic = [], [], []
    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in kit_pins:
            fail(f"cell {cell_name} of type {kind} is not in {args.kit_spice}")
        connections = {pin: bits for pin, bits in cell["connections"].items()}
        for pin, bits in connections.items():
            if len(bits) != 1:
                fail(f"pin {pin} of {cell_name} is {len(bits)} bits wide")
        extra = set(connections) - set(kit_pins[kind])
        if extra:
            fail(f"pins {sorted(extra)} of {cell_name} are not in the kit's {kind}")

        nets = []
        for pin in kit_pins[kind]:
            if pin.upper() in SUPPLY_PINS:
                nets.append(SUPPLY_PINS[pin.upper()])
            elif pin in connections:
                nets.append(netlist.net(connections[pin][0]))
            else:
                fail(f"pin {pin} of {cell_name} ({kind}) is unconnected")

        if "CLK" in connections and "Q" in connections:
            stored = connections["Q"][0]
            if stored not in netlist.register_names:
                fail(f"flop {cell_name} drives no named register")
            flops.append(["x" + netlist.register_names[stored], nets, kind])
        elif not cell_name.startswith("$"):
            kept.append(["x" + spice_name(cell_name), nets, kind])
        else:
            logic.append([cell_name, nets, kind])

    def order(item):
        return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", item[0])]

    flops.sort(key=order)
    kept.sort(key=order)
    logic.sort(key=order)
    for index, item in enumerate(logic, 1):
        item[0] = f"xu{index}"

    instances = flops + kept + logic
    seen = set()
    for name, _, _ in instances:
        if name.lower() in seen:
            fail(f"instance name {name} is used twice")
        seen.add(name.lower())
    transistors = sum(kit_devices[kind] for _, _, kind in instances)

    # WRITE
    out = [
        f"* Generated by scripts/write_spice.py from {args.json}, the Yosys netlist of rtl/sequencer.sv; do not edit",
        f"* {len(instances)} kit cells, {transistors} transistors",
        "",
    ]
    header = [f".subckt {args.top}"] + netlist.ports + ["vdd", "vss"]
    line = header[0]
    for word in header[1:]:
        if len(line) + len(word) + 1 > 100:
            out.append(line)
            line = "+"
        line += " " + word
    out.append(line)
    for group, items in (("registers", flops), ("kept cells", kept), ("logic", logic)):
        if items:
            out.append(f"* {group}")
            out.extend(f"{name} {' '.join(nets)} {kind}" for name, nets, kind in items)
    out.append(f".ends {args.top}")
    Path(args.output).write_text("\n".join(out) + "\n")
    print(f"{args.output}: {len(instances)} cells ({len(flops)} flops), {transistors} transistors")


if __name__ == "__main__":
    main()
