#!/usr/bin/env python3
"""Pending list check."""
import re
import sys

# Accuracy gates may wait on the list only while they are unbuilt
ACCURACY_GATES = ("unseen_points", "kit_median", "timed_paths")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


def check(lines):
    problems = []
    rows = 0
    for number, line in enumerate(lines, 1):
        text = line.rstrip("\n")
        if not text.strip():
            continue
        match = ROW.match(text)
        if not match:
            problems.append(f"line {number}: no key and reason: {text!r}")
            continue
        rows += 1
        key, reason = match.groups()
        gate = next((name for name in ACCURACY_GATES if name in key), None)
        if gate and not reason.startswith("not built yet"):
            problems.append(f"line {number}: accuracy gate {gate} stands as unmet: {key}")
    return rows, problems


def main(argv):
    if len(argv) != 2:
        print("usage: check_pending.py PENDING", file=sys.stderr)
        return 2
    try:
        with open(argv[1], encoding="utf-8") as handle:
            lines = handle.readlines()
    except OSError as error:
        print(f"check_pending: {error}", file=sys.stderr)
        return 1
    rows, problems = check(lines)
    for problem in problems:
        print(f"check_pending: {problem}", file=sys.stderr)
    print(f"check_pending: {rows} rows, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
