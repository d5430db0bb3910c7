#!/usr/bin/env python3
"""Kit structure script tests on made-up cards and showmod output, without ngspice or luprox."""
import importlib.util
import os
import subprocess
import sys
import tempfile
import tomllib

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
script = os.path.join(root, "scripts", "kit_structure.py")
cases = os.path.join(root, "tests", "cases", "kit_structure")

sys.dont_write_bytecode = True
spec = importlib.util.spec_from_file_location("kit_structure", script)
kit_structure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_structure)
KitStructureError = kit_structure.KitStructureError


def entry(name, default):
    return {"name": name, "default": {"nfet": default, "pfet": default}}


# A made-up table in the order and form of luprox parameters --json
TABLE = [entry("tnom", 27.0), entry("toxe", 3e-9), entry("toxp", None), entry("toxm", None), entry("dtox", 0.0),
         entry("epsrox", 3.9), entry("binunit", 1.0), entry("lint", 0.0), entry("wint", 0.0), entry("dlc", None),
         entry("dwc", None), entry("vth0", None), entry("k3", 80.0), entry("k3b", 0.0), entry("u0", 0.067),
         entry("ua", 1e-9), entry("ub", 1e-19), entry("b0", 0.0), entry("b1", 0.0), entry("cgsl", 0.0),
         entry("cgdl", 0.0)]
SHOWMOD = open(os.path.join(cases, "showmod.txt"), encoding="utf-8").read()
BINS = ["demo_model.1", "demo_model.1", "demo_model.2"]


def raw_cards(*models):
    lines = open(os.path.join(cases, "cards.spice"), encoding="utf-8").read().splitlines()
    return [(model, kit_structure.read_card(lines, model, "cards.spice")) for model in models]


def cards(*models):
    """The made-up cards with their expressions evaluated from the made-up showmod output."""
    return kit_structure.evaluate(raw_cards(*models), BINS, SHOWMOD, "nfet_01v8")


def effect_row(name, effect, through="-"):
    return {"name": name, "effect": effect, "through": through, "quantity": "id", "point": "3", "vgs": "1.8",
            "vds": "0.05", "vbs": "0"}


def raises(function, *arguments):
    try:
        function(*arguments)
    except KitStructureError as error:
        return str(error)
    return None


checks = []


def check(name, ok, detail=""):
    checks.append(ok)
    print(f"kit_structure {name}: {'ok' if ok else 'FAIL'}{'' if ok else ' ' + detail}", flush=True)


# Decisions over both made-up bins
rows, candidates = kit_structure.decide(cards("demo_model.1", "demo_model.2"), TABLE, "nfet")
decision = {name: (what, why) for name, what, why in rows}
check("binning term counts as its parameter", decision["lk3"][0] == "counts as k3" and "k3" in candidates and
      "lk3" in candidates["k3"], str(decision.get("k3")))
check("zero binning term leaves its parameter off", decision["k3b"] == ("left off", "at its default in every bin"),
      str(decision.get("k3b")))
check("value equal to its default left off", decision["ua"][0] == "left off" and decision["dtox"][0] == "left off"
      and "ua" not in candidates, str(decision.get("ua")))
check("value away from its default measured", decision["u0"][0] == "measure" and "demo_model.1" in candidates["u0"],
      str(decision.get("u0")))
check("value set in one bin only measured", decision["ub"][0] == "measure" and "demo_model.2" in candidates["ub"],
      str(decision.get("ub")))
check("expression away from its default measured", decision["wint"][0] == "measure" and
      decision["cgdl"][0] == "measure" and "evaluates" in candidates["cgdl"], str(decision.get("cgdl")))
check("expression at its default left off", decision["cgsl"] == ("left off", "at its default in every bin, as "
      "ngspice evaluates its expression") and "cgsl" not in candidates, str(decision.get("cgsl")))
check("binning term expression at zero leaves its parameter off", decision["k3b"][0] == "left off" and
      "k3b" not in candidates, str(decision.get("k3b")))
check("derived default from an expression compared at showmod's digits", decision["dwc"][0] == "left off" and
      "dwc" not in candidates, str(decision.get("dwc")))
check("toxm follows toxe", decision["toxm"][0] == "follows toxe" and "toxm" not in candidates and
      decision["toxe"][0] == "measure", str(decision.get("toxm")))
check("binunit is set by luprox", decision["binunit"][0] == "left off" and "binunit" not in candidates)
check("names the model does not read", decision["noia"][0] == "not read" and decision["lku0"][0] == "not read" and
      decision["lmin"][0] == "not read")

# dlc equals the lint it derives from in the first bin and differs in the second
first, _ = kit_structure.decide(cards("demo_model.1"), TABLE, "nfet")
check("derived default equal left off", dict((n, w) for n, w, _ in first)["dlc"] == "left off")
check("derived default different measured", decision["dlc"][0] == "measure" and "demo_model.2" in candidates["dlc"])

# Values read from showmod output in ngspice's form
check("showmod output gives the bins", kit_structure.parse_bins(SHOWMOD, "nfet_01v8") == BINS)
evaluated = dict(cards("demo_model.1", "demo_model.2"))
check("showmod values replace expressions", evaluated["demo_model.1"]["cgdl"] == 2.5e-12 and
      evaluated["demo_model.1"]["cgsl"] == 0.0 and evaluated["demo_model.2"]["wint"] == 1.23457e-08 and
      evaluated["demo_model.1"]["dwc"] == 1.234567e-08 and
      isinstance(evaluated["demo_model.1"]["wint"], kit_structure.Evaluated),
      str(evaluated["demo_model.1"].get("cgdl")))
