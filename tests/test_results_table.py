"""Short tests of the tables that results_table.py writes into the README and the documents under doc/."""

import json
import os
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import results_table  # noqa: E402

LIMITS = """
[[spec]]
name = "gain_row"
about = "small-signal gain"
figure = "gain.gain"
"""

CONFIG = """
include = "signoff/demo.limits.toml"

[[cell]]
name = "amp"
layout = "build/layout/amp.mag"

[[cell]]
name = "buffer"
layout = "build/layout/buffer.mag"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "logic"
command = "python3 scripts/logic_bench.py"

[[spec]]
name = "logic_row"
figure = "logic.failures"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal gain | at least 4 | 6.5 | V/V | ss_cold cm=0.2 | 6.5 | 9.1 | met on the schematic |
| logic_row | at most 0 | 0 | failures | tt | 0 | 0 | met |
"""

VALUES = "row,where,value,unit,netlist\ngain_row,tt,9.1,V/V,schematic\ngain_row,ss_cold,6.5,V/V,schematic\nlogic_row,tt,0,failures,schematic\n"
EXTRACTED = "* The cells of bench gain\n* amp, extracted by Magic\n* buffer, extracted by Magic\n* sky130_fd_sc_hd__inv_1\n"
REPORT = {"verdict": "PASS", "figures": {"amp.area_um2": 12.345, "amp.wiring_fF": 5.67, "buffer.area_um2": 3.0}}

README = """# Demo

<!-- results demo: start -->
old
<!-- results demo: end -->

<!-- results other: start -->
No run of signoff/other.toml yet.
<!-- results other: end -->
"""

RECORD = """# Sign-off runs

<!-- detail demo: start -->
old
<!-- detail demo: end -->

<!-- layout demo: start -->
old
<!-- layout demo: end -->

<!-- benches demo: start -->
old
<!-- benches demo: end -->
"""

DATASHEET = """Demo
====

.. results demo: start

old

.. results demo: end

.. layout demo: start

old

.. layout demo: end
"""

RUN = "Run: `signoff run signoff/demo.toml` of 2026-12-25 09:00 UTC on commit abc1234 with local changes, verdict SIGNOFF PASS."


