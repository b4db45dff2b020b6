#!/usr/bin/env python3
"""Decisions and wake-up times of the whole macro, read from a bench's waveforms."""

import math
import os
import pathlib
import re
import sys

import numpy


class BadInput(Exception):
    pass


# waveform file

def read_raw(path):
    """Vectors of an ngspice binary raw file of one real transient plot, by lower-case name without v()."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BadInput(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").split("\n")
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [row.split()[1] for row in header[number + 1:] if row.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BadInput(f"{path}: header lacks the number of variables or points")
    if fields.get("Flags", "").split()[:1] != ["real"] or len(names) != count or names[0] != "time":
        raise BadInput(f"{path}: not a real transient plot of {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise BadInput(f"{path}: {len(body)} bytes of data where {8 * count * points} were announced")
    table = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(table)) or numpy.any(numpy.diff(table[:, 0]) < 0):
        raise BadInput(f"{path}: data holds non-numbers or time runs backwards")
    return {_plain(name): table[:, column] for column, name in enumerate(names)}


def _plain(name):
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def vector(wave, name):
    if name not in wave:
        raise BadInput(f"the waveforms have no vector {name} (they have {', '.join(sorted(wave))})")
    return wave[name]


# printed figures

def read_figure(text, name):
    """The number of the last line 'name = number' in a simulator's output."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise BadInput(f"no line '{name} = number' in the output")
    try:
        value = float(found[-1])
    except ValueError:
        raise BadInput(f"'{name} = {found[-1]}' is not a number")
    if not math.isfinite(value):
        raise BadInput(f"'{name} = {found[-1]}' is not finite")
    return value


# run folders of a sweep

LEAVES = ("bias", "hold", "preamp", "strongarm", "srlatch", "clockgate")


