#!/usr/bin/env python3
"""Wire loads between the core's blocks: the estimates of spice/core.spice against the top cell's extraction."""

import argparse
import datetime
import pathlib
import re
import subprocess
import sys

# The top cell's flat netlist names a net of the core by its path in the schematic.
CORE_PATH = "xcore_"


class BadInput(Exception):
    pass


def logical_lines(path):
    """A SPICE file's lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(path):
    """Each subcircuit of a file: its ports and its body."""
    found, name = {}, None
    for line in logical_lines(path):
        words = line.split()
        if words[0] == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "body": []}
        elif words[0] == ".ends":
            name = None
        elif name:
            found[name]["body"].append(words)
    return found


def estimates(core):
    """Estimated wire loads of the core: net to its estimate in fF."""
    loads = {}
    for words in core["body"]:
        if words[0].startswith("cw_"):
            if words[2] != "vss":
                raise BadInput(f"the estimate {words[0]} is not to vss")
            loads[words[1]] = to_ff(words[3])
    if not loads:
        raise BadInput("the core has no estimated wire loads (Cw_*)")
    return loads


def to_ff(text):
    match = re.fullmatch(r"([0-9.e+-]+)(f|p|a)?", text)
    if not match:
        raise BadInput(f"unreadable capacitance {text}")
    scale = {"f": 1.0, "p": 1e3, "a": 1e-3, None: 1e15}[match.group(2)]
    return float(match.group(1)) * scale


def pins_on(core, leaves, net):
    """The leaf pins that a net of the core joins, as (instance, leaf, pin)."""
    pins = []
    for words in core["body"]:
        if not words[0].startswith("x"):
            continue
        leaf = words[-1]
        nodes = words[1:-1]
        if leaf not in leaves:
            raise BadInput(f"the core's {words[0]} is a {leaf}, which has no schematic here")
        ports = leaves[leaf]["ports"]
        if len(ports) != len(nodes):
            raise BadInput(f"the core's {words[0]} has {len(nodes)} nodes for the {len(ports)} ports of {leaf}")
        pins += [(words[0], leaf, port) for node, port in zip(nodes, ports) if node == net]
    return pins


def wiring(path):
    """Extracted wiring capacitance of each net of a netlist (its Cw elements, coupling counted on both nets), in fF."""
    totals = {}
    count = 0
    for line in logical_lines(path):
        words = line.split()
        if not words[0].startswith("cw"):
            continue
        if len(words) < 4:
            raise BadInput(f"{path}: unreadable line {line}")
        value = to_ff(words[3])
        for node in words[1:3]:
            totals[node] = totals.get(node, 0.0) + value
        count += 1
    if not count:
        raise BadInput(f"{path} has no extracted wiring capacitance")
    return totals


def compare(core_file, spice_folder, extracted, top):
    core = subcircuits(core_file)["core"]
    leaves = {}
    for path in sorted(pathlib.Path(spice_folder).glob("*.spice")):
        leaves.update(subcircuits(path))
    top_wiring = wiring(pathlib.Path(extracted) / f"{top}.spice")
    rows = []
    for net, estimate in estimates(core).items():
        name = CORE_PATH + net
        if name not in top_wiring and net in top_wiring:
            name = net
        if name not in top_wiring:
            raise BadInput(f"the top cell's netlist has no net {CORE_PATH + net}")
        inside = 0.0
        pins = pins_on(core, leaves, net)
        for _instance, leaf, pin in pins:
            leaf_wiring = wiring(pathlib.Path(extracted) / f"{leaf}.spice")
            if pin not in leaf_wiring:
                raise BadInput(f"the extracted {leaf} has no wiring on its pin {pin}")
            inside += leaf_wiring[pin]
        rows.append({"net": net, "estimate": estimate, "total": top_wiring[name], "inside": inside,
                     "between": top_wiring[name] - inside,
                     "pins": ", ".join(f"{leaf}.{pin}" for _instance, leaf, pin in pins)})
    return rows


def verdict(row):
    if row["between"] > 2 * row["estimate"]:
        return "low by more than half: raise"
    if row["between"] > row["estimate"]:
        return "low, within half"
    return "covers it"


def record(rows, command, commit):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"Wire loads between the core's blocks, from `{command}` of {stamp} on commit {commit}. "
             "Each estimate of spice/core.spice (a capacitor to vss) is set against the wiring that the top cell's "
             "extraction puts on the same net, less the wiring inside the leaves on their own pins, which each "
             "leaf's extraction already carries in every bench. Wiring is every extracted capacitance of the net's "
             "wires (to ground and coupling to other nets), not the gates and junctions of the devices on it.",
             "",
             "| Net | Leaf pins | Estimate (fF) | Top cell, whole net (fF) | Inside the leaves (fF) | Between the leaves (fF) | Estimate against it |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['net']} | {row['pins']} | {row['estimate']:.1f} | {row['total']:.1f} | {row['inside']:.1f} "
                     f"| {row['between']:.1f} | {verdict(row)} |")
    lines += ["", "Written by scripts/wire_loads.py; do not edit it by hand."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", default="spice/core.spice")
    parser.add_argument("--spice", default="spice")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--top", default="comparator")
    parser.add_argument("--command", default="make wire-loads")
    parser.add_argument("output")
    options = parser.parse_args(argv)
    try:
        rows = compare(options.core, options.spice, options.extracted, options.top)
    except (BadInput, FileNotFoundError) as error:
        print(f"wire_loads.py: {error}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    text = record(rows, options.command, commit + (" with local changes" if dirty else ""))
    pathlib.Path(options.output).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
