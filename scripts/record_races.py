#!/usr/bin/env python3
"""Writes the record of the gate-level race sweeps from their `signoff sim` folders."""

import datetime
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
NEEDED = ["errors", "decisions", "wrong", "missing", "early_moves", "wake_failures", "skew_ns",
          "wake1_ready_edge", "wake1_reconnect_cycles", "wake1_wake_ns",
          "wake2_ready_edge", "wake2_reconnect_cycles", "wake2_wake_ns"]

SWEEPS = {
    "race_rise": ("pd rising over a clock period",
                  "pd rises phase ns after a rising clock edge (source times), and the next release "
                  "comes 1 ns after a falling edge.",
                  "pd rise after the last rising clock edge before it, at the pins (ns), so a rise a few ps ahead of its edge reads about 50 ns"),
    "race_release": ("Release around a falling edge",
                     "pd is released phase ns after a falling clock edge (midpoints of the source edges), "
                     "after a sleep entered 5 ns after a falling edge.",
                     "release against the falling edge at the pins (ns)"),
}


class BadInput(Exception):
    pass


# netlist

def logical_lines(text):
    """SPICE lines with continuations joined and spaces collapsed, as signoff writes them into a deck."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [" ".join(line.split()) for line in lines]


def netlist(include):
    """The sequencer netlist that the race benches include, its first comment line and its cell lines."""
    include = pathlib.Path(include)
    lines = [line.split() for line in include.read_text().splitlines() if line.lower().startswith(".include")]
    if len(lines) != 1 or len(lines[0]) != 2:
        raise BadInput(f"{include} must hold exactly one .include line")
    path = pathlib.Path(lines[0][1].replace("$ROOT", str(ROOT)))
    if not path.is_file():
        raise BadInput(f"{include} includes {path}, which does not exist")
    if path.stat().st_mtime < (ROOT / "rtl" / "sequencer.sv").stat().st_mtime:
        raise BadInput(f"{path} is older than rtl/sequencer.sv")
    text = logical_lines(path.read_text())
    cells = [line for line in text if line[:1] in ("X", "x")]
    if not cells:
        raise BadInput(f"{path} holds no cell instances")
    title = next((line.lstrip("* ").strip() for line in text if line.startswith("*")), "")
    return path, title, cells


# points

def parse_figures(text):
    """Figures and failure reasons printed by scripts/races.py; a line of neither kind is an error."""
    figures, reasons = {}, []
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("failure: "):
            reasons.append(line[len("failure: "):].strip())
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BadInput(f"unparsed line: {line.strip()}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BadInput(f"not a number: {line.strip()}")
    return figures, reasons


def point_folders(folder, bench):
    """Run folders of a sweep by phase, from names such as tt_phase_-0.2."""
    found = {}
    for path in sorted((pathlib.Path(folder) / "spec" / bench).glob("*phase_*")):
        match = re.search(r"phase_(-?[0-9.]+)$", path.name)
        if match:
            found[round(float(match.group(1)), 3)] = path
    return found


def judge(path, cells):
    """One point: its figures, and the reasons it fails (none when it passes)."""
    if path is None:
        return {}, ["no run folder"]
    post = path / "post.log"
    if not post.is_file():
        return {}, ["no post.log (the run did not finish)"]
    try:
        figures, reasons = parse_figures(post.read_text())
    except BadInput as error:
        return {}, [f"post.log: {error}"]
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        reasons.append(f"no figure {', '.join(missing)}")
    elif figures["errors"] != 0 and not reasons:
        reasons.append(f"{figures['errors']:g} errors")
    elif figures["errors"] == 0 and reasons:
        reasons.append("errors reads 0 beside failures")
    if figures.get("decisions", 0) <= 0:
        reasons.append("no decision captured")
    deck = path / "run.sp"
    if cells is None:
        reasons.append("the sequencer netlist could not be checked")
    elif not deck.is_file() or not set(cells) <= set(logical_lines(deck.read_text())):
        reasons.append("the run's sequencer is not the recorded netlist")
    return figures, reasons


def worst(points, name, pick=max):
    """The point of the greatest (or least) figure among those that have it, as (phase, value)."""
    having = [(phase, figures[name]) for phase, (figures, _) in points.items() if name in figures]
    return pick(having, key=lambda item: item[1]) if having else None


# record

def table(points):
    rows = ["| Phase (ns) | At the pins (ns) | Decisions | Errors | Ready at falling edge | Reconnection (cycles) "
            "| Wake (ns) | Result |", "|---|---|---|---|---|---|---|---|"]
    for phase, (figures, reasons) in sorted(points.items()):
        def show(name, form):
            return form.format(figures[name]) if name in figures else "none"
        result = "pass" if not reasons else "fail: " + "; ".join(reasons)
        rows.append(f"| {phase:g} | {show('skew_ns', '{:.2f}')} | {show('decisions', '{:.0f}')} | {show('errors', '{:.0f}')} "
                    f"| {show('wake2_ready_edge', '{:.0f}')} | {show('wake2_reconnect_cycles', '{:.2f}')} "
                    f"| {show('wake2_wake_ns', '{:.1f}')} | {result} |")
    return rows


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, cwd=ROOT).stdout.strip()


def main(argv):
    if len(argv) < 5:
        print("usage: record_races.py RECORD INCLUDE SECONDS BENCH:FOLDER:PHASES...", file=sys.stderr)
        return 2
    record, include, seconds, sweeps = pathlib.Path(argv[1]), argv[2], argv[3], argv[4:]
    try:
        seconds = float(seconds)
    except ValueError:
        print(f"record_races.py: {seconds} is not a number of seconds", file=sys.stderr)
        return 2

    # a netlist that can't be checked fails every point, but the record is still written
    try:
        path, title, cells = netlist(include)
        used = (f"The sequencer runs as its netlist of kit cells, `{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}` "
                f"({title or 'no title line'}, {len(cells)} cells), included by `{include}`")
    except (BadInput, OSError) as error:
        cells = None
        used = f"The sequencer netlist included by `{include}` could not be checked ({error})"

    failing, sections, commands = [], [], []
    for sweep in sweeps:
        bench, folder, phases = sweep.split(":")
        heading, setup, pins = SWEEPS[bench]
        found = point_folders(folder, bench)
        points = {round(float(phase), 3): judge(found.get(round(float(phase), 3)), cells) for phase in phases.split(",")}
        command = pathlib.Path(f"{folder}.command")
        commands.append(command.read_text().strip() if command.is_file() else f"(no {command})")
        longest = worst(points, "wake2_wake_ns")
        passed = sum(not reasons for _, reasons in points.values())
        summary = f"{passed} of {len(points)} points pass."
        if longest:
            summary += f" The longest raced wake, release to the first decision, is {longest[1]:.1f} ns (phase {longest[0]:g} ns)."
        sections += [f"## {heading}", "", f"{setup} The pins column is {pins}. {summary}", "", *table(points), ""]
        failing += [f"{bench} phase {phase:g} ns: {'; '.join(reasons)}" for phase, (_, reasons) in sorted(points.items()) if reasons]

    # the commit checked out when the sweeps started, from the reflog
    now = datetime.datetime.now(datetime.timezone.utc)
    start = (now - datetime.timedelta(seconds=seconds)).strftime("%Y-%m-%d %H:%M:%S +0000")
    commit = git("rev-parse", "--short", f"HEAD@{{{start}}}") or "unknown"
    moved = git("rev-parse", "--short", "HEAD") != commit
    dirty = git("status", "--porcelain", "--untracked-files=no")
    lines = [
        "# Gate-level race sweeps", "",
        f"{used}, with the macro's core at tt (1.8 V, 27 C), its preamp, StrongARM and SR latch extracted from their layouts, and 0.4 V of input common mode. Each point is one run from reset: a cold start, "
        "a sleep of about 300 ns, a warm wake with its reconnection, then the raced pd edge and a second warm wake. "
        "A point passes when every decision captured on the falling edge with ready high is right, none is missing "
        "where one is due, out never moves while ready is low, and each warm wake raises ready at the first falling "
        "edge after the release, keeps the hold switch open until N_REC (4) cycles after ready and makes a right first "
        "decision. The table gives the figures of the raced wake.", "",
        f"Written by `make race-sweeps` (scripts/record_races.py) on {now:%Y-%m-%d %H:%M} UTC, from sweeps started "
        f"on commit {commit}{' with local changes' if dirty else ''}{' (HEAD has moved since)' if moved else ''} "
        f"that took {seconds / 60:.0f} min. The commands were:", "",
        *[f"    {command}" for command in commands], "",
        *sections,
        "## Failing points", "",
        *([f"* {line}" for line in failing] if failing else ["None."]), "",
    ]
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines))
    print(record.read_text(), end="")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
