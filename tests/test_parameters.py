"""The function bench places pd on the reconnection edge from its own copy of N_REC."""

import pathlib
import re
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]


class Parameters(unittest.TestCase):
    def test_bench_uses_the_sequencer_n_rec(self):
        rtl = re.search(r"parameter\s+int\s+N_REC\s*=\s*(\d+)", (ROOT / "rtl" / "sequencer.sv").read_text())
        deck = re.search(r"(?m)^\.param\s+n_rec\s*=\s*(\d+)", (ROOT / "benches" / "function.sp").read_text())
        self.assertIsNotNone(rtl, "rtl/sequencer.sv has no N_REC default")
        self.assertIsNotNone(deck, "benches/function.sp has no n_rec")
        self.assertEqual(rtl[1], deck[1])


if __name__ == "__main__":
    unittest.main()
