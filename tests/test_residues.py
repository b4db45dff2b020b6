"""Short tests of the recovery and SAR input generator, and that its committed output is current."""

import math
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import residues  # noqa: E402

LSB = 1.0 / 1024


class Conversion(unittest.TestCase):
    def test_below_the_767_768_transition(self):
        found, code = residues.sar_conversion(0.249)
        self.assertEqual(code, 766)
        self.assertAlmostEqual(found[0], 0.249, places=12)
        self.assertAlmostEqual(found[1], -0.001, places=12)
        self.assertAlmostEqual(found[2], 0.124, places=12)
        self.assertAlmostEqual(found[-1], 0.249 - 767 * LSB + 0.5, places=12)

    def test_above_the_255_256_transition(self):
        found, code = residues.sar_conversion(-0.249)
        self.assertEqual(code, 257)
        self.assertAlmostEqual(found[1], 0.001, places=12)
        self.assertAlmostEqual(found[2], -0.124, places=12)

    def test_below_the_511_512_transition(self):
        found, code = residues.sar_conversion(-0.0012)
        self.assertEqual(code, 510)
        self.assertAlmostEqual(found[0], -0.0012, places=12)
        self.assertAlmostEqual(found[1], 0.2488, places=12)
        self.assertAlmostEqual(found[-1], -0.0012 - 511 * LSB + 0.5, places=12)

    def test_codes_of_an_ideal_converter(self):
        for vin in (-0.4999, -0.25 - LSB / 3, -0.0004, 0.0004, 0.25 + LSB / 3, 0.4999):
            found, code = residues.sar_conversion(vin)
            self.assertEqual(code, math.floor((vin + 0.5) / LSB))
            self.assertEqual(len(found), 10)

    def test_residue_without_a_sign_fails(self):
        with self.assertRaises(ValueError):
            residues.sar_conversion(0.25)


class Waveform(unittest.TestCase):
    def test_recovery_sequences_in_both_signs(self):
        levels = residues.recovery_levels()
        self.assertEqual(levels[:4], [0.4, -1e-3, -0.4, 1e-3])
        self.assertEqual(len(levels), 36)
        self.assertEqual(sum(level > 0 for level in levels), sum(level < 0 for level in levels))

    def test_levels_move_at_the_falling_edges(self):
        points = residues.pwl([0.1, -0.2, 0.3])
        self.assertEqual(points[0], (0.0, 0.1))
        self.assertAlmostEqual(points[1][0], 525e-9, delta=1e-15)
        self.assertEqual(points[1][1], 0.1)
        self.assertAlmostEqual(points[2][0], 525.2e-9, delta=1e-15)
        self.assertEqual(points[2][1], -0.2)
        self.assertAlmostEqual(points[4][0], 575.2e-9, delta=1e-15)
        self.assertEqual(points[4][1], 0.3)

    def test_millivolts_to_the_microvolt(self):
        self.assertEqual(residues.millivolts(-0.001), "-1.000m")
        self.assertEqual(residues.millivolts(50e-6), "0.050m")
        self.assertEqual(residues.millivolts(0.0029062), "2.906m")

    def test_committed_file_is_current(self):
        self.assertEqual(residues.OUTPUT.read_text(), residues.text())


if __name__ == "__main__":
    unittest.main()
