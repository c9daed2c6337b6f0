"""Tables by corner for the datasheet, from the values of a signoff run.

Reads each configuration's rows and the spec/values.csv that `signoff run`
leaves in its folder, and writes doc/datasheet_tables.rst.
"""

import argparse
import csv
import os
import sys
import tomllib
from collections import defaultdict

CONFIGS = (("signoff/satlo.toml", "satlo"), ("signoff/satlo_crossing.toml", "satlo_crossing"))


def rows_of(path):
    """The configuration's rows with those of the files it includes, in order."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows, corners = [], [corner["name"] for corner in config.get("corner", [])]
    for included in ([config["include"]] if isinstance(config.get("include"), str) else config.get("include", [])):
        more_rows, more_corners = rows_of(included)
        rows += more_rows
        corners += more_corners
    return rows + config.get("spec", []), corners


def values_of(folder):
    """Every printed value of each row, by corner."""
    path = os.path.join(folder, "spec", "values.csv")
    print(f"datasheet_tables: reading {path}")
    found = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            # "tt sample 3", "tt, 3sigma of 10 samples" or "tt"
            corner = record["where"].split(",")[0].split()[0]
            try:
                found[record["row"]][corner].append(float(record["value"]))
            except ValueError:
                sys.exit(f"datasheet_tables: {path}: row {record['row']} at {record['where']} has no number")
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    if row.get("statistic"):
        text += f" ({row['statistic']})"
    if row.get("stretch"):
        text += ", goal"
    return text


def cell(row, values):
    if not values:
        return "not run"
    worst = min(values) if "min" in row else max(values)
    if row.get("statistic"):
        # a statistic prints mean less and mean plus its spread; the limit judges one side
        return f"{worst:.4g}"
    if len(values) > 1 and row.get("samples"):
        return f"{min(values):.4g} to {max(values):.4g}"
    return f"{worst:.4g}"


def text(value):
    """A row's words as reStructuredText, where | opens a substitution."""
    return value.replace("|", "\\|").replace("*", "\\*")


def table(rows, corners, values):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Limit", "     - Unit"]
    lines += [f"     - {corner}" for corner in corners]
    for row in rows:
        lines += [f"   * - {text(row['about'])}", f"     - {limit_text(row)}", f"     - {row.get('unit', '')}"]
        lines += [f"     - {cell(row, values[row['name']].get(corner, [])) if corner in row.get('corners', corners) else ''}"
                  for corner in corners]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff", help="folder that holds each configuration's run")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--out", default="doc/datasheet_tables.rst")
    parser.add_argument("--only", help="one configuration's name, for a run that holds only it")
    options = parser.parse_args()
    lines = [f".. Written by doc/datasheet_tables.py from the signoff runs of commit {options.commit}.", ""]
    for path, name in CONFIGS:
        if options.only and name != options.only:
            continue
        rows, corners = rows_of(path)
        values = values_of(os.path.join(options.runs, name))
        lines += table(rows, corners, values) + [""]
    with open(options.out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"datasheet_tables: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
