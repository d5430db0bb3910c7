#!/usr/bin/env python3
"""Accuracy moves between a refit's fit report and the committed one.

A figure that moves by more than 0.1 percentage point fails, which is the project's rule for the CI refit.
"""
import argparse
import decimal
import re
import sys

TABLES = ("quantity", "switching-level", "band")
NUMBER = re.compile(r"^[-+]?[0-9]+(\.[0-9]+)?$")
COUNT = re.compile(r"^[0-9]+$")
BAND = re.compile(r"^(\S+) \((\S+)\)$")
HEADING = re.compile(r"^(#+)\s+(.*)$")
SEPARATOR = re.compile(r"^\|(\s*:?-+:?\s*\|)+$")


def number(text, where):
    # Decimal keeps a move of exactly 0.1 from reading as 0.10000000000000009
    if not NUMBER.match(text):
        raise ValueError(f"{where}: cell {text!r} is not a number")
    return decimal.Decimal(text)


def is_count(column):
    return column.startswith("used") or column.startswith("left out") or column == "points"


def cells(line, where):
    stripped = line.strip()
    if len(stripped) < 2 or not stripped.endswith("|"):
        raise ValueError(f"{where}: unclosed table row {line!r}")
    return [cell.strip() for cell in stripped[1:-1].split("|")]


def sections(lines, level):
    """(heading, body lines) for every heading of the given level, in file order."""
    found = []
    body = None
    for line in lines:
        heading = HEADING.match(line)
        if heading and len(heading.group(1)) <= level:
            body = None
            if len(heading.group(1)) == level:
                body = []
                found.append((heading.group(2).strip(), body))
            continue
        if body is not None:
            body.append(line)
    return found


def named(found, where):
    names = [name for name, _ in found]
    for name in names:
        if names.count(name) > 1:
            raise ValueError(f"{where}: section {name} appears twice")
    return dict(found)


def tables(lines, where):
    """The Accuracy section's tables as kind -> (columns, rows), each row a dict of column -> cell."""
    found = {}
    index = 0
    while index < len(lines):
        if not lines[index].startswith("|"):
            index += 1
            continue

        # Gather one table
        block = []
        while index < len(lines) and lines[index].startswith("|"):
            block.append(lines[index])
            index += 1
        if len(block) < 2 or not SEPARATOR.match(block[1].strip()):
            raise ValueError(f"{where}: table without a header line and separator near {block[0]!r}")
        header = cells(block[0], where)

        # Name it by its header
        if header[0] == "set":
            kind = "switching-level"
        elif header[0] == "quantity" and "training" in header:
            kind = "quantity"
        elif header[0] == "quantity":
            kind = "band"
        else:
            raise ValueError(f"{where}: unknown table with header {block[0]!r}")
        if kind in found:
            raise ValueError(f"{where}: the {kind} table appears twice")
        if len(set(header)) != len(header):
            raise ValueError(f"{where}: {kind} table repeats a column")

        # Read its rows
        rows = {}
        for line in block[2:]:
            row = cells(line, where)
            if len(row) != len(header):
                raise ValueError(f"{where}: {kind} table row {line!r} has {len(row)} cells, the header {len(header)}")
            if row[0] in rows:
                raise ValueError(f"{where}: {kind} table repeats the row {row[0]}")
            rows[row[0]] = dict(zip(header[1:], row[1:]))
        if not rows:
            raise ValueError(f"{where}: {kind} table has no rows")
        found[kind] = (header[1:], rows)

    for kind in TABLES:
        if kind not in found:
            raise ValueError(f"{where}: the {kind} table is missing")
    return found


def read(path):
    """Device -> the three Accuracy tables of a fit report."""
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    devices = named([(name, body) for name, body in sections(lines, 2) if name.startswith("sky130_")], path)
    if not devices:
        raise ValueError(f"{path}: no device section")
    report = {}
    for device, body in devices.items():
        accuracy = named(sections(body, 3), f"{path}: {device}").get("Accuracy")
        if accuracy is None:
            raise ValueError(f"{path}: {device} has no Accuracy section")
        report[device] = tables(accuracy, f"{path}: {device}")
    return report


