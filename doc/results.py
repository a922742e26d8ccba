#!/usr/bin/env python3
# ==============================================================================
# results.py    results table from a sign-off run's values
# ==============================================================================
"""Writes a results table of README.md from the values.csv that a
`signoff run` leaves, with each row's limit from the configuration. The
table replaces the lines between the two marker comments of its block."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

BLOCK = "results"
SOURCES = {"schematic": "schematic", "extracted": "extracted layout", "layout": "extracted layout"}


class ResultsError(RuntimeError):
    """A values file or configuration that can't be read."""


def spec_rows(config, root="."):
    """[[spec]] rows of a configuration and of the files it includes, whose
    paths are relative to the project's root."""
    path = Path(root) / config
    if not path.is_file():
        raise ResultsError(f"{path}: missing")
    data = tomllib.loads(path.read_text())
    rows = spec_rows(data["include"], root) if "include" in data else []
    return rows + data.get("spec", [])


def read_values(path):
    """row -> list of (where, value, source)."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: not a values file")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: row {line.get('row')}: value {line.get('value')!r}") from None
            values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    if not values:
        raise ResultsError(f"{path}: no values")
    return values


def worst(row, entries):
    """The entry that is nearest to failing the row's limit, or past it."""
    if "max" in row and "min" in row:
        return max(entries, key=lambda item: max(item[1] - row["max"], row["min"] - item[1]))
    if "max" in row:
        return max(entries, key=lambda item: item[1])
    return min(entries, key=lambda item: item[1])


def met(row, value):
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + unit


def table(rows, values):
    lines = ["| Row | Limit | Worst | Where | Source | Status |", "|---|---|---|---|---|---|"]
    for row in rows:
        entries = values.get(row["name"])
        if not entries:
            lines.append(f"| {row['name']} | {limit_text(row)} | none | | | not measured |")
            continue
        where, value, source = worst(row, entries)
        status = "met" if met(row, value) else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {row['name']} | {limit_text(row)} | {value:.4g} | {where} | "
                     f"{SOURCES.get(source, source)} | {status} |")
    return lines


def replace_block(text, block, name=BLOCK):
    begin, end = f"<!-- {name}: begin -->", f"<!-- {name}: end -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ResultsError(f"the target needs one {name} begin and one end marker, in that order")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(block) + "\n" + end + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--config", default="signoff/ctdsm.toml")
    parser.add_argument("--target", default="README.md")
    parser.add_argument("--block", default=BLOCK, help="name in the target's marker comments")
    args = parser.parse_args(argv)
    try:
        block = table(spec_rows(args.config), read_values(args.values))
        target = Path(args.target)
        target.write_text(replace_block(target.read_text(), block, args.block))
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
