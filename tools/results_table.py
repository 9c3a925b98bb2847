#!/usr/bin/env python3
"""README results table from a sign-off run."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results: written by tools/results_table.py from the last whole sign-off run -->"
END = "<!-- end of results -->"
CORNERS = ["tt", "ss_cold", "ss_hot", "ss_cold_hv", "ff_hot"]
CONFIGS = ["rail", "array"]


def rows_of(config):
    rows = []
    for name in (f"signoff/{config}.limits.toml", f"signoff/{config}.toml"):
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return rows


def figures_of(config, extra=()):
    values = ROOT / "build" / "signoff" / config / "spec" / "values.csv"
    if not values.is_file():
        raise SystemExit(f"{values}: no figures; run `make test` first")
    records = list(csv.DictReader(values.open()))

    # Let a later run of one bench replace its rows
    for path in extra:
        later = list(csv.DictReader(Path(path).open()))
        names = {record["row"] for record in later}
        records = [record for record in records if record["row"] not in names] + later

    figures = {}
    for record in records:
        corner = record["where"].replace(",", " ").split()[0]
        figures.setdefault(record["row"], {}).setdefault(corner, []).append(
            (float(record["value"]), record["netlist"]))
    return figures


def pending_rows():
    pending = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        key = line.split()[0] if line.strip() else ""
        if key.count(":") == 2:
            pending.add(key)
    return pending


def worst(row, values):
    low = "min" in row
    high = "max" in row
    if low and high:
        below = min(values) - row["min"]
        above = row["max"] - max(values)
        return min(values) if below < above else max(values)
    return min(values) if low else max(values)


def missed(row, values):
    return ("min" in row and min(values) < row["min"]) or ("max" in row and max(values) > row["max"])


def table_lines(extra):
    pending = pending_rows()
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | source | status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for config in CONFIGS:
        figures = figures_of(config, extra if config == "rail" else ())
        for row in rows_of(config):
            name = row["name"]
            limit = " ".join(f"{op} {row[key]}" for op, key in ((">=", "min"), ("<=", "max")) if key in row)
            cells, sources, any_miss, seen = [], set(), False, False
            for corner in CORNERS:
                got = figures.get(name, {}).get(corner)
                if not got:
                    cells.append("")
                    continue
                seen = True
                values = [value for value, _ in got]
                sources.update(netlist for _, netlist in got)
                bad = missed(row, values)
                any_miss |= bad
                cells.append(f"{worst(row, values):.4g}" + (" (miss)" if bad else ""))
            key = f"{config}:spec:{name}"
            if not seen:
                status = "no figure, pending" if key in pending else "no figure"
            elif any_miss:
                status = "missed, pending" if key in pending else "missed"
            else:
                status = "met"
            if row.get("stretch"):
                status += ", stretch"
            unit = row.get("unit", "")
            lines.append(f"| {name} | {limit} {unit} | " + " | ".join(cells) +
                         f" | {', '.join(sorted(sources))} | {status} |")
    return lines


def main():
    lines = [BEGIN, ""] + table_lines(sys.argv[1:]) + ["", END]
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN in text:
        start, end = text.index(BEGIN), text.index(END) + len(END)
        text = text[:start] + "\n".join(lines) + text[end:]
    elif "RESULTS-TABLE" in text:
        text = text.replace("RESULTS-TABLE", "\n".join(lines))
    else:
        raise SystemExit("README.md: no results markers")
    readme.write_text(text)
    print(f"README.md: {len(lines) - 6} rows written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