def run_folders(folder, pattern, what):
    """Each run folder of a `signoff sim` sweep, in name order, with the match of its name."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise BadInput(f"{folder}: no such folder")
    runs = []
    for run in sorted(folder.iterdir()):
        match = pattern.match(run.name)
        if not match:
            raise BadInput(f"{run.name}: not a run folder of {what}")
        runs.append((run, match))
    if not runs:
        raise BadInput(f"{folder}: no runs")
    return runs


def extracted_blocks(cells, blocks=LEAVES):
    """The blocks that a run simulated from their extracted netlists, from its cells.spice."""
    cells = pathlib.Path(cells)
    if not cells.is_file():
        raise BadInput(f"{cells}: no such file")
    headers = re.findall(r"^\* (\w+)(, extracted by Magic)?$", cells.read_text(errors="replace"), re.MULTILINE)
    found = {name: bool(extracted) for name, extracted in headers if name in blocks}
    missing = [block for block in blocks if block not in found]
    if missing:
        raise BadInput(f"{cells}: no netlist of {', '.join(missing)}")
    return {block for block in blocks if found[block]}


# signal helpers

def crossings(time, value, level, rising=True):
    """Times at which value crosses level upwards (or downwards), by linear interpolation."""
    above = value > level
    index = numpy.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, value, when):
    return numpy.interp(when, time, value)


# rules

SETTLE = 10e-9       # flop output read this long after the falling edge that captured it
HALF_PERIOD = 25e-9  # decision window after an enabled rising edge


def decisions(wave, vdd):
    """Each captured decision: its rising edge, the falling edge that captured it, ready and out as captured, and the expected bit."""
    time = vector(wave, "time")
    clk = vector(wave, "clk")
    rises = crossings(time, clk, vdd / 2, True)
    falls = crossings(time, clk, vdd / 2, False)
    rows = []
    for fall in falls:
        earlier = rises[rises < fall]
        if not len(earlier) or fall + SETTLE > time[-1]:
            continue
        edge = earlier[-1]
        rows.append({
            "edge": edge,
            "fall": fall,
            "ready": sample(time, vector(wave, "qready"), fall + SETTLE) > vdd / 2,
            "out": sample(time, vector(wave, "qout"), fall + SETTLE) > vdd / 2,
            "expected": sample(time, vector(wave, "vin"), edge) > 0,
            "window": sample(time, vector(wave, "window"), fall) > 0.5 if "window" in wave else False,
        })
    if not rows:
        raise BadInput("the clock has no rising edge followed by a captured falling edge")
    return rows


def count_errors(wave, vdd):
    """Wrong decisions with ready captured high, missing ones inside the window, and out crossings while ready is low."""
    rows = decisions(wave, vdd)
    wrong = sum(row["ready"] and row["out"] != row["expected"] for row in rows)
    missing = sum(row["window"] and not row["ready"] for row in rows)
    time = vector(wave, "time")
    out, ready = vector(wave, "out"), vector(wave, "ready")
    moves = numpy.concatenate([crossings(time, out, vdd / 2, True), crossings(time, out, vdd / 2, False)])
    early = int(numpy.sum(sample(time, ready, moves) < vdd / 2))
    valid = sum(row["ready"] for row in rows)
    return {"errors": wrong + missing + early, "wrong": wrong, "missing": missing, "early_moves": early, "decisions": valid}


def wakes(wave, vdd):
    """Each release of pd (those where a vector measure is high, if there is one), with the first rise
    of ready after it and the first rising clock edge after that, each None where there is none."""
    time = vector(wave, "time")
    releases = crossings(time, vector(wave, "pd"), vdd / 2, False)
    if "measure" in wave:
        releases = releases[sample(time, wave["measure"], releases) > 0.5]
    if not len(releases):
        raise BadInput("pd is never released")
    readies = crossings(time, vector(wave, "ready"), vdd / 2, True)
    rises = crossings(time, vector(wave, "clk"), vdd / 2, True)
    result = []
    for release in releases:
        ups = readies[readies > release]
        edges = rises[rises > ups[0]] if len(ups) else rises[:0]
        result.append((release, ups[0] if len(ups) else None, edges[0] if len(edges) else None))
    return result


def wake_times(wave, vdd):
    """For each release of pd (those where a vector measure is high, if there is one): the time to the first
    decision after ready, or None where that decision is wrong or does not move out."""
    time = vector(wave, "time")
    out = vector(wave, "out")
    rows = decisions(wave, vdd)
    results = []
    for release, _, edge in wakes(wave, vdd):
        row = next((row for row in rows if edge is not None and abs(row["edge"] - edge) < 1e-12), None)
        if row is None or not row["ready"] or row["out"] != row["expected"]:
            results.append(None)
            continue
        moves = crossings(time, out, vdd / 2, row["expected"])
        moves = moves[(moves > row["edge"]) & (moves < row["edge"] + HALF_PERIOD)]
        results.append(moves[0] - release if len(moves) else None)
    return results


# bench entry points

def _vdd(wave):
    level = float(numpy.median(vector(wave, "vdd")))
    if not 1.0 < level < 2.5:
        raise BadInput(f"the supply reads {level} V")
    return level


def report(bench, waves):
    """The figures that a bench prints, as (name, value) pairs, from its waveforms by file name."""
    if bench == "function":
        wave = waves["function"]
        return list(count_errors(wave, _vdd(wave)).items())
    if bench in ("wakeup", "macro_wake"):
        wave = waves[bench]
        times = wake_times(wave, _vdd(wave))
        lines = [("wake_errors", sum(value is None for value in times))]
        lines += [(f"wake{number}_ns", value * 1e9) for number, value in enumerate(times, 1) if value is not None]
        return lines + ([("wakeup_ns", max(times) * 1e9)] if None not in times else [])
    if bench == "wake_overdrive":
        wave = waves[bench]
        vdd = _vdd(wave)
        check_overdrive(wave, vdd)
        times = wake_times(wave, vdd)
        lines = [("wake_errors", sum(value is None for value in times))]
        return lines + [(f"wake{number}_ns", value * 1e9) for number, value in enumerate(times, 1) if value is not None]
    if bench == "coldstart":
        times = {start: wake_times(waves[f"coldstart_{start}"], _vdd(waves[f"coldstart_{start}"])) for start in ("hi", "lo")}
        if any(len(found) != 1 for found in times.values()):
            raise BadInput("each cold-start run must release pd once")
        lines = [("cold_errors", sum(found[0] is None for found in times.values()))]
        lines += [(f"cold_{start}_us", found[0] * 1e6) for start, found in times.items() if found[0] is not None]
        lines += [(f"held_start_{start}_v", float(waves[f"coldstart_{start}"][HELD][0])) for start in times if HELD in waves[f"coldstart_{start}"]]
        return lines + ([("coldstart_us", max(found[0] for found in times.values()) * 1e6)] if lines[0][1] == 0 else [])
    if bench == "holdtime":
        wave = waves["holdtime"]
        vdd = _vdd(wave)
        times = wake_times(wave, vdd)
        if len(times) != 1:
            raise BadInput("the hold-time run must time one release")
        sleep = sleep_droop(wave, vdd)
        lines = [("wake_errors", int(times[0] is None)), ("sleep_ms", sleep["sleep"] * 1e3), ("droop_mv", sleep["droop"] * 1e3)]
        return lines + ([("wake_ns", times[0] * 1e9)] if times[0] is not None else [])
    raise BadInput(f"unknown bench {bench}")


def check_overdrive(wave, vdd):
    """Each release must be followed by ready, and from the release up to the falling edge at which
    ready rises the input must sit at the other sign to the first decision's, at least OVERDRIVE
    times as large."""
    time = vector(wave, "time")
    vin = vector(wave, "vin")
    falls = crossings(time, vector(wave, "clk"), vdd / 2, False)
    for number, (release, up, after) in enumerate(wakes(wave, vdd), 1):
        if up is None:
            raise BadInput(f"wake {number}: ready never rises")
        edge = falls[(falls < up) & (falls > up - READY_DELAY)]
        if not len(edge) or after is None:
            raise BadInput(f"wake {number}: ready rises {up * 1e9:.3f} ns, not just after a falling edge")
        held = vin[(time >= release) & (time <= edge[-1] - INPUT_EDGE)]
        first = sample(time, vin, after)
        if not len(held) or numpy.any(held * first >= 0) or numpy.any(numpy.abs(held) < OVERDRIVE * abs(first)):
            raise BadInput(f"wake {number}: the input does not hold a large input of the other sign until the falling edge that raises ready")


def sleep_droop(wave, vdd):
    """Length of the timed sleep (entry to release) and the held node's fall over it, counted from
    DROOP_START after entry, so that the step at isolation is left out."""
    time = vector(wave, "time")
    pd, held = vector(wave, "pd"), vector(wave, HELD)
    timed = vector(wave, "measure") > 0.5
    entries = crossings(time, pd * timed, vdd / 2, True)
    releases = crossings(time, pd * timed, vdd / 2, False)
    if len(entries) != 1 or len(releases) != 1 or releases[0] < entries[0] + 2 * DROOP_START:
        raise BadInput("the timed part must hold one sleep longer than twice the settling time")
    start = sample(time, held, entries[0] + DROOP_START)
    end = sample(time, held, releases[0] - 1e-9)
    return {"sleep": releases[0] - entries[0], "droop": abs(end - start)}


DROOP_START = 200e-9
READY_DELAY = 5e-9   # a falling edge of clk to ready, at most
INPUT_EDGE = 0.5e-9  # the input's own edge at the falling edge of clk
OVERDRIVE = 5        # the input before ready against the first decision's, at least
HELD = "xdut.xcore.vbp_held"
FILES = {"function": ["function"], "wakeup": ["wakeup"], "macro_wake": ["macro_wake"],
         "wake_overdrive": ["wake_overdrive"], "coldstart": ["coldstart_hi", "coldstart_lo"],
         "holdtime": ["holdtime"]}


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: decisions.py function|wakeup|macro_wake|wake_overdrive|coldstart|holdtime [FOLDER]", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[1] not in FILES:
            raise BadInput(f"unknown bench {argv[1]}")
        lines = report(argv[1], {name: read_raw(folder / f"{name}.raw") for name in FILES[argv[1]]})
    except BadInput as error:
        print(f"decisions.py: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}" if isinstance(value, float) and not math.isnan(value) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
