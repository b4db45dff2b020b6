"""Short tests of the decision and wake-up measurement on synthetic waveforms with known answers."""

import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import decisions  # noqa: E402

VDD = 1.8
PERIOD = 50e-9
STEP = 0.1e-9


def write_raw(path, vectors):
    names = list(vectors)
    table = numpy.column_stack([vectors[name] for name in names])
    header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{number}\t{name if name == 'time' else f'v({name})'}\t{'time' if name == 'time' else 'voltage'}"
               for number, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


class Macro:
    """An ideal macro: decides 4 ns after each enabled rising edge, with ready and its flops drawn by hand."""

    def __init__(self, cycles=40):
        self.time = numpy.arange(0, cycles * PERIOD, STEP)
        phase = numpy.mod(self.time, PERIOD)
        self.clk = numpy.where(phase < PERIOD / 2, VDD, 0.0)
        self.vin = numpy.where(numpy.mod(self.time - PERIOD / 2, 2 * PERIOD) < PERIOD, 2e-3, -2e-3)
        self.pd = numpy.zeros_like(self.time)
        self.ready = numpy.full_like(self.time, VDD)
        self.window = numpy.ones_like(self.time)
        self.out = numpy.zeros_like(self.time)
        for edge in numpy.arange(0, cycles) * PERIOD:
            bit = numpy.interp(edge, self.time, self.vin) > 0
            self.out[self.time >= edge + 4e-9] = VDD if bit else 0.0

    def flops(self):
        """Falling-edge flops on out and ready, 0.3 ns clock to Q."""
        qout, qready = numpy.zeros_like(self.time), numpy.zeros_like(self.time)
        for fall in numpy.arange(0, len(self.time) * STEP / PERIOD) * PERIOD + PERIOD / 2:
            later = self.time >= fall + 0.3e-9
            qout[later] = numpy.interp(fall, self.time, self.out)
            qready[later] = numpy.interp(fall, self.time, self.ready)
        return qout, qready

    def vectors(self):
        qout, qready = self.flops()
        return {"time": self.time, "clk": self.clk, "vin": self.vin, "pd": self.pd, "window": self.window,
                "vdd": numpy.full_like(self.time, VDD), "out": self.out, "ready": self.ready,
                "qout": qout, "qready": qready}

    def sleep(self, start, stop, ready_at, first_decision_delay=4e-9):
        """pd high from start to stop; ready low until ready_at; out frozen until the first edge after ready."""
        inside = (self.time >= start) & (self.time < stop)
        self.pd[inside] = VDD
        self.ready[(self.time >= start) & (self.time < ready_at)] = 0.0
        self.window[(self.time >= start) & (self.time < stop + 200e-9)] = 0.0
        first = numpy.ceil(ready_at / PERIOD) * PERIOD
        held = numpy.interp(start, self.time, self.out)
        self.out[(self.time >= start) & (self.time < first + first_decision_delay)] = held


class Counting(unittest.TestCase):
    def test_clean_run_has_no_errors(self):
        counts = decisions.count_errors(Macro().vectors(), VDD)
        self.assertEqual(counts["errors"], 0)
        self.assertEqual(counts["decisions"], 39)

    def test_a_wrong_decision_is_counted(self):
        macro = Macro()
        macro.out[(macro.time >= 10 * PERIOD + 4e-9) & (macro.time < 11 * PERIOD)] = VDD - macro.out[int(10.5 * PERIOD / STEP)]
        self.assertEqual(decisions.count_errors(macro.vectors(), VDD)["wrong"], 1)

    def test_low_ready_inside_the_window_is_missing(self):
        macro = Macro()
        macro.ready[(macro.time > 20 * PERIOD) & (macro.time < 22 * PERIOD)] = 0.0
        counts = decisions.count_errors(macro.vectors(), VDD)
        self.assertEqual(counts["missing"], 2)
        self.assertEqual(counts["wrong"], 0)

    def test_out_moving_while_ready_is_low(self):
        macro = Macro()
        macro.ready[(macro.time > 20 * PERIOD) & (macro.time < 22 * PERIOD)] = 0.0
        macro.window[(macro.time > 20 * PERIOD) & (macro.time < 22 * PERIOD)] = 0.0
        counts = decisions.count_errors(macro.vectors(), VDD)
        self.assertEqual(counts["early_moves"], 2)
        self.assertEqual(counts["errors"], 2)

    def test_expected_bit_follows_the_input_sign(self):
        macro = Macro()
        macro.vin = -macro.vin
        counts = decisions.count_errors(macro.vectors(), VDD)
        self.assertEqual(counts["wrong"], counts["decisions"])


