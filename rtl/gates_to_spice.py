#!/usr/bin/env python3
"""Type a Yosys JSON netlist of sky130_fd_sc_hd cells out as a SPICE subcircuit."""

import argparse
import json
import re
import sys

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def cell_pins(kit_spice):
    pins = {}
    with open(kit_spice) as kit:
        for line in kit:
            match = re.match(r"\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)", line, re.IGNORECASE)
            if match:
                pins[match.group(1)] = match.group(2).split()
    return pins


def net_names(module):
    # Ports keep their names; other nets are named after a public wire, else after their bit
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names.setdefault(bit, name if len(bits) == 1 else f"{name}_{index}")
    for name, wire in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        bits = wire["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                base = f"n{bit}" if wire["hide_name"] else re.sub(r"\W", "_", name)
                names[bit] = base if len(bits) == 1 else f"{base}_{index}"
    return names


def convert(design, pins, top, supplies):
    module = design["modules"][top]
    names = net_names(module)
    ports = list(module["ports"])
    seen = {}
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            if not isinstance(bit, int):
                sys.exit(f"port {name} is tied to a constant; map it to a tie cell first")
            if bit in seen:
                sys.exit(f"ports {seen[bit]} and {name} share a net; insert a buffer first")
            seen[bit] = name

    lines = [f".subckt {top} {' '.join(supplies + ports)}"]
    counts = {}
    for instance, cell in sorted(module["cells"].items(), key=lambda item: item[1]["type"]):
        kind = cell["type"]
        if kind not in pins:
            sys.exit(f"{instance}: {kind} is not a cell of the kit")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1 or not isinstance(bits[0], int):
                sys.exit(f"{instance}: pin {pin} of {kind} is open or constant")
            nodes.append(names[bits[0]])
        short = kind.removeprefix("sky130_fd_sc_hd__")
        counts[short] = counts.get(short, 0) + 1
        lines.append(f"X{short}_{counts[short]} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist written by write_json")
    parser.add_argument("kit_spice", help="sky130_fd_sc_hd.spice of the PDK")
    parser.add_argument("output")
    parser.add_argument("--top", default="sequencer")
    args = parser.parse_args()

    with open(args.json) as source:
        design = json.load(source)
    lines = convert(design, cell_pins(args.kit_spice), args.top, ["vdd", "vss"])
    with open(args.output, "w") as output:
        output.write(f"* {args.top}: Yosys netlist of sky130_fd_sc_hd cells, written by gates_to_spice.py\n")
        output.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
