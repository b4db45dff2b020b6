#!/usr/bin/env python3
"""Longest sleep after which the warm wake is still right, from warm wakes after long sleeps.

Runs `signoff sim datasheet/datasheet.toml holdtime` on a coarse grid of sleeps, then on a finer
grid between the last right and the first wrong sleep at each corner, and writes the record and
the droop plot. Runs under the Python of build/plots/venv, which has matplotlib."""

import argparse
import datetime
import math
import pathlib
import re
import subprocess
import sys
import tomllib

from decisions import LEAVES, BadInput, extracted_blocks, read_figure, run_folders
from model_offset import git

CONFIG = "datasheet/datasheet.toml"
BENCH = "holdtime"
LIMITS = "signoff/comparator.limits.toml"
FOLDER = re.compile(r"^(?P<corner>\w+?)_sleep_(?P<sleep>[0-9.]+(e-?[0-9]+)?[munp]?)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
FINE_POINTS = 4


def seconds(text):
    """A sleep as written on the command line or in a run folder's name (1m, 250u, 0.002)."""
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([munp]?)", text)
    if not match:
        raise BadInput(f"'{text}' is not a sleep length")
    return float(match[1]) * SCALE[match[2]]


def spelled(value):
    """A sleep length in the form that the bench's parameter takes, in microseconds."""
    return f"{value * 1e6:.6g}u"


def wakeup_limit_ns():
    """The wake-up limit of the specification, from the locked limits."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    rows = [row for row in limits.get("spec", []) if row.get("name") == "wakeup"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise BadInput(f"{LIMITS}: no single wakeup row with a max")
    return float(rows[0]["max"])


# runs

def simulate(corner, sleeps, out, jobs):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner,
               "--at", "sleep=" + ",".join(spelled(value) for value in sleeps), "-j", str(jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BadInput(f"{' '.join(command)} failed:\n{(result.stdout + result.stderr)[-2000:]}")


def read_runs(out):
    """One row a run: corner, sleep asked, sleep measured, droop, wake time or None, the blocks extracted."""
    runs = []
    for run, match in run_folders(pathlib.Path(out) / "spec" / BENCH, FOLDER, "corner and sleep"):
        try:
            text = (run / "post.log").read_text()
            errors = read_figure(text, "wake_errors")
            sleep = read_figure(text, "sleep_ms")
            droop = read_figure(text, "droop_mv")
            wake = read_figure(text, "wake_ns") if errors == 0 else None
            extracted = extracted_blocks(run / "cells.spice")
        except (OSError, BadInput) as problem:
            raise BadInput(f"{run.name}: {problem}")
        if errors not in (0, 1):
            raise BadInput(f"{run.name}: {errors} is not a count of one wake")
        runs.append({"corner": match["corner"], "asked": seconds(match["sleep"]), "sleep_ms": sleep,
                     "droop_mv": droop, "wake_ns": wake, "extracted": ", ".join(block for block in LEAVES if block in extracted)})
    return runs


def bracket(runs, limit):
    """The longest sleep up to which every wake was right and within the limit, and the first that was not."""
    right, wrong = None, None
    for run in sorted(runs, key=lambda run: run["asked"]):
        if run["wake_ns"] is None or run["wake_ns"] > limit:
            wrong = run
            break
        right = run
    return right, wrong


def finer(right, wrong):
    """Sleeps evenly spaced on a log scale between a right and a wrong one."""
    low, high = math.log(right["asked"]), math.log(wrong["asked"])
    return [math.exp(low + (high - low) * step / (FINE_POINTS + 1)) for step in range(1, FINE_POINTS + 1)]


# record

def table(runs, limit):
    lines = ["| Corner | Sleep (ms) | Droop (mV) | First decision after release (ns) |", "|---|---|---|---|"]
    for run in sorted(runs, key=lambda run: (run["corner"], run["asked"])):
        if run["wake_ns"] is None:
            wake = "wrong"
        else:
            wake = f"{run['wake_ns']:.2f}" + ("" if run["wake_ns"] <= limit else " (over the limit)")
        lines.append(f"| {run['corner']} | {run['sleep_ms']:.4g} | {run['droop_mv']:.3g} | {wake} |")
    return "\n".join(lines)


def verdicts(runs, corners, limit):
    lines = []
    for corner in corners:
        right, wrong = bracket([run for run in runs if run["corner"] == corner], limit)
        if right is None:
            lines.append(f"- {corner}: the shortest sleep swept ({wrong['sleep_ms']:.4g} ms) already woke wrong.")
        elif wrong is None:
            lines.append(f"- {corner}: every sleep swept woke right, up to {right['sleep_ms']:.4g} ms "
                         f"({right['droop_mv']:.3g} mV of droop); no failing sleep was reached.")
        else:
            lines.append(f"- {corner}: right after {right['sleep_ms']:.4g} ms ({right['droop_mv']:.3g} mV of droop, "
                         f"first decision {right['wake_ns']:.2f} ns after release); wrong or late after "
                         f"{wrong['sleep_ms']:.4g} ms ({wrong['droop_mv']:.3g} mV).")
    return "\n".join(lines)


def plot(runs, corners, path, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in corners:
        group = sorted((run for run in runs if run["corner"] == corner), key=lambda run: run["asked"])
        line, = axes.plot([run["sleep_ms"] for run in group], [run["droop_mv"] for run in group], marker="o", label=corner)
        failed = [run for run in group if run["wake_ns"] is None]
        if failed:
            axes.plot([run["sleep_ms"] for run in failed], [run["droop_mv"] for run in failed], linestyle="none",
                      marker="x", markersize=10, color=line.get_color(), label=f"{corner}, warm wake wrong")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("sleep with the clock stopped (ms)")
    axes.set_ylabel("droop of the held bias (mV)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.text(0.01, 0.01, caption, fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", required=True)
    parser.add_argument("--sleeps", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("record")
    parser.add_argument("picture")
    options = parser.parse_args(argv)
    corners = options.corners.split(",")
    try:
        limit = wakeup_limit_ns()
        sleeps = [seconds(text) for text in options.sleeps.split(",")]
        coarse = pathlib.Path(options.runs) / "coarse"
        simulate(",".join(corners), sleeps, coarse, options.jobs)
        runs = read_runs(coarse)
        for corner in corners:
            right, wrong = bracket([run for run in runs if run["corner"] == corner], limit)
            if right is not None and wrong is not None:
                fine = pathlib.Path(options.runs) / f"fine_{corner}"
                simulate(corner, finer(right, wrong), fine, options.jobs)
                runs += read_runs(fine)
        missing = [corner for corner in corners if not any(run["corner"] == corner for run in runs)]
        if missing:
            raise BadInput(f"no runs at {', '.join(missing)}")
        netlists = {run["extracted"] for run in runs}
        if len(netlists) != 1:
            raise BadInput(f"the runs extracted different blocks ({'; '.join(sorted(netlists))})")
        if "hold" not in next(iter(netlists)).split(", "):
            raise BadInput("the runs simulated the hold block from its schematic")
    except BadInput as problem:
        print(f"hold_time.py: {problem}", file=sys.stderr)
        return 1
    commit = git("rev-parse", "--short", "HEAD") or "uncommitted"
    local = " with local changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    run_name = f"`{options.command}` of {stamp} on commit {commit}{local}"
    plot(runs, corners, options.picture, f"{options.command}, {stamp}, {commit}{local}")
    record = pathlib.Path(options.record)
    record.write_text(
        "# Hold time\n\n"
        "How long the macro may sleep and still wake warm. Each run is the whole macro, the hold block "
        "extracted among others: a cold start, a sleep with the clock stopped, and a release 2 ns before a falling edge "
        "with 2 mV in at 0.2 V of common mode, of the sign opposite to the one before the sleep "
        "(benches/holdtime.sp). The droop is the fall of the held bias from 200 ns after entry to the "
        "release, so the step at isolation is left out. A wake counts as right when its first decision after "
        f"ready is right and comes within the wake-up limit ({limit:g} ns) of the release.\n\n"
        f"From {run_name}, with these blocks extracted: {runs[0]['extracted']}.\n\n"
        f"{verdicts(runs, corners, limit)}\n\n{table(runs, limit)}\n\n"
        f"The droop against sleep is plotted in doc/plots/{pathlib.Path(options.picture).name}. "
        "This file and the plot are generated by `make hold-time` (scripts/hold_time.py); "
        "do not edit them by hand.\n")
    print(record.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