class WakeUp(unittest.TestCase):
    def test_known_wake_time(self):
        macro = Macro()
        # release 1 ns after a falling edge, ready at the next falling edge, first decision 4 ns after the edge that follows
        macro.sleep(10 * PERIOD + 30e-9, 15 * PERIOD + 26e-9, 16 * PERIOD + 25.3e-9)
        times = decisions.wake_times(macro.vectors(), VDD)
        self.assertEqual(len(times), 1)
        self.assertAlmostEqual(times[0] * 1e9, 17 * 50 + 4 - (15 * 50 + 26), delta=0.2)

    def test_worst_of_two_in_either_order(self):
        for first, second in ((10, 24), (24, 10)):
            macro = Macro(80)
            macro.sleep(5 * PERIOD + 30e-9, 10 * PERIOD + 26e-9, 11 * PERIOD + 25.3e-9, first * 1e-9)
            macro.sleep(40 * PERIOD + 30e-9, 45 * PERIOD + 26e-9, 46 * PERIOD + 25.3e-9, second * 1e-9)
            figures = dict(decisions.report("wakeup", {"wakeup": macro.vectors()}))
            self.assertAlmostEqual(figures["wakeup_ns"], 50 + 24 - 26 + 50, delta=0.3)
            self.assertEqual(figures["wake_errors"], 0)

    def test_only_marked_releases_are_timed(self):
        macro = Macro(80)
        macro.sleep(5 * PERIOD + 30e-9, 10 * PERIOD + 26e-9, 29 * PERIOD + 25.3e-9)
        macro.sleep(40 * PERIOD + 30e-9, 45 * PERIOD + 26e-9, 46 * PERIOD + 25.3e-9)
        vectors = macro.vectors()
        vectors["measure"] = numpy.where(macro.time > 30 * PERIOD, 1.0, 0.0)
        figures = dict(decisions.report("wakeup", {"wakeup": vectors}))
        self.assertAlmostEqual(figures["wakeup_ns"], 50 + 4 - 26 + 50, delta=0.3)
        del vectors["measure"]
        self.assertAlmostEqual(dict(decisions.report("wakeup", {"wakeup": vectors}))["wakeup_ns"], 30 * 50 + 4 - (10 * 50 + 26), delta=0.3)

    def test_wrong_first_decision_leaves_no_figure(self):
        macro = Macro()
        macro.sleep(10 * PERIOD + 30e-9, 15 * PERIOD + 26e-9, 16 * PERIOD + 25.3e-9)
        edge = 17 * PERIOD
        macro.out[(macro.time >= edge) & (macro.time < edge + PERIOD)] = VDD - macro.out[int((edge + 30e-9) / STEP)]
        figures = dict(decisions.report("wakeup", {"wakeup": macro.vectors()}))
        self.assertNotIn("wakeup_ns", figures)
        self.assertEqual(figures["wake_errors"], 1)

    def test_whole_macro_bench_reads_its_own_file(self):
        macro = Macro()
        macro.sleep(10 * PERIOD + 30e-9, 15 * PERIOD + 26e-9, 16 * PERIOD + 25.3e-9)
        figures = dict(decisions.report("macro_wake", {"macro_wake": macro.vectors()}))
        self.assertAlmostEqual(figures["wakeup_ns"], 17 * 50 + 4 - (15 * 50 + 26), delta=0.3)
        self.assertEqual(figures["wake_errors"], 0)

    def test_cold_start_takes_the_slower_instance(self):
        fast, slow = Macro(60), Macro(60)
        fast.sleep(0, 2 * PERIOD + 26e-9, 20 * PERIOD + 25.3e-9)
        slow.sleep(0, 2 * PERIOD + 26e-9, 30 * PERIOD + 25.3e-9)
        for waves in ({"coldstart_hi": fast.vectors(), "coldstart_lo": slow.vectors()},
                      {"coldstart_hi": slow.vectors(), "coldstart_lo": fast.vectors()}):
            figures = dict(decisions.report("coldstart", waves))
            self.assertAlmostEqual(figures["coldstart_us"], (31 * 50 + 4 - 126) * 1e-3, delta=0.001)
        figures = dict(decisions.report("coldstart", {"coldstart_hi": fast.vectors(), "coldstart_lo": slow.vectors()}))
        self.assertAlmostEqual(figures["coldstart_us"], (31 * 50 + 4 - 126) * 1e-3, delta=0.001)
        self.assertAlmostEqual(figures["cold_hi_us"], (21 * 50 + 4 - 126) * 1e-3, delta=0.001)


