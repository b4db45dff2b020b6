"""Short tests of the systematic-offset record on run folders with known figures."""

import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import systematic_offset  # noqa: E402

CELLS = {"preamp": "* preamp\n.subckt preamp a b\n.ends\n",
         "strongarm": "* strongarm\n.subckt strongarm a b\n.ends\n",
         "srlatch": "* srlatch\n.subckt srlatch a b\n.ends\n"}


def write_case(folder, case, offsets, extracted=None, log_text=None):
    """A run folder like signoff's, one run a common mode, offsets in uV by common mode."""
    extracted = systematic_offset.case_blocks(case) if extracted is None else extracted
    for mode, offset in offsets.items():
        run = folder / case / "spec" / "offset_systematic" / f"tt_cm_{mode}"
        run.mkdir(parents=True)
        text = log_text if log_text is not None else (
            f"Circuit: bench\ncommon_mode = {mode}\nresolution_uv = 1.9531\noffset_uv = {offset}\n")
        (run / "run.log").write_text(text)
        cells = "* The cells of bench offset_systematic\n"
        for block, netlist in CELLS.items():
            cells += netlist.replace(f"* {block}\n", f"* {block}, extracted by Magic\n") if block in extracted else netlist
        (run / "cells.spice").write_text(cells)


class Figures(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.runs = pathlib.Path(self.directory.name)

    def tearDown(self):
        self.directory.cleanup()

    def test_shift_from_schematic(self):
        write_case(self.runs, "schematic", {0.2: 1.0, 0.6: -1.0})
        write_case(self.runs, "strongarm", {0.2: 51.0, 0.6: 47.0})
        cases = {case: systematic_offset.read_case(self.runs / case, case) for case in ("schematic", "strongarm")}
        self.assertEqual(cases["strongarm"][0.6]["offset_uv"], 47.0)
        rows, modes, resolution = systematic_offset.table(cases)
        self.assertEqual(modes, [0.2, 0.6])
        self.assertAlmostEqual(resolution, 1.9531)
        # shifts of 50 at 0.2 V and 48 at 0.6 V
        self.assertIn("| strongarm | 51.0 | 47.0 | +50.0 |", rows)

    def test_negative_shift_keeps_its_sign(self):
        write_case(self.runs, "schematic", {0.2: 2.0, 0.6: 2.0})
        write_case(self.runs, "srlatch", {0.2: -38.0, 0.6: -18.0})
        cases = {case: systematic_offset.read_case(self.runs / case, case) for case in ("schematic", "srlatch")}
        rows, _, _ = systematic_offset.table(cases)
        self.assertIn("| srlatch | -38.0 | -18.0 | -40.0 |", rows)

    def test_worst_in_both_orders(self):
        self.assertEqual(systematic_offset.worst([10.0, -40.0, 30.0]), -40.0)
        self.assertEqual(systematic_offset.worst([30.0, -40.0, 10.0][::-1]), -40.0)
        self.assertEqual(systematic_offset.worst([40.0, -10.0]), 40.0)
        self.assertEqual(systematic_offset.worst([-10.0, 40.0]), 40.0)

    def test_missing_figure_fails(self):
        write_case(self.runs, "schematic", {0.2: 1.0},
                   log_text="common_mode = 0.2\nresolution_uv = 1.9531\nevery decision was low\n")
        with self.assertRaises(systematic_offset.BadInput):
            systematic_offset.read_case(self.runs / "schematic", "schematic")

    def test_garbled_figure_fails(self):
        write_case(self.runs, "schematic", {0.2: 1.0},
                   log_text="common_mode = 0.2\nresolution_uv = 1.9531\noffset_uv = 1.0e\n")
        with self.assertRaises(systematic_offset.BadInput):
            systematic_offset.read_case(self.runs / "schematic", "schematic")

    def test_unfinished_bisection_fails(self):
        write_case(self.runs, "schematic", {0.2: 1.0},
                   log_text="common_mode = 0.2\nresolution_uv = 4000\noffset_uv = 0\n")
        with self.assertRaises(systematic_offset.BadInput):
            systematic_offset.read_case(self.runs / "schematic", "schematic")

    def test_missing_run_fails(self):
        with self.assertRaises(systematic_offset.BadInput):
            systematic_offset.read_case(self.runs / "preamp", "preamp")

    def test_wrong_netlist_fails(self):
        write_case(self.runs, "preamp", {0.2: 5.0}, extracted=set())
        with self.assertRaises(systematic_offset.BadInput):
            systematic_offset.read_case(self.runs / "preamp", "preamp")

    def test_unequal_common_modes_fail(self):
        write_case(self.runs, "schematic", {0.2: 1.0, 0.6: 1.0})
        write_case(self.runs, "srlatch", {0.2: 60.0})
        cases = {case: systematic_offset.read_case(self.runs / case, case) for case in ("schematic", "srlatch")}
        with self.assertRaises(systematic_offset.BadInput):
            systematic_offset.table(cases)

    def test_unknown_case_fails(self):
        with self.assertRaises(systematic_offset.BadInput):
            systematic_offset.case_blocks("preamp+bias")


class Record(unittest.TestCase):
    def test_section_replaced_and_kept(self):
        first = systematic_offset.merge("", "Before", "## Before\n\nold\n")
        second = systematic_offset.merge(first, "After", "## After\n\nnew\n")
        third = systematic_offset.merge(second, "Before", "## Before\n\nrerun\n")
        self.assertTrue(third.startswith(systematic_offset.TITLE))
        self.assertNotIn("old", third)
        self.assertLess(third.index("rerun"), third.index("new"))

    def test_foreign_record_fails(self):
        with self.assertRaises(systematic_offset.BadInput):
            systematic_offset.merge("# Something else\n", "Before", "## Before\n")


if __name__ == "__main__":
    unittest.main()
