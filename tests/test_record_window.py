"""Short tests of the input-window record on run folders with known answers."""

import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import record_window  # noqa: E402

OTHERS = "* bias, extracted by Magic\n* hold, extracted by Magic\n* clockgate, extracted by Magic\n"
CELLS = "* preamp, extracted by Magic\n* strongarm, extracted by Magic\n* srlatch, extracted by Magic\n" + OTHERS
SCHEMATIC_LATCHES = "* preamp, extracted by Magic\n* strongarm\n* srlatch\n" + OTHERS


class Runs(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.directory.name)

    def tearDown(self):
        self.directory.cleanup()

    def run_folder(self, name, errors, margin, cells=CELLS, log=None, opens=(10.1, 10.6), misses=0):
        run = self.folder / name
        run.mkdir()
        if log is None:
            log = f"window_errors = {errors}\nwindow_margin_mv = {margin}\neq_open_misses = {misses}\n"
            if opens is not None:
                log += f"eq_open_min_ns = {opens[0]}\neq_open_max_ns = {opens[1]}\n"
        run.joinpath("run.log").write_text(log)
        run.joinpath("cells.spice").write_text(cells)

    def test_longest_right_delay_and_first_wrong(self):
        self.run_folder("ss_cold_cm_0.2_delay_0.0", 0, 10.3)
        self.run_folder("ss_cold_cm_0.2_delay_4n", 0, 9.9)
        self.run_folder("ss_cold_cm_0.2_delay_8n", 0, 4.1)
        self.run_folder("ss_cold_cm_0.2_delay_12n", 2, -3.0)
        self.run_folder("ss_cold_cm_0.2_delay_10n", 0, 1.5)
        self.run_folder("tt_cm_0.6_delay_0.0", 0, 8.7)
        self.run_folder("tt_cm_0.6_delay_2n", 1, -5.0)
        rows = record_window.windows(record_window.read_runs(self.folder))
        self.assertEqual([(row["corner"], row["cm"]) for row in rows], [("ss_cold", 0.2), ("tt", 0.6)])
        self.assertEqual(rows[0]["longest"]["delay"], 10.0)
        self.assertEqual(rows[0]["longest"]["margin"], 1.5)
        self.assertEqual(rows[0]["failing"]["delay"], 12.0)
        self.assertEqual(rows[0]["first"]["margin"], 10.3)
        self.assertEqual(rows[1]["longest"]["delay"], 0.0)
        self.assertEqual(rows[1]["failing"]["delay"], 2.0)
        self.assertEqual(rows[0]["longest"]["extracted"], ["bias", "hold", "preamp", "strongarm", "srlatch", "clockgate"])

    def test_a_right_delay_after_a_wrong_one_does_not_count(self):
        for name, errors in (("tt_cm_0.2_delay_0.0", 0), ("tt_cm_0.2_delay_2n", 1), ("tt_cm_0.2_delay_4n", 0)):
            self.run_folder(name, errors, 1.0)
        row = record_window.windows(record_window.read_runs(self.folder))[0]
        self.assertEqual(row["longest"]["delay"], 0.0)
        self.assertEqual(row["failing"]["delay"], 2.0)

    def test_wrong_at_delay_zero_gives_no_window(self):
        self.run_folder("tt_cm_0.2_delay_0.0", 4, -20.0)
        self.run_folder("tt_cm_0.2_delay_2n", 4, -30.0)
        row = record_window.windows(record_window.read_runs(self.folder))[0]
        self.assertIsNone(row["longest"])

    def test_schematic_blocks_are_named(self):
        self.run_folder("tt_cm_0.2_delay_0.0", 0, 8.0, cells=SCHEMATIC_LATCHES)
        self.assertEqual(record_window.read_runs(self.folder)[0]["extracted"], ["bias", "hold", "preamp", "clockgate"])

    def test_missing_block_netlist_fails(self):
        self.run_folder("tt_cm_0.2_delay_0.0", 0, 8.0, cells="* preamp, extracted by Magic\n* srlatch\n")
        with self.assertRaises(record_window.BadInput):
            record_window.read_runs(self.folder)

    def test_equaliser_range_spans_every_delay(self):
        # earliest opening at the first delay of tt and at the last of ff_hot, latest the other way round
        self.run_folder("tt_cm_0.2_delay_0.0", 0, 8.0, opens=(9.74, 10.3))
        self.run_folder("tt_cm_0.2_delay_2n", 0, 7.0, opens=(10.0, 10.5))
        self.run_folder("tt_cm_0.2_delay_4n", 1, -2.0, opens=(10.2, 11.26))
        self.run_folder("ff_hot_cm_0.2_delay_0.0", 0, 7.0, opens=(8.9, 9.66))
        self.run_folder("ff_hot_cm_0.2_delay_2n", 0, 6.0, opens=(8.7, 9.2))
        self.run_folder("ff_hot_cm_0.2_delay_4n", 0, 5.0, opens=(8.44, 9.0))
        rows = record_window.windows(record_window.read_runs(self.folder))
        self.assertEqual([(row["eq_open_min"], row["eq_open_max"]) for row in rows], [(8.44, 9.66), (9.74, 11.26)])
        self.assertEqual([record_window.equaliser(row) for row in rows], ["8.4 to 9.7", "9.7 to 11.3"])
        self.assertIn("| 8.4 to 9.7 |", record_window.table(rows))

    def test_cycles_without_an_opening_are_noted(self):
        self.run_folder("tt_cm_0.2_delay_0.0", 0, 8.0, opens=(9.8, 10.4), misses=2)
        self.run_folder("tt_cm_0.2_delay_2n", 0, 7.0, opens=None, misses=8)
        self.run_folder("tt_cm_0.6_delay_0.0", 0, 8.0, opens=(9.9, 10.2), misses=1)
        self.run_folder("ss_cold_cm_0.2_delay_0.0", 4, -20.0, opens=None, misses=8)
        runs = record_window.read_runs(self.folder)
        self.assertEqual([run["eq_open_min"] for run in runs if run["eq_open_misses"] == 8], [None, None])
        rows = record_window.windows(runs)
        self.assertEqual([record_window.equaliser(row) for row in rows],
                         ["never", "9.8 to 10.4 (10 cycles without)", "9.9 to 10.2 (1 cycle without)"])

    def test_missing_or_garbled_fails(self):
        figures = "window_errors = 0\nwindow_margin_mv = 3\n"
        opens = "eq_open_min_ns = 9.8\neq_open_max_ns = 10.4\n"
        cases = ["window_margin_mv = 3\n", "window_errors = 0\n", "window_errors = 0\nwindow_margin_mv = nan\n",
                 "window_errors = 0.5\nwindow_margin_mv = 3\n", "window_errors = x\nwindow_margin_mv = 3\n", "",
                 figures + opens, figures + "eq_open_misses = two\n" + opens,
                 figures + "eq_open_misses = 1.5\n" + opens, figures + "eq_open_misses = 9\n",
                 figures + "eq_open_misses = 0\n", figures + "eq_open_misses = 0\neq_open_min_ns = 9.8\n",
                 figures + "eq_open_misses = 0\neq_open_min_ns = 10.4\neq_open_max_ns = 9.8\n"]
        for log in cases:
            with self.subTest(log=log):
                directory = tempfile.TemporaryDirectory()
                self.folder = pathlib.Path(directory.name)
                self.run_folder("tt_cm_0.2_delay_0.0", 0, 0, log=log)
                with self.assertRaises(record_window.BadInput):
                    record_window.read_runs(self.folder)
                directory.cleanup()

    def test_missing_folder_log_or_start_fails(self):
        with self.assertRaises(record_window.BadInput):
            record_window.read_runs(self.folder / "absent")
        with self.assertRaises(record_window.BadInput):
            record_window.read_runs(self.folder)
        (self.folder / "tt_cm_0.2_delay_0.0").mkdir()
        with self.assertRaises(record_window.BadInput):
            record_window.read_runs(self.folder)

    def test_sweep_must_start_at_zero(self):
        self.run_folder("tt_cm_0.2_delay_2n", 0, 5.0)
        with self.assertRaises(record_window.BadInput):
            record_window.windows(record_window.read_runs(self.folder))

    def test_stray_folder_fails(self):
        self.run_folder("tt_cm_0.2_delay_0.0", 0, 5.0)
        (self.folder / "notes").mkdir()
        with self.assertRaises(record_window.BadInput):
            record_window.read_runs(self.folder)


if __name__ == "__main__":
    unittest.main()