def values(kind, column, text, where):
    """(column label, role, value) for each value of one cell; the role is figure, count or none."""
    if kind == "band":
        if text == "none":
            return [(column, "none", None)]
        match = BAND.match(text)
        if match is None:
            raise ValueError(f"{where}: cell {text!r} is not 'RMS (mean)' or none")
        return [(f"{column} RMS", "figure", number(match.group(1), where)),
                (f"{column} mean", "figure", number(match.group(2), where))]
    if is_count(column):
        if not COUNT.match(text):
            raise ValueError(f"{where}: cell {text!r} is not a count")
        return [(column, "count", int(text))]
    return [(column, "figure", number(text, where))]


def same_names(what, new, committed):
    extra = [name for name in new if name not in committed]
    lacking = [name for name in committed if name not in new]
    if extra or lacking:
        raise ValueError(f"{what} differ, only in the new report {extra}, only in the committed report {lacking}")


def compare(new, committed, limit):
    """Print each device's largest move and every miss; return the number of figures and of failures."""
    same_names("device sections", list(new), list(committed))
    figures = 0
    failures = 0
    for device in committed:
        largest = None
        lines = []
        for kind in TABLES:
            new_columns, new_rows = new[device][kind]
            columns, rows = committed[device][kind]
            same_names(f"{device}: {kind} table columns", new_columns, columns)
            same_names(f"{device}: {kind} table rows", list(new_rows), list(rows))
            for row in rows:
                for column in columns:
                    where = f"{device}, {kind} table, row {row}, column {column}"
                    was = values(kind, column, rows[row][column], f"committed report: {where}")
                    now = values(kind, column, new_rows[row][column], f"new report: {where}")

                    # A band without points must stay without points
                    if len(was) != len(now):
                        failures += 1
                        lines.append(f"compare_fit: band differs in {where}: {rows[row][column]} committed, "
                                     f"{new_rows[row][column]} new")
                        continue

                    for (label, role, before), (_, _, after) in zip(was, now):
                        place = f"{device}, {kind} table, row {row}, column {label}"
                        if role == "count" and before != after:
                            failures += 1
                            lines.append(f"compare_fit: count differs in {place}: {before} committed, {after} new")
                        if role != "figure":
                            continue
                        figures += 1
                        move = after - before
                        if largest is None or abs(move) > abs(largest[0]):
                            largest = (move, kind, row, label, before, after)
                        if abs(move) > limit:
                            failures += 1
                            lines.append(f"compare_fit: miss in {place}: {before} committed, {after} new, "
                                         f"move {move:+}")

        # Print the device line, then its misses
        if largest is None:
            raise ValueError(f"{device}: no figure to compare")
        move, kind, row, label, before, after = largest
        print(f"compare_fit: {device} largest move {move:+} in the {kind} table, row {row}, column {label} "
              f"({before} committed, {after} new)")
        for line in lines:
            print(line)
    return figures, failures


def limit_value(text):
    try:
        value = decimal.Decimal(text)
    except decimal.InvalidOperation:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    if not value.is_finite() or value < 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite limit of zero or more")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("new", help="fit report of the refit")
    parser.add_argument("committed", help="committed fit report (reports/fit.md)")
    parser.add_argument("--limit", type=limit_value, default=decimal.Decimal("0.1"),
                        help="largest allowed move of a figure, in percentage points (default 0.1)")
    arguments = parser.parse_args()

    try:
        new = read(arguments.new)
        committed = read(arguments.committed)
        figures, failures = compare(new, committed, arguments.limit)
    except (OSError, ValueError) as error:
        print(f"compare_fit: {error}", file=sys.stderr)
        return 1

    print(f"compare_fit: {figures} figures in {len(committed)} devices compared at a limit of {arguments.limit} "
          f"percentage point, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
