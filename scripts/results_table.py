#!/usr/bin/env python3
"""Fills the results, layout and bench tables of the README and of the documents under doc/ from the last sign-off runs, and names each run."""

import csv
import datetime
import json
import pathlib
import re
import subprocess
import sys
import tomllib

RECORDS = pathlib.Path("doc/records")
DOCUMENTS = pathlib.Path("doc")
KINDS = ("results", "detail", "layout", "benches", "record")
MARKDOWN_MARKER = re.compile(r"^<!-- (\w+) (\w+): (start|end) -->$", re.MULTILINE)
RST_MARKER = re.compile(r"^\.\. (\w+) (\w+): (start|end)$", re.MULTILINE)


class Document:
    """A Markdown or reST file with its marker pairs, each checked to be one start followed by one end."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        self.rst = self.path.suffix == ".rst"
        self.text = self.original = self.path.read_text()
        edges = {}
        for match in (RST_MARKER if self.rst else MARKDOWN_MARKER).finditer(self.text):
            kind, name, edge = match.groups()
            if kind not in KINDS:
                raise SystemExit(f"results_table.py: {self.path} has a marker of no known kind: {match[0]}")
            edges.setdefault((kind, name), []).append(edge)
        for (kind, name), found in edges.items():
            if found != ["start", "end"]:
                raise SystemExit(f"results_table.py: {self.path} has its {kind} {name} markers as {', '.join(found)}, "
                                 "not one start and then one end")
        self.markers = set(edges)

    def replace(self, kind, name, body):
        if self.rst:
            start, end = f".. {kind} {name}: start", f".. {kind} {name}: end"
        else:
            start, end = f"<!-- {kind} {name}: start -->", f"<!-- {kind} {name}: end -->"
        head, rest = self.text.split(start, 1)
        self.text = f"{head}{start}\n{body}\n{end}{rest.split(end, 1)[1]}"


def documents(readme):
    """The README named and every Markdown and reST file under doc/."""
    paths = [pathlib.Path(readme)]
    if DOCUMENTS.is_dir():
        paths += sorted(path for path in DOCUMENTS.rglob("*") if path.suffix in (".md", ".rst"))
    return [Document(path) for path in paths]


def fill(documents, kind, name, render):
    """Writes one table into every document that holds its markers.

    A table that no document asks for stops the script, so a marker pair that went missing in an
    edit can't drop a run's figures without notice."""
    holders = [document for document in documents if (kind, name) in document.markers]
    if not holders:
        raise SystemExit(f"results_table.py: no document has the {kind} {name} markers")
    for document in holders:
        document.replace(kind, name, render(document))


def markdown_only(kind, name, body):
    def render(document):
        if document.rst:
            raise SystemExit(f"results_table.py: {document.path} asks for the {kind} {name} table, which has no reST form")
        return body
    return render


def load_config(path):
    """The configuration with its includes: cells, rows and benches in the order signoff reads them."""
    config = tomllib.loads(pathlib.Path(path).read_text())
    cells, rows, benches = [], [], []
    if "include" in config:
        included = load_config(config["include"])
        cells = included["cell"]
        rows = [dict(row, locked=True) for row in included["spec"]]
        benches = included["bench"]
    return {"cell": cells + config.get("cell", []), "spec": rows + config.get("spec", []),
            "bench": benches + config.get("bench", [])}


def bench_netlist(folder, bench, cells):
    """The configuration's cells that the bench's runs simulated extracted, and those they simulated as schematics."""
    extracted, schematic = set(), set()
    for path in (folder / "spec" / bench).glob("*/cells.spice"):
        for name, magic in re.findall(r"^\* (\w+)(, extracted by Magic)?$", path.read_text(), re.MULTILINE):
            if name in cells:
                (extracted if magic else schematic).add(name)
    return sorted(extracted), sorted(schematic - extracted)


def row_netlists(config, folder):
    """What each row's runs simulated: None for a logic or flow bench, else the extracted and schematic cells."""
    with (folder / "spec" / "values.csv").open(newline="") as handle:
        ran = {record["row"] for record in csv.DictReader(handle)}
    cells = {cell["name"] for cell in config["cell"]}
    netlists = {}
    for row in config["spec"]:
        if row["name"] not in ran:
            continue
        bench = row["figure"].split(".")[0]
        command = next((entry for entry in config["bench"] if entry["name"] == bench and "command" in entry), None)
        netlists[row["name"]] = None if command is not None and "cell" not in command else bench_netlist(folder, bench, cells)
    return netlists


