#!/usr/bin/env python3
"""List the BSIM4 parameters the fit frees per device: those the kit's cards set and that move a training quantity."""
import argparse
import csv
import io
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import textwrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Instances of the project's decks (spice/kit.cpp): subcircuit, width, junction area and perimeter in um
DEVICES = {
    "nfet_01v8": {"subcircuit": "sky130_fd_pr__nfet_01v8", "kind": "nfet", "width": 0.65, "area": 0.1885,
                  "perimeter": 1.88},
    "pfet_01v8": {"subcircuit": "sky130_fd_pr__pfet_01v8", "kind": "pfet", "width": 1.00, "area": 0.29,
                  "perimeter": 2.58},
}
LENGTHS = (0.15, 0.18, 0.21)

# A name is kept when its step moves some training quantity by more than this fraction
THRESHOLD = 1e-3

RULES = [
    "A parameter is free when a card of a bin that ngspice picks for the luprox geometry sets it away from its BSIM4 "
    "default and a step of its own scale moves some training quantity above its floor by more than 0.1% of the "
    "reference value.",
    "A binning term (l, w or p before a name) counts as its parameter when it is not zero, because it moves the "
    "parameter's value in that bin.",
    "An {expression} is evaluated by ngspice: its value is read with showmod from the bin that ngspice loads for "
    "the luprox geometry and compared with the default like a plain number, at the six significant digits that "
    "showmod prints. A name whose value showmod does not give fails the run.",
    "Where bsim4v5 derives a default, a value counts as set when it differs from what bsim4v5 derives from the "
    "card's other values, with every {expression} among them evaluated by ngspice.",
    "toxm and toxp follow toxe and are never freed on their own; a value of theirs away from its default counts "
    "for toxe.",
    "binunit and tnom only fix the binning unit and the reference temperature, which luprox sets itself.",
    "Names the luprox model does not read are listed with their kind and left off.",
    "A parameter that acts only through another whose default is zero is measured with that one moved by its own "
    "scale first, because at the BSIM4 defaults its effect is zero by the equations: bgidl, cgidl and egidl through "
    "agidl, beta0 through alpha0 and alpha1 and each of those through beta0, ckappas through cgsl, ckappad through "
    "cgdl, b1 through b0, lp through up, dvt1w and dvt2w through dvt0w, dvtp1 through dvtp0, pditsd and pditsl "
    "through pdits.",
    "Such a parameter is kept only while one of those it acts through is free, because otherwise that one stays at "
    "zero in the fit and the parameter cannot act.",
    "A parameter without a start value of the fit is measured from the value bsim4v5 derives at the start.",
    "A model that does not solve at a training bias fails the run.",
    "No value of the kit enters the model, a start value or a bound: a value of the kit only decides whether a name "
    "is set, and every value comes from fitting the project's own sweeps, starting from the BSIM4 defaults.",
]

# Defaults that bsim4v5 derives from other values when a card leaves them out
FOLLOWS = {
    "dsub": "drout", "dlc": "lint", "dwc": "wint", "dwj": "dwc",
    "llc": "ll", "lwc": "lw", "lwlc": "lwl", "wlc": "wl", "wwc": "ww", "wwlc": "wwl",
    "cjswgs": "cjsws", "mjswgs": "mjsws", "pbswgs": "pbsws", "ckappad": "ckappas",
    "cjd": "cjs", "mjd": "mjs", "pbd": "pbs", "cjswd": "cjsws", "mjswd": "mjsws", "pbswd": "pbsws",
    "cjswgd": "cjswgs", "mjswgd": "mjswgs", "pbswgd": "pbswgs", "jsd": "jss", "jswd": "jsws", "jswgd": "jswgs",
    "njd": "njs", "xtid": "xtis", "ijthdfwd": "ijthsfwd", "ijthdrev": "ijthsrev", "xjbvd": "xjbvs", "bvd": "bvs",
    "jtsd": "jtss", "jtsswd": "jtssws", "jtsswgd": "jtsswgs", "xtsd": "xtss", "xtsswd": "xtssws",
    "xtsswgd": "xtsswgs", "vtsd": "vtss", "vtsswd": "vtssws", "vtsswgd": "vtsswgs",
}
DERIVED_RULES = [
    "toxm = toxe, toxp = toxe - dtox",
    "dsub = drout, dlc = lint, dwc = wint, dwj = dwc",
    "llc = ll, lwc = lw, lwlc = lwl, wlc = wl, wwc = ww, wwlc = wwl",
    "cjswgs = cjsws, mjswgs = mjsws, pbswgs = pbsws, ckappad = ckappas",
    "each drain junction value (cjd, mjd, pbd, ..., jtsd, vtsd) = its source twin",
    "lambda and vtl: a value that is not positive is off, as when not given",
    "cgso, cgdo = dlc coxe - cgsl (cgdl) where dlc is given and positive, else 0.6 xj coxe",
    "cgbo = 2 dwc coxe, cf = 2 epsrox eps0 / pi ln(1 + 0.4 um / toxe), with coxe = epsrox eps0 / toxe",
    "gamma1, gamma2 = 5.753e-12 sqrt(ndep, nsub) / coxe",
    "vbx = phi - 7.7348e-4 ndep xt^2, with phi = vtm0 ln(ndep / ni) + phin + 0.4 at tnom",
    "k1 and k2 from gamma1, gamma2, vbx and vbm when neither is given, else 0.53 and -0.0186",
    "vfb = vth0 - phi - k1 sqrt(phi) where vth0 is given, else -1; vth0 = vfb + phi + k1 sqrt(phi) (type-signed)",
]
FOLLOW_TOXE = ("toxm", "toxp")
BIN_LIMITS = ("lmin", "lmax", "wmin", "wmax")
RERUN = "python3 scripts/kit_structure.py --build build --workers 4 --write config/free_parameters.toml"
SET_BY_LUPROX = {"binunit": "fixes the unit of the binning terms, which luprox sets itself",
                 "tnom": "fixes the reference temperature, which luprox sets itself"}

