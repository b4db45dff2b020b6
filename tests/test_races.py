"""Race-sweep figures and their record, on synthetic waveforms with known answers."""

import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import decisions  # noqa: E402
import races  # noqa: E402
import record_races  # noqa: E402
from test_decisions import write_raw  # noqa: E402

VDD = 1.8
PERIOD = 50e-9
STEP = 0.1e-9


class RaceRun:
    """An ideal macro through a cold start and one warm wake: ready at the falling edges, decisions
    4 ns after each enabled rising edge, the hold switch closing N_REC cycles after ready."""

    def __init__(self, entry=20.3, release=30.02, ready_edges=1, reconnect=4, cycles=44):
        self.time = numpy.arange(0, cycles * PERIOD, STEP)
        self.clk = numpy.where(numpy.mod(self.time, PERIOD) < PERIOD / 2, VDD, 0.0)
        self.pd = numpy.zeros_like(self.time)
        self.pd[self.time < 2.02 * PERIOD] = VDD
        self.pd[(self.time >= entry * PERIOD) & (self.time < release * PERIOD)] = VDD

        # input held low before the sleep and high after it, so the first decision moves out
        self.vin = numpy.where(numpy.mod(self.time - PERIOD / 2, 2 * PERIOD) < PERIOD, 2e-3, -2e-3)
        self.vin[(self.time >= (entry - 3) * PERIOD) & (self.time < (entry + release) / 2 * PERIOD)] = -2e-3
        self.vin[(self.time >= (entry + release) / 2 * PERIOD) & (self.time < (release + 3) * PERIOD)] = 2e-3

        # ready from falling edges, hold from ready
        cold_ready = 5.5 * PERIOD + 0.5e-9
        warm_ready = (numpy.floor(release - 0.5) + 0.5 + ready_edges) * PERIOD + 0.5e-9
        self.ready = numpy.zeros_like(self.time)
        self.ready[(self.time >= cold_ready) & (self.time < entry * PERIOD)] = VDD
        self.ready[self.time >= warm_ready] = VDD
        self.hold = numpy.zeros_like(self.time)
        self.hold[self.pd > VDD / 2] = VDD
        self.hold[(self.time >= release * PERIOD) & (self.time < warm_ready + reconnect * PERIOD)] = VDD
        self.warm_ready = warm_ready

        # out follows the input 4 ns after each rising edge with ready high
        self.out = numpy.zeros_like(self.time)
        level = 0.0
        for edge in numpy.arange(cycles) * PERIOD:
            if numpy.interp(edge, self.time, self.ready) > VDD / 2 and numpy.interp(edge, self.time, self.pd) < VDD / 2:
                level = VDD if numpy.interp(edge, self.time, self.vin) > 0 else 0.0
            self.out[self.time >= edge + 4e-9] = level

    def vectors(self):
        qout, qready = numpy.zeros_like(self.time), numpy.zeros_like(self.time)
        for fall in numpy.arange(len(self.time) * STEP / PERIOD) * PERIOD + PERIOD / 2:
            later = self.time >= fall + 0.3e-9
            qout[later] = numpy.interp(fall, self.time, self.out)
            qready[later] = numpy.interp(fall, self.time, self.ready)
        return {"time": self.time, "clk": self.clk, "vin": self.vin, "pd": self.pd, "vdd": numpy.full_like(self.time, VDD),
                "out": self.out, "ready": self.ready, "qout": qout, "qready": qready, races.HOLD: self.hold}


def figures(run, race="release"):
    lines, reasons = races.report(run.vectors(), race)
    return dict(lines), reasons


