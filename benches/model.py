#!/usr/bin/env python3
"""Fits the comparator model to the extracted core at one corner and compares them at 1 mV."""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from decisions import BadInput, crossings, read_figure, read_raw, sample, vector  # noqa: E402

PERIOD = 50e-9
COMMON_MODE = 0.4
V0_MV = 1.0
SEED = 1

# One cold start at 1 mV alternating in sign, as in the decision bench, then four edges a size.
# The sizes rise first, so none of those decisions follows a larger input than its own. The first
# measured edge is at 0.55 us, after the bias has settled, as in the decision bench.
SIZES_MV = (1.0, 3.0, 10.0, 30.0, 100.0)
FIRST_EDGE = 11
EDGES_PER_SIZE = 4
FIT_SIZES_MV = (10.0, 100.0)
COMPARED_MV = 1.0

# Then the sizes fall: each large input is followed by 1 mV of the other sign, as a SAR's residues
# are after a major code transition. A core that remembers its last input decides these 1 mV
# inputs later (or wrongly), and the comparison at 1 mV takes the worst of both kinds. The signs
# still alternate at every edge, so out moves at each decision and its time can be read.
FALLING_MV = (100.0, -1.0, 1.0, -100.0, 1.0, -1.0, 400.0, -1.0, 1.0, -400.0, 1.0)

OFFSET_FILE = ROOT / "model" / "offset.params"
MODEL_SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "comparator_model.sv",
                 ROOT / "model" / "decision_bench.sv"]


# stimulus