# Names of the cards that the luprox model does not read, by kind
NOT_READ = [
    ("bin limits select the card and set no model value", "lmin lmax wmin wmax"),
    ("model selectors and version, which luprox fixes",
     "level version mobmod capmod rdsmod igcmod igbmod rbodymod trnqsmod acnqsmod fnoimod tnoimod diomod tempmod "
     "permod geomod rgatemod rgeomod wpemod paramchk"),
    ("noise, which no training quantity holds",
     "noia noib noic em af ef kf lintnoi tnoia tnoib ntnoi rnoia rnoib"),
    ("gate tunnelling current, off with igcmod and igbmod at 0",
     "aigbacc bigbacc cigbacc nigbacc aigbinv bigbinv cigbinv eigbinv nigbinv aigc bigc cigc aigsd bigsd cigsd "
     "aigs bigs cigs aigd bigd cigd dlcig dlcigd nigc poxedge pigcd ntox toxref vfbsdoff tvfbsdoff"),
    ("layout stress effect, which the model leaves out",
     "saref sbref wlod ku0 kvsat kvth0 tku0 llodku0 wlodku0 llodvth wlodvth lku0 wku0 pku0 lkvth0 wkvth0 pkvth0 "
     "stk2 lodk2 steta0 lodeta0"),
    ("body-resistance network, off with rbodymod at 0",
     "rbpb rbpd rbps rbdb rbsb gbmin rbps0 rbpsl rbpsw rbpsnf rbpd0 rbpdl rbpdw rbpdnf rbpbx0 rbpbxl rbpbxw "
     "rbpbxnf rbpby0 rbpbyl rbpbyw rbpbynf rbsbx0 rbsby0 rbdbx0 rbdby0 rbsdbxl rbsdbxw rbsdbxnf rbsdbyl rbsdbyw "
     "rbsdbynf"),
    ("gate resistance, off with rgatemod at 0", "rshg xrcrg1 xrcrg2 xgw xgl ngcon"),
    ("diffusion layout dimensions, which the model leaves out", "dmcg dmdg dmcgt dmci"),
    ("bias-dependent source and drain resistors of rdsmod 1, which luprox fixes at 0", "rdw rdwmin rsw rswmin"),
    ("flat-band voltage of capmod 0, which luprox fixes at 2", "vfbcv"),
]
NOT_READ_REASON = {name: reason for reason, names in NOT_READ for name in names.split()}


class KitStructureError(Exception):
    """A failure that ends the run with a message."""


class Expression(str):
    """A {expression} value of a card, before ngspice evaluates it."""


class Evaluated(float):
    """A value as showmod prints it, or one derived from such a value."""


def progress(message):
    print(message, flush=True)


# --- the kit -------------------------------------------------------------------------------------------------------

