"""Edge comparison on synthetic waveforms with known shifts."""

import pathlib
import sys
import tempfile
import unittest

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import compare_edges  # noqa: E402
from test_decisions import write_raw  # noqa: E402

VDD = 1.8


def pulses(shift, edges=(10e-9, 30e-9, 50e-9)):
    time = numpy.arange(0, 80e-9, 0.01e-9)
    level = numpy.zeros_like(time)
    for number, at in enumerate(edges):
        ramp = numpy.clip((time - at - shift) / 100e-12, 0, 1) * VDD
        later = time >= at + shift
        level[later] = (VDD - ramp if number % 2 else ramp)[later]
    return {"time": time, "vdd": numpy.full_like(time, VDD), "out": level}


class CompareEdges(unittest.TestCase):
    def test_known_shift(self):
        count, other, shift = compare_edges.compare(pulses(0), pulses(40e-12), "out")
        self.assertEqual((count, other), (3, 3))
        self.assertAlmostEqual(shift, 40e-12, delta=2e-12)

    def test_shift_either_order(self):
        self.assertAlmostEqual(compare_edges.compare(pulses(40e-12), pulses(0), "out")[2], 40e-12, delta=2e-12)

    def test_direction_of_edges(self):
        rising = compare_edges.edges(pulses(0), "out")
        self.assertEqual([direction for _, direction in rising], [1, -1, 1])

    def test_missing_edge_differs(self):
        self.assertIsNone(compare_edges.compare(pulses(0), pulses(0, edges=(10e-9, 30e-9)), "out")[2])

    def test_swapped_edge_differs(self):
        inverted = pulses(0)
        inverted["out"] = VDD - inverted["out"]
        self.assertIsNone(compare_edges.compare(pulses(0), inverted, "out")[2])

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            good, bad = pathlib.Path(folder) / "good.raw", pathlib.Path(folder) / "bad.raw"
            write_raw(good, pulses(0))
            bad.write_bytes(b"Title: nothing\nBinary:\n\x00\x01")
            self.assertEqual(compare_edges.main([str(good), str(bad), "out"]), 1)
            self.assertEqual(compare_edges.main([str(good), str(good), "out"]), 0)
            self.assertEqual(compare_edges.main([str(good), str(good), "ready"]), 1)


if __name__ == "__main__":
    unittest.main()
