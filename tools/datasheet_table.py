#!/usr/bin/env python3
# ============================================================================
# datasheet_table.py  Row ranges over the corners from values.csv
# ============================================================================
"""Minimum, typical and maximum of every row in a signoff values.csv.

    python3 tools/datasheet_table.py build/signoff/sokvar/spec/values.csv

Typical is the row's value at the corner named typical alone; a row judged
only elsewhere (slow_cold, or at supply and temperature ends) has none. A
missing column, an empty file or a value that is not a number is an error.
"""
import csv
import math
import sys

COLUMNS = ("row", "where", "value", "unit", "netlist")


class TableError(Exception):
    pass


def read_values(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or any(c not in reader.fieldnames for c in COLUMNS):
                raise TableError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
            records = list(reader)
    except OSError as error:
        raise TableError(str(error))
    if not records:
        raise TableError(f"{path}: no rows")
    for number, record in enumerate(records, 2):
        try:
            record["value"] = float(record["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}:{number}: value {record['value']!r} is not a number")
        if not math.isfinite(record["value"]):
            raise TableError(f"{path}:{number}: value is not finite")
    return records


def ranges(records):
    """Row name to (minimum, typical or None, maximum, unit, netlists), in first-seen order."""
    table = {}
    for record in records:
        entry = table.setdefault(record["row"], {"values": [], "typical": None,
                                                 "unit": record["unit"], "netlists": set()})
        entry["values"].append(record["value"])
        entry["netlists"].add(record["netlist"])
        if record["where"] == "typical":
            entry["typical"] = record["value"]
    return {name: (min(e["values"]), e["typical"], max(e["values"]), e["unit"],
                   ", ".join(sorted(e["netlists"])))
            for name, e in table.items()}


def number(value):
    return "" if value is None else f"{value:.4g}"


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        table = ranges(read_values(argv[1]))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| Row | Minimum | Typical | Maximum | Unit | Netlist |")
    print("|---|---|---|---|---|---|")
    for name, (low, typical, high, unit, netlists) in table.items():
        print(f"| {name} | {number(low)} | {number(typical)} | {number(high)} | {unit} | {netlists} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
