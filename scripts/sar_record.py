#!/usr/bin/env python3
"""Linearity of the model's SAR conversion of a slow ramp, written as a record."""

import datetime
import math
import pathlib
import re
import subprocess
import sys

import numpy


class BadInput(Exception):
    pass


def read_codes(path):
    """Full scale in mV, bits, inputs in mV, codes and lost flags of a sar_bench codes file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = re.match(r"# input_mv code, full scale (\S+) mV, (\d+) bits$", lines[0]) if lines else None
    if not header:
        raise BadInput(f"{path}: no header line with the full scale and the number of bits")
    full_scale, bits = float(header.group(1)), int(header.group(2))
    inputs, codes, lost = [], [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) not in (2, 3) or (len(fields) == 3 and fields[2] != "lost"):
                raise ValueError
            inputs.append(float(fields[0]))
            codes.append(int(fields[1]))
            lost.append(len(fields) == 3)
        except ValueError:
            raise BadInput(f"{path}:{number}: cannot read '{line}'")
    if len(inputs) < 2:
        raise BadInput(f"{path}: fewer than two conversions")
    inputs, codes = numpy.array(inputs), numpy.array(codes)
    if numpy.any(numpy.diff(inputs) <= 0) or not numpy.all(numpy.isfinite(inputs)):
        raise BadInput(f"{path}: the inputs are not a rising ramp")
    if numpy.any((codes < 0) | (codes >= 2 ** bits)):
        raise BadInput(f"{path}: a code lies outside 0 to {2 ** bits - 1}")
    return full_scale, bits, inputs, codes, numpy.array(lost)


def linearity(full_scale, bits, inputs, codes):
    """Transition levels by counting ramp steps below each code, then DNL and INL by the endpoint fit."""
    top = 2 ** bits - 1
    if codes[0] != 0 or codes[-1] != top:
        raise BadInput(f"the ramp runs from code {codes[0]} to {codes[-1]}, not over the full range")
    steps = numpy.diff(inputs)
    if numpy.ptp(steps) > 1e-3 * steps.mean():
        raise BadInput("the ramp steps are not even")
    step = steps.mean()
    below = numpy.array([numpy.count_nonzero(codes < code) for code in range(1, top + 1)])
    transitions = inputs[0] + (below - 0.5) * step
    lsb = (transitions[-1] - transitions[0]) / (top - 1)
    widths = numpy.diff(transitions)
    dnl = widths / lsb - 1
    inl = (transitions - transitions[0]) / lsb - numpy.arange(top)
    ideal_lsb = full_scale / 2 ** bits
    ideal = numpy.clip(numpy.floor((inputs + full_scale / 2) / ideal_lsb), 0, top)
    errors = codes - ideal
    return {
        "dnl": dnl,
        "inl": inl,
        "missing": int(numpy.count_nonzero(widths <= 0)),
        "offset_lsb": (transitions[0] - (-full_scale / 2 + ideal_lsb)) / ideal_lsb,
        "gain_error_pct": ((transitions[-1] - transitions[0]) / ((top - 1) * ideal_lsb) - 1) * 100,
        "errors": errors,
        "step_lsb": step / ideal_lsb,
    }


def worst(values):
    """Index and value of the largest magnitude."""
    index = int(numpy.argmax(numpy.abs(values)))
    return index, float(values[index])


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True).stdout.strip()


def read_parameters(path):
    parameters = {}
    for line in pathlib.Path(path).read_text().splitlines():
        key, equals, value = line.partition("=")
        if equals and not key.strip().startswith("#"):
            parameters[key.strip()] = float(value)
    for key in ("t0_ns", "tau_ns", "v0_mv", "offset_sigma_mv", "noise_mv", "seed"):
        if key not in parameters:
            raise BadInput(f"{path}: no {key}")
    return parameters


def main(codes_path, parameters_path, record, command):
    full_scale, bits, inputs, codes, lost = read_codes(codes_path)
    result = linearity(full_scale, bits, inputs, codes)
    parameters = read_parameters(parameters_path)
    dnl_code, dnl = worst(result["dnl"])
    inl_code, inl = worst(result["inl"])
    errors = result["errors"]
    offset_steps = int(round(numpy.median(errors)))
    beyond = int(numpy.count_nonzero(numpy.abs(errors - offset_steps) > 1))
    stamp = datetime.datetime.fromtimestamp(pathlib.Path(codes_path).stat().st_mtime, datetime.timezone.utc)
    commit = git("rev-parse", "--short", "HEAD") or "uncommitted"
    local = " with local changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    lsb_mv = full_scale / 2 ** bits
    # as a power of ten, because it underflows a float for a small tau
    threshold_exponent = math.log10(parameters["v0_mv"]) - (25.0 - parameters["t0_ns"]) / parameters["tau_ns"] / math.log(10)

    text = f"""A 10-bit SAR conversion of a slow ramp was run on the real-number model of the comparator with the parameters that the model bench fitted at tt (`signoff sim signoff/comparator.toml model --corner tt`, run by the same target), from `{command}` of {stamp:%Y-%m-%d %H:%M} UTC on commit {commit}{local}. The testbench (model/sar_bench.sv) converts {len(codes)} ramp steps of {result['step_lsb']:.4f} LSB from {bits} bits of {lsb_mv:.4f} mV ({full_scale:g} mV differential full scale), 11 clock cycles a conversion at 20 MHz, in bursts of 16 conversions with 2 us of power-down between them, so every burst starts from a held-bias wake-up of the sequencer RTL.

