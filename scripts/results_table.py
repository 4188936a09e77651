#!/usr/bin/env python3
# ==============================================================================
# results_table.py   Per-corner results table for the datasheet
# ==============================================================================
"""Print the figures of a signoff run as a reStructuredText table, one column a corner.

Where a row has more than one figure at a corner (mismatch samples, a second
supply), the one nearest to failing its limit is shown.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Limits and figures
# ------------------------------------------------------------------------------

def read_limits(paths):
    """Corner names, and row name to (min, max), either None, from configuration files."""
    corners, rows = [], {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from error
        corners += [corner["name"] for corner in data.get("corner", [])]
        for spec in data.get("spec", []):
            if "min" not in spec and "max" not in spec and not spec.get("stretch"):
                raise TableError(f"row {spec.get('name')} has no limit")
            rows[spec["name"]] = (spec.get("min"), spec.get("max"))
    if not corners or not rows:
        raise TableError("no corners or no rows in " + ", ".join(str(path) for path in paths))
    return corners, rows


def shortfall(value, limits):
    """How far a figure lies towards failing: positive outside the limits.

    A stretch row printed with no limit shows its greatest figure.
    """
    low, high = limits
    if low is None and high is None:
        return value
    terms = []
    if low is not None:
        terms.append(low - value)
    if high is not None:
        terms.append(value - high)
    if low is not None and high is not None:
        terms = [max(terms)]
    return max(terms)


def worst(values, limits):
    return max(values, key=lambda value: shortfall(value, limits))


def read_values(path, corners):
    """Row name to corner to list of figures, from a signoff values.csv."""
    table = {}
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    if not records or "row" not in records[0] or "where" not in records[0] or "value" not in records[0]:
        raise TableError(f"{path}: not a values table")
    for record in records:
        # A statistic row reads "ss_1v62_m40, sigma of 40 samples"
        corner = record["where"].split()[0].rstrip(",")
        if corner not in corners:
            raise TableError(f"{path}: unknown corner in '{record['where']}'")
        try:
            value = float(record["value"])
        except ValueError as error:
            raise TableError(f"{path}: row {record['row']} has value '{record['value']}'") from error
        if not math.isfinite(value):
            raise TableError(f"{path}: row {record['row']} is not finite")
        table.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return table


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def cell(value):
    return f"{value:.4g}"


def render(corners, limits, values):
    header = ["Row"] + corners
    lines = []
    for name, limit in limits.items():
        if name not in values:
            continue
        lines.append([name] + [cell(worst(values[name][corner], limit)) if corner in values[name] else "-"
                               for corner in corners])
    widths = [max(len(line[index]) for line in [header] + lines) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    def joined(line):
        return " ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
    return "\n".join([rule, joined(header), rule] + [joined(line) for line in lines] + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("values", type=Path, help="values.csv of a signoff run")
    parser.add_argument("--limits", type=Path, nargs="+",
                        default=[Path("signoff/tolvan.limits.toml"), Path("signoff/tolvan.toml")])
    args = parser.parse_args(argv)
    try:
        corners, limits = read_limits(args.limits)
        print(render(corners, limits, read_values(args.values, corners)))
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
