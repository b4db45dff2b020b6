#!/usr/bin/env python3
"""Fills the results table of the README from the last sign-off run, and names that run."""

import datetime
import json
import pathlib
import subprocess
import sys

START, END = "<!-- results: start -->", "<!-- results: end -->"


def main(readme, report):
    readme, report = pathlib.Path(readme), pathlib.Path(report)
    table = report.parent / "spec" / "table.md"
    if not report.is_file() or not table.is_file():
        print(f"results_table.py: {report} or {table} is missing; the README is left as it was", file=sys.stderr)
        return 1
    verdict = json.loads(report.read_text())["verdict"]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "uncommitted"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    run = f"Run: `signoff run signoff/comparator.toml` of {stamp} on commit {commit}{' with local changes' if dirty else ''}, verdict SIGNOFF {verdict}."
    text = readme.read_text()
    if START not in text or END not in text:
        print(f"results_table.py: {readme} has no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(f"{head}{START}\n{run}\n\n{table.read_text().strip()}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]) if len(sys.argv) == 3 else 2)
