#!/usr/bin/env python3
# ============================================================================
# datasheet_tables.py  Corner tables of the datasheet from a run
# ============================================================================

"""Print the datasheet's corner tables from one signoff run.

Reads a configuration with its included limits and the spec/values.csv that
`signoff run` or `signoff sim` leaves, and prints one reStructuredText
list-table a group of rows: the locked rows, the project's own rows, the
rows with mismatch samples, the stretch rows, and the rows of benches that
simulate no corner, which get one value. A row that the run did not
measure at a corner it names is printed as "not measured".
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

GROUPS = ("locked", "own", "mismatch", "stretch", "no_corners")


class TableError(ValueError):
    """A configuration or a values file that can't give the tables."""


# ---------------------------------------------------------------- reading
def group_of(row, no_corners, own):
    if row["figure"].split(".")[0] in no_corners:
        return "no_corners"
    if row.get("stretch"):
        return "stretch"
    if row.get("samples"):
        return "mismatch"
    return "own" if own else "locked"


def read_rows(config_path, no_corners=None):
    """Rows of a configuration and its includes, with their group."""
    config_path = Path(config_path)
    try:
        config = tomllib.loads(config_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config_path}: {error}") from None
    if no_corners is None:
        no_corners = {bench["name"] for bench in config.get("bench", []) if bench.get("no_corners")}
    rows = []
    corners = []
    for include in [config.get("include")] if config.get("include") else []:
        included = read_rows(Path.cwd() / include, no_corners)
        rows += [dict(row, group=group_of(row, no_corners, own=False)) for row in included["rows"]]
        corners += included["corners"]
    rows += [dict(row, group=group_of(row, no_corners, own=True)) for row in config.get("spec", [])]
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


def corner_of(where):
    """The corner of a values table's "where", such as "tt, 3sigma of 30 samples"."""
    return where.replace(",", " ").split()[0]


def sample_text(row, found):
    """Mismatch samples as their spread, or the two ends of a statistic."""
    numbers = sorted(float(value) for value in found)
    if row.get("statistic") == "3sigma" and len(numbers) == 2:
        return f"{numbers[0]:.4g} to {numbers[1]:.4g} (mean -+ 3 sigma of {row['samples']})"
    if len(numbers) != row["samples"]:
        raise TableError(f"row {row['name']} has {len(numbers)} of its {row['samples']} samples")
    return f"{numbers[0]:.4g} to {numbers[-1]:.4g} ({len(numbers)} samples)"


def corner_cells(row, measured, corners):
    """One cell a corner: the value, a dash where the row names no corner.

    Rows with mismatch samples run at tt unless they name their corners.
    """
    named = row.get("corners", ["tt"] if row.get("samples") else corners)
    cells = []
    for corner in corners:
        if corner not in named:
            cells.append("-")
            continue
        found = [value for where, value, _ in measured if corner_of(where) == corner]
        if not found:
            cells.append("not measured")
        elif row.get("samples"):
            cells.append(sample_text(row, found))
        else:
            cells.append(", ".join(number_text(value) for value in found))
    return cells


def single_cell(row, measured):
    """The one value of a bench that simulates no corner, however often it ran."""
    found = {number_text(value) for _, value, _ in measured}
    if not found:
        return "not measured"
    if len(found) > 1:
        raise TableError(f"row {row['name']} has unequal values {sorted(found)} from a bench with no corner")
    return found.pop()


def table(rows, values, corners):
    single = all(row["group"] == "no_corners" for row in rows)
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ["Row", "Limit"] + (["Value"] if single else corners) + ["Figure"]
    lines += [f"   * - {header[0]}"] + [f"     - {cell}" for cell in header[1:]]
    for row in rows:
        measured = values.get(row["name"], [])
        middle = [single_cell(row, measured)] if single else corner_cells(row, measured, corners)
        cells = [row["name"], limit_text(row)] + middle + [row["figure"]]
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