class WarmWake(unittest.TestCase):
    def test_clean_wake_has_known_figures(self):
        found, reasons = figures(RaceRun())
        self.assertEqual(reasons, [])
        self.assertEqual(found["errors"], 0)
        self.assertEqual(found["wake1_ready_edge"], 1)
        self.assertAlmostEqual(found["wake1_reconnect_cycles"], 4, delta=0.01)
        # release at 30.02 periods, first decision 4 ns after the edge at 31 periods
        self.assertAlmostEqual(found["wake1_wake_ns"], 0.98 * 50 + 4, delta=0.2)

    def test_late_ready_fails(self):
        found, reasons = figures(RaceRun(ready_edges=2))
        self.assertEqual(found["wake1_ready_edge"], 2)
        self.assertGreater(found["errors"], 0)
        self.assertTrue(any("falling edge 2" in reason for reason in reasons))

    def test_early_reconnection_fails(self):
        found, reasons = figures(RaceRun(reconnect=2))
        self.assertAlmostEqual(found["wake1_reconnect_cycles"], 2, delta=0.01)
        self.assertEqual(found["wake_failures"], 1)

    def test_release_before_the_edge_has_negative_skew(self):
        before, _ = figures(RaceRun(release=30.5 - 0.008))
        after, _ = figures(RaceRun(release=30.5 + 0.008))
        self.assertAlmostEqual(before["skew_ns"], -0.4, delta=0.06)
        self.assertAlmostEqual(after["skew_ns"], 0.4, delta=0.06)

    def test_rise_skew_counts_from_the_rising_edge(self):
        found, _ = figures(RaceRun(entry=20.12), "rise")
        self.assertAlmostEqual(found["skew_ns"], 6, delta=0.06)

    def test_missing_hold_vector_is_refused(self):
        vectors = RaceRun().vectors()
        del vectors[races.HOLD]
        with self.assertRaises(decisions.BadInput):
            races.report(vectors, "release")

    def test_garbled_raw_file_fails_the_script(self):
        with tempfile.TemporaryDirectory() as folder:
            (pathlib.Path(folder) / "race.raw").write_bytes(b"Title: x\nBinary:\n\x00\x01")
            result = subprocess.run([sys.executable, str(ROOT / "scripts" / "races.py"), "release", folder],
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("errors =", result.stdout)

    def test_script_prints_figures_from_a_raw_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write_raw(pathlib.Path(folder) / "race.raw", RaceRun().vectors())
            result = subprocess.run([sys.executable, str(ROOT / "scripts" / "races.py"), "release", folder],
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("errors = 0", result.stdout)


class Record(unittest.TestCase):
    def test_post_log_parses(self):
        found, reasons = record_races.parse_figures("errors = 1\nskew_ns = -0.2\nfailure: wake 2: ready never rises\n")
        self.assertEqual(found, {"errors": 1, "skew_ns": -0.2})
        self.assertEqual(reasons, ["wake 2: ready never rises"])

    def test_garbled_post_log_is_refused(self):
        for text in ("errors = many\n", "Traceback (most recent call last):\n"):
            with self.assertRaises(record_races.BadInput):
                record_races.parse_figures(text)

    def test_worst_wake_in_either_order(self):
        for first, second in ((80.0, 120.0), (120.0, 80.0)):
            points = {0.0: ({"wake2_wake_ns": first}, []), 2.0: ({"wake2_wake_ns": second}, [])}
            self.assertEqual(record_races.worst(points, "wake2_wake_ns")[1], 120.0)
            self.assertEqual(record_races.worst(points, "wake2_wake_ns", min)[1], 80.0)

    def test_netlist_must_be_one_include_of_a_fresh_file(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            netlist = folder / "sequencer.spice"
            netlist.write_text("* sequencer\n.subckt sequencer a b\nXa a b cell\n.ends\n")
            include = folder / "include.spice"
            include.write_text(f".include {netlist}\n")
            self.assertEqual(record_races.netlist(include)[2], ["Xa a b cell"])
            include.write_text(f".include {netlist}\n.include {netlist}\n")
            with self.assertRaises(record_races.BadInput):
                record_races.netlist(include)
            include.write_text(f".include {folder / 'routed.spice'}\n")
            with self.assertRaises(record_races.BadInput):
                record_races.netlist(include)
            include.write_text(f".include {netlist}\n")
            os.utime(netlist, (0, 0))
            with self.assertRaises(record_races.BadInput):
                record_races.netlist(include)

    def test_continuation_lines_match_a_joined_deck(self):
        self.assertEqual(record_races.logical_lines("Xa a b\n+  c cell\n* note"), ["Xa a b c cell", "* note"])

    def test_missing_point_fails(self):
        _, reasons = record_races.judge(None, ["Xa a b cell"])
        self.assertEqual(reasons, ["no run folder"])

    def test_point_without_post_log_or_with_missing_figures_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "run.sp").write_text("Xa a b cell\n")
            self.assertTrue(record_races.judge(folder, ["Xa a b cell"])[1])
            (folder / "post.log").write_text("errors = 0\ndecisions = 12\n")
            _, reasons = record_races.judge(folder, ["Xa a b cell"])
            self.assertTrue(any(reason.startswith("no figure") for reason in reasons))

    def test_point_on_another_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "run.sp").write_text("Xa a b other\n")
            (folder / "post.log").write_text("".join(f"{name} = 1\n" for name in record_races.NEEDED).replace("errors = 1", "errors = 0"))
            _, reasons = record_races.judge(folder, ["Xa a b cell"])
            self.assertEqual(reasons, ["the run's sequencer is not the recorded netlist"])


if __name__ == "__main__":
    unittest.main()
