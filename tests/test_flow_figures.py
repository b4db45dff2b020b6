"""Short tests of the flow's figures on reports with known answers, and on missing or garbled ones."""

import importlib.util
import json
import pathlib
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

REPORT = """[INFO ANT-0002] Found 0 net violations.
setup_slack_ns = 11.9535
hold_slack_ns = -0.0312
unclocked_flops = 1
slew_violations = 2
capacitance_violations = 0
antenna_nets = 3
cells = 38
area_um2 = 465.45
"""
METRICS = json.dumps({"detailedroute__route__drc_errors__iter:0": 3,
                      "detailedroute__route__drc_errors": 4})
DATABASE = "<categories><category><name>m1.1</name></category></categories>" \
           "<items><item><category>m1.1</category></item></items>"


class KnownAnswers(unittest.TestCase):
    def test_every_count_adds_to_the_violations(self):
        result = figures.flow_figures(REPORT, METRICS, DATABASE)
        self.assertEqual(result["setup_slack_ns"], 11.9535)
        self.assertEqual(result["hold_slack_ns"], -0.0312)
        self.assertEqual(result["routing_violations"], 4)
        self.assertEqual(result["drc_violations"], 1)
        self.assertEqual(result["violations"], 4 + 1 + 3 + 2 + 1)
        self.assertEqual(result["cells"], 38)

    def test_clean_run(self):
        clean = REPORT.replace("= -0.0312", "= 0.1874").replace("flops = 1", "flops = 0")
        clean = clean.replace("slew_violations = 2", "slew_violations = 0")
        clean = clean.replace("antenna_nets = 3", "antenna_nets = 0")
        database = "<categories><category><name>m1.1</name></category></categories><items></items>"
        metrics = json.dumps({"detailedroute__route__drc_errors": 0})
        result = figures.flow_figures(clean, metrics, database)
        self.assertEqual(result["violations"], 0)
        self.assertEqual(result["hold_slack_ns"], 0.1874)


class MissingOrGarbled(unittest.TestCase):
    def test_missing_slack(self):
        report = REPORT.replace("hold_slack_ns = -0.0312\n", "")
        with self.assertRaises(figures.FlowError):
            figures.flow_figures(report, METRICS, DATABASE)

    def test_garbled_slack(self):
        report = REPORT.replace("setup_slack_ns = 11.9535", "setup_slack_ns = INF")
        with self.assertRaises(figures.FlowError):
            figures.flow_figures(report, METRICS, DATABASE)

    def test_no_constrained_path(self):
        report = REPORT.replace("11.9535", "1000000015047466219876688855040000000000.0000")
        with self.assertRaises(figures.FlowError):
            figures.flow_figures(report, METRICS, DATABASE)

    def test_routing_count_missing(self):
        metrics = json.dumps({"detailedroute__route__drc_errors__iter:0": 3})
        with self.assertRaises(figures.FlowError):
            figures.flow_figures(REPORT, metrics, DATABASE)

    def test_routing_metrics_garbled(self):
        with self.assertRaises(figures.FlowError):
            figures.flow_figures(REPORT, METRICS[:20], DATABASE)

    def test_empty_drc_database(self):
        with self.assertRaises(figures.FlowError):
            figures.flow_figures(REPORT, METRICS, "")


if __name__ == "__main__":
    unittest.main()
