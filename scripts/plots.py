#!/usr/bin/env python3
"""Datasheet plots from `signoff sim` runs, each with its caption line (run, date, commit).

Runs under the Python of build/plots/venv, which `make plots` builds with matplotlib and NumPy
from PyPI, because the python3 first on PATH has no matplotlib."""

import csv
import pathlib
import re
import statistics
import sys

import numpy

from decisions import HELD, BadInput, crossings, read_raw, vector

WIDTH, HEIGHT, DPI = 6.4, 4.0, 100


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


# caption

def stamp(run):
    """Command, date and commit of a run, from the stamp that make writes beside its folder."""
    path = pathlib.Path(f"{run}.stamp")
    if not path.is_file():
        raise BadInput(f"{path}: no stamp for the run in {run}")
    fields = dict(line.split(" ", 1) for line in path.read_text().splitlines() if " " in line)
    missing = [key for key in ("command", "date", "commit") if key not in fields]
    if missing:
        raise BadInput(f"{path}: no {', '.join(missing)}")
    return fields


def caption(image, run, where):
    fields = stamp(run)
    return f"{image}: `{fields['command']}` ({where}) of {fields['date']} on commit {fields['commit']}"


# wakes

def window(wave, start, stop):
    time = vector(wave, "time")
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise BadInput(f"the waveforms hold nothing from {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    return {name: values[keep] for name, values in wave.items()}


def wake_figure(traces, title, unit, scale, origin=0.0):
    """pd, ready and out in one panel and the held bias below it, one line style a trace."""
    plt = pyplot()
    figure, (logic, held) = plt.subplots(2, 1, figsize=(WIDTH, HEIGHT), dpi=DPI, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    for label, wave, style in traces:
        time = (vector(wave, "time") - origin) * scale
        vdd = float(numpy.median(vector(wave, "vdd")))
        for offset, name, colour in ((4, "pd", "tab:red"), (2, "ready", "tab:green"), (0, "out", "tab:blue")):
            logic.plot(time, vector(wave, name) / vdd + offset * 0.75, colour, linestyle=style, linewidth=1)
        held.plot(time, vector(wave, HELD), "tab:purple", linestyle=style, linewidth=1, label=label)
    logic.set_yticks([3.5, 2, 0.5], ["pd", "ready", "out"])
    logic.set_title(title, fontsize=10)
    held.set_ylabel("vbp_held (V)")
    held.set_xlabel(f"time from {'the release' if origin else 'the start'} ({unit})")
    if len(traces) > 1:
        held.legend(fontsize=8)
    for axes in (logic, held):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    return figure


def warm(run, image, release_ns):
    """The held-bias wake of the wakeup bench whose release is nearest release_ns."""
    folders = sorted(pathlib.Path(run, "spec", "wakeup").glob("tt_*"))
    if not folders:
        raise BadInput(f"{run}: no wakeup run at tt")
    folder = folders[0]
    wave = read_raw(folder / "wakeup.raw")
    pd = vector(wave, "pd")
    releases = crossings(vector(wave, "time"), pd, float(numpy.median(vector(wave, "vdd"))) / 2, rising=False)
    near = releases[numpy.abs(releases - release_ns * 1e-9) < 5e-9]
    if len(near) != 1:
        raise BadInput(f"{folder}: no single release of pd within 5 ns of {release_ns:g} ns")
    start = float(near[0])
    where = re.sub(r"([a-z]+)_([-0-9.]+)_?", r"\1=\2 ", folder.name[3:]).strip()
    figure = wake_figure([("", window(wave, start - 50e-9, start + 350e-9), "-")],
                         f"Warm wake after 5 us of power-down, tt {where}", "ns", 1e9, start)
    figure.savefig(image)
    return caption(image, run, f"tt {where}, release at {release_ns:g} ns")


def cold(run, image, stop_us):
    folder = pathlib.Path(run, "spec", "coldstart", "tt")
    traces = [(f"held node from {label}", window(read_raw(folder / f"coldstart_{name}.raw"), 0, stop_us * 1e-6), style)
              for name, label, style in (("hi", "vdd", "-"), ("lo", "vss", "--"))]
    figure = wake_figure(traces, "Cold start, tt", "us", 1e6)
    figure.savefig(image)
    return caption(image, run, "tt, held node from vdd and from vss")


# offset

def offsets(run):
    """Offset of every sample, by common mode, from each sample's run log."""
    found = {}
    for folder in sorted(pathlib.Path(run, "spec", "offset").glob("tt_cm_*_sample_*")):
        match = re.fullmatch(r"tt_cm_([0-9.]+)_sample_(\d+)", folder.name)
        log = folder / "run.log"
        values = re.findall(r"^offset_mv\s*=\s*(\S+)", log.read_text(), re.M) if log.is_file() else []
        if not match or len(values) != 1:
            raise BadInput(f"{folder}: no single offset_mv in its run log")
        found.setdefault(float(match.group(1)), []).append(float(values[0]))
    if not found:
        raise BadInput(f"{run}: no offset samples at tt")
    return found


def sigmas(run):
    """The offset_sigma rows of the run's values.csv, by common mode."""
    path = pathlib.Path(run, "spec", "values.csv")
    with path.open(newline="") as table:
        rows = [row for row in csv.DictReader(table) if row["row"] == "offset_sigma"]
    found = {}
    for row in rows:
        match = re.search(r"cm=([0-9.]+)", row["where"])
        if match:
            found[float(match.group(1))] = float(row["value"])
    if not found:
        raise BadInput(f"{path}: no offset_sigma rows")
    return found


def offset(run, image):
    samples, table = offsets(run), sigmas(run)
    for cm, values in samples.items():
        if cm not in table or abs(statistics.stdev(values) - table[cm]) > 0.01 * table[cm]:
            raise BadInput(f"the samples at cm {cm:g} V do not give the sigma of values.csv ({table.get(cm)})")
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    everything = numpy.concatenate(list(samples.values()))
    edges = numpy.arange(numpy.floor(everything.min()), numpy.ceil(everything.max()) + 1, 1.0)
    axes.hist([samples[cm] for cm in sorted(samples)], bins=edges, stacked=True,
              label=[f"cm {cm:g} V, sigma {table[cm]:.2f} mV ({len(samples[cm])} samples)" for cm in sorted(samples)])
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title("Input offset, tt, fixed-seed mismatch", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(image)
    return caption(image, run, f"{len(everything)} samples")


# decision time

def decision_table(path):
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames != ["input_mv", "core_ns", "model_ns"]:
            raise BadInput(f"{path}: columns {reader.fieldnames}, not input_mv, core_ns, model_ns")
        try:
            rows = [(float(row["input_mv"]), float(row["core_ns"]), float(row["model_ns"])) for row in reader]
        except (TypeError, ValueError):
            raise BadInput(f"{path}: a row is not three numbers")
    if len(rows) < 2:
        raise BadInput(f"{path}: fewer than two input sizes")
    return sorted(rows)


def decision(run, image):
    path = pathlib.Path(run, "spec", "model", "tt", "decision_time.csv")
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    rows = numpy.array(decision_table(path))
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axes.semilogx(rows[:, 0], rows[:, 1], "o-", label="extracted core")
    axes.semilogx(rows[:, 0], rows[:, 2], "s--", label="real-number model")
    axes.set_xticks(rows[:, 0], [f"{size:g}" for size in rows[:, 0]])
    axes.minorticks_off()
    axes.set_xlabel("input difference (mV)")
    axes.set_ylabel("decision time (ns)")
    axes.set_title("Decision time, clock edge to out, tt", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(image)
    return caption(image, run, f"{len(rows)} input sizes")


PLOTS = {"warm": lambda run, image: warm(run, image, 6526),
         "cold": lambda run, image: cold(run, image, 1.5),
         "offset": offset,
         "decision": decision}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        print(f"usage: plots.py {'|'.join(PLOTS)} RUN IMAGE", file=sys.stderr)
        return 2
    try:
        print(PLOTS[argv[1]](argv[2], argv[3]))
    except (BadInput, OSError, KeyError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