def kit_paths(pdk_root):
    """The library file of the kit under pdk_root; fails when it is missing."""
    if not pdk_root:
        raise KitStructureError("PDK_ROOT is not set")
    library = os.path.join(pdk_root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(library):
        raise KitStructureError(f"no kit library at {library}")
    return library


def tt_section(library):
    """The tt section's .param lines and included files, with the files as absolute paths."""
    params, includes = [], []
    inside = closed = False
    with open(library, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            head = text.lower()
            if not inside:
                inside = head == ".lib tt"
                continue
            if head.startswith(".endl"):
                closed = True
                break
            if not text or text.startswith("*"):
                continue
            if head.startswith(".param"):
                params.append(text)
            elif head.startswith(".include"):
                path = text.split(None, 1)[1].strip().strip("\"'")
                includes.append(os.path.normpath(os.path.join(os.path.dirname(library), path)))
            else:
                raise KitStructureError(f"{library}:{number}: unexpected line in the tt section: {text}")
    if not closed:
        raise KitStructureError(f"{library}: no complete tt section")
    for path in includes:
        if not os.path.isfile(path):
            raise KitStructureError(f"the tt section includes {path}, which is missing")
    return params, includes


def showmod_deck(params, includes, device, names):
    """A deck with one instance per luprox length that asks ngspice for the named values of the bin each one uses."""
    spec = DEVICES[device]
    lines = ["* luprox bins of " + spec["subcircuit"], *params]
    lines += [f'.include "{path}"' for path in includes]
    lines += ["vg g 0 0.9", "vd d 0 0.9"]
    for index, length in enumerate(LENGTHS):
        lines.append(f"x{index} d g 0 0 {spec['subcircuit']} l={length} w={spec['width']} ad={spec['area']} "
                     f"as={spec['area']} pd={spec['perimeter']} ps={spec['perimeter']}")
    lines += [".control", "op"]
    for index in range(len(LENGTHS)):
        lines.append(f"showmod m.x{index}.m{spec['subcircuit']} : {' '.join(names)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


MODEL_LINE = re.compile(r"^\s*model\s+x(\d+):(\S+)\s*$")


def parse_showmod(output):
    """showmod's blocks by instance index, each (model, {name: printed value})."""
    blocks, current = {}, None
    for line in output.splitlines():
        match = MODEL_LINE.match(line)
        if match is not None:
            current = {}
            blocks[int(match.group(1))] = (match.group(2).lower(), current)
            continue
        if current is None:
            continue
        words = line.split()
        if len(words) == 2:
            current[words[0].lower()] = words[1]
        elif current:
            current = None
    return blocks


def showmod_number(text):
    """A value as showmod prints it; None for its marks of an unknown or unreadable name."""
    try:
        number = float(text)
    except (TypeError, ValueError):
        return None
    return number if math.isfinite(number) else None


def parse_bins(output, device):
    """The model ngspice names for each instance, in the order of LENGTHS."""
    blocks = parse_showmod(output)
    bins = []
    for index, length in enumerate(LENGTHS):
        if index not in blocks:
            raise KitStructureError(f"{device}: ngspice reports no bin for l = {length} um")
        bins.append(blocks[index][0])
    return bins


def run_ngspice(deck, device):
    """ngspice's output for a deck, run in a scratch folder."""
    with tempfile.TemporaryDirectory(prefix="kit_structure_") as folder:
        with open(os.path.join(folder, "deck.sp"), "w", encoding="utf-8") as handle:
            handle.write(deck)
        with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
            handle.write("set num_threads=1\nset numdgt=16\n")
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise KitStructureError(f"{device}: ngspice did not run: {error}") from error
        if result.returncode != 0:
            raise KitStructureError(f"{device}: ngspice exited with {result.returncode}: {result.stderr[-2000:]}")
        return result.stdout


def ask_bins(params, includes, device):
    return parse_bins(run_ngspice(showmod_deck(params, includes, device, BIN_LIMITS), device), device)


def expression_names(cards):
    """Names that some card gives as an {expression}, in card order."""
    names = {}
    for _, values in cards:
        for name, value in values.items():
            if isinstance(value, Expression):
                names[name] = True
    return list(names)


def evaluate(cards, bins, output, device):
    """The cards with every {expression} replaced by the value showmod prints for its bin; fails for a name that
    showmod gives no number for."""
    blocks = parse_showmod(output)
    evaluated = []
    for model, values in cards:
        names = expression_names([(model, values)])
        if not names:
            evaluated.append((model, values))
            continue

        # Read the bin from the first instance that uses it
        index = bins.index(model)
        if index not in blocks or blocks[index][0] != model:
            raise KitStructureError(f"{device}: showmod reports no values of {model} for instance x{index}")
        printed = blocks[index][1]
        values = dict(values)
        for name in names:
            number = showmod_number(printed.get(name))
            if number is None:
                raise KitStructureError(f"{device}: showmod of {model} gives no value for {name} = {values[name]} "
                                        f"(printed {printed.get(name, 'nothing')})")
            values[name] = Evaluated(number)
        evaluated.append((model, values))
    return evaluated


def ask_values(params, includes, device, bins, cards):
    """The cards with their {expression} values evaluated by ngspice."""
    names = expression_names(cards)
    if not names:
        return cards
    progress(f"{device}: asking ngspice showmod for {len(names)} names given as expressions: {' '.join(names)}")
    output = run_ngspice(showmod_deck(params, includes, device, names), device)
    return evaluate(cards, bins, output, device)


# --- the cards ----------------------------------------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")
PAIR = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")


def parse_value(text):
    """A number with an optional SPICE scale, or an Expression; None when it is neither."""
    if text.startswith("{"):
        return Expression(text)
    match = NUMBER.match(text)
    if match is None:
        return None
    number, suffix = float(match.group(1)), match.group(2).lower()
    if not suffix:
        return number
    for name in sorted(SUFFIXES, key=len, reverse=True):
        if suffix.startswith(name):
            return number * SUFFIXES[name]
    return None


def parse_pairs(text, where):
    """The name = value pairs of one card line; fails unless the whole line is such pairs."""
    pairs, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = PAIR.match(text, position)
        if match is None:
            raise KitStructureError(f"{where}: cannot read '{text[position:].strip()}' as name = value")
        value = parse_value(match.group(2))
        if value is None:
            raise KitStructureError(f"{where}: cannot read the value '{match.group(2)}' of {match.group(1)}")
        pairs.append((match.group(1).lower(), value))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    return pairs


def read_card(lines, model, where):
    """Values of the .model card named model in lines, by lower-case name, in card order; None when absent."""
    values, inside = {}, False
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if "$" in text:
            text = text[:text.index("$")].rstrip()
        head = text.lower()
        if head.startswith(".model"):
            if inside:
                break
            words = head.split()
            if len(words) < 3:
                raise KitStructureError(f"{where}:{number}: a .model line without a name and type")
            if words[1] == model:
                if words[2] not in ("nmos", "pmos"):
                    raise KitStructureError(f"{where}:{number}: {model} is a {words[2]}, not a MOS card")
                inside = True
                rest = text.split(None, 3)[3] if len(words) > 3 else ""
                for name, value in parse_pairs(rest.strip("() "), f"{where}:{number}"):
                    values[name] = value
            continue
        if not inside or not text or text.startswith("*"):
            continue
        if not text.startswith("+"):
            break
        for name, value in parse_pairs(text[1:], f"{where}:{number}"):
            values[name] = value
    return values if inside else None


def find_card(includes, model):
    """The card of a bin, from the first included file that holds it."""
    for path in includes:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
        if re.search(r"^\s*\.model\s+" + re.escape(model) + r"\s", text, re.M | re.I) is None:
            continue
        card = read_card(text.splitlines(), model, path)
        if card is not None:
            return card
    raise KitStructureError(f"no file of the tt section holds the card {model}")


# --- the decisions ------------------------------------------------------------------------------------------------

def parameter_table(luprox):
    """The model's parameter table, from luprox parameters --json."""
    try:
        result = subprocess.run([luprox, "parameters", "--json"], capture_output=True, text=True, timeout=120)
    except OSError as error:
        raise KitStructureError(f"cannot run {luprox}: {error}") from error
    if result.returncode != 0:
        raise KitStructureError(f"luprox parameters failed with {result.returncode}: {result.stderr.strip()}")
    try:
        return json.loads(result.stdout)["parameters"]
    except (ValueError, KeyError) as error:
        raise KitStructureError(f"luprox parameters --json wrote no parameter table: {error}") from error


def same(a, b):
    # Compare a value from showmod at the six significant digits it prints, because a value that equals its default
    # in ngspice would otherwise differ from it by the rounding of the print.
    if isinstance(a, Evaluated) or isinstance(b, Evaluated):
        return float(f"{a:.6g}") == float(f"{b:.6g}")
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=0.0)


def classify(name, table_names):
    """('table', name), ('binning', base) or ('not read', reason) for a card name; fails for an unknown one."""
    if name in NOT_READ_REASON:
        return "not read", NOT_READ_REASON[name]
    if name in table_names:
        return "table", name
    if name[0] in "lwp" and len(name) > 1:
        base = name[1:]
        if base in table_names:
            return "binning", base
        if base in NOT_READ_REASON:
            return "not read", NOT_READ_REASON[base]
    raise KitStructureError(f"the card name {name} is neither a parameter of the model nor of a known kind it "
                            f"leaves out")


class Card:
    """One card's values with the table's defaults behind them, for one type."""

    def __init__(self, values, defaults, kind):
        self.values, self.defaults, self.kind = values, defaults, kind

    def given(self, name):
        return name in self.values

    def value(self, name):
        """The card's value, or what bsim4v5 takes when it is not given."""
        if name in self.values:
            return self.values[name]
        return self.default(name)

    def default(self, name):
        """What bsim4v5 takes for name when this card leaves it out."""
        if self.defaults.get(name) is not None:
            return self.defaults[name]
        return self.derived(name)

    def derived(self, name):
        """bsim4v5's value for a parameter whose default comes from the card's other values."""
        if name in FOLLOWS:
            return self.value(FOLLOWS[name])
        if name in ("lambda", "vtl"):
            return 0.0
        if name in ("toxm", "toxp"):
            return self.arithmetic(lambda toxe, dtox: toxe - (dtox if name == "toxp" else 0.0), "toxe", "dtox")
        if name in ("cgso", "cgdo"):
            edge = "cgsl" if name == "cgso" else "cgdl"
            if self.given("dlc") and self.value("dlc") > 0.0:
                return self.arithmetic(lambda dlc, edge, coxe: dlc * coxe - edge, "dlc", edge, "coxe")
            return self.arithmetic(lambda xj, coxe: 0.6 * xj * coxe, "xj", "coxe")
        if name == "cgbo":
            return self.arithmetic(lambda dwc, coxe: 2.0 * dwc * coxe, "dwc", "coxe")
        if name == "cf":
            return self.arithmetic(
                lambda epsrox, toxe: 2.0 * epsrox * 8.85418e-12 / 3.141592654 * math.log(1.0 + 0.4e-6 / toxe),
                "epsrox", "toxe")
        if name in ("gamma1", "gamma2"):
            doping = "ndep" if name == "gamma1" else "nsub"
            return self.arithmetic(lambda n, coxe: 5.753e-12 * math.sqrt(n) / coxe, doping, "coxe")
        if name in ("vbx", "k1", "k2", "vfb", "vth0"):
            return self.threshold(name)[name]
        raise KitStructureError(f"no rule for the default bsim4v5 derives for {name}")

    def input(self, name):
        if name == "coxe":
            return self.arithmetic(lambda epsrox, toxe: epsrox * 8.85418e-12 / toxe, "epsrox", "toxe")
        return self.value(name)

    def arithmetic(self, function, *names):
        inputs = [self.input(name) for name in names]
        result = function(*inputs)
        return Evaluated(result) if any(isinstance(value, Evaluated) for value in inputs) else result

    def threshold(self, left_out):
        """vbx, k1, k2, vfb and vth0 as bsim4v5 sets them up from this card without left_out."""
        names = ("tnom", "ndep", "phin", "xt", "nsub", "vbm", "epsrox", "toxe")
        inputs = {name: self.input(name) for name in names}
        for name in ("k1", "k2", "vfb", "vth0", "gamma1", "gamma2", "vbx"):
            if self.given(name) and name != left_out:
                inputs[name] = self.values[name]
        coxe = inputs["epsrox"] * 8.85418e-12 / inputs["toxe"]
        tnom = inputs["tnom"] + 273.15
        vtm0 = 8.617087e-5 * tnom
        eg0 = 1.16 - 7.02e-4 * tnom * tnom / (tnom + 1108.0)
        ni = 1.45e10 * (tnom / 300.15) * math.sqrt(tnom / 300.15) * math.exp(21.5565981 - eg0 / (2.0 * vtm0))
        ndep = inputs["ndep"]
        if not self.given("ndep") and "gamma1" in inputs:
            ndep = 3.01248e22 * (inputs["gamma1"] * coxe) ** 2
        phi = vtm0 * math.log(ndep / ni) + inputs["phin"] + 0.4
        vbx = inputs.get("vbx", phi - 7.7348e-4 * ndep * inputs["xt"] ** 2)
        if "k1" in inputs or "k2" in inputs:
            k1, k2 = inputs.get("k1", 0.53), inputs.get("k2", -0.0186)
        else:
            vbx_used = -vbx if vbx > 0.0 else vbx
            vbm = -inputs["vbm"] if inputs["vbm"] > 0.0 else inputs["vbm"]
            gamma1 = inputs.get("gamma1", 5.753e-12 * math.sqrt(ndep) / coxe)
            gamma2 = inputs.get("gamma2", 5.753e-12 * math.sqrt(inputs["nsub"]) / coxe)
            t1 = math.sqrt(phi - vbx_used) - math.sqrt(phi)
            t2 = math.sqrt(phi * (phi - vbm)) - phi
            k2 = (gamma1 - gamma2) * t1 / (2.0 * t2 + vbm)
            k1 = gamma2 - 2.0 * k2 * math.sqrt(phi - vbm)
        sign = 1.0 if self.kind == "nfet" else -1.0
        if "vfb" in inputs:
            vfb = inputs["vfb"]
        elif "vth0" in inputs:
            vfb = sign * inputs["vth0"] - phi - k1 * math.sqrt(phi)
        else:
            vfb = -1.0
        vth0 = inputs.get("vth0", sign * (vfb + phi + k1 * math.sqrt(phi)))
        results = {"vbx": vbx, "k1": k1, "k2": k2, "vfb": vfb, "vth0": vth0}
        if any(isinstance(value, Evaluated) for value in inputs.values()):
            return {name: Evaluated(value) for name, value in results.items()}
        return results


def set_away(card, name):
    """Why the card sets name away from its default, or None when it does not. The kit's value is compared, never
    reported."""
    value = card.values[name]
    evaluated = ", as ngspice evaluates its expression" if isinstance(value, Evaluated) else ""
    if name in ("lambda", "vtl"):
        return f"{name} is positive{evaluated}, which turns it on" if value > 0.0 else None
    default = card.default(name)
    if same(value, default):
        return None
    if card.defaults.get(name) is None:
        return f"{name} differs from the value bsim4v5 derives{evaluated}"
    return f"{name} differs from its default{evaluated}"


def decide(cards, table, kind):
    """Decision of every card name over the bins: (rows, candidates).

    rows: (name, decision, reason) in the order the names first appear; candidates: table names set away from their
    default in some bin, with the first reason found, for the effect run."""
    defaults = {entry["name"]: entry["default"][kind] for entry in table}
    table_names = set(defaults)
    order, kinds = [], {}
    for _, values in cards:
        for name in values:
            if name not in kinds:
                kinds[name] = classify(name, table_names)
                order.append(name)

    # Find where each table parameter is set, counting its binning terms and toxe's followers
    set_where, evaluated = {}, set()
    for model, values in cards:
        card = Card(values, defaults, kind)
        for name in values:
            what, target = kinds[name]
            if what == "not read":
                continue
            if isinstance(values[name], Expression):
                raise KitStructureError(f"{model}: {name} = {values[name]} has no value from ngspice")
            if isinstance(values[name], Evaluated):
                evaluated.add(name)
            if what == "table":
                why = set_away(card, name)
            else:
                suffix = ", as ngspice evaluates its expression" if isinstance(values[name], Evaluated) else ""
                why = None if values[name] == 0.0 else f"binning term {name} is not zero{suffix}"
            if why is None:
                continue
            if target in FOLLOW_TOXE:
                target, why = "toxe", f"{why}, which counts for toxe"
            set_where.setdefault(target, f"{model}: {why}")

    rows, candidates = [], {}
    for name in order:
        what, target = kinds[name]
        if what == "not read":
            rows.append((name, "not read", target))
        elif what == "binning":
            rows.append((name, f"counts as {target}", "binning term"))
        elif name in FOLLOW_TOXE:
            rows.append((name, "follows toxe", "never freed on its own"))
        elif name in SET_BY_LUPROX:
            rows.append((name, "left off", SET_BY_LUPROX[name]))
        elif name not in set_where and name in evaluated:
            rows.append((name, "left off", "at its default in every bin, as ngspice evaluates its expression"))
        elif name not in set_where:
            rows.append((name, "left off", "at its default in every bin"))
        else:
            rows.append((name, "measure", set_where[name]))
    for name, why in set_where.items():
        if name not in kinds:
            rows.append((name, "measure", why))
        if name not in SET_BY_LUPROX:
            candidates[name] = why
    return rows, candidates


# --- the measurement ----------------------------------------------------------------------------------------------

EFFECT_COLUMNS = ["name", "start", "step", "start_from", "through", "effect", "quantity", "point", "vgs", "vds", "vbs"]


def parse_effects(text, names):
    """Rows of luprox effect's CSV by name; fails when a name is missing or a row is garbled."""
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames != EFFECT_COLUMNS:
        raise KitStructureError(f"luprox effect wrote the columns {reader.fieldnames}, not {EFFECT_COLUMNS}")
    rows = {}
    for row in reader:
        try:
            row["effect"] = float(row["effect"])
        except (TypeError, ValueError) as error:
            raise KitStructureError(f"luprox effect wrote a garbled row: {row}") from error
        if not math.isfinite(row["effect"]):
            raise KitStructureError(f"luprox effect wrote a row without a finite effect: {row}")
        rows[row["name"]] = row
    missing = [name for name in names if name not in rows]
    if missing:
        raise KitStructureError(f"luprox effect reported no effect for {', '.join(missing)}")
    return rows


def run_effect(luprox, device, names, build, workers):
    """luprox effect for the names, with its progress passed through."""
    if not names:
        return {}
    command = [luprox, "effect", "--device", device, "--names", ",".join(names), "--build", os.path.abspath(build),
               "--workers", str(workers)]
    progress(f"{device}: running {' '.join(command[:3])} ... on {len(names)} names")
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, text=True, cwd=ROOT)
    except OSError as error:
        raise KitStructureError(f"cannot run {luprox}: {error}") from error
    if result.returncode != 0:
        raise KitStructureError(f"{device}: luprox effect failed with exit code {result.returncode}")
    return parse_effects(result.stdout, names)


def kept(effect):
    return effect > THRESHOLD


def where_text(row):
    if row["quantity"] == "-":
        return "no training quantity moves"
    return f"{row['quantity']} at training point {row['point']}, Vgs {row['vgs']} V, Vds {row['vds']} V, " \
           f"Vbs {row['vbs']} V"


def enablers(row):
    return [] if row["through"] == "-" else row["through"].split("+")


def settle(rows, effects, table):
    """Final decisions: (free in table order, left off {name: reason}, rows with the measured ones decided)."""
    order = [entry["name"] for entry in table]
    measured = [name for name, decision, _ in rows if decision == "measure"]
    above = {name for name in measured if kept(effects[name]["effect"])}

    # Drop a name measured through others while none of them is free, until nothing changes
    stays_off = {}
    changed = True
    while changed:
        changed = False
        for name in sorted(above):
            others = enablers(effects[name])
            if others and not any(other in above for other in others):
                above.discard(name)
                stays_off[name] = others
                changed = True

    free, left_off, settled = [], {}, []
    for name, decision, reason in rows:
        if decision != "measure":
            if decision == "left off":
                left_off[name] = reason
            elif decision == "not read":
                left_off[name] = f"not read: {reason}"
            elif decision == "follows toxe":
                left_off[name] = "follows toxe"
            settled.append((name, decision, reason))
            continue
        row = effects[name]
        text = f"effect {100.0 * row['effect']:.4g}% ({where_text(row)})"
        if enablers(row):
            text += f", measured with {' and '.join(enablers(row))} moved first"
        if name in above:
            free.append(name)
            settled.append((name, "free", f"{reason}; {text}"))
            continue
        if name in stays_off:
            others = stays_off[name]
            verb = "stays" if len(others) == 1 else "stay"
            left_off[name] = f"{text}, but {' and '.join(others)} {verb} at the default, so it cannot act"
        else:
            left_off[name] = f"{text}, not above 0.1%"
        settled.append((name, "left off", f"{reason}; {left_off[name]}"))
    free.sort(key=order.index)
    return free, left_off, settled


# --- the output ---------------------------------------------------------------------------------------------------

def toml_string(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def toml_number(value):
    return repr(float(f"{float(value):.6g}"))


def toml_list(key, names):
    """A TOML array of strings wrapped over lines."""
    lines = textwrap.wrap(", ".join(toml_string(name) for name in names), 112)
    return [f"{key} = ["] + [f"  {line}" for line in lines] + ["]"]


def toml_text(results):
    """The committed list: per device its bins, free names, measured effects and the names left off."""
    lines = ["# Generated by scripts/kit_structure.py; edit the script or its inputs, not this file. Rerun it from the",
             "# repository root after the training sweeps with", f"#   {RERUN}", "#"]
    for rule in RULES:
        lines += ["# " + line for line in textwrap.wrap(rule, 110)]
    lines += ["#", "# Defaults that bsim4v5 derives, against which a given value is compared:"]
    lines += [f"#   {rule}" for rule in DERIVED_RULES]
    lines += ["#", "# effect: the largest change of a training quantity, as a fraction of its reference value, when",
              "# the parameter moves by its scale from the fit's start, with the quantity, training point and bias.",
              ""]
    for device, result in results.items():
        lines.append(f"[{device}]")
        lines.append(f"lengths_um = [{', '.join(f'{length:g}' for length in LENGTHS)}]")
        lines.append(f"width_um = {DEVICES[device]['width']:g}")
        lines.append(f"bins = [{', '.join(toml_string(model) for model in result['bins'])}]")
        lines += toml_list("free", result["free"])
        lines += ["", f"[{device}.effect]"]
        for name, row in result["effects"].items():
            fields = [f"effect = {toml_number(row['effect'])}", f"quantity = {toml_string(row['quantity'])}"]
            if row["quantity"] != "-":
                fields += [f"point = {int(row['point'])}"]
                fields += [f"{axis} = {toml_number(row[axis])}" for axis in ("vgs", "vds", "vbs")]
            if row["through"] != "-":
                fields.append(f"through = {toml_string(row['through'])}")
            lines.append(f"{name} = {{ {', '.join(fields)} }}")
        lines += ["", f"[{device}.left_off]"]
        for name, reason in result["left_off"].items():
            lines.append(f"{name} = {toml_string(reason)}")
        lines.append("")
    return "\n".join(lines)


def report(device, result):
    spec = DEVICES[device]
    progress(f"\n{device}: bins at w = {spec['width']:g} um: " +
             ", ".join(f"{model} at l = {length:g} um" for model, length in zip(result["bins"], LENGTHS)))
    width = max(len(name) for name, _, _ in result["rows"])
    for name, decision, reason in result["rows"]:
        progress(f"  {name:<{width}}  {decision:<16}  {reason}")
    progress(f"{device}: {len(result['free'])} free: {' '.join(result['free'])}")


def structure(device, library, table, luprox, build, workers):
    """Bins, decisions and effects of one device."""
    params, includes = tt_section(library)
    progress(f"{device}: asking ngspice for the bins at l = {', '.join(f'{length:g}' for length in LENGTHS)} um")
    bins = ask_bins(params, includes, device)
    progress(f"{device}: bins {', '.join(bins)}")
    cards = []
    for model in dict.fromkeys(bins):
        card = find_card(includes, model)
        progress(f"{device}: {model} gives {len(card)} names")
        cards.append((model, card))
    cards = ask_values(params, includes, device, bins, cards)
    rows, candidates = decide(cards, table, DEVICES[device]["kind"])
    order = [entry["name"] for entry in table]
    names = sorted(candidates, key=order.index)
    effects = run_effect(luprox, device, names, build, workers)
    free, left_off, settled = settle(rows, effects, table)
    return {"bins": bins, "rows": settled, "free": free, "left_off": left_off,
            "effects": {name: effects[name] for name in names}}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build", help="build folder with the training data")
    parser.add_argument("--luprox", default=os.path.join(ROOT, "build", "cmake", "luprox"), help="luprox executable")
    parser.add_argument("--workers", type=int, default=4, help="threads of luprox effect")
    parser.add_argument("--device", choices=sorted(DEVICES), action="append", help="one device (default both)")
    parser.add_argument("--write", metavar="TOML", help="write the committed list, e.g. config/free_parameters.toml")
    arguments = parser.parse_args(argv[1:])
    devices = arguments.device or sorted(DEVICES)
    try:
        library = kit_paths(os.environ.get("PDK_ROOT", ""))
        progress("Rules:")
        for rule in RULES:
            progress(f"  {rule}")
        progress("Defaults that bsim4v5 derives:")
        for rule in DERIVED_RULES:
            progress(f"  {rule}")
        table = parameter_table(arguments.luprox)
        results = {device: structure(device, library, table, arguments.luprox, arguments.build, arguments.workers)
                   for device in devices}
        for device, result in results.items():
            report(device, result)
        if arguments.write:
            if len(devices) != len(DEVICES):
                raise KitStructureError("--write needs both devices")
            with open(arguments.write, "w", encoding="utf-8") as handle:
                handle.write(toml_text(results))
            progress(f"wrote {arguments.write}")
    except (KitStructureError, OSError) as error:
        print(f"kit_structure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
