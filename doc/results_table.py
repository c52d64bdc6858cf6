#!/usr/bin/env python3
"""Print the README results table from a signoff values.csv (rows by corner)."""
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
SOURCES = {"configured": "x", "extracted": "x", "schematic": "s"}


def rows_of(config):
    # the configuration's included limits first, then its own rows
    own = tomllib.loads((ROOT / config).read_text())
    included = own.get("include", [])
    if isinstance(included, str):
        included = [included]
    rows = []
    for path in included:
        rows += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return rows + own.get("spec", [])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts)
    return text + (" (stretch)" if row.get("stretch") else "")


def read_values(values_path, sources):
    """{(row, qualifier): {corner: [(value, sources[netlist]), ...]}} from a values.csv; the
    mismatch samples of a corner are kept together, and anything unreadable stops the run."""
    values = {}
    try:
        with open(values_path, newline="") as handle:
            for number, record in enumerate(csv.DictReader(handle), 2):
                try:
                    where = record["where"].split()
                    value = float(record["value"])
                    source = sources[record["netlist"]]
                    row = record["row"]
                except (KeyError, TypeError, ValueError, AttributeError):
                    raise SystemExit(f"{values_path} line {number} is garbled") from None
                if not where or not row or not math.isfinite(value):
                    raise SystemExit(f"{values_path} line {number} is garbled")
                corner = where[0]
                if "sample" in where:
                    index = where.index("sample")
                    del where[index:index + 2]
                values.setdefault((row, " ".join(where[1:])), {}).setdefault(corner, []).append(
                    (value, source))
    except OSError as error:
        raise SystemExit(f"cannot read {values_path}: {error.strerror}") from None
    if not values:
        raise SystemExit(f"{values_path} holds no figures")
    return values


def main(values_path, config="signoff/pa.toml"):
    values = read_values(values_path, SOURCES)

    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row in rows_of(config):
        keys = sorted(key for key in values if key[0] == row["name"])
        if not keys:
            corners = row.get("corners", CORNERS)
            print(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | "
                  + " | ".join("not measured" if corner in corners else "" for corner in CORNERS)
                  + " |")
            continue
        for key in keys:
            cells = []
            for corner in CORNERS:
                figures = values[key].get(corner)
                if not figures:
                    cells.append("")
                    continue
                # several mismatch samples: the worst against the limit
                worst = max(figures) if "max" in row else min(figures)
                cells.append(f"{worst[0]:.4g} {worst[1]}")
            name = row["name"] + (f" ({key[1]})" if key[1] else "")
            print(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | "
                  + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: results_table.py build/signoff/NAME/spec/values.csv "
                         "[signoff/NAME.toml]")
    main(*sys.argv[1:])
