#!/usr/bin/env python3
"""Pending list check tests."""
import os
import subprocess
import sys

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
script = os.path.join(root, "scripts", "check_pending.py")
cases = os.path.join(root, "tests", "cases", "pending")

expected = [
    ("built_and_unbuilt.txt", 0),
    ("unmet_gate.txt", 1),
    ("garbled.txt", 1),
    ("no_such_file.txt", 1),
]

failures = 0
for name, code in expected:
    result = subprocess.run([sys.executable, script, os.path.join(cases, name)],
                            capture_output=True, text=True)
    verdict = "ok" if result.returncode == code else "FAIL"
    failures += verdict != "ok"
    print(f"check_pending {name}: exit {result.returncode}, expected {code}: {verdict}")
    if verdict != "ok":
        print(result.stdout + result.stderr)

print(f"{len(expected) - failures} passed, {failures} failed")
sys.exit(1 if failures else 0)
