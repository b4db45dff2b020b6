"""Short tests of the SAR record's linearity measurement on synthetic ramps with known answers."""

import pathlib
import sys
import tempfile
import unittest

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sar_record  # noqa: E402

BITS = 6
FULL_SCALE = 64.0
STEPS = 16


def ramp(transition_shift=None):
    """Inputs of a ramp over the full scale and the codes of an ideal converter, one transition moved if asked."""
    lsb = FULL_SCALE / 2 ** BITS
    inputs = -FULL_SCALE / 2 + lsb * (numpy.arange((2 ** BITS + 4) * STEPS) / STEPS - 2) + lsb / (2 * STEPS)
    transitions = -FULL_SCALE / 2 + lsb * numpy.arange(1, 2 ** BITS)
    if transition_shift:
        code, shift = transition_shift
        transitions[code - 1] += shift * lsb
    codes = numpy.searchsorted(transitions, inputs, side="right")
    return inputs, codes


class Linearity(unittest.TestCase):
    def test_ideal_converter(self):
        inputs, codes = ramp()
        result = sar_record.linearity(FULL_SCALE, BITS, inputs, codes)
        self.assertLess(numpy.max(numpy.abs(result["dnl"])), 1e-9)
        self.assertLess(numpy.max(numpy.abs(result["inl"])), 1e-9)
        self.assertAlmostEqual(result["offset_lsb"], 0.0, places=9)
        self.assertEqual(result["missing"], 0)
        self.assertEqual(int(numpy.max(numpy.abs(result["errors"]))), 0)

    def test_moved_transition(self):
        # transition 20 half an LSB late: code 19 is 1.5 LSB wide and code 20 half an LSB
        inputs, codes = ramp((20, 0.5))
        result = sar_record.linearity(FULL_SCALE, BITS, inputs, codes)
        self.assertAlmostEqual(result["dnl"][18], 0.5, delta=0.07)
        self.assertAlmostEqual(result["dnl"][19], -0.5, delta=0.07)
        self.assertAlmostEqual(result["inl"][19], 0.5, delta=0.07)
        self.assertEqual(sar_record.worst(result["inl"])[0], 19)

    def test_missing_code(self):
        inputs, codes = ramp((20, 1.0))
        result = sar_record.linearity(FULL_SCALE, BITS, inputs, codes)
        self.assertEqual(result["missing"], 1)
        self.assertAlmostEqual(result["dnl"][19], -1.0, delta=1e-9)

    def test_worst_in_both_orders(self):
        self.assertEqual(sar_record.worst(numpy.array([0.1, -0.4, 0.3])), (1, -0.4))
        self.assertEqual(sar_record.worst(numpy.array([0.3, -0.4, 0.1])[::-1]), (1, -0.4))
        self.assertEqual(sar_record.worst(numpy.array([0.4, -0.1])), (0, 0.4))

    def test_partial_ramp_fails(self):
        inputs, codes = ramp()
        with self.assertRaises(sar_record.BadInput):
            sar_record.linearity(FULL_SCALE, BITS, inputs[STEPS * 10:], codes[STEPS * 10:])


class Codes(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.directory.name) / "codes.txt"

    def tearDown(self):
        self.directory.cleanup()

    def test_reads_a_file(self):
        self.path.write_text("# input_mv code, full scale 64.0 mV, 6 bits\n-33.0 0\n-32.5 0 lost\n-31.0 1\n")
        full_scale, bits, inputs, codes, lost = sar_record.read_codes(self.path)
        self.assertEqual((full_scale, bits), (64.0, 6))
        self.assertEqual(list(codes), [0, 0, 1])
        self.assertEqual(list(lost), [False, True, False])

    def test_garbled_or_missing_fails(self):
        cases = ["", "-33.0 0\n-31.0 1\n",
                 "# input_mv code, full scale 64.0 mV, 6 bits\n-33.0 0\n-31.0 x\n",
                 "# input_mv code, full scale 64.0 mV, 6 bits\n-33.0 0\n-34.0 1\n",
                 "# input_mv code, full scale 64.0 mV, 6 bits\n-33.0 0\n-31.0 64\n",
                 "# input_mv code, full scale 64.0 mV, 6 bits\n-33.0 0\n-31.0 1 late\n"]
        for text in cases:
            self.path.write_text(text)
            with self.assertRaises(sar_record.BadInput):
                sar_record.read_codes(self.path)
        with self.assertRaises(sar_record.BadInput):
            sar_record.read_codes(pathlib.Path(self.directory.name) / "absent.txt")


if __name__ == "__main__":
    unittest.main()