| Parameter of the model at tt | Value |
|---|---|
| t0 | {parameters['t0_ns']:.4f} ns |
| tau | {parameters['tau_ns'] * 1e3:.2f} ps |
| v0 | {parameters['v0_mv']:g} mV |
| offset sigma | {parameters['offset_sigma_mv']:.3f} mV |
| noise | {parameters['noise_mv']:.4f} mV rms |
| seed | {parameters['seed']:.0f} |

| Result | Value |
|---|---|
| Worst DNL | {dnl:+.3f} LSB at code {dnl_code + 1} |
| Worst INL | {inl:+.3f} LSB at code {inl_code + 1} |
| Missing codes | {result['missing']} |
| Offset (first transition against the ideal one) | {result['offset_lsb']:+.2f} LSB |
| Gain error, endpoint | {result['gain_error_pct']:+.4f} % |
| Code error against the ideal converter, median | {offset_steps:+d} LSB |
| Conversions more than 1 LSB from that median error | {beyond} of {len(codes)} |
| Conversions with ready low during a decision | {int(numpy.count_nonzero(lost))} |

DNL and INL use the endpoint fit, with each transition level taken from the number of ramp steps below it. The offset is the single draw of the model's offset from its sigma with the seed above, so it moves every code by the same amount and does not enter the DNL or INL. What is left in them is the comparator noise, sampled afresh at each decision, and the resolution of the ramp ({result['step_lsb']:.4f} LSB). A decision is lost, and out holds, only where the decision time passes the half clock period, below 1e{threshold_exponent:.0f} mV of input with these parameters.

This record covers the comparator alone. The DAC is an ideal binary-weighted array, and the record includes no capacitor mismatch, kT/C noise, sampling switch, reference settling or input source, and no transistor simulation. The model carries no hysteresis or memory from one decision to the next. Inside the input timing window the drawn core has none to speak of either, because its equaliser starts every input from zero difference (memory_ps of the model bench), and the transistor SAR bench checks three conversions on the drawn core at every corner (row sar_errors).
"""
    pathlib.Path(record).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("usage: sar_record.py CODES PARAMETERS RECORD COMMAND", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (BadInput, OSError, ValueError) as problem:
        print(f"sar_record.py: {problem}", file=sys.stderr)
        sys.exit(1)