def netlist_text(netlists, name):
    if name not in netlists:
        return "not run"
    if netlists[name] is None:
        return "no SPICE netlist (logic or flow)"
    extracted, schematic = netlists[name]
    parts = ([f"extracted {', '.join(extracted)}"] if extracted else []) + ([f"schematic {', '.join(schematic)}"] if schematic else [])
    return "; ".join(parts) or "schematic"


def extracted_text(netlists, name):
    """The short answer of the front page: were the row's cells simulated from their layouts."""
    if name not in netlists:
        return "not run"
    if netlists[name] is None:
        return "logic or flow"
    extracted, schematic = netlists[name]
    if extracted and schematic:
        return f"partly, schematic {', '.join(schematic)}"
    return "yes" if extracted else "no, schematic"


def table_rows(config, folder):
    """signoff's table of the run, a line for each row of the configuration in its order.

    Each line is listed under the row's 'about' or its name; a line that does not match its row
    stops the script rather than label a figure wrongly."""
    lines = (folder / "spec" / "table.md").read_text().strip().splitlines()
    header, body = lines[:2], lines[2:]
    if len(body) != len(config["spec"]):
        raise SystemExit(f"results_table.py: {folder}/spec/table.md has {len(body)} rows, the configuration {len(config['spec'])}")
    rows = []
    for row, line in zip(config["spec"], body):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] != row.get("about", row["name"]):
            raise SystemExit(f"results_table.py: row {row['name']} does not match the line {line[:60]}")
        rows.append((row, line.strip(), cells))
    return header, rows


def detail_table(config, folder):
    """signoff's own table with each line's row name and its netlist added.

    signoff calls a run schematic when any of its cells is, so the netlist column names the drawn
    cells that the run took extracted."""
    header, rows = table_rows(config, folder)
    netlists = row_netlists(config, folder)
    out = ["| Name " + header[0] + " Netlist |", "|---" + header[1] + "---|"]
    for row, line, _ in rows:
        out.append(f"| {row['name']} {line} {netlist_text(netlists, row['name'])} |")
    return "\n".join(out)


def summary_table(config, folder):
    _, rows = table_rows(config, folder)
    netlists = row_netlists(config, folder)
    out = ["| Row | Limit | Worst | Unit | Status | Extracted |", "|---|---|---|---|---|---|"]
    for row, _, (_, limit, worst, unit, _, _, _, status) in rows:
        out.append(f"| {row['name']} | {limit} | {worst or 'not measured'} | {unit} | {status} | {extracted_text(netlists, row['name'])} |")
    return "\n".join(out)


def datasheet_table(config, folder):
    """The specification's rows as an reST list-table: limit, worst figure, where, status and netlist.
    A configuration with no locked rows, such as the top cell's, lists all of its own."""
    _, rows = table_rows(config, folder)
    netlists = row_netlists(config, folder)
    out = [".. list-table::", "   :header-rows: 1", "",
           "   * - Row", "     - Limit", "     - Worst", "     - Where", "     - Status", "     - Netlist"]
    any_locked = any(row.get("locked") for row, _, _ in rows)
    for row, _, (_, limit, worst, unit, where, _, _, status) in rows:
        if row.get("locked") or not any_locked:
            value = f"{worst} {unit}" if worst else "not measured"
            out += [f"   * - {row['name']}", f"     - {limit} {unit}", f"     - {value}", f"     - {where or '-'}",
                    f"     - {status}", f"     - {netlist_text(netlists, row['name'])}"]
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


