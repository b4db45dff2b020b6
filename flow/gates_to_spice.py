#!/usr/bin/env python3
"""Type a Yosys JSON netlist of sky130_fd_sc_hd cells out as a SPICE subcircuit."""

import argparse
import json
import re
import sys

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def cell_pins(kit_spice):
    """Pins of every kit cell, and the names of the cells with no devices."""
    pins = {}
    empty = set()
    current = None
    with open(kit_spice) as kit:
        for line in kit:
            match = re.match(r"\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)", line, re.IGNORECASE)
            if match:
                current = match.group(1)
                pins[current] = match.group(2).split()
                empty.add(current)
            elif re.match(r"\.ends", line, re.IGNORECASE):
                current = None
            elif current and line.strip() and not line.startswith("*"):
                empty.discard(current)
    return pins, empty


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


def convert(design, pins, empty, top, supplies, order=None):
    module = design["modules"][top]
    names = net_names(module)
    directions = {
        name: {pin: port["direction"] for pin, port in cell["ports"].items()}
        for name, cell in design["modules"].items()
    }
    ports = list(module["ports"])
    if order:
        if sorted(order) != sorted(ports):
            sys.exit(f"--ports {' '.join(order)} does not name the ports {' '.join(ports)}")
        ports = order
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

        # Fill and tap cells hold no devices in the kit's netlist; decap cells do, and stay
        if kind in empty:
            continue

        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None and directions.get(kind, {}).get(pin) == "output":
                # the flow's dummy clock loads leave their outputs open
                nodes.append("open_" + re.sub(r"\W", "_", instance) + "_" + pin)
                continue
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
    parser.add_argument("json", help="netlist written by write_json (flow/netlist.ys)")
    parser.add_argument("kit_spice", help="sky130_fd_sc_hd.spice of the PDK")
    parser.add_argument("output")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--ports", help="port order of the subcircuit, as the RTL declares them "
                        "(the flow's netlist lists them in alphabetical order)")
    args = parser.parse_args()

    with open(args.json) as source:
        design = json.load(source)
    pins, empty = cell_pins(args.kit_spice)
    order = args.ports.split() if args.ports else None
    lines = convert(design, pins, empty, args.top, ["vdd", "vss"], order)
    with open(args.output, "w") as output:
        output.write(f"* {args.top}: netlist of sky130_fd_sc_hd cells, written by gates_to_spice.py\n")
        output.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
