import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import wire_loads  # noqa: E402

CORE = """* core
.subckt core vdd vss a
Xone vdd vss a held one
Xtwo vdd vss held
+ two
Cw_held held vss 10f
.ends core
"""
LEAVES = """.subckt one vdd vss in out
.ends one
.subckt two vdd vss bias
.ends two
"""


class WireLoads(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        root = pathlib.Path(self.folder.name)
        (root / "spice").mkdir()
        (root / "extracted").mkdir()
        (root / "core.spice").write_text(CORE)
        (root / "spice" / "leaves.spice").write_text(LEAVES)
        (root / "extracted" / "one.spice").write_text(".subckt one vdd vss in out\nCw0 out vss 2f\nCw1 out in 1e-15\n.ends\n")
        (root / "extracted" / "two.spice").write_text(".subckt two vdd vss bias\nCw0 bias vdd 3f\n.ends\n")
        self.root = root

    def tearDown(self):
        self.folder.cleanup()

    def top(self, text):
        (self.root / "extracted" / "top.spice").write_text(text)
        return wire_loads.compare(self.root / "core.spice", self.root / "spice", self.root / "extracted", "top")

    def test_between_blocks_is_top_less_leaves(self):
        rows = self.top(".subckt top vdd vss\nCw0 xcore_held vss 8f\nCw1 xcore_held xcore_xone_in 6f\nCw2 a vss 1f\n.ends\n")
        self.assertEqual([row["net"] for row in rows], ["a", "held"])
        self.assertEqual(wire_loads.verdict(rows[0]), "no estimate")
        rows = rows[1:]
        self.assertAlmostEqual(rows[0]["inside"], 6.0)
        self.assertAlmostEqual(rows[0]["between"], 8.0)
        self.assertEqual(rows[0]["pins"], "one.out, two.bias")
        self.assertEqual(wire_loads.verdict(rows[0]), "covers it")

    def test_estimate_low_by_more_than_half(self):
        rows = self.top(".subckt top vdd vss\nCw0 xcore_held vss 27f\nCw1 a vss 1f\n.ends\n")
        self.assertAlmostEqual(rows[1]["between"], 21.0)
        self.assertEqual(wire_loads.verdict(rows[1]), "low by more than half: raise")
        text = wire_loads.record(rows, "make wire-loads", "abc1234", ("def5678", {"held": 30.0}))
        self.assertIn("| held | one.out, two.bias | 27.0 | 6.0 | 21.0 | 30.0 | covers it | 10.0 | low by more than half: raise |", text)

    def test_missing_net_fails(self):
        with self.assertRaises(wire_loads.BadInput):
            self.top(".subckt top vdd vss\nCw0 other vss 27f\n.ends\n")

    def test_netlist_without_wiring_fails(self):
        with self.assertRaises(wire_loads.BadInput):
            self.top(".subckt top vdd vss\n.ends\n")


if __name__ == "__main__":
    unittest.main()
