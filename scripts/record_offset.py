#!/usr/bin/env python3
"""Records the offset sigma of the schematic core from a `signoff sim ... offset --schematic` run."""

import csv
import datetime
import pathlib
import subprocess
import sys


def main(values, record):
    values, record = pathlib.Path(values), pathlib.Path(record)
    rows = [row for row in csv.DictReader(values.open(newline="")) if row["row"] == "offset_sigma"]
    if not rows or any(row["netlist"] != "schematic" for row in rows):
        print(f"record_offset.py: {values} holds no offset_sigma figures of the schematic", file=sys.stderr)
        return 1
    worst = max(rows, key=lambda row: float(row["value"]))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    stamp = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    points = ", ".join(f"{float(row['value']):.3f} {row['unit']} at {row['where']}" for row in rows)
    record.write_text(
        f"Offset sigma on the schematic core: {float(worst['value']):.3f} {worst['unit']} at worst ({points}), "
        f"from `signoff sim signoff/comparator.toml offset --schematic` of {stamp} on commit "
        f"{commit or 'uncommitted'}{' with local changes' if dirty else ''}. "
        f"Written by `make offset-schematic` (scripts/record_offset.py).\n")
    print(record.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]) if len(sys.argv) == 3 else 2)
