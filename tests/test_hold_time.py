"""Short tests of the hold-time record on run folders with known answers."""

import os
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import hold_time  # noqa: E402
from decisions import BadInput  # noqa: E402

OTHERS = "* bias\n* preamp, extracted by Magic\n* strongarm\n* srlatch\n* clockgate\n"
DRAWN = "* hold, extracted by Magic\n" + OTHERS
SCHEMATIC = "* hold\n" + OTHERS


class Runs(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.directory.name) / "spec" / "holdtime"
        self.folder.mkdir(parents=True)

    def tearDown(self):
        self.directory.cleanup()

    def run_folder(self, name, wake, droop, cells=DRAWN, log=None):
        run = self.folder / name
        run.mkdir()
        lines = f"wake_errors = {int(wake is None)}\nsleep_ms = 1\ndroop_mv = {droop}\n"
        if wake is not None:
            lines += f"wake_ns = {wake}\n"
        run.joinpath("post.log").write_text(log if log is not None else lines)
        run.joinpath("cells.spice").write_text(cells)

    def runs(self):
        return hold_time.read_runs(self.folder.parents[1])

    def test_last_right_and_first_wrong_sleep(self):
        self.run_folder("ff_hot_sleep_1000u", 27.9, 17.1)
        self.run_folder("ff_hot_sleep_20000u", None, 271)
        self.run_folder("ff_hot_sleep_5000u", 28.2, 81)
        self.run_folder("tt_sleep_50000u", 28.0, 56.5)
        runs = self.runs()
        right, wrong = hold_time.bracket([run for run in runs if run["corner"] == "ff_hot"], 200)
        self.assertAlmostEqual(right["asked"], 5e-3)
        self.assertAlmostEqual(wrong["asked"], 20e-3)
        self.assertEqual(wrong["droop_mv"], 271)
        right, wrong = hold_time.bracket([run for run in runs if run["corner"] == "tt"], 200)
        self.assertAlmostEqual(right["asked"], 50e-3)
        self.assertIsNone(wrong)

    def test_a_late_wake_ends_the_right_sleeps(self):
        self.run_folder("tt_sleep_1m", 28.0, 1)
        self.run_folder("tt_sleep_2m", 250.0, 2)
        self.run_folder("tt_sleep_5m", 28.0, 5)
        right, wrong = hold_time.bracket(self.runs(), 200)
        self.assertAlmostEqual(right["asked"], 1e-3)
        self.assertAlmostEqual(wrong["asked"], 2e-3)

    def test_finer_sleeps_lie_between(self):
        sleeps = hold_time.finer({"asked": 5e-3}, {"asked": 20e-3})
        self.assertEqual(len(sleeps), hold_time.FINE_POINTS)
        self.assertTrue(all(5e-3 < value < 20e-3 for value in sleeps))
        self.assertEqual(sleeps, sorted(sleeps))
        self.assertAlmostEqual(sleeps[1] * sleeps[2], 5e-3 * 20e-3)

    def test_sleep_names(self):
        self.assertAlmostEqual(hold_time.seconds("2m"), 2e-3)
        self.assertAlmostEqual(hold_time.seconds("250u"), 250e-6)
        self.assertAlmostEqual(hold_time.seconds(hold_time.spelled(0.0126)), 0.0126)
        with self.assertRaises(BadInput):
            hold_time.seconds("2 ms")

    def test_schematic_hold_is_seen(self):
        self.run_folder("tt_sleep_1m", 28.0, 1, cells=SCHEMATIC)
        self.assertEqual(self.runs()[0]["extracted"], "preamp")

    def test_a_missing_leaf_netlist_fails(self):
        self.run_folder("tt_sleep_1m", 28.0, 1, cells="* hold, extracted by Magic\n")
        with self.assertRaises(BadInput):
            self.runs()

    def test_missing_or_garbled_figures_fail(self):
        self.run_folder("tt_sleep_1m", 28.0, 1, log="wake_errors = 0\nsleep_ms = 1\n")
        with self.assertRaises(BadInput):
            self.runs()

    def test_garbled_count_fails(self):
        self.run_folder("tt_sleep_1m", 28.0, 1, log="wake_errors = 2\nsleep_ms = 1\ndroop_mv = 3\n")
        with self.assertRaises(BadInput):
            self.runs()

    def test_no_runs_fail(self):
        with self.assertRaises(BadInput):
            self.runs()

    def test_wakeup_limit_is_read_from_the_lock(self):
        here = os.getcwd()
        os.chdir(ROOT)
        try:
            self.assertEqual(hold_time.wakeup_limit_ns(), 200)
        finally:
            os.chdir(here)


if __name__ == "__main__":
    unittest.main()
