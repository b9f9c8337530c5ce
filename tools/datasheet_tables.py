#!/usr/bin/env python3
# ============================================================================
# datasheet_tables.py  Corner tables of the datasheet from a run
# ============================================================================

"""Print the datasheet's corner tables from one signoff run.

Reads a configuration with its included limits and the spec/values.csv that
`signoff run` or `signoff sim` leaves, and prints one reStructuredText
list-table a group of rows: the locked rows, the project's own rows, the
rows with mismatch samples and the stretch rows. A row that the run did not
measure at a corner it names is printed as "not run".
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

GROUPS = ("locked", "own", "mismatch", "stretch")


class TableError(ValueError):
    """A configuration or a values file that can't give the tables."""


# ---------------------------------------------------------------- reading
def read_rows(config_path):
    """Rows of a configuration and its includes, with their group."""
    config_path = Path(config_path)
    try:
        config = tomllib.loads(config_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config_path}: {error}") from None
    rows = []
    corners = []
    for include in [config.get("include")] if config.get("include") else []:
        included = read_rows(Path.cwd() / include)
        rows += [dict(row, group="stretch" if row.get("stretch") else
                      "mismatch" if row.get("samples") else "locked") for row in included["rows"]]
        corners += included["corners"]
    for row in config.get("spec", []):
        group = "stretch" if row.get("stretch") else "mismatch" if row.get("samples") else "own"
        rows.append(dict(row, group=group))
    corners += [corner["name"] for corner in config.get("corner", [])]
    return {"rows": rows, "corners": corners}


def read_values(values_path):
    """(row, where) to value text and netlist, in file order."""
    values = {}
    try:
        with open(values_path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise TableError(f"{values_path}: not a values table (row, where, value, netlist)")
            for number, record in enumerate(reader, start=2):
                try:
                    float(record["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{values_path} line {number}: value {record['value']!r} is not a number") from None
                values.setdefault(record["row"], []).append((record["where"], record["value"], record["netlist"]))
    except OSError as error:
        raise TableError(str(error)) from None
    return values


# ---------------------------------------------------------------- formatting
def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = f" {row['unit']}" if row.get("unit") else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    raise TableError(f"row {row['name']} has no limit")


def number_text(text):
    return f"{float(text):.4g}"


def corner_cells(row, measured, corners):
    """One cell a corner: the value, a dash where the row names no corner."""
    named = row.get("corners", corners)
    cells = []
    for corner in corners:
        if corner not in named:
            cells.append("-")
            continue
        found = [value for where, value, _ in measured if where.split()[0] == corner]
        cells.append(", ".join(number_text(value) for value in found) if found else "not run")
    return cells


def table(rows, values, corners):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ["Row", "Limit"] + corners + ["Figure"]
    lines += [f"   * - {header[0]}"] + [f"     - {cell}" for cell in header[1:]]
    for row in rows:
        measured = values.get(row["name"], [])
        cells = [row["name"], limit_text(row)] + corner_cells(row, measured, corners) + [row["figure"]]
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("config", help="signoff configuration, such as signoff/embranger.toml")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--group", choices=GROUPS, action="append", help="groups to print (default: all)")
    args = parser.parse_args(argv)
    try:
        config = read_rows(args.config)
        values = read_values(args.values)
        for group in args.group or GROUPS:
            rows = [row for row in config["rows"] if row["group"] == group]
            if rows:
                print(f".. {group} rows\n")
                print(table(rows, values, config["corners"]))
                print()
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
