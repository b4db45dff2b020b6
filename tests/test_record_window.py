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

    def run_folder(self, name, errors, margin, cells=CELLS, log=None):
        run = self.folder / name
        run.mkdir()
        run.joinpath("run.log").write_text(
            log if log is not None else f"window_errors = {errors}\nwindow_margin_mv = {margin}\n")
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

    def test_missing_or_garbled_fails(self):
        cases = ["window_margin_mv = 3\n", "window_errors = 0\n", "window_errors = 0\nwindow_margin_mv = nan\n",
                 "window_errors = 0.5\nwindow_margin_mv = 3\n", "window_errors = x\nwindow_margin_mv = 3\n", ""]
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
