#!/usr/bin/env python3
"""README results table from a sign-off run's specification table"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

HEADER = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
LIMIT = re.compile(r"^(?:at least (?P<low>-?[\d.]+))?(?:, )?(?:at most (?P<high>-?[\d.]+))?$")
BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"


class TableError(Exception):
    """A specification table that cannot give the results."""


def _number(text, what):
    try:
        return float(text)
    except ValueError:
        raise TableError(f"{what}: '{text}' is not a number") from None


def read_rows(path):
    """The rows of signoff's spec/table.md, each as a dict of its columns."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 3:
        raise TableError(f"{path}: no table rows")
    header = tuple(cell.strip() for cell in lines[0].strip("|").split("|"))
    if header != HEADER:
        raise TableError(f"{path}: header {header} is not {HEADER}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(cells)} columns, not {len(HEADER)}")
        rows.append(dict(zip(HEADER, cells)))
    return rows


def margin(row):
    """Distance of the worst figure inside its nearer limit; negative when it lies outside."""
    match = LIMIT.match(row["Limit"])
    if not match or not (match["low"] or match["high"]):
        raise TableError(f"row '{row['Row']}': unread limit '{row['Limit']}'")
    worst = _number(row["Worst"], f"row '{row['Row']}'")
    distances = []
    if match["low"] is not None:
        distances.append(worst - float(match["low"]))
    if match["high"] is not None:
        distances.append(float(match["high"]) - worst)
    return min(distances)


def markdown(rows, run):
    lines = [f"Worst figure of each row over its corners, samples and conditions, from {run}.", "",
             "| Row | Limit | Worst | Where | Margin | Result |", "|---|---|---|---|---|---|"]
    for row in rows:
        unit = f" {row['Unit']}" if row["Unit"] else ""
        lines.append(f"| {row['Row']} | {row['Limit']}{unit} | {row['Worst']}{unit} | {row['Where']} | "
                     f"{margin(row):.4g}{unit} | {row['Status']} |")
    return "\n".join(lines) + "\n"


def read_values(path):
    """signoff's spec/values.csv as rows of (row, corner, condition, value, unit), in file order."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:4] != ["row", "where", "value", "unit"]:
        raise TableError(f"{path}: header is not row, where, value, unit")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) < 4 or not row[0] or not row[1]:
            raise TableError(f"{path}:{number}: unread line")
        corner, _, condition = row[1].partition(" ")
        values.append((row[0], corner, condition, _number(row[2], f"{path}:{number}"), row[3]))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def configuration_rows(path):
    """Each spec row's limits and words, from a configuration and the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    config = tomllib.loads(path.read_text())
    rows = {}
    for include in ([config["include"]] if isinstance(config.get("include"), str) else config.get("include", [])):
        rows |= configuration_rows(path.parent.parent / include)
    for row in config.get("spec", []):
        rows[row["name"]] = row
    return rows


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    raise TableError(f"row {row.get('name')} has no limit")


def corner_matrix(values, rows, corners):
    """A row a spec row, a column a corner; several values at one corner (samples or other
    temperatures and supplies) show as their range."""
    lines = ["| Row | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    order = list(dict.fromkeys(name for name, *_ in values))
    for name in order:
        if name not in rows:
            raise TableError(f"values name row {name}, which the configuration does not hold")
        row = rows[name]
        unit = f" {row['unit']}" if row.get("unit") else ""
        cells = []
        for corner in corners:
            found = [value for each, place, _, value, _ in values if each == name and place == corner]
            if not found:
                cells.append("")
            elif len(found) == 1:
                cells.append(f"{found[0]:g}")
            else:
                cells.append(f"{min(found):g} to {max(found):g} ({len(found)})")
        unknown = {place for each, place, *_ in values if each == name} - set(corners)
        if unknown:
            raise TableError(f"row {name} has values at {sorted(unknown)}, outside the corners given")
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row.get('about', name)}{stretch} | {limit_text(row)}{unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def splice(readme, table):
    """The README with the text between its markers replaced by the table."""
    if readme.count(BEGIN) != 1 or readme.count(END) != 1 or readme.index(BEGIN) > readme.index(END):
        raise TableError(f"the README needs one '{BEGIN}' line and one '{END}' line after it")
    head, rest = readme.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{table}{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="spec/table.md of a sign-off run")
    parser.add_argument("--run", required=True, help="the run's name, as the README gives it")
    parser.add_argument("--readme", help="write the table between the README's markers")
    parser.add_argument("--corners", help="print a matrix of every row at these corners (comma separated) "
                                          "from the run's values.csv beside TABLE, with the rows of --config")
    parser.add_argument("--config", default="signoff/natal_ladder.toml")
    arguments = parser.parse_args(argv)
    try:
        if arguments.corners:
            values = read_values(Path(arguments.table).with_name("values.csv"))
            print(corner_matrix(values, configuration_rows(arguments.config), arguments.corners.split(",")), end="")
            return 0
        rows = read_rows(arguments.table)
        text = markdown(rows, arguments.run)
        if arguments.readme:
            path = Path(arguments.readme)
            path.write_text(splice(path.read_text(), text))
            print(f"results: {len(rows)} rows written to {path}")
        else:
            print(text, end="")
    except TableError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
