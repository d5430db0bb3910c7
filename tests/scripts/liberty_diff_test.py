#!/usr/bin/env python3
"""Liberty difference script tests."""
import os
import subprocess
import sys

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
script = os.path.join(root, "scripts", "liberty_diff.py")
cases = os.path.join(root, "tests", "cases", "liberty_diff")


def run(first, second):
    result = subprocess.run([sys.executable, script, os.path.join(cases, first), os.path.join(cases, second)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


checks = []

# Pick the worst table, with the larger share in either order
code, text = run("clean.lib", "shifted.lib")
checks.append(("worst is cell_rise at 1.5 of the bound", code == 0 and "largest: luprox_inv_1 A->Y cell_rise -3.00 ps at 10.00 ps, 1.50 of the bound" in text))
code, text = run("shifted.lib", "clean.lib")
checks.append(("reverse order gives the same worst", code == 0 and "largest: luprox_inv_1 A->Y cell_rise +3.00 ps at 7.00 ps, 1.50 of the bound" in text))
checks.append(("cell_fall just past the bound", "cell_fall: +60.00 ps at 1000.00 ps, 1.20 of the bound" in run("clean.lib", "shifted.lib")[1]))
code, text = run("clean.lib", "clean.lib")
checks.append(("equal files give zero", code == 0 and "0.00 of the bound" in text))

# Refuse what cannot be read
checks.append(("garbled file fails", run("garbled.lib", "clean.lib")[0] == 1))
checks.append(("missing table fails", run("clean.lib", "no_fall.lib")[0] == 1))
checks.append(("missing file fails", run("clean.lib", "no_such.lib")[0] == 1))
checks.append(("other time unit fails", run("ps_unit.lib", "clean.lib")[0] == 1))

failures = 0
for name, passed in checks:
    failures += not passed
    print(f"liberty_diff {name}: {'ok' if passed else 'FAIL'}")
print(f"{len(checks) - failures} passed, {failures} failed")
sys.exit(1 if failures else 0)
