#!/usr/bin/env python3
"""Fit report comparison tests."""
import os
import subprocess
import sys

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
script = os.path.join(root, "scripts", "compare_fit.py")
cases = os.path.join(root, "tests", "cases", "compare_fit")
nfet = "sky130_fd_pr__nfet_01v8"

# Name, new report, committed report, exit code, stream and the text expected there
expected = [
    ("identical reports", "committed.md", "committed.md", 0, "stdout",
     f"{nfet} largest move +0.000 in the quantity table"),
    ("move of +0.101", "up_0101.md", "committed.md", 1, "stdout",
     f"miss in {nfet}, quantity table, row id, column training: 2.834 committed, 2.935 new, move +0.101"),
    ("move of -0.101", "down_0101.md", "committed.md", 1, "stdout",
     f"miss in {nfet}, quantity table, row id, column training: 2.834 committed, 2.733 new, move -0.101"),
    ("move of +0.099", "up_0099.md", "committed.md", 0, "stdout",
     f"{nfet} largest move +0.099 in the quantity table, row id, column training"),
    ("move of -0.099", "down_0099.md", "committed.md", 0, "stdout",
     f"{nfet} largest move -0.099 in the quantity table, row id, column training"),
    ("move of exactly 0.1", "exactly_01.md", "committed.md", 0, "stdout",
     f"{nfet} largest move +0.100 in the quantity table, row id, column training"),
    ("0.3 before 0.05", "larger_first.md", "committed.md", 1, "stdout",
     f"{nfet} largest move +0.300 in the quantity table, row id, column training"),
    ("0.05 before 0.3", "larger_second.md", "committed.md", 1, "stdout",
     f"{nfet} largest move +0.300 in the switching-level table, row training, column RMS"),
    ("band mean moved", "band_mean.md", "committed.md", 1, "stdout",
     f"miss in {nfet}, band table, row id, column Vgs 0.6 to 0.9 V mean: -0.24 committed, -0.35 new, move -0.11"),
    ("band none in one report", "band_none.md", "committed.md", 1, "stdout",
     f"band differs in {nfet}, band table, row cd"),
    ("count differs", "count.md", "committed.md", 1, "stdout",
     f"count differs in {nfet}, quantity table, row id, column used (training): 64804 committed, 64805 new"),
    ("missing committed report", "committed.md", "no_such.md", 1, "stderr", "no_such.md"),
    ("garbled cell", "garbled.md", "committed.md", 1, "stderr", "cell '1.2.3' is not a number"),
    ("missing device in the new report", "no_device.md", "committed.md", 1, "stderr", "sky130_fd_pr__pfet_01v8"),
    ("missing device in the committed report", "committed.md", "no_device.md", 1, "stderr", "sky130_fd_pr__pfet_01v8"),
    ("missing band table", "no_band.md", "committed.md", 1, "stderr", "the band table is missing"),
]

failures = 0
for name, new, committed, code, stream, text in expected:
    result = subprocess.run([sys.executable, script, os.path.join(cases, new), os.path.join(cases, committed)],
                            capture_output=True, text=True)
    output = result.stdout if stream == "stdout" else result.stderr
    ok = result.returncode == code and text in output
    failures += not ok
    print(f"compare_fit {name}: exit {result.returncode}, expected {code}: {'ok' if ok else 'FAIL'}")
    if not ok:
        print(result.stdout + result.stderr, end="")
print(f"{len(expected) - failures} passed, {failures} failed")
sys.exit(1 if failures else 0)
