#!/usr/bin/env python3
"""Delay shift of dropping each chosen cubic length term, at the length-end corners."""
import json
import os
import shutil
import subprocess
import sys
import tempfile

LENGTH_END_CORNERS = ("kit_point", "slow_hot", "fast_cold", "skew_np", "skew_pn")
HERE = os.path.dirname(os.path.abspath(__file__))


def largest(clean, other):
    """Last line of liberty_diff: the worst table entry as a share of the bound."""
    result = subprocess.run([sys.executable, os.path.join(HERE, "liberty_diff.py"), clean, other],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip())
    return result.stdout.strip().splitlines()[-1].removeprefix("largest: ")


def prepare(models):
    """A folder to run luprox liberty in, with every cell and the given models."""
    work = tempfile.mkdtemp(prefix="length_cubic_")
    for folder in ("cells", "config", "signoff"):
        shutil.copytree(folder, os.path.join(work, folder))
    with open(os.path.join(work, "config/exclusions.toml"), "w", encoding="utf-8") as handle:
        handle.write('# Every cell, for the shift measurement\n\nmodel = "bsim4"\n')
    os.makedirs(os.path.join(work, "build/model"))
    os.makedirs(os.path.join(work, "build/lib"))
    shutil.copy("build/lib/index.json", os.path.join(work, "build/lib/index.json"))
    for device, model in models.items():
        with open(os.path.join(work, f"build/model/{device}.json"), "w", encoding="utf-8") as handle:
            json.dump(model, handle)
    return work


def write_corners(luprox, work, corners):
    for corner in corners:
        subprocess.run([luprox, "liberty", "--corner", corner, "--workers", os.environ.get("WORKERS", "2")], cwd=work,
                       check=True, stdout=subprocess.DEVNULL)


def main(argv):
    if len(argv) not in (3, 5):
        print("usage: length_cubic_shift.py LUPROX REPORT.md [CORNER,... DEVICE:PARAMETER,...]\n"
              "(run from the project root after make; write REPORT.md under build/reports/, since the\n"
              "committed reports/length_cubic.md joins the tables of two runs)", file=sys.stderr)
        return 2
    luprox, report = os.path.abspath(argv[1]), argv[2]
    corners = argv[3].split(",") if len(argv) == 5 else LENGTH_END_CORNERS
    only = set(argv[4].split(",")) if len(argv) == 5 and argv[4] != "all" else None
    models = {}
    for device in ("nfet_01v8", "pfet_01v8"):
        with open(f"build/model/{device}.json", encoding="utf-8") as handle:
            models[device] = json.load(handle)

    print("length_cubic_shift: baseline libraries", flush=True)
    baseline = prepare(models)
    write_corners(luprox, baseline, corners)

    rows = []
    for device, model in models.items():
        for position, term in enumerate(model["terms"]):
            if term["deviation"] != "length":
                continue
            if only is not None and f"{device}:{term['parameter']}" not in only:
                continue
            print(f"length_cubic_shift: {device} {term['parameter']} without a3={term['a3']:.4g}", flush=True)
            changed = json.loads(json.dumps(models))
            changed[device]["terms"][position]["a3"] = 0.0
            work = prepare(changed)
            write_corners(luprox, work, corners)
            for corner in corners:
                name = f"build/lib/{corner}/luprox_{corner}.lib"
                rows.append((device, term["parameter"], term["a3"], corner,
                             largest(os.path.join(baseline, name), os.path.join(work, name))))
            shutil.rmtree(work)
    shutil.rmtree(baseline)
    with open(report, "w", encoding="utf-8") as handle:
        handle.write("# Shift of each cubic length term\n\n"
                     f"Written by `scripts/length_cubic_shift.py` from build/model (written by "
                     f"`{models['nfet_01v8'].get('generator', 'an unnamed run')}`) and build/lib. Each row drops "
                     "the cubic coefficient of one chosen length term, rewrites the library of the corners "
                     f"{', '.join(corners)}, and gives the table entry that moved most, as a share of the 5% or 2 ps "
                     "bound. Both libraries hold every cell, also those that `config/exclusions.toml` leaves "
                     "out of the committed flow.\n\n"
                     "| device | parameter | a3 | corner | largest shift |\n|---|---|---|---|---|\n")
        for device, parameter, a3, corner, text in rows:
            handle.write(f"| {device} | {parameter} | {a3:.4g} | {corner} | {text} |\n")
    print(f"length_cubic_shift: {len(rows)} rows in {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