def layout_rows(report):
    """Area and extracted wiring capacitance of each drawn cell, from the run's LVS and extraction."""
    figures = json.loads(report.read_text())["figures"]
    rows = []
    for cell in sorted(name.split(".")[0] for name in figures if name.endswith(".area_um2")):
        wiring = figures.get(f"{cell}.wiring_fF")
        rows.append((cell, f"{figures[f'{cell}.area_um2']:.1f} um2", f"{wiring:.1f} fF" if wiring is not None else "not extracted"))
    return rows


def layout_table(rows, rst=False):
    if rst:
        out = [".. list-table::", "   :header-rows: 1", "", "   * - Cell", "     - Area", "     - Wiring capacitance"]
        for cell, area, wiring in rows:
            out += [f"   * - {cell}", f"     - {area}", f"     - {wiring}"]
        return "\n".join(out)
    return "\n".join(["| Cell | Area | Wiring capacitance |", "|---|---|---|"] + [f"| {' | '.join(row)} |" for row in rows])


def tree_state():
    """The commit and whether tracked files differ from it, read before this script writes anything."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "uncommitted"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    return commit, bool(dirty)


def run_state(folder, state):
    """The commit that the run was started on, as make wrote it beside the run's folder, else the tree's now."""
    stamp = folder.parent / f"{folder.name}.commit"
    if not stamp.is_file():
        return state
    lines = stamp.read_text().split()
    if not lines:
        raise SystemExit(f"results_table.py: {stamp} is empty")
    return lines[0], len(lines) > 1


def run_line(config_path, report, state):
    verdict = json.loads(report.read_text())["verdict"]
    commit, dirty = run_state(report.parent, state)
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return (f"Run: `signoff run {config_path}` of {stamp} on commit {commit}"
            f"{' with local changes' if dirty else ''}, verdict SIGNOFF {verdict}.")


def fill_config(documents, config_path, folder, state):
    name = pathlib.Path(config_path).stem
    report = folder / "report.json"
    config = load_config(config_path)
    run = run_line(config_path, report, state)
    rst_run = run.replace("`", "``")

    def results(document):
        if document.rst:
            return f"\n{rst_run}\n\n{datasheet_table(config, folder)}\n"
        return f"{run}\n\n{summary_table(config, folder)}"

    fill(documents, "results", name, results)
    fill(documents, "detail", name, markdown_only("detail", name, f"{run}\n\n{detail_table(config, folder)}"))
    times = f"{run} Times are wall times of runs that shared the machine's cores.\n\n{bench_table(config, folder)}"
    fill(documents, "benches", name, markdown_only("benches", name, times))

    rows = layout_rows(report)
    if rows:
        fill(documents, "layout", name,
             lambda document: f"\n{rst_run}\n\n{layout_table(rows, rst=True)}\n" if document.rst else f"{run}\n\n{layout_table(rows)}")
    elif any(("layout", name) in document.markers for document in documents):
        raise SystemExit(f"results_table.py: {report} has no cell areas for the layout {name} markers")


def fill_records(documents):
    """Copies each record that a document asks for, as it stands in doc/records."""
    for document in documents:
        for kind, stem in sorted(document.markers):
            if kind != "record":
                continue
            record = RECORDS / f"{stem}.md"
            if not record.is_file():
                raise SystemExit(f"results_table.py: {document.path} asks for {record}, which does not exist")
            text = record.read_text().strip()
            if MARKDOWN_MARKER.search(text):
                raise SystemExit(f"results_table.py: {record} holds markers of its own, so it can't be copied into {document.path}")
            document.replace(kind, stem, markdown_only(kind, stem, text)(document))


def main(readme, *configs):
    state = tree_state()
    folders = [pathlib.Path("build/signoff") / pathlib.Path(config_path).stem for config_path in configs]
    for folder in folders:
        if not (folder / "report.json").is_file() or not (folder / "spec" / "table.md").is_file():
            print(f"results_table.py: {folder} has no report.json or spec/table.md; no document is changed", file=sys.stderr)
            return 1
    found = documents(readme)
    for config_path, folder in zip(configs, folders):
        fill_config(found, config_path, folder, state)
    fill_records(found)
    for document in found:
        if document.text != document.original:
            document.path.write_text(document.text)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]) if len(sys.argv) >= 3 else 2)
