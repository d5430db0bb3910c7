#!/usr/bin/env python3
"""Exclusions and pending rows from a signoff report of whole libraries and a corner playback report."""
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

# The summary table of luprox playback: one row a corner, cell and arc with its shares of the bounds
PLAYBACK_HEADER = ("| corner | cell | arc | solver delay | solver slew | worst solver entry | model delay | "
                   "model slew | worst model entry | result |")


def playback_misses(text):
    """(cell, corner) -> (largest share, reason) for every arc whose solver or model share passes 1."""
    lines = text.splitlines()
    try:
        start = lines.index(PLAYBACK_HEADER)
    except ValueError:
        raise ValueError("playback report has no summary table")
    rows = 0
    found = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        fields = [field.strip() for field in line.strip().strip("|").split("|")]
        if len(fields) != 10:
            raise ValueError(f"unparsed playback row {line!r}")
        corner, cell, arc = fields[0], fields[1], fields[2]
        try:
            solver = max(float(fields[3]), float(fields[4]))
            model = max(float(fields[6]), float(fields[7]))
        except ValueError:
            raise ValueError(f"unparsed share in playback row {line!r}")
        rows += 1
        for part, share, entry, bound in (("model", model, fields[8], "3% or 1.2 ps"),
                                          ("solver", solver, fields[5], "0.5% or 0.2 ps")):
            if share > 1.0:
                reason = f"playback {arc}: {part} error {share:.2f} of {bound}, {entry}"
                if (cell, corner) not in found or share > found[(cell, corner)][0]:
                    found[(cell, corner)] = (share, reason)
    if rows == 0:
        raise ValueError("playback summary table has no rows")
    return found


def joined(excluded, played):
    """Every cell left out by either report, with the reasons of both."""
    keys = sorted(set(excluded) | set(played))
    return {key: "; ".join(part[1] for part in (excluded.get(key), played.get(key)) if part) for key in keys}


def write_exclusions(path, excluded, played, source, run, model):
    lines = [f"# Written by scripts/exclusions_from_report.py from {source}" + (f", {run}." if run else "."),
             "# Each cell whose delay or slew misses ngspice at a corner, or whose model or solver",
             "# misses its share in the corner playback, is left out of that corner's library",
             "# whole; the reason gives its largest miss of each. The entries hold for the device",
             "# model named below, on which they were measured.", "",
             f'model = "{model}"', ""]
    for (cell, corner), reason in joined(excluded, played).items():
        lines += ["[[exclusion]]", f'cell = "{cell}"', f'corner = "{corner}"',
                  "reason = " + json.dumps(reason), ""]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines))


# Checks of signoff that cannot run without any library, each with the item that it fails
NO_LIBRARY_CHECKS = ("logic", "reference", "arcs", "liberty")


def update_pending(path, excluded, played, pending, empty, corners):
    """Replace the luprox: rows of the pending list, keeping the project's own rows and the fault rows."""
    with open(path, encoding="utf-8") as handle:
        kept = [line for line in handle.read().splitlines()
                if line.strip() and not line.startswith("luprox-own:left_out:")
                and (not line.startswith("luprox:") or line.startswith("luprox:faults:"))]
    # With no library at any corner signoff judges none, so each corner's misses stand under the project's key
    nowhere = bool(corners) and set(empty) == set(corners)
    rows = []
    if nowhere:
        rows += [f"luprox:{check}:run no library is written at any corner, because every cell is left out at every "
                 "corner (the luprox-own:left_out rows give each corner's largest misses)" for check in NO_LIBRARY_CHECKS]
    for corner in empty:
        parts = []
        sizes = ", ".join(f"{cell} {size:.1f}%" for (cell, where), (size, _) in sorted(excluded.items())
                          if where == corner)
        if sizes:
            parts.append(f"largest delay or slew miss against ngspice: {sizes}")
        shares = ", ".join(f"{cell} {share:.2f}" for (cell, where), (share, _) in sorted(played.items())
                           if where == corner)
        if shares:
            parts.append(f"largest playback share: {shares}")
        key = f"luprox-own:left_out:{corner}" if nowhere else f"luprox:liberty:{corner}/present"
        rows.append(f"{key} every cell left out, so the corner has no library; "
                    f"{'; '.join(parts)} (config/exclusions.toml gives each)")
    rows += [f"luprox:liberty:{cell}/{corner}/present left out, {reason}"
             for (cell, corner), reason in joined(excluded, played).items() if corner not in empty]
    rows += [f"{key} {reason}" for key, reason in pending]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(kept + rows) + "\n")


def main(argv):
    argv = list(argv)
    playback = None
    if "--playback" in argv:
        at = argv.index("--playback")
        if at + 1 >= len(argv):
            argv = []
        else:
            playback = argv[at + 1]
            del argv[at:at + 2]
    if len(argv) not in (5, 6) or argv[4] not in MODELS:
        print("usage: exclusions_from_report.py REPORT.json EXCLUSIONS.toml PENDING charge|bsim4 [RUN] "
              "[--playback PLAYBACK.md]", file=sys.stderr)
        return 2
    try:
        with open(argv[1], encoding="utf-8") as handle:
            report = json.load(handle)
        excluded, pending, empty = misses(report)
        played = {}
        if playback is not None:
            with open(playback, encoding="utf-8") as handle:
                played = playback_misses(handle.read())
            # A corner is empty when each of its cells is left out by either report
            cells = {}
            for item in report["checks"]["arcs"]["items"]:
                match = ITEM.match(item["name"])
                cells.setdefault(match["corner"], set()).add(match["cell"])
            empty = sorted(corner for corner, names in cells.items()
                           if all((cell, corner) in excluded or (cell, corner) in played for cell in names))
            # A cell left out is not judged, so its other misses leave the list with it
            pending = [(key, reason) for key, reason in pending
                       if tuple(key.split(":", 2)[2].split("/")[:2]) not in played]
        source = argv[1] + (f" and {playback}" if playback else "")
        write_exclusions(argv[2], excluded, played, source, argv[5] if len(argv) == 6 else "", argv[4])
        corners = sorted({ITEM.match(item["name"])["corner"] for item in report["checks"]["arcs"]["items"]})
        update_pending(argv[3], excluded, played, pending, empty, corners)
    except (OSError, ValueError) as error:
        print(f"exclusions_from_report: {error}", file=sys.stderr)
        return 1
    left = len(set(excluded) | set(played))
    print(f"exclusions_from_report: {left} cells left out, {len(pending)} other misses listed")
    if empty:
        print(f"exclusions_from_report: no cell is left at {', '.join(empty)}; name no lib for these corners "
              "in signoff/luprox.toml")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
