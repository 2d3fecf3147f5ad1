#!/usr/bin/env python3
"""README results table from a sign-off run's specification table"""

import argparse
import re
import sys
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
    arguments = parser.parse_args(argv)
    try:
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
