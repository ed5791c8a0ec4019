#!/usr/bin/env python3
"""Markdown table of every row from a signoff run's values.csv, for the README."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path


def rows_of(config):
    """Rows of a configuration and the files that it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    include = data.get("include")
    if include:
        rows += rows_of(include)
    rows += data.get("spec", [])
    return rows


def bench_names(config):
    """Names of the benches that a configuration and its includes define."""
    data = tomllib.loads(Path(config).read_text())
    names = {bench["name"] for bench in data.get("bench", [])}
    if data.get("include"):
        names |= bench_names(data["include"])
    return names


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    return " and ".join(parts)


def worst(row, values):
    """The value furthest on the wrong side of the row's bound."""
    if not values:
        return None
    if "min" in row:
        return min(values, key=lambda v: v[1])
    return max(values, key=lambda v: v[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="build/signoff/NAME/spec/values.csv")
    parser.add_argument("--config", default="signoff/korbal.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", required=True, help="the run's label, printed in each row")
    args = parser.parse_args()

    measured = {}
    with open(args.values, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                continue
            measured.setdefault(record["row"], []).append(
                (record["where"], value, record["unit"], record["netlist"]))

    pending = {}
    for line in Path(args.pending).read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key.startswith("korbal:spec:"):
            pending[key.split(":")[2].split("/")[0]] = reason.strip()
        elif key.startswith("row_"):
            pending[key[len("row_"):]] = reason.strip()

    print("| row | figure | worst | at | limit | status | from | run |")
    print("|---|---|---|---|---|---|---|---|")
    benches = bench_names(args.config)
    for row in rows_of(args.config):
        name = row["name"]
        unit = row.get("unit", "")
        found = worst(row, measured.get(name, []))
        kind = "stretch" if row.get("stretch") else ""
        if found is None:
            built = row["figure"].split(".")[0] in benches
            if name not in pending:
                status = "not measured"
            elif built:
                status = "pending, no value at one or more corners"
            else:
                status = "pending, not built"
            if kind:
                status += " (stretch)"
            print(f"| {name} | {row['figure']} | | | {limit_text(row)} {unit} | {status} | | |")
            continue
        where, value, _, netlist = found
        bound_ok = (("min" not in row or value >= row["min"])
                    and ("max" not in row or value <= row["max"]))
        status = "met" if bound_ok else ("pending" if name in pending else "missed")
        if kind:
            status += " (stretch)"
        print(f"| {name} | {row['figure']} | {value:g} {unit} | {where} | {limit_text(row)} {unit} "
              f"| {status} | {netlist} | {args.run} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
