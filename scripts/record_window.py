#!/usr/bin/env python3
"""Records the core's input timing window from a `signoff sim ... window` sweep of the step delay."""

import datetime
import pathlib
import re
import sys

from decisions import LEAVES, BadInput, extracted_blocks, read_figure, run_folders
from model_offset import git

FOLDER = re.compile(r"^(?P<corner>\w+?)_cm_(?P<cm>[0-9.]+)_delay_(?P<delay>[0-9.]+)n?$")
CYCLES = 8  # decisions judged by the bench, edges 10 to 17


def read_runs(folder):
    """One row a run: corner, cm, delay in ns, errors, margin in mV, the equaliser's earliest and latest
    opening in ns (None where it never opened) with the cycles it did not, and the extracted blocks."""
    runs = []
    for run, match in run_folders(folder, FOLDER, "corner, cm and delay"):
        try:
            text = (run / "run.log").read_text()
        except OSError as problem:
            raise BadInput(f"{run.name}: {problem}")
        try:
            extracted = extracted_blocks(run / "cells.spice")
            errors = read_figure(text, "window_errors")
            margin = read_figure(text, "window_margin_mv")
            misses = read_figure(text, "eq_open_misses")
            if misses < 0 or misses > CYCLES or misses != int(misses):
                raise BadInput(f"eq_open_misses = {misses:g} is not a count of up to {CYCLES} cycles")
            opening = None, None
            if misses < CYCLES:
                opening = read_figure(text, "eq_open_min_ns"), read_figure(text, "eq_open_max_ns")
                if opening[0] > opening[1]:
                    raise BadInput(f"the equaliser's earliest opening {opening[0]:g} ns is after its latest {opening[1]:g} ns")
        except BadInput as problem:
            raise BadInput(f"{run.name}: {problem}")
        if errors < 0 or errors != int(errors):
            raise BadInput(f"{run.name}: {errors} is not a count of decisions")
        runs.append({"name": run.name, "corner": match["corner"], "cm": float(match["cm"]), "delay": float(match["delay"]),
                     "errors": int(errors), "margin": margin,
                     "eq_open_min": opening[0], "eq_open_max": opening[1], "eq_open_misses": int(misses),
                     "extracted": [block for block in LEAVES if block in extracted]})
    return runs


def windows(runs):
    """For each corner and common mode: the longest delay up to which every delay swept was decided
    right (None where delay 0 already failed), the first failing delay, the margins, and the equaliser's
    earliest and latest opening over every delay (None where it never opened) with the cycles it did not."""
    groups = {}
    for run in runs:
        groups.setdefault((run["corner"], run["cm"]), []).append(run)
    result = []
    for (corner, cm), group in sorted(groups.items()):
        group.sort(key=lambda run: run["delay"])
        if group[0]["delay"] != 0:
            raise BadInput(f"{corner} cm={cm:g}: the sweep does not start at delay 0")
        longest, failing = None, None
        for run in group:
            if run["errors"]:
                failing = run
                break
            longest = run
        openings = [run for run in group if run["eq_open_min"] is not None]
        result.append({"corner": corner, "cm": cm, "longest": longest, "failing": failing, "first": group[0],
                       "eq_open_min": min((run["eq_open_min"] for run in openings), default=None),
                       "eq_open_max": max((run["eq_open_max"] for run in openings), default=None),
                       "eq_open_misses": sum(run["eq_open_misses"] for run in group)})
    return result


def equaliser(row):
    if row["eq_open_min"] is None:
        return "never"
    text = f"{row['eq_open_min']:.1f} to {row['eq_open_max']:.1f}"
    misses = row["eq_open_misses"]
    if misses:
        text += f" ({misses} cycle{'s' if misses > 1 else ''} without)"
    return text


def table(rows):
    lines = ["| Corner | Common mode (V) | Longest delay decided right (ns) | Margin there (mV) | "
             "First delay with a wrong decision (ns) | Margin at delay 0 (mV) | Equaliser opens (ns) |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        longest, failing = row["longest"], row["failing"]
        delay = "none" if longest is None else f"{longest['delay']:g}"
        margin = "" if longest is None else f"{longest['margin']:.2f}"
        first_wrong = "none swept" if failing is None else f"{failing['delay']:g}"
        lines.append(f"| {row['corner']} | {row['cm']:g} | {delay} | {margin} | {first_wrong} | "
                     f"{row['first']['margin']:.2f} | {equaliser(row)} |")
    return "\n".join(lines)


def main(folder, record, command):
    try:
        runs = read_runs(folder)
        rows = windows(runs)
    except BadInput as problem:
        print(f"record_window.py: {problem}", file=sys.stderr)
        return 1
    netlists = {", ".join(run["extracted"]) or "none" for run in runs}
    if len(netlists) != 1:
        print(f"record_window.py: the runs extracted different blocks ({'; '.join(sorted(netlists))})", file=sys.stderr)
        return 1
    delays = sorted({run["delay"] for run in runs})
    shortest = [row["longest"]["delay"] if row["longest"] else None for row in rows]
    commit = git("rev-parse", "--short", "HEAD") or "uncommitted"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    latest = max((pathlib.Path(folder) / run["name"] / "run.log").stat().st_mtime for run in runs)
    stamp = datetime.datetime.fromtimestamp(latest, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    if None in shortest:
        verdict = "At least one corner decided wrong with the step at the falling edge itself, so no window is given."
    else:
        verdict = (f"Every decision was right with the step starting up to {min(shortest):g} ns after the "
                   f"falling edge, at every corner and common mode swept.")
    record = pathlib.Path(record)
    record.write_text(
        f"Input timing window of the core, from `{command}` of {stamp} on commit {commit}{' with local changes' if dirty else ''}, "
        f"with the drawn blocks extracted: {netlists.pop()}. The window bench (benches/window.sp) feeds "
        "+500, -1, -500 and +1 mV twice through 2 kOhm a side, each step starting the given delay after "
        "the falling edge before its rising edge with a 200 ps ramp, and judges all eight decisions from "
        "the flop. The margin is the differential at the preamp's load nodes at the rising edge of the "
        "1 mV decisions, signed so that a right decision is positive, at its worst over the four. "
        "The equaliser opens when its drive (eq) falls through half the supply after the falling edge of "
        "clk that follows a decision. The table gives the time from that edge, earliest and latest over "
        "all the cycles and delays of the row, and counts the cycles in which eq did not fall, as happens "
        "when an undecided cycle leaves the equaliser open. "
        f"Delays swept: {', '.join(f'{delay:g}' for delay in delays)} ns.\n\n"
        f"{table(rows)}\n\n{verdict} Written by `make input-window` (scripts/record_window.py); "
        "do not edit it by hand.\n")
    print(record.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]) if len(sys.argv) == 4 else 2)
