#!/usr/bin/env python3
"""Exclusion generator tests."""
import os
import shutil
import subprocess
import sys
import tempfile

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
script = os.path.join(root, "scripts", "exclusions_from_report.py")
cases = os.path.join(root, "tests", "cases", "exclusions")
work = tempfile.mkdtemp(prefix="exclusions_test_")


def run(report, model="charge", playback=None):
    pending = os.path.join(work, "pending")
    shutil.copy(os.path.join(cases, "pending.txt"), pending)
    exclusions = os.path.join(work, "exclusions.toml")
    if os.path.exists(exclusions):
        os.remove(exclusions)
    extra = ["--playback", os.path.join(cases, playback)] if playback else []
    result = subprocess.run([sys.executable, script, os.path.join(cases, report), exclusions, pending, model] + extra,
                            capture_output=True, text=True)
    read = lambda path: open(path).read() if os.path.exists(path) else ""
    return result.returncode, read(exclusions), read(pending)


checks = []
for report in ("forward.json", "backward.json"):
    code, exclusions, pending = run(report)
    checks.append((f"{report}: exit 0", code == 0))
    checks.append((f"{report}: nand2 left out at slow_hot with its larger miss",
                   'cell = "luprox_nand2_1"' in exclusions and "+33.3%" in exclusions and "+6.0%" not in exclusions))
    checks.append((f"{report}: passing cell kept", 'cell = "luprox_inv_1"' not in exclusions))
    checks.append((f"{report}: leakage miss listed", "luprox:arcs:luprox_inv_1/nominal/leakage/A " in pending))
    checks.append((f"{report}: present row listed", "luprox:liberty:luprox_nand2_1/slow_hot/present " in pending))
    checks.append((f"{report}: project rows kept, old luprox rows replaced",
                   pending.startswith("luprox-todo:mux2 ") and "an older run" not in pending))

code, exclusions, _ = run("forward.json", "bsim4")
checks.append(("forward.json: the model is written", code == 0 and 'model = "bsim4"' in exclusions))
checks.append(("forward.json with the model nokit: usage error", run("forward.json", "nokit")[0] == 2))

code, exclusions, pending = run("every_cell.json")
checks.append(("every_cell.json: corner row replaces the cell rows",
               code == 0 and "luprox:liberty:slow_hot/present every cell left out" in pending
               and "luprox_inv_1/slow_hot/present" not in pending))
checks.append(("every_cell.json: leakage of a cell left out is not listed", "leakage" not in pending))
checks.append(("every_cell.json: nominal keeps its cell", "luprox:liberty:nominal/present" not in pending))

for report in ("garbled_name.json", "no_error.json", "odd_status.json", "no_arcs.json", "no_such.json"):
    checks.append((f"{report}: fails", run(report)[0] == 1))

# The corner playback leaves out a cell whose model or solver share passes 1, with its largest share
for playback in ("playback_forward.md", "playback_backward.md"):
    code, exclusions, pending = run("forward.json", "bsim4", playback)
    checks.append((f"{playback}: exit 0", code == 0))
    checks.append((f"{playback}: inv_1 left out at slow_hot with its larger share",
                   "playback A->Y rise: model error 2.50 of 3% or 1.2 ps" in exclusions
                   and "model error 1.01" not in exclusions))
    checks.append((f"{playback}: the signoff miss keeps its exclusion", "+33.3%" in exclusions))
code, exclusions, pending = run("forward.json", "bsim4", "playback_forward.md")
checks.append(("playback_forward.md: a share of 1.00 keeps nominal inv_1",
               not any(line.startswith('corner = "nominal"') for line in exclusions.splitlines())))
checks.append(("playback_forward.md: nominal leakage stays listed", "luprox_inv_1/nominal/leakage/A " in pending))
checks.append(("playback_forward.md: slow_hot has no cell left",
               "luprox:liberty:slow_hot/present every cell left out" in pending and "luprox:arcs:run " not in pending))
checks.append(("playback_forward.md: the fault row is kept", "luprox:faults:length_cubic no check" in pending))
code, exclusions, pending = run("forward.json", "bsim4", "playback_backward.md")
checks.append(("playback_backward.md: a solver share of 1.02 leaves nominal inv_1 out",
               "solver error 1.02 of 0.5% or 0.2 ps" in exclusions))
checks.append(("playback_backward.md: the leakage of a cell left out is not listed", "nominal/leakage" not in pending))
checks.append(("playback_backward.md: no corner keeps a cell, so each check that needs a library is listed",
               all(f"luprox:{check}:run no library" in pending for check in ("logic", "reference", "arcs", "liberty"))
               and "luprox-own:left_out:slow_hot every cell left out" in pending
               and "luprox:liberty:slow_hot/present" not in pending))
for playback in ("playback_garbled.md", "playback_no_table.md", "no_such.md"):
    checks.append((f"{playback}: fails", run("forward.json", "bsim4", playback)[0] == 1))

failures = 0
for name, passed in checks:
    failures += not passed
    print(f"exclusions_from_report {name}: {'ok' if passed else 'FAIL'}")
shutil.rmtree(work)
print(f"{len(checks) - failures} passed, {failures} failed")
sys.exit(1 if failures else 0)
