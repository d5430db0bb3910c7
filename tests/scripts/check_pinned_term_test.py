#!/usr/bin/env python3
"""Pinned length term check tests."""
import os
import subprocess
import sys

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
script = os.path.join(root, "scripts", "check_pinned_term.py")
cases = os.path.join(root, "tests", "cases", "pinned")

expected = [
    ("named.patch", "holds", 0, "model holds the length term"),
    ("named.patch", ".", 1, "same parameter only on the threshold"),
    ("unnamed.patch", "holds", 1, "patch names no term"),
    ("named.patch", "garbled", 1, "garbled model"),
    ("named.patch", "missing", 1, "missing model"),
]
failures = 0
for patch, folder, code, name in expected:
    result = subprocess.run([sys.executable, script, os.path.join(cases, patch), os.path.join(cases, folder)],
                            capture_output=True, text=True)
    ok = result.returncode == code
    failures += not ok
    print(f"check_pinned_term {name}: exit {result.returncode}, expected {code}: {'ok' if ok else 'FAIL'}")
print(f"{len(expected) - failures} passed, {failures} failed")
sys.exit(1 if failures else 0)
