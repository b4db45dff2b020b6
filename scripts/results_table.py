#!/usr/bin/env python3
"""Fills the results and bench tables of the README from the last sign-off run, and names that run."""

import datetime
import json
import pathlib
import subprocess
import sys
import tomllib

CONFIG = pathlib.Path("signoff/comparator.toml")


def replace(text, name, body):
    start, end = f"<!-- {name}: start -->", f"<!-- {name}: end -->"
    if start not in text or end not in text:
        raise SystemExit(f"results_table.py: the README has no {name} markers")
    head, rest = text.split(start, 1)
    return f"{head}{start}\n{body}\n{end}{rest.split(end, 1)[1]}"


def rows_by_bench():
    found = {}
    for path in (CONFIG, pathlib.Path(tomllib.loads(CONFIG.read_text())["include"])):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            found.setdefault(row["figure"].split(".")[0], []).append(row["name"])
    return found


def bench_table(folder):
    config = tomllib.loads(CONFIG.read_text())
    rows = rows_by_bench()
    lines = ["| Bench | What it runs | Rows | Runs | Time of all runs | Longest run |", "|---|---|---|---|---|---|"]
    for bench in config["bench"]:
        deck = pathlib.Path(bench["deck"])
        title = deck.read_text().split("\n", 1)[0].lstrip("* ").strip()
        times = []
        for run in sorted((folder / "spec" / bench["name"]).glob("*/run.log.cmd")):
            last = max(path.stat().st_mtime for path in run.parent.glob("*.log"))
            times.append(last - run.stat().st_mtime)
        spent = f"{sum(times) / 60:.1f} min" if times else "not run"
        longest = f"{max(times) / 60:.1f} min" if times else ""
        lines.append(f"| {bench['name']} | {title} | {', '.join(rows.get(bench['name'], []))} | {len(times)} | {spent} | {longest} |")
    return "\n".join(lines)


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
    run = (f"Run: `signoff run signoff/comparator.toml` of {stamp} on commit {commit}"
           f"{' with local changes' if dirty else ''}, verdict SIGNOFF {verdict}.")
    text = replace(readme.read_text(), "results", f"{run}\n\n{table.read_text().strip()}")
    text = replace(text, "benches", f"{run} Times are wall times of runs that shared the machine's cores.\n\n{bench_table(report.parent)}")
    readme.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]) if len(sys.argv) == 3 else 2)
