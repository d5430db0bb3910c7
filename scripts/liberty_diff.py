#!/usr/bin/env python3
"""Delay and slew differences between two Liberty files."""
import re
import sys

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
GROUP = re.compile(r'(\w+)\s*\(\s*"?([^")]*)"?\s*\)\s*\{')
VALUES = re.compile(r'values\s*\(\s*\\?((?:\s*"[^"]*"\s*,?\s*\\?\s*)+)\)\s*;')
RELATED = re.compile(r'related_pin\s*:\s*"?(\w+)"?\s*;')


def tables(text):
    """Map (cell, pin, related pin, table) to its values, read in file order."""
    found = {}
    stack = []
    position = 0
    related = ""
    while position < len(text):
        group = GROUP.search(text, position)
        close = text.find("}", position)
        if close < 0 and group is None:
            break
        if group and (close < 0 or group.start() < close):
            kind, name = group.group(1), group.group(2)
            stack.append((kind, name))
            position = group.end()
            if kind == "timing":
                match = RELATED.search(text, position)
                related = match.group(1) if match else ""
            if kind in TABLES:
                values = VALUES.search(text, position)
                if values is None or values.start() > text.find("}", position):
                    raise ValueError(f"{kind} without values near offset {position}")
                numbers = [float(v) for v in re.findall(r"[-+0-9.eE]+", values.group(1))]
                cell = next((n for k, n in stack if k == "cell"), "")
                pin = next((n for k, n in reversed(stack) if k == "pin"), "")
                key = (cell, pin, related, kind)
                if key in found:
                    raise ValueError(f"table {key} appears twice")
                found[key] = numbers
        else:
            if not stack:
                raise ValueError(f"unbalanced brace at offset {close}")
            stack.pop()
            position = close + 1
    if stack:
        raise ValueError("unclosed group at end of file")
    return found


def compare(clean, other):
    """Worst entry of each table, as a share of the 5% or 2 ps bound."""
    rows = []
    for key, reference in clean.items():
        if key not in other:
            raise ValueError(f"table {key} missing from the second file")
        values = other[key]
        if len(values) != len(reference):
            raise ValueError(f"table {key} changed size")
        worst = max(zip(reference, values), key=lambda pair: abs(pair[1] - pair[0]) / max(0.05 * abs(pair[0]), 0.002))
        a, b = worst
        rows.append((key, abs(b - a) / max(0.05 * abs(a), 0.002), b - a, a))
    return rows


def time_unit(text, path):
    match = re.search(r'time_unit\s*:\s*"([^"]+)"', text)
    if match is None or match.group(1) != "1ns":
        raise ValueError(f"{path}: time_unit is not 1ns")


def main(argv):
    if len(argv) != 3:
        print("usage: liberty_diff.py CLEAN.lib OTHER.lib", file=sys.stderr)
        return 2
    try:
        texts = [open(path, encoding="utf-8").read() for path in argv[1:3]]
        for text, path in zip(texts, argv[1:3]):
            time_unit(text, path)
        clean, other = (tables(text) for text in texts)
        if not clean:
            raise ValueError(f"{argv[1]} holds no delay or slew table")
        rows = compare(clean, other)
    except (OSError, ValueError) as error:
        print(f"liberty_diff: {error}", file=sys.stderr)
        return 1
    for (cell, pin, related, kind), ratio, delta, value in rows:
        print(f"{cell} {related}->{pin} {kind}: {1000 * delta:+.2f} ps at {1000 * value:.2f} ps, {ratio:.2f} of the bound")
    key, ratio, delta, value = max(rows, key=lambda row: row[1])
    print(f"largest: {key[0]} {key[2]}->{key[1]} {key[3]} {1000 * delta:+.2f} ps at {1000 * value:.2f} ps, {ratio:.2f} of the bound")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