def schedule():
    """Signed input in mV at every rising edge from the first: rising sizes, positive at odd edges,
    then the falling pairs."""
    rising_last = FIRST_EDGE + EDGES_PER_SIZE * len(SIZES_MV) - 1
    inputs = {}
    for edge in range(1, rising_last + 1):
        group = max(0, (edge - FIRST_EDGE) // EDGES_PER_SIZE)
        sign = 1 if edge % 2 else -1
        inputs[edge] = sign * SIZES_MV[group]
    for number, value in enumerate(FALLING_MV):
        inputs[rising_last + 1 + number] = value
    return inputs


def recovering(inputs, edge):
    """True for a decision right after an input of the other sign at least ten times its size."""
    previous, value = inputs.get(edge - 1), inputs[edge]
    return previous is not None and previous * value < 0 and abs(previous) >= 10 * abs(value)


def input_pwl(inputs):
    """Differential input that takes each edge's value half a cycle before it, with 200 ps ramps."""
    points = [(0.0, inputs[1])]
    for edge, value in sorted(inputs.items())[1:]:
        start = (edge - 0.5) * PERIOD
        points += [(start, points[-1][1]), (start + 0.2e-9, value)]
    return " ".join(f"{time:.7g} {value * 1e-3:.6g}" for time, value in points)


def core_deck(header, netlist, inputs):
    stop = (max(inputs) * PERIOD) + 49.5e-9
    return f"""Model bench: decision time of the extracted core against input size
.include {header}
.include {netlist}
.include {ROOT}/spice/core.spice
.include {ROOT}/benches/fixture.spice
.param cm={COMMON_MODE}

* supplies
Vbias vdd_bias 0 {{vdd}}
Vamp vdd_amp 0 {{vdd}}
Vlatch vdd_latch 0 {{vdd}}
Vlogic vdd_logic 0 {{vdd}}
Vdrv vdrv 0 {{vdd}}
Vflop vflop 0 {{vdd}}

* 20 MHz clock, rising edges at multiples of 50 ns
Vclk clk_src 0 pulse(0 {{vdd}} 0 0.2n 0.2n 24.8n 50n)
Xclk vdrv 0 clk_src clk clk_b clock_driver

* sequencer inputs held in the run state
Vhigh high_src 0 {{vdd}}
Vlow low_src 0 0
Xlatch_en_drv vdrv 0 high_src latch_en logic_driver
Xready_drv vdrv 0 high_src seq_ready logic_driver
Xbias_pd_drv vdrv 0 low_src seq_bias_pd logic_driver
Xamp_pd_drv vdrv 0 low_src seq_amp_pd logic_driver
Xhold_drv vdrv 0 low_src seq_hold logic_driver
Xpd_drv vdrv 0 low_src pd logic_driver

* input sizes in turn, changing mid-cycle
Vin vin 0 pwl({input_pwl(inputs)})
Vcm cm 0 {{cm}}
Xin vin cm inp inn input_source

* core and the ADC's flop, clocked on the falling edge
Xcore vdd_bias vdd_amp vdd_latch vdd_logic 0 inp inn clk pd latch_en
+ seq_ready seq_bias_pd seq_amp_pd seq_hold clk_seq ready out core
Xcapture vflop 0 clk_b out qout capture

.control
set num_threads=1
set filetype=binary
save clk out qout vin vdrv
tran 0.1n {stop:.4g} 0 0.5n
write model_core.raw clk out qout vin vdrv
.endc
.end
"""


def noise_deck(header, netlist):
    """The noise bench's own deck, so that the parameter file carries the figure of the noise row."""
    lines = (ROOT / "benches" / "noise.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = "\n".join(lines[1:]).replace(".control\n", ".control\nset num_threads=1\n", 1)
    return f"Model bench: input-referred noise estimate\n.include {header}\n.include {netlist}\n{body}\n"


# measurement

def core_decisions(wave, inputs):
    """Decision time of every edge from FIRST_EDGE: clock at half supply to out at half supply.

    A missing or wrong decision, or one the flop did not capture, raises BadInput."""
    time = vector(wave, "time")
    clk, out, qout = vector(wave, "clk"), vector(wave, "out"), vector(wave, "qout")
    vdd = vector(wave, "vdrv")[0]
    if not vdd > 0:
        raise BadInput("the driver supply is not positive")
    rises = crossings(time, clk, vdd / 2, True)
    out_rises = crossings(time, out, vdd / 2, True)
    out_falls = crossings(time, out, vdd / 2, False)
    rows = []
    for edge in range(FIRST_EDGE, max(inputs) + 1):
        nominal = edge * PERIOD
        value = inputs[edge]
        clock = rises[(rises > nominal - 2e-9) & (rises < nominal + 20e-9)]
        if not len(clock):
            raise BadInput(f"no rising clock edge near {nominal * 1e9:.0f} ns")
        moves = out_rises if value > 0 else out_falls
        moves = moves[(moves > clock[0]) & (moves < nominal + 20e-9)]
        if not len(moves):
            raise BadInput(f"out did not {'rise' if value > 0 else 'fall'} after the edge at {nominal * 1e9:.0f} ns ({value:+g} mV)")
        captured = sample(time, qout, nominal + 49e-9)
        if (captured > 0.8 * vdd) != (value > 0) or 0.2 * vdd < captured < 0.8 * vdd:
            raise BadInput(f"the flop captured {captured:.3f} V after the edge at {nominal * 1e9:.0f} ns ({value:+g} mV)")
        rows.append({"edge": edge, "input_mv": value, "tdec": moves[0] - clock[0],
                     "recovering": recovering(inputs, edge)})
    return rows


def worst_by_size(rows):
    """{size: {sign: worst decision time}} over the edges of each size and sign."""
    table = {}
    for row in rows:
        size, sign = abs(row["input_mv"]), 1 if row["input_mv"] > 0 else -1
        signs = table.setdefault(size, {})
        signs[sign] = max(signs.get(sign, row["tdec"]), row["tdec"])
    return table


def fit(size_a, time_a, size_b, time_b, v0=V0_MV):
    """t0 and tau of t = t0 + tau ln(v0 / v) through two points."""
    if size_a <= 0 or size_b <= 0 or size_a == size_b:
        raise BadInput("the fit needs two different positive input sizes")
    tau = (time_a - time_b) / math.log(size_b / size_a)
    t0 = time_a - tau * math.log(v0 / size_a)
    if not tau > 0:
        raise BadInput(f"the decision time does not fall with input size (tau {tau:.3g})")
    return t0, tau


def error_pct(core, model):
    """Worst |model - core| / core over the signs that both have, in percent."""
    signs = sorted(set(core) & set(model))
    if not signs or set(core) != set(model):
        raise BadInput("core and model decision times are not given for the same signs")
    return max(abs(model[sign] - core[sign]) / core[sign] * 100 for sign in signs)


def model_decisions(text):
    """{sign: worst decision time in ns} from the decision bench's lines."""
    times = {}
    lines = re.findall(r"^decision (\S+) (\S+)$", text, re.MULTILINE)
    if not lines:
        raise BadInput("the model bench printed no decisions")
    for sign, value in lines:
        if value == "missing":
            raise BadInput(f"the model missed a decision of sign {sign}")
        sign, value = int(sign), float(value) * 1e-9
        times[sign] = max(times.get(sign, value), value)
    return times


def write_parameters(path, t0, tau, noise_mv, offset_sigma_mv, note):
    path.write_text(
        f"# {note}\n"
        f"t0_ns = {t0 * 1e9:.6f}\n"
        f"tau_ns = {tau * 1e9:.6f}\n"
        f"v0_mv = {V0_MV:g}\n"
        f"offset_sigma_mv = {offset_sigma_mv:.6f}\n"
        f"noise_mv = {noise_mv:.6f}\n"
        f"seed = {SEED}\n")


# runs

def run(command, log, cwd):
    with open(log, "w") as output:
        return subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, cwd=cwd)


def finish(process, log, what):
    if process.wait() != 0:
        raise BadInput(f"{what} failed (exit {process.returncode}); see {log}")
    return pathlib.Path(log).read_text()


def main():
    directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    inputs = schedule()

    # core transient and noise, side by side
    (directory / "model_core.sp").write_text(core_deck(header, netlist, inputs))
    (directory / "model_noise.sp").write_text(noise_deck(header, netlist))
    core = run(["ngspice", "-b", "model_core.sp"], directory / "model_core.log", directory)
    noise = run(["ngspice", "-b", "model_noise.sp"], directory / "model_noise.log", directory)

    # model, compiled while the simulations run
    program = directory / "decision_bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program)]
                              + [str(source) for source in MODEL_SOURCES], capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise BadInput(f"the model does not compile cleanly:\n{compiled.stdout}{compiled.stderr}")

    noise_text = finish(noise, directory / "model_noise.log", "the noise run")
    noise_mv = read_figure(noise_text, "noise_mv")
    finish(core, directory / "model_core.log", "the core transient")
    rows = core_decisions(read_raw(directory / "model_core.raw"), inputs)
    core_times = worst_by_size([row for row in rows if not row["recovering"]])
    after_large = worst_by_size([row for row in rows if row["recovering"]])
    if set(after_large) != {COMPARED_MV} or set(after_large[COMPARED_MV]) != {1, -1}:
        raise BadInput("the falling sizes gave no 1 mV decision of each sign after a large input")
    compared = {sign: max(core_times[COMPARED_MV][sign], after_large[COMPARED_MV][sign]) for sign in (1, -1)}

    # fit and parameter files
    small, large = FIT_SIZES_MV
    worst = {size: max(signs.values()) for size, signs in core_times.items()}
    t0, tau = fit(small, worst[small], large, worst[large])
    offset_sigma_mv = read_figure(OFFSET_FILE.read_text(), "offset_sigma_mv")
    write_parameters(directory / f"comparator_{corner}.params", t0, tau, noise_mv, offset_sigma_mv,
                     f"Comparator model at {corner}, fitted by benches/model.py from its own simulations")
    write_parameters(directory / "comparator_compare.params", t0, tau, 0.0, 0.0,
                     f"Comparator model at {corner} without offset or noise, for the comparison with the core")

    # model at every size
    model_times = {}
    for size in SIZES_MV:
        result = subprocess.run(["vvp", "-n", str(program), "+comparator_params=comparator_compare.params",
                                 f"+input_mv={size:g}", f"+decisions={EDGES_PER_SIZE}"],
                                capture_output=True, text=True, cwd=directory)
        if result.returncode != 0:
            raise BadInput(f"the model run at {size:g} mV failed:\n{result.stdout}{result.stderr}")
        model_times[size] = model_decisions(result.stdout)

    with open(directory / "decision_time.csv", "w") as table:
        table.write("input_mv,core_ns,model_ns\n")
        for size in SIZES_MV:
            table.write(f"{size:g},{max(core_times[size].values()) * 1e9:.4f},"
                        f"{max(model_times[size].values()) * 1e9:.4f}\n")

    print(f"t0_ns = {t0 * 1e9:.4f}")
    print(f"tau_ps = {tau * 1e12:.2f}")
    print(f"noise_mv = {noise_mv:.4f}")
    steady_1mv = max(core_times[COMPARED_MV].values())
    after_large_1mv = max(after_large[COMPARED_MV].values())
    print(f"core_tdec_1mv = {max(compared.values()) * 1e9:.4f}")
    print(f"core_tdec_1mv_after_large = {after_large_1mv * 1e9:.4f}")
    print(f"memory_ps = {(after_large_1mv - steady_1mv) * 1e12:.2f}")
    print(f"model_tdec_1mv = {max(model_times[COMPARED_MV].values()) * 1e9:.4f}")
    print(f"tdec_error_pct = {error_pct(compared, model_times[COMPARED_MV]):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BadInput, OSError, KeyError) as problem:
        print(f"model.py: {problem}", file=sys.stderr)
        sys.exit(1)
