#!/usr/bin/env python3
"""Wire loads between the core's blocks: the estimates of spice/core.spice against the top cell's extraction."""

import argparse
import datetime
import pathlib
import re
import subprocess
import sys
import tempfile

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


def core_nets(core):
    """Every signal net of the core that reaches a leaf pin, with the leaves' supply pins left out."""
    nets = []
    for words in core["body"]:
        if words[0].startswith("x"):
            nets += [node for node in words[1:-1] if node not in nets]
    return [net for net in nets if net != "vss" and not net.startswith("vdd")]


def top_names(top_file, top):
    """Each port of the core by the name of the net that the top cell joins it to."""
    subs = subcircuits(top_file)
    if top not in subs:
        raise BadInput(f"{top_file} has no subcircuit {top}")
    for words in subs[top]["body"]:
        if words[-1] == "core":
            return words[0], words[1:-1]
    raise BadInput(f"the {top} subcircuit has no core instance")


def compare(core_file, spice_folder, extracted, top, top_file=None):
    core = subcircuits(core_file)["core"]
    leaves = {}
    for path in sorted(pathlib.Path(spice_folder).glob("*.spice")):
        leaves.update(subcircuits(path))
    ports = dict(zip(core["ports"], core["ports"]))
    prefix = CORE_PATH
    if top_file is not None:
        instance, nodes = top_names(top_file, top)
        prefix = instance + "_"
        ports = dict(zip(core["ports"], nodes))
    top_wiring = wiring(pathlib.Path(extracted) / f"{top}.spice")
    loads = estimates(core)
    rows = []
    for net in core_nets(core):
        name = ports[net] if net in ports else prefix + net
        if name not in top_wiring:
            raise BadInput(f"the top cell's netlist has no net {name}")
        inside = 0.0
        pins = pins_on(core, leaves, net)
        for _instance, leaf, pin in pins:
            leaf_wiring = wiring(pathlib.Path(extracted) / f"{leaf}.spice")
            if pin not in leaf_wiring:
                raise BadInput(f"the extracted {leaf} has no wiring on its pin {pin}")
            inside += leaf_wiring[pin]
        rows.append({"net": net, "estimate": loads.get(net), "total": top_wiring[name], "inside": inside,
                     "between": top_wiring[name] - inside, "top": name,
                     "pins": ", ".join(f"{leaf}.{pin}" for _instance, leaf, pin in pins)})
    missing = set(loads) - {row["net"] for row in rows}
    if missing:
        raise BadInput(f"estimates on nets that join no leaf: {', '.join(sorted(missing))}")
    return rows


def ff_text(value):
    return "none" if value is None else f"{value:.1f}"


def verdict(row):
    if row["estimate"] is None:
        return "no estimate"
    if row["between"] > 2 * row["estimate"]:
        return "low by more than half: raise"
    if row["between"] > row["estimate"]:
        return "low, within half"
    return "covers it"


def earlier_estimates(commit, core_file):
    """The core's estimates as they stood at an earlier commit."""
    shown = subprocess.run(["git", "show", f"{commit}:{core_file}"], capture_output=True, text=True)
    if shown.returncode:
        raise BadInput(f"git has no {core_file} at {commit}: {shown.stderr.strip()}")
    with tempfile.NamedTemporaryFile("w", suffix=".spice") as copy:
        copy.write(shown.stdout)
        copy.flush()
        return estimates(subcircuits(copy.name)["core"])


def record(rows, command, commit, before=None):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"Wire loads between the core's blocks, from `{command}` of {stamp} on commit {commit}. "
             "Each estimate of spice/core.spice (a capacitor to vss) is set against the wiring that the top cell's "
             "extraction puts on the same net, less the wiring inside the leaves on their own pins, which each "
             "leaf's extraction already carries in every bench. Wiring is every extracted capacitance of the net's "
             "wires (to ground and coupling to other nets), not the gates and junctions of the devices on it.",
             ""]
    earlier = []
    if before is not None:
        name, loads = before
        lines[-1:] = ["", f"The earlier column holds the estimates of commit {name}, set against the same extraction.", ""]
        earlier = [("Earlier estimate (fF)", "Earlier against it", loads)]
    head = ["Net", "Leaf pins", "Top cell, whole net (fF)", "Inside the leaves (fF)", "Between the leaves (fF)"]
    head += [title for title, _verdict, _loads in earlier for title in (title, _verdict)]
    head += ["Estimate (fF)", "Estimate against it"]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        cells = [row["net"], row["pins"], f"{row['total']:.1f}", f"{row['inside']:.1f}", f"{row['between']:.1f}"]
        for _title, _verdict, loads in earlier:
            old = dict(row, estimate=loads.get(row["net"]))
            cells += [ff_text(old["estimate"]), verdict(old)]
        cells += [ff_text(row["estimate"]), verdict(row)]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "Written by scripts/wire_loads.py; do not edit it by hand."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", default="spice/core.spice")
    parser.add_argument("--spice", default="spice")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--top", default="comparator")
    parser.add_argument("--top-schematic", default="spice/comparator.spice")
    parser.add_argument("--command", default="make wire-loads")
    parser.add_argument("--before", help="a commit whose estimates are set beside the present ones")
    parser.add_argument("output")
    options = parser.parse_args(argv)
    try:
        rows = compare(options.core, options.spice, options.extracted, options.top, options.top_schematic)
    except (BadInput, FileNotFoundError) as error:
        print(f"wire_loads.py: {error}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    before = None
    if options.before:
        try:
            name = subprocess.run(["git", "rev-parse", "--short", options.before], capture_output=True, text=True, check=True).stdout.strip()
            before = (name, earlier_estimates(name, options.core))
        except (BadInput, subprocess.CalledProcessError) as error:
            print(f"wire_loads.py: {error}", file=sys.stderr)
            return 1
    text = record(rows, options.command, commit + (" with local changes" if dirty else ""), before)
    pathlib.Path(options.output).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