class Tables(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.root = pathlib.Path(self.directory.name)
        self.cwd = os.getcwd()
        os.chdir(self.root)
        self.write("signoff/demo.limits.toml", LIMITS)
        self.write("signoff/demo.toml", CONFIG)
        self.write("benches/gain.sp", "* Gain of the amplifier\n.end\n")
        self.write("scripts/logic_bench.py", '"""Logic testbench of the demo."""\n')
        self.folder = pathlib.Path("build/signoff/demo")
        self.write(self.folder / "spec/table.md", TABLE)
        self.write(self.folder / "spec/values.csv", VALUES)
        self.run_folder("gain", "ss_cold", 180, EXTRACTED)
        self.run_folder("gain", "tt", 60, EXTRACTED)
        self.run_folder("logic", "tt", 30, None, start="command.log.cmd")
        self.report(REPORT)
        self.write("README.md", README)
        self.write("doc/records/signoff_runs.md", RECORD)
        self.write("doc/datasheet.rst", DATASHEET)
        patcher = mock.patch.object(results_table, "tree_state", return_value=("abc1234", True))
        patcher.start()
        self.addCleanup(patcher.stop)

    def tearDown(self):
        os.chdir(self.cwd)
        self.directory.cleanup()

    def write(self, path, text):
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)

    def run_folder(self, bench, corner, seconds, cells, start="run.log.cmd"):
        run = self.folder / "spec" / bench / corner
        self.write(run / start, "ngspice -b run.sp\n")
        self.write(run / start.removesuffix(".cmd"), "done\n")
        os.utime(run / start, (1000, 1000))
        os.utime(run / start.removesuffix(".cmd"), (1000 + seconds, 1000 + seconds))
        if cells is not None:
            self.write(run / "cells.spice", cells)

    def report(self, report):
        path = self.folder / "report.json"
        self.write(path, json.dumps(report))
        stamp = 1798189200  # 2026-12-25 09:00 UTC
        os.utime(path, (stamp, stamp))

    def texts(self):
        return {path: pathlib.Path(path).read_text() for path in ("README.md", "doc/records/signoff_runs.md", "doc/datasheet.rst")}

    def between(self, text, start, end):
        return text.split(start, 1)[1].split(end, 1)[0].strip()

    def test_each_table_goes_where_its_markers_are(self):
        self.assertEqual(results_table.main("README.md", "signoff/demo.toml"), 0)
        readme, record, sheet = self.texts().values()
        self.assertEqual(self.between(readme, "<!-- results demo: start -->", "<!-- results demo: end -->"), "\n".join([
            RUN, "",
            "| Row | Limit | Worst | Unit | Status | Extracted |", "|---|---|---|---|---|---|",
            "| gain_row | at least 4 | 6.5 | V/V | met on the schematic | yes |",
            "| logic_row | at most 0 | 0 | failures | met | logic or flow |"]))
        detail = self.between(record, "<!-- detail demo: start -->", "<!-- detail demo: end -->")
        self.assertIn("| gain_row | small-signal gain | at least 4 | 6.5 | V/V | ss_cold cm=0.2 | 6.5 | 9.1 | met on the schematic | extracted amp, buffer |", detail)
        self.assertIn("| logic_row | logic_row | at most 0 | 0 | failures | tt | 0 | 0 | met | no SPICE netlist (logic or flow) |", detail)
        self.assertEqual(self.between(record, "<!-- layout demo: start -->", "<!-- layout demo: end -->"), "\n".join([
            RUN, "", "| Cell | Area | Wiring capacitance |", "|---|---|---|",
            "| amp | 12.3 um2 | 5.7 fF |", "| buffer | 3.0 um2 | not extracted |"]))
        benches = self.between(record, "<!-- benches demo: start -->", "<!-- benches demo: end -->")
        self.assertIn("| gain | Gain of the amplifier | gain_row | 2 | 4.0 min | 3.0 min |", benches)
        self.assertIn("| logic | Logic testbench of the demo. | logic_row | 1 | 0.5 min | 0.5 min |", benches)
        self.assertIn(RUN.replace("`", "``"), sheet)
        self.assertIn("   * - gain_row\n     - at least 4 V/V\n     - 6.5 V/V\n     - ss_cold cm=0.2\n", sheet)
        self.assertNotIn("logic_row", sheet)
        self.assertIn("   * - amp\n     - 12.3 um2\n     - 5.7 fF\n", sheet)

    def test_a_configuration_without_locked_rows_lists_its_own_in_the_datasheet(self):
        self.write("signoff/demo.toml", LIMITS + CONFIG.replace('include = "signoff/demo.limits.toml"\n', ""))
        self.assertEqual(results_table.main("README.md", "signoff/demo.toml"), 0)
        sheet = self.texts()["doc/datasheet.rst"]
        self.assertIn("   * - logic_row\n     - at most 0 failures\n     - 0 failures\n     - tt\n", sheet)
        self.assertIn("   * - gain_row\n     - at least 4 V/V\n", sheet)

    def test_the_commit_written_beside_the_run_is_named(self):
        self.write("build/signoff/demo.commit", "def5678\n")
        self.assertEqual(results_table.main("README.md", "signoff/demo.toml"), 0)
        readme = self.texts()["README.md"]
        self.assertIn("on commit def5678, verdict SIGNOFF PASS.", readme)
        self.write("build/signoff/demo.commit", "def5678\nwith-local-changes\n")
        self.write("README.md", README)
        results_table.main("README.md", "signoff/demo.toml")
        self.assertIn("on commit def5678 with local changes, verdict", self.texts()["README.md"])

    def test_the_same_markers_in_the_readme_and_a_record_are_both_filled(self):
        self.write("doc/records/signoff_runs.md", RECORD + "\n<!-- results demo: start -->\n<!-- results demo: end -->\n")
        results_table.main("README.md", "signoff/demo.toml")
        readme, record, _ = self.texts().values()
        summary = self.between(readme, "<!-- results demo: start -->", "<!-- results demo: end -->")
        self.assertEqual(summary, self.between(record, "<!-- results demo: start -->", "<!-- results demo: end -->"))

    def test_markers_only_in_a_record(self):
        self.write("README.md", "# Demo\n")
        self.write("doc/records/signoff_runs.md", RECORD + "\n<!-- results demo: start -->\n<!-- results demo: end -->\n")
        self.assertEqual(results_table.main("README.md", "signoff/demo.toml"), 0)
        readme, record, _ = self.texts().values()
        self.assertEqual(readme, "# Demo\n")
        self.assertIn("| gain_row | at least 4 | 6.5 | V/V | met on the schematic | yes |", record)

    def test_markers_only_in_the_readme(self):
        self.write("README.md", README + RECORD.replace("# Sign-off runs", ""))
        self.write("doc/records/signoff_runs.md", "# Sign-off runs\n")
        self.assertEqual(results_table.main("README.md", "signoff/demo.toml"), 0)
        readme, record, _ = self.texts().values()
        self.assertEqual(record, "# Sign-off runs\n")
        self.assertIn("| gain_row | small-signal gain |", readme)
        self.assertIn("| gain | Gain of the amplifier |", readme)

    def test_a_table_with_no_markers_fails_and_changes_nothing(self):
        for kind in ("results", "detail", "layout", "benches"):
            with self.subTest(kind=kind):
                self.write("README.md", README)
                self.write("doc/records/signoff_runs.md", RECORD)
                self.write("doc/datasheet.rst", DATASHEET)
                for path in ("README.md", "doc/records/signoff_runs.md"):
                    self.write(path, pathlib.Path(path).read_text().replace(f"<!-- {kind} demo:", f"<!-- {kind} gone:"))
                self.write("doc/datasheet.rst", DATASHEET.replace(f".. {kind} demo:", f".. {kind} gone:"))
                before = self.texts()
                with self.assertRaisesRegex(SystemExit, f"no document has the {kind} demo markers"):
                    results_table.main("README.md", "signoff/demo.toml")
                self.assertEqual(self.texts(), before)

    def test_broken_marker_pairs_fail_and_change_nothing(self):
        cases = [README.replace("<!-- results demo: end -->\n", ""),
                 README.replace("<!-- results demo: start -->\n", ""),
                 README + "<!-- results demo: start -->\n<!-- results demo: end -->\n",
                 "<!-- results demo: end -->\nold\n<!-- results demo: start -->\n",
                 README + "<!-- result demo: start -->\n<!-- result demo: end -->\n"]
        for text in cases:
            with self.subTest(text=text):
                self.write("README.md", text)
                before = self.texts()
                with self.assertRaises(SystemExit):
                    results_table.main("README.md", "signoff/demo.toml")
                self.assertEqual(self.texts(), before)

    def test_markers_of_a_configuration_not_named_stay(self):
        results_table.main("README.md", "signoff/demo.toml")
        self.assertIn("<!-- results other: start -->\nNo run of signoff/other.toml yet.\n<!-- results other: end -->",
                      pathlib.Path("README.md").read_text())

    def test_layout_markers_without_areas_fail(self):
        self.report({"verdict": "PASS", "figures": {}})
        before = self.texts()
        with self.assertRaisesRegex(SystemExit, "no cell areas for the layout demo markers"):
            results_table.main("README.md", "signoff/demo.toml")
        self.assertEqual(self.texts(), before)

    def test_a_run_without_areas_needs_no_layout_markers(self):
        self.report({"verdict": "FAIL", "figures": {}})
        self.write("doc/records/signoff_runs.md", RECORD.replace("<!-- layout demo:", "<!-- layout gone:"))
        self.write("doc/datasheet.rst", DATASHEET.replace(".. layout demo:", ".. layout gone:"))
        self.assertEqual(results_table.main("README.md", "signoff/demo.toml"), 0)
        self.assertIn("verdict SIGNOFF FAIL.", pathlib.Path("README.md").read_text())

    def test_missing_run_changes_nothing(self):
        (self.folder / "spec/table.md").unlink()
        before = self.texts()
        self.assertEqual(results_table.main("README.md", "signoff/demo.toml"), 1)
        self.assertEqual(self.texts(), before)

    def test_table_that_does_not_match_the_rows_fails(self):
        cases = [TABLE.replace("| small-signal gain |", "| large-signal gain |"),
                 TABLE.replace("| logic_row | at most 0 | 0 | failures | tt | 0 | 0 | met |\n", ""),
                 TABLE.replace("| V/V | ss_cold cm=0.2 |", "| V/V |")]
        for table in cases:
            with self.subTest(table=table):
                self.write(self.folder / "spec/table.md", table)
                before = self.texts()
                with self.assertRaises(SystemExit):
                    results_table.main("README.md", "signoff/demo.toml")
                self.assertEqual(self.texts(), before)

    def test_schematic_cells_are_named(self):
        cases = [("* amp, extracted by Magic\n* buffer\n", "partly, schematic buffer", "extracted amp; schematic buffer"),
                 ("* buffer\n* amp\n* sky130_fd_sc_hd__inv_1, extracted by Magic\n", "no, schematic", "schematic amp, buffer"),
                 ("* buffer, extracted by Magic\n* ampere\n", "yes", "extracted buffer")]
        for cells, short, long in cases:
            with self.subTest(cells=cells):
                for corner in ("ss_cold", "tt"):
                    self.write(self.folder / "spec/gain" / corner / "cells.spice", cells)
                config = results_table.load_config("signoff/demo.toml")
                netlists = results_table.row_netlists(config, self.folder)
                self.assertEqual(results_table.extracted_text(netlists, "gain_row"), short)
                self.assertEqual(results_table.netlist_text(netlists, "gain_row"), long)

    def test_records_are_copied_into_markdown(self):
        self.write("doc/records/window.md", "Window record, run of abc1234.\n")
        self.write("README.md", README + "\n<!-- record window: start -->\nold\n<!-- record window: end -->\n")
        results_table.main("README.md", "signoff/demo.toml")
        self.assertIn("<!-- record window: start -->\nWindow record, run of abc1234.\n<!-- record window: end -->",
                      pathlib.Path("README.md").read_text())

    def test_bad_record_requests_fail_and_change_nothing(self):
        self.write("doc/records/window.md", "Window record, run of abc1234.\n")
        self.write("doc/records/nested.md", "<!-- record window: start -->\n<!-- record window: end -->\n")
        cases = [("README.md", README + "<!-- record absent: start -->\n<!-- record absent: end -->\n"),
                 ("README.md", README + "<!-- record nested: start -->\n<!-- record nested: end -->\n"),
                 ("doc/datasheet.rst", DATASHEET + "\n.. record window: start\n\n.. record window: end\n"),
                 ("doc/datasheet.rst", DATASHEET + "\n.. benches demo: start\n\n.. benches demo: end\n")]
        for path, text in cases:
            with self.subTest(path=path, text=text):
                self.write("README.md", README)
                self.write("doc/datasheet.rst", DATASHEET)
                self.write(path, text)
                before = self.texts()
                with self.assertRaises(SystemExit):
                    results_table.main("README.md", "signoff/demo.toml")
                self.assertEqual(self.texts(), before)


if __name__ == "__main__":
    unittest.main()
