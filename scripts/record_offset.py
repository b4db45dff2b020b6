#!/usr/bin/env python3
"""Records the offset sigma of the schematic core from a `signoff sim ... offset --schematic` run."""

import datetime
import pathlib
import sys

from model_offset import BadInput, git, offset_rows


def main(values, record):
    values, record = pathlib.Path(values), pathlib.Path(record)
    try:
        rows = offset_rows(values)
    except BadInput as problem:
        print(f"record_offset.py: {problem}", file=sys.stderr)
        return 1
    if any(row["netlist"] != "schematic" for row in rows):
        print(f"record_offset.py: {values} holds offset_sigma figures of a netlist other than the schematic", file=sys.stderr)
        return 1
    worst = max(rows, key=lambda row: row["sigma"])
    commit = git("rev-parse", "--short", "HEAD") or "uncommitted"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    stamp = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    points = ", ".join(f"{row['sigma']:.3f} {row['unit']} at {row['where']}" for row in rows)
    record.write_text(
        f"Offset sigma on the schematic core: {worst['sigma']:.3f} {worst['unit']} at worst ({points}), "
        f"from `signoff sim signoff/comparator.toml offset --schematic` of {stamp} on commit "
        f"{commit}{' with local changes' if dirty else ''}. "
        f"Written by `make offset-schematic` (scripts/record_offset.py).\n")
    print(record.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]) if len(sys.argv) == 3 else 2)
