"""Readers of the datasheet plots, on small run folders made here; nothing is drawn."""

import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402
from decisions import BadInput  # noqa: E402


def offset_run(folder, samples, sigma):
    """A run folder of the offset bench at tt, cm 0.2, with one run log a sample."""
    for number, value in enumerate(samples, 1):
        sample = folder / "spec" / "offset" / f"tt_cm_0.2_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"Note: something\noffset_mv = {value}\n")
    (folder / "spec" / "values.csv").write_text(
        f'row,where,value,unit,netlist\noffset_sigma,"tt cm=0.2, sigma of {len(samples)} samples",{sigma},mV,extracted\n')


class Offset(unittest.TestCase):
    def test_samples_and_sigma(self):
        with tempfile.TemporaryDirectory() as folder:
            offset_run(pathlib.Path(folder), [-2.0, 0.0, 2.0, 4.0], 2.582)
            self.assertEqual(plots.offsets(folder), {0.2: [-2.0, 0.0, 2.0, 4.0]})
            self.assertEqual(plots.sigmas(folder), {0.2: 2.582})

    def test_sigma_that_disagrees_with_the_samples_is_refused(self):
        # half the samples' sigma, as a lost factor of 2 would give
        with tempfile.TemporaryDirectory() as folder:
            offset_run(pathlib.Path(folder), [-2.0, 0.0, 2.0, 4.0], 1.291)
            with self.assertRaises(BadInput):
                plots.offset(folder, pathlib.Path(folder) / "offset.png")

    def test_sample_without_a_figure_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            offset_run(pathlib.Path(folder), [1.0, 2.0], 0.707)
            (pathlib.Path(folder) / "spec" / "offset" / "tt_cm_0.2_sample_2" / "run.log").write_text("Error: timestep too small\n")
            with self.assertRaises(BadInput):
                plots.offsets(folder)


class DecisionTime(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(pathlib.Path(handle.name).unlink)
        return handle.name

    def test_rows_sorted_by_input(self):
        path = self.write("input_mv,core_ns,model_ns\n10,0.61,0.60\n1,0.89,0.91\n")
        self.assertEqual(plots.decision_table(path), [(1.0, 0.89, 0.91), (10.0, 0.61, 0.60)])

    def test_swapped_columns_are_refused(self):
        with self.assertRaises(BadInput):
            plots.decision_table(self.write("input_mv,model_ns,core_ns\n1,0.9,0.8\n10,0.6,0.6\n"))

    def test_garbled_row_is_refused(self):
        with self.assertRaises(BadInput):
            plots.decision_table(self.write("input_mv,core_ns,model_ns\n1,0.9,nothing\n10,0.6\n"))


class Caption(unittest.TestCase):
    def test_caption_names_command_date_and_commit(self):
        with tempfile.TemporaryDirectory() as folder:
            run = pathlib.Path(folder) / "wakeup"
            pathlib.Path(f"{run}.stamp").write_text("command signoff sim x wakeup\ndate 2026-12-24 15:00 UTC\ncommit 8f0764b\n")
            self.assertEqual(plots.caption("w.png", run, "tt"),
                             "w.png: `signoff sim x wakeup` (tt) of 2026-12-24 15:00 UTC on commit 8f0764b")

    def test_missing_or_short_stamp_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            run = pathlib.Path(folder) / "wakeup"
            with self.assertRaises(BadInput):
                plots.stamp(run)
            pathlib.Path(f"{run}.stamp").write_text("command signoff sim x wakeup\n")
            with self.assertRaises(BadInput):
                plots.stamp(run)


if __name__ == "__main__":
    unittest.main()
