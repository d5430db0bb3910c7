#!/usr/bin/env python3
"""Exclusions and pending rows from a signoff report of whole libraries."""
import json
import re
import sys

# Delay and slew misses take the cell out; other misses wait on the pending list
GATED = ("delay", "slew")
ITEM = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>[^/]+)/(?P<rest>.+)$")
ERROR = re.compile(r"\(([-+][0-9.]+%), allowed [0-9.]+ ps\)")


def misses(report):
    """Failed arcs items, split into cell exclusions and pending rows, and the corners left empty."""
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ValueError("report has no arcs check with items")
    if not items:
        raise ValueError("arcs check has no items")
    excluded = {}
    others = []
    cells = {}
    for item in items:
        status = item.get("status")
        if status not in ("pass", "fail"):
            raise ValueError(f"item {item.get('name')!r} has status {status!r}")
        match = ITEM.match(item.get("name", ""))
        if not match:
            raise ValueError(f"unparsed item name {item.get('name')!r}")
        cell, corner, kind = match["cell"], match["corner"], match["kind"]
        cells.setdefault(corner, set()).add(cell)
        if status == "pass":
            continue
        text = item.get("text", "")
        if kind in GATED:
            error = ERROR.search(text)
            if error is None:
                raise ValueError(f"no measured error in {item['name']!r}")
            # Keep the largest miss of each cell and corner
            size = abs(float(error.group(1).rstrip("%")))
            reason = f"{kind} {match['rest']} {text}"
            if (cell, corner) not in excluded or size > excluded[(cell, corner)][0]:
                excluded[(cell, corner)] = (size, reason)
        else:
            others.append((cell, corner, f"luprox:arcs:{item['name']}", f"{kind} misses ngspice: {text}"))

    # A cell left out is not judged, so its other misses leave the list with it
    pending = [(key, reason) for cell, corner, key, reason in others if (cell, corner) not in excluded]
    empty = sorted(corner for corner, names in cells.items() if all((cell, corner) in excluded for cell in names))
    return excluded, pending, empty


MODELS = ("charge", "bsim4")


def write_exclusions(path, excluded, source, run, model):
    lines = [f"# Written by scripts/exclusions_from_report.py from {source}" + (f", {run}." if run else "."),
             "# Each cell whose delay or slew misses ngspice at a corner is left out of that",
             "# corner's library whole; the reason gives its largest miss. The entries hold for",
             "# the device model named below, on which they were measured.", "",
             f'model = "{model}"', ""]
    for (cell, corner), (size, reason) in sorted(excluded.items()):
        lines += ["[[exclusion]]", f'cell = "{cell}"', f'corner = "{corner}"',
                  "reason = " + json.dumps(reason), ""]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines))


def update_pending(path, excluded, pending, empty):
    """Replace the luprox: rows of the pending list, keeping the project's own rows."""
    with open(path, encoding="utf-8") as handle:
        kept = [line for line in handle.read().splitlines() if line.strip() and not line.startswith("luprox:")]
    rows = []
    for corner in empty:
        sizes = ", ".join(f"{cell} {size:.1f}%" for (cell, where), (size, _) in sorted(excluded.items())
                          if where == corner)
        rows.append(f"luprox:liberty:{corner}/present every cell left out, so the corner has no library; "
                    f"largest delay or slew miss against ngspice: {sizes} (config/exclusions.toml gives each)")
    rows += [f"luprox:liberty:{cell}/{corner}/present left out, {reason}"
             for (cell, corner), (size, reason) in sorted(excluded.items()) if corner not in empty]
    rows += [f"{key} {reason}" for key, reason in pending]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(kept + rows) + "\n")


def main(argv):
    if len(argv) not in (5, 6) or argv[4] not in MODELS:
        print("usage: exclusions_from_report.py REPORT.json EXCLUSIONS.toml PENDING charge|bsim4 [RUN]",
              file=sys.stderr)
        return 2
    try:
        with open(argv[1], encoding="utf-8") as handle:
            report = json.load(handle)
        excluded, pending, empty = misses(report)
        write_exclusions(argv[2], excluded, argv[1], argv[5] if len(argv) == 6 else "", argv[4])
        update_pending(argv[3], excluded, pending, empty)
    except (OSError, ValueError) as error:
        print(f"exclusions_from_report: {error}", file=sys.stderr)
        return 1
    print(f"exclusions_from_report: {len(excluded)} cells left out, {len(pending)} other misses listed")
    if empty:
        print(f"exclusions_from_report: no cell is left at {', '.join(empty)}; drop the lib of these corners "
              "from signoff/luprox.limits.toml")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
