#!/usr/bin/env python3
"""Slack, violations and size of one flow run, from report.tcl's log and the flow's own reports."""

import argparse
import json
import re
import sys

REPORTED = ["setup_slack_ns", "hold_slack_ns", "unclocked_flops", "slew_violations",
            "capacitance_violations", "antenna_nets", "cells", "area_um2"]
ROUTE_KEY = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def read_report(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in REPORTED if name not in figures]
    if missing:
        raise FlowError(f"the timing report lacks {', '.join(missing)}")

    # With no constrained path OpenSTA reports its own infinity as the slack
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) > 1e6:
            raise FlowError(f"{name} of {figures[name]:g}: no constrained path")
    return figures


def routing_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the routing metrics are not JSON: {error}") from None
    if ROUTE_KEY not in metrics:
        raise FlowError(f"the routing metrics have no {ROUTE_KEY}")
    return int(metrics[ROUTE_KEY])


def drc_violations(text):
    # KLayout lists every rule that it ran as a category and each violation as an item
    if text.count("<category>") == 0:
        raise FlowError("the DRC database lists no rules")
    return text.count("<item>")


def flow_figures(report, metrics, database):
    figures = read_report(report)
    routing = routing_violations(metrics)
    drc = drc_violations(database)
    return {
        "setup_slack_ns": figures["setup_slack_ns"],
        "hold_slack_ns": figures["hold_slack_ns"],
        "routing_violations": routing,
        "drc_violations": drc,
        "antenna_nets": int(figures["antenna_nets"]),
        "unclocked_flops": int(figures["unclocked_flops"]),
        "violations": routing + drc + int(figures["antenna_nets"])
        + int(figures["slew_violations"]) + int(figures["capacitance_violations"])
        + int(figures["unclocked_flops"]),
        "cells": int(figures["cells"]),
        "area_um2": figures["area_um2"],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", help="log of flow/report.tcl")
    parser.add_argument("route_metrics", help="5_2_route.json of the flow's logs")
    parser.add_argument("drc_database", help="6_drc.lyrdb of the flow's reports")
    args = parser.parse_args()

    try:
        texts = []
        for path in (args.report, args.route_metrics, args.drc_database):
            with open(path) as source:
                texts.append(source.read())
        figures = flow_figures(*texts)
    except (OSError, FlowError) as error:
        sys.exit(f"flow: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
