#!/usr/bin/env python3
"""Fills the results and bench tables of the README and the datasheet from the last sign-off runs, and names each run."""

import csv
import datetime
import json
import pathlib
import re
import subprocess
import sys
import tomllib

RECORDS = pathlib.Path("doc/records")
DATASHEET = pathlib.Path("doc/datasheet.rst")


def replace(text, name, body, rst=False):
    start, end = (f".. {name}: start", f".. {name}: end") if rst else (f"<!-- {name}: start -->", f"<!-- {name}: end -->")
    if start not in text or end not in text:
        raise SystemExit(f"results_table.py: the README has no {name} markers")
    head, rest = text.split(start, 1)
    return f"{head}{start}\n{body}\n{end}{rest.split(end, 1)[1]}"


def load_config(path):
    """The configuration with its includes, rows and benches in the order signoff reads them."""
    config = tomllib.loads(pathlib.Path(path).read_text())
    rows, benches = [], []
    if "include" in config:
        included = load_config(config["include"])
        rows = [dict(row, locked=True) for row in included["spec"]]
        benches = included["bench"]
    return {"spec": rows + config.get("spec", []), "bench": benches + config.get("bench", [])}


def bench_cells(folder, bench):
    """The project's cells that the bench's runs simulated extracted, from the runs' cells.spice."""
    extracted = set()
    for cells in (folder / "spec" / bench).glob("*/cells.spice"):
        for line in cells.read_text().splitlines():
            match = re.match(r"\* (\w+), extracted by Magic", line)
            if match and not match[1].startswith("sky130_"):
                extracted.add(match[1])
    return sorted(extracted)


def row_sources(config, folder):
    """What each row's runs simulated: the drawn cells extracted, or schematics only."""
    with (folder / "spec" / "values.csv").open(newline="") as handle:
        ran = {record["row"] for record in csv.DictReader(handle)}
    sources = {}
    for row in config["spec"]:
        if row["name"] not in ran:
            continue
        bench = row["figure"].split(".")[0]
        command = next((entry for entry in config["bench"] if entry["name"] == bench and "command" in entry), None)
        if command is not None and "cell" not in command:
            sources[row["name"]] = "no SPICE netlist (logic or flow)"
            continue
        extracted = bench_cells(folder, bench)
        sources[row["name"]] = f"extracted {', '.join(extracted)}" if extracted else "schematic"
    return sources


def results_table(config, folder):
    """signoff's own table of the run, with each line's row name and its netlist added.

    The table lists the rows in the configuration's order, each under its 'about' or its name;
    a line that does not match its row stops the script rather than label a figure wrongly.
    signoff calls a run schematic when any of its cells is, so the netlist column names the drawn
    cells that the run took extracted."""
    lines = (folder / "spec" / "table.md").read_text().strip().splitlines()
    header, body = lines[:2], lines[2:]
    if len(body) != len(config["spec"]):
        raise SystemExit(f"results_table.py: {folder}/spec/table.md has {len(body)} rows, the configuration {len(config['spec'])}")
    sources = row_sources(config, folder)
    out = ["| Name " + header[0] + " Netlist |", "|---" + header[1] + "---|"]
    for row, line in zip(config["spec"], body):
        label = row.get("about", row["name"])
        if not line.startswith(f"| {label} |"):
            raise SystemExit(f"results_table.py: row {row['name']} does not match the line {line[:60]}")
        out.append(f"| {row['name']} {line} {sources.get(row['name'], 'not run')} |")
    return "\n".join(out)


def bench_table(config, folder):
    rows = {}
    for row in config["spec"]:
        rows.setdefault(row["figure"].split(".")[0], []).append(row["name"])
    lines = ["| Bench | What it runs | Rows | Runs | Time of all runs | Longest run |", "|---|---|---|---|---|---|"]
    for bench in config["bench"]:
        title = bench_title(bench)
        times = []
        starts = ("run.log.cmd", "command.log.cmd")
        for run in sorted(path for start in starts for path in (folder / "spec" / bench["name"]).glob(f"*/{start}")):
            last = max(path.stat().st_mtime for path in run.parent.glob("*.log"))
            times.append(last - run.stat().st_mtime)
        spent = f"{sum(times) / 60:.1f} min" if times else "not run"
        longest = f"{max(times) / 60:.1f} min" if times else ""
        lines.append(f"| {bench['name']} | {title} | {', '.join(rows.get(bench['name'], []))} | {len(times)} | {spent} | {longest} |")
    return "\n".join(lines)


