#!/usr/bin/env python3
"""Crossings table from block-bench runs."""

import sys
from pathlib import Path


def rows_of(folder):
    table = Path(folder) / "spec" / "table.md"
    if not table.is_file():
        raise SystemExit(f"crossings_table: {table} is missing")
    lines = table.read_text().splitlines()
    return lines[:2], [line for line in lines[2:] if line.startswith("|")]


def main():
    if len(sys.argv) < 2:
        print("usage: crossings_table.py OUT_FOLDER [OUT_FOLDER ...]", file=sys.stderr)
        return 2
    # Take a row from the last folder that measured it
    header, rows = None, {}
    for folder in sys.argv[1:]:
        head, body = rows_of(folder)
        header = header or head
        for line in body:
            name = line.split("|")[1]
            if name not in rows or "not measured" not in line:
                rows[name] = line
    print("# Block benches at the crossings\n")
    print("Written by tools/crossings_table.py from `make crossings` (schematic, outside CI).")
    print("The corners are ss_cold (ss, 1.62 V, -40 C), ff_hot_lv (ff, 1.62 V, 105 C),")
    print("ff_wcs_hot (ff transistors, slow passives, 1.98 V, 105 C) and ss_bcs_cold (ss")
    print("transistors, fast passives, 1.62 V, -40 C), both ranges. The comparator's rows are")
    print("those of the sign-off configuration. What failed here, and why, is in failures.md.")
    print("Runs: " + ", ".join(sys.argv[1:]) + ".\n")
    print("\n".join(header + list(rows.values())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
