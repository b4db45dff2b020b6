#!/usr/bin/env python3
"""Figures of one race-sweep run: decisions, and each warm wake with its hold switch."""

import os
import pathlib
import sys

import numpy

from decisions import HALF_PERIOD, BadInput, count_errors, crossings, decisions, read_raw, sample, vector, _vdd

PERIOD = 50e-9
N_REC = 4
HOLD = "xdut.xcore.hold"

# ready leaves its flop and two buffers within about a nanosecond of the edge
READY_DELAY = 5e-9


def warm_wake(wave, vdd, release):
    """Checks of one release that must wake warm: the falling edge that raises ready (1 is the first
    after the release), the cycles from ready to the switch closing, and release to the first decision."""
    time = vector(wave, "time")
    clk, ready, hold, out = vector(wave, "clk"), vector(wave, "ready"), vector(wave, HOLD), vector(wave, "out")
    falls = crossings(time, clk, vdd / 2, False)
    falls = falls[falls > release]
    result = {"failures": []}
    failures = result["failures"]

    # ready at the first falling edge
    ups = crossings(time, ready, vdd / 2, True)
    ups = ups[ups > release]
    if not len(ups):
        failures.append("ready never rises")
        return result
    ready_up = ups[0]
    result["ready_edge"] = int(numpy.sum(falls < ready_up))
    if result["ready_edge"] != 1 or ready_up - falls[0] > READY_DELAY:
        failures.append(f"ready rises {(ready_up - release) * 1e9:.1f} ns after the release, "
                        f"at falling edge {result['ready_edge']}")

    # hold switch open until N_REC cycles after ready
    if sample(time, hold, release) < vdd / 2:
        failures.append("hold switch closed at the release")
    closes = crossings(time, hold, vdd / 2, False)
    closes = closes[closes > release]
    if not len(closes):
        failures.append("hold switch never closes")
    else:
        result["reconnect_cycles"] = (closes[0] - ready_up) / PERIOD
        if abs(result["reconnect_cycles"] - N_REC) > 0.25:
            failures.append(f"hold switch closes {result['reconnect_cycles']:.2f} cycles after ready, not {N_REC}")

    # first decision after ready, which the input makes move out
    rises = crossings(time, clk, vdd / 2, True)
    rises = rises[rises > ready_up]
    row = next((row for row in decisions(wave, vdd) if len(rises) and abs(row["edge"] - rises[0]) < 1e-12), None)
    if row is None:
        failures.append("no captured decision after ready")
        return result
    if not row["ready"] or row["out"] != row["expected"]:
        failures.append("first decision wrong or not flagged ready")
        return result
    moves = crossings(time, out, vdd / 2, row["expected"])
    moves = moves[(moves > row["edge"]) & (moves < row["edge"] + HALF_PERIOD)]
    if not len(moves):
        failures.append("first decision does not move out")
    else:
        result["wake_ns"] = (moves[0] - release) * 1e9
    return result


def raced_skew(wave, vdd, race):
    """The raced pd edge against the clock at the macro's pins: a rise after the last rising clock edge,
    or the last release against the nearest falling one (negative before it)."""
    time, clk, pd = vector(wave, "time"), vector(wave, "clk"), vector(wave, "pd")
    if race == "rise":
        edge = crossings(time, pd, vdd / 2, True)
        clock = crossings(time, clk, vdd / 2, True)
        if not len(edge) or not len(clock[clock <= edge[-1]]):
            raise BadInput("pd never rises after a rising clock edge")
        return (edge[-1] - clock[clock <= edge[-1]][-1]) * 1e9
    if race == "release":
        edge = crossings(time, pd, vdd / 2, False)
        clock = crossings(time, clk, vdd / 2, False)
        if not len(edge) or not len(clock):
            raise BadInput("pd is never released or clk never falls")
        return (edge[-1] - clock[numpy.argmin(numpy.abs(clock - edge[-1]))]) * 1e9
    raise BadInput(f"unknown race {race}")


def report(wave, race):
    """Figures of a run as (name, value) pairs, and the reasons of any failure."""
    vdd = _vdd(wave)
    counts = count_errors(wave, vdd)
    releases = crossings(vector(wave, "time"), vector(wave, "pd"), vdd / 2, False)
    if len(releases) < 2:
        raise BadInput(f"pd is released {len(releases)} times, where a cold start and a warm wake need 2")

    # every release but the first, which follows reset, must wake warm
    wakes = [warm_wake(wave, vdd, release) for release in releases[1:]]
    reasons = [f"wake {number}: {failure}" for number, wake in enumerate(wakes, 1) for failure in wake["failures"]]
    wake_failures = sum(bool(wake["failures"]) for wake in wakes)

    lines = [("errors", counts["errors"] + wake_failures), ("decisions", counts["decisions"]),
             ("wrong", counts["wrong"]), ("missing", counts["missing"]), ("early_moves", counts["early_moves"]),
             ("wake_failures", wake_failures), ("skew_ns", raced_skew(wave, vdd, race))]
    for number, wake in enumerate(wakes, 1):
        lines += [(f"wake{number}_{name}", wake[name]) for name in ("ready_edge", "reconnect_cycles", "wake_ns") if name in wake]
    return lines, reasons


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("rise", "release"):
        print("usage: races.py rise|release [FOLDER]", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines, reasons = report(read_raw(folder / "race.raw"), argv[1])
    except BadInput as error:
        print(f"races.py: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for reason in reasons:
        print(f"failure: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