def bench_title(bench):
    """A deck's title line, or the first line of the docstring of a command bench's script."""
    if "deck" in bench:
        return pathlib.Path(bench["deck"]).read_text().split("\n", 1)[0].lstrip("* ").strip()
    scripts = [word for word in bench["command"].split() if pathlib.Path(word).is_file()]
    if not scripts:
        raise SystemExit(f"results_table.py: bench {bench['name']} names no script in its command")
    text = pathlib.Path(scripts[0]).read_text()
    match = re.search(r'"""(.+?)(?:"""|\n)', text) or re.search(r"^#(?!!)\s*(.+)$", text, re.MULTILINE)
    if not match:
        raise SystemExit(f"results_table.py: {scripts[0]} has no docstring or comment to title its bench")
    return match[1].strip()


def datasheet_table(config, folder):
    """The specification's rows as an reST list-table: limit, worst figure, where, status and netlist."""
    lines = (folder / "spec" / "table.md").read_text().strip().splitlines()[2:]
    sources = row_sources(config, folder)
    out = [".. list-table::", "   :header-rows: 1", "",
           "   * - Row", "     - Limit", "     - Worst", "     - Where", "     - Status", "     - Netlist"]
    for row, line in zip(config["spec"], lines):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8 or cells[0] != row.get("about", row["name"]):
            raise SystemExit(f"results_table.py: row {row['name']} does not match the line {line[:60]}")
        _, limit, worst, unit, where, _, _, status = cells
        if row.get("locked"):
            value = f"{worst} {unit}" if worst else "not measured"
            out += [f"   * - {row['name']}", f"     - {limit} {unit}", f"     - {value}", f"     - {where or '-'}",
                    f"     - {status}", f"     - {sources.get(row['name'], 'not run')}"]
    return "\n".join(out)


def layout_table(report):
    """Area and extracted wiring capacitance of each drawn cell, from the run's LVS and extraction."""
    figures = json.loads(report.read_text())["figures"]
    cells = sorted(name.split(".")[0] for name in figures if name.endswith(".area_um2"))
    lines = ["| Cell | Area | Wiring capacitance |", "|---|---|---|"]
    for cell in cells:
        wiring = figures.get(f"{cell}.wiring_fF")
        lines.append(f"| {cell} | {figures[f'{cell}.area_um2']:.1f} um2 | {f'{wiring:.1f} fF' if wiring is not None else 'not extracted'} |")
    return "\n".join(lines) if cells else None


def tree_state():
    """The commit and whether tracked files differ from it, read before this script writes anything."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "uncommitted"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    return commit, bool(dirty)


def run_line(config_path, report, state):
    verdict = json.loads(report.read_text())["verdict"]
    commit, dirty = state
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return (f"Run: `signoff run {config_path}` of {stamp} on commit {commit}"
            f"{' with local changes' if dirty else ''}, verdict SIGNOFF {verdict}.")


def main(readme, *configs):
    readme = pathlib.Path(readme)
    text = readme.read_text()
    state = tree_state()
    for config_path in configs:
        name = pathlib.Path(config_path).stem
        folder = pathlib.Path("build/signoff") / name
        report = folder / "report.json"
        if not report.is_file() or not (folder / "spec" / "table.md").is_file():
            print(f"results_table.py: {folder} has no report.json or spec/table.md; the README is left as it was", file=sys.stderr)
            return 1
        config = load_config(config_path)
        run = run_line(config_path, report, state)
        text = replace(text, f"results {name}", f"{run}\n\n{results_table(config, folder)}")
        layout = layout_table(report)
        if layout:
            text = replace(text, f"layout {name}", f"{run}\n\n{layout}")
        text = replace(text, f"benches {name}", f"{run} Times are wall times of runs that shared the machine's cores.\n\n{bench_table(config, folder)}")
        if DATASHEET.is_file() and f".. results {name}: start" in DATASHEET.read_text():
            sheet = DATASHEET.read_text()
            DATASHEET.write_text(replace(sheet, f"results {name}", f"\n{run.replace('`', '``')}\n\n{datasheet_table(config, folder)}\n", rst=True))
    for stem in re.findall(r"<!-- record (\w+): start -->", text):
        record = RECORDS / f"{stem}.md"
        if not record.is_file():
            raise SystemExit(f"results_table.py: the README asks for {record}, which does not exist")
        text = replace(text, f"record {stem}", record.read_text().strip())
    readme.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]) if len(sys.argv) >= 3 else 2)