class Overdrive(unittest.TestCase):
    """A wake whose input sits at 100 mV of the other sign from entry to the falling edge that raises ready."""

    ENTRY, RELEASE, READY = 10 * PERIOD + 30e-9, 15 * PERIOD + 26e-9, 16 * PERIOD + 25.3e-9
    EDGE = 16 * PERIOD + 25e-9

    def macro(self, before=-0.1, until=EDGE):
        macro = Macro()
        macro.sleep(self.ENTRY, self.RELEASE, self.READY)
        macro.vin[(macro.time >= self.ENTRY) & (macro.time < until)] = before
        return macro

    def test_right_first_decision(self):
        figures = dict(decisions.report("wake_overdrive", {"wake_overdrive": self.macro().vectors()}))
        self.assertEqual(figures["wake_errors"], 0)
        self.assertAlmostEqual(figures["wake1_ns"], 17 * 50 + 4 - (15 * 50 + 26), delta=0.2)

    def test_wrong_first_decision_is_counted(self):
        macro = self.macro()
        edge = 17 * PERIOD
        macro.out[(macro.time >= edge) & (macro.time < edge + PERIOD)] = VDD - macro.out[int((edge + 30e-9) / STEP)]
        figures = dict(decisions.report("wake_overdrive", {"wake_overdrive": macro.vectors()}))
        self.assertEqual(figures["wake_errors"], 1)
        self.assertNotIn("wake1_ns", figures)

    def test_input_of_the_same_sign_fails(self):
        with self.assertRaises(decisions.BadInput):
            decisions.report("wake_overdrive", {"wake_overdrive": self.macro(before=0.1).vectors()})

    def test_input_moving_a_cycle_late_fails(self):
        with self.assertRaises(decisions.BadInput):
            decisions.report("wake_overdrive", {"wake_overdrive": self.macro(until=self.EDGE + PERIOD).vectors()})

    def test_input_moving_before_the_ready_edge_fails(self):
        with self.assertRaises(decisions.BadInput):
            decisions.report("wake_overdrive", {"wake_overdrive": self.macro(until=self.EDGE - PERIOD).vectors()})

    def test_ready_that_never_rises_fails(self):
        vectors = self.macro().vectors()
        vectors["ready"] = numpy.where(vectors["time"] >= self.ENTRY, 0.0, vectors["ready"])
        with self.assertRaises(decisions.BadInput):
            decisions.report("wake_overdrive", {"wake_overdrive": vectors})


class HoldTime(unittest.TestCase):
    def macro(self):
        """A timed sleep from 10.6 to 29.52 periods, the held node falling 1 mV a period after isolation."""
        macro = Macro(60)
        entry, release = 10 * PERIOD + 30e-9, 29 * PERIOD + 26e-9
        macro.sleep(entry, release, 30 * PERIOD + 25.3e-9)
        vectors = macro.vectors()
        vectors["measure"] = numpy.where(macro.time > 5 * PERIOD, 1.0, 0.0)
        held = 0.7 - 1e-3 * numpy.clip(macro.time - entry, 0, release - entry) / PERIOD
        held[(macro.time > entry) & (macro.time < entry + 10e-9)] -= 5e-3
        vectors[decisions.HELD] = held
        return vectors, entry, release

    def test_sleep_and_droop_leave_out_the_isolation_step(self):
        vectors, entry, release = self.macro()
        figures = dict(decisions.report("holdtime", {"holdtime": vectors}))
        self.assertAlmostEqual(figures["sleep_ms"], (release - entry) * 1e3, delta=1e-6)
        self.assertAlmostEqual(figures["droop_mv"], (release - 1e-9 - entry - 200e-9) / PERIOD, delta=0.01)
        self.assertAlmostEqual(figures["wake_ns"], 31 * 50 + 4 - (29 * 50 + 26), delta=0.3)
        self.assertEqual(figures["wake_errors"], 0)

    def test_two_timed_sleeps_fail(self):
        vectors, _, _ = self.macro()
        vectors["measure"] = numpy.ones_like(vectors["time"])
        vectors["pd"] = vectors["pd"].copy()
        vectors["pd"][(vectors["time"] > 2 * PERIOD) & (vectors["time"] < 3 * PERIOD)] = VDD
        with self.assertRaises(decisions.BadInput):
            decisions.report("holdtime", {"holdtime": vectors})


class BadInputs(unittest.TestCase):
    def run_script(self, folder, bench="function"):
        return subprocess.run([sys.executable, str(ROOT / "scripts" / "decisions.py"), bench, str(folder)],
                              capture_output=True, text=True)

    def test_good_file_through_the_command(self):
        with tempfile.TemporaryDirectory() as folder:
            write_raw(pathlib.Path(folder) / "function.raw", Macro().vectors())
            result = self.run_script(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("errors = 0", result.stdout)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("errors =", result.stdout)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (pathlib.Path(folder) / "function.raw").write_bytes((ROOT / "tests" / "cases" / "garbled_waveform.txt").read_bytes())
            result = self.run_script(folder)
        self.assertNotEqual(result.returncode, 0)

    def test_cut_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "function.raw"
            write_raw(path, Macro().vectors())
            path.write_bytes(path.read_bytes()[:-100])
            result = self.run_script(folder)
        self.assertNotEqual(result.returncode, 0)

    def test_missing_vector_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            vectors = Macro().vectors()
            del vectors["qready"]
            write_raw(pathlib.Path(folder) / "function.raw", vectors)
            result = self.run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("qready", result.stderr)


if __name__ == "__main__":
    unittest.main()