unknown = raw_cards("demo_model.1")
unknown[0][1]["madeup"] = kit_structure.Expression("{made_up_value}")
check("name showmod marks unknown fails", "madeup" in (raises(kit_structure.evaluate, unknown, BINS, SHOWMOD,
                                                               "nfet_01v8") or ""))
unknown[0][1].pop("madeup")
unknown[0][1]["ub"] = kit_structure.Expression("{made_up_value}")
check("name missing from showmod fails", "ub" in (raises(kit_structure.evaluate, unknown, BINS, SHOWMOD,
                                                          "nfet_01v8") or ""))
check("bin missing from showmod fails", raises(kit_structure.evaluate, raw_cards("demo_model.2"), BINS,
                                               SHOWMOD.split(" BSIM4v5 models")[0], "nfet_01v8") is not None)
check("expression left unevaluated fails", "wint" in (raises(kit_structure.decide, raw_cards("demo_model.1"),
                                                              TABLE, "nfet") or ""))

# Kept just past 0.1% and left off just below it and exactly at it
effects = {name: effect_row(name, 0.5) for name in candidates}
effects["k3"] = effect_row("k3", 0.00101)
effects["u0"] = effect_row("u0", 0.00099)
effects["wint"] = effect_row("wint", 0.001)
free, left_off, settled = kit_structure.settle(rows, effects, TABLE)
check("expression away from its default kept", "cgdl" in free and "cgsl" not in free and
      "cgsl" in left_off, str(free))
check("effect just past 0.1% kept", "k3" in free, str(free))
check("effect just below 0.1% left off", "u0" not in free and "not above 0.1%" in left_off.get("u0", ""),
      str(left_off.get("u0")))
check("effect at exactly 0.1% left off", "wint" not in free)
check("free list in the table's order", free == [entry["name"] for entry in TABLE if entry["name"] in free], str(free))

# A name measured through another is kept only while that one is free
through_rows = [("b0", "measure", "set"), ("b1", "measure", "set")]
through_effects = {"b0": effect_row("b0", 0.0), "b1": effect_row("b1", 0.5, "b0")}
free, left_off, _ = kit_structure.settle(through_rows, through_effects, TABLE)
check("through a parameter left off", free == [] and "b0 stays at the default" in left_off["b1"], str(left_off))
through_effects["b0"] = effect_row("b0", 0.2, "b1")
free, _, _ = kit_structure.settle(through_rows, through_effects, TABLE)
check("through a free parameter kept", free == ["b0", "b1"], str(free))

# The committed file reads back as TOML
result = {"bins": ["demo_model.1", "demo_model.1", "demo_model.2"], "free": ["toxe", "k3"],
          "left_off": {"u0": "effect 0.099%"}, "effects": {"k3": effect_row("k3", 0.00101)}}
text = kit_structure.toml_text({"nfet_01v8": result})
written = tomllib.loads(text)["nfet_01v8"]
check("written list reads back", written["free"] == ["toxe", "k3"] and written["effect"]["k3"]["effect"] == 0.00101
      and text.startswith("# Generated by scripts/kit_structure.py"))
rerun = "#   python3 scripts/kit_structure.py --build build --workers 4 --write config/free_parameters.toml\n"
check("header gives the rerun in the repository's build folder", rerun in text and
      "expression} counts as set" not in text)

# Garbled card lines fail
lines = open(os.path.join(cases, "garbled.spice"), encoding="utf-8").read().splitlines()
check("garbled card line fails", raises(kit_structure.read_card, lines, "demo_model.1", "garbled.spice") is not None)
check("trailing name without a value fails", raises(kit_structure.parse_pairs, " k3 = 80 k3b", "line") is not None)
check("unreadable value fails", raises(kit_structure.parse_pairs, " k3 = 8O", "line") is not None)
check("name of no known kind fails", raises(kit_structure.classify, "madeupname", {"k3"}) is not None)

# ngspice output without a length's bin, and luprox output without a name, fail
output = "      model   x0:demo_model.1\n      model   x1:demo_model.1\n"
check("bin ngspice does not report fails", raises(kit_structure.parse_bins, output, "nfet_01v8") is not None)
header = ",".join(kit_structure.EFFECT_COLUMNS)
check("effect run without a name fails",
      raises(kit_structure.parse_effects, header + "\nk3,80,80,start,-,0.5,id,3,1.8,0.05,0\n", ["k3", "u0"])
      is not None)

# A missing kit and a kit whose tt section includes a missing file fail
missing = os.path.join(cases, "nokit")
check("missing kit fails", raises(kit_structure.kit_paths, missing) is not None)
environment = dict(os.environ, PDK_ROOT=missing)
run = subprocess.run([sys.executable, script, "--luprox", "/nonexistent/luprox"], capture_output=True, text=True,
                     env=environment)
check("missing kit exits non-zero", run.returncode == 1 and "no kit library" in run.stderr, run.stderr)
with tempfile.TemporaryDirectory() as folder:
    combined = os.path.join(folder, "nokit", "sky130A", "libs.tech", "combined")
    os.makedirs(combined)
    with open(os.path.join(combined, "sky130.lib.spice"), "w", encoding="utf-8") as handle:
        handle.write(".lib tt\n.include continuous/missing_models.spice\n.endl tt\n")
    library = kit_structure.kit_paths(os.path.join(folder, "nokit"))
    check("missing kit file fails", "missing" in (raises(kit_structure.tt_section, library) or ""))

print(f"{sum(checks)} passed, {len(checks) - sum(checks)} failed")
sys.exit(0 if all(checks) else 1)
