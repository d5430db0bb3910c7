// BSIM4 v4.5 parameter table
#include "model/bsim4_parameters.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>
#include <unordered_map>

namespace luprox::bsim4 {

namespace {

constexpr double NaN = std::numeric_limits<double>::quiet_NaN();

// Both types alike
ParameterInfo same(const char* name, const char* unit, double value, Bound bound) {
  return {name, unit, value, value, bound, bound, ""};
}

// Type-dependent default, same bound
ParameterInfo typed(const char* name, const char* unit, double nmos, double pmos, Bound bound) {
  return {name, unit, nmos, pmos, bound, bound, ""};
}

// One the fit can free, in its group
ParameterInfo grouped(const char* name, const char* unit, double value, Bound bound, const char* group) {
  return {name, unit, value, value, bound, bound, group};
}

std::vector<ParameterInfo> build_table() {
  const Bound any_length{-1e-6, 1e-6};     // m, offsets such as xl
  const Bound coefficient{-1.0, 1.0};      // the size-dependence coefficients ll, lw, ...
  const Bound exponent{-10.0, 10.0};       // lln, lwn, ...
  std::vector<ParameterInfo> t = {
      // process and geometry
      same("tnom", "degC", 27.0, {-60.0, 200.0}),
      grouped("toxe", "m", 3.0e-9, {0.5e-9, 20e-9}, "oxide"),
      same("toxp", "m", NaN, {0.5e-9, 20e-9}),  // toxe - dtox
      same("toxm", "m", NaN, {0.5e-9, 20e-9}),  // toxe
      same("dtox", "m", 0.0, {-5e-9, 5e-9}),
      same("epsrox", "-", 3.9, {1.0, 30.0}),
      same("xj", "m", 1.5e-7, {1e-9, 1e-6}),
      same("ndep", "cm^-3", 1.7e17, {1e14, 1e20}),
      same("nsub", "cm^-3", 6.0e16, {1e14, 1e20}),
      same("nsd", "cm^-3", 1.0e20, {1e17, 1e22}),
      grouped("ngate", "cm^-3", 0.0, {0.0, 1e25}, "oxide"),
      same("phin", "V", 0.0, {-1.0, 1.0}),
      same("gamma1", "V^0.5", NaN, {0.0, 5.0}),  // from ndep
      same("gamma2", "V^0.5", NaN, {0.0, 5.0}),  // from nsub
      same("vbx", "V", NaN, {-10.0, 10.0}),      // from phi, ndep and xt
      same("vbm", "V", -3.0, {-10.0, 10.0}),
      same("xt", "m", 1.55e-7, {0.0, 1e-5}),
      same("binunit", "-", 1.0, {0.0, 2.0}),
      grouped("lint", "m", 0.0, {-5e-8, 7e-8}, "charge"),  // held at dlc
      same("ll", "m^lln", 0.0, coefficient),
      same("lln", "-", 1.0, exponent),
      same("lw", "m^lwn", 0.0, coefficient),
      same("lwn", "-", 1.0, exponent),
      same("lwl", "m^(lln+lwn)", 0.0, coefficient),
      same("llc", "m^lln", NaN, coefficient),         // ll
      same("lwc", "m^lwn", NaN, coefficient),         // lw
      same("lwlc", "m^(lln+lwn)", NaN, coefficient),  // lwl
      grouped("wint", "m", 0.0, {-5e-8, 5e-8}, "width"),
      same("wl", "m^wln", 0.0, coefficient),
      same("wln", "-", 1.0, exponent),
      same("ww", "m^wwn", 0.0, coefficient),
      same("wwn", "-", 1.0, exponent),
      same("wwl", "m^(wln+wwn)", 0.0, coefficient),
      same("wlc", "m^wln", NaN, coefficient),         // wl
      same("wwc", "m^wwn", NaN, coefficient),         // ww
      same("wwlc", "m^(wln+wwn)", NaN, coefficient),  // wwl
      same("xl", "m", 0.0, any_length),
      same("xw", "m", 0.0, any_length),
      grouped("dlc", "m", NaN, {-5e-8, 7e-8}, "charge"),  // lint; L - 2 dlc stays above zero at 0.15 um
      grouped("dwc", "m", NaN, {-5e-8, 5e-8}, "charge"),    // wint
      same("dwj", "m", NaN, {-1e-7, 1e-7}),                 // dwc

      // threshold and body effect
      {"vth0", "V", NaN, NaN, {0.0, 1.5}, {-1.5, 0.0}, "threshold"},  // from vfb, phi and k1
      same("vfb", "V", NaN, {-3.0, 3.0}),                                    // from vth0, or -1
      grouped("k1", "V^0.5", NaN, {0.0, 3.0}, "threshold"),                // from gamma1, gamma2
      grouped("k2", "-", NaN, {-1.0, 1.0}, "threshold"),
      grouped("k3", "-", 80.0, {-1000.0, 1000.0}, "width"),
      grouped("k3b", "1/V", 0.0, {-100.0, 100.0}, "width"),
      grouped("w0", "m", 2.5e-6, {0.0, 1e-4}, "width"),
      grouped("lpe0", "m", 1.74e-7, {-5e-8, 1e-5}, "threshold"),
      grouped("lpeb", "m", 0.0, {-5e-8, 1e-5}, "threshold"),
      grouped("dvt0", "-", 2.2, {0.0, 100.0}, "threshold"),
      grouped("dvt1", "-", 0.53, {0.0, 10.0}, "threshold"),
      grouped("dvt2", "1/V", -0.032, {-1.0, 1.0}, "threshold"),
      // the narrow-width term can raise or lower the threshold
      grouped("dvt0w", "-", 0.0, {-100.0, 100.0}, "width"),
      grouped("dvt1w", "1/m", 5.3e6, {0.0, 1e9}, "width"),
      grouped("dvt2w", "1/V", -0.032, {-1.0, 1.0}, "width"),
      same("dvtp0", "m", 0.0, {0.0, 1e-5}),
      same("dvtp1", "1/V", 0.0, {0.0, 100.0}),
      grouped("dsub", "-", NaN, {0.0, 3.0}, "threshold"),  // drout
      grouped("drout", "-", 0.56, {0.0, 10.0}, "output"),
      grouped("eta0", "-", 0.08, {0.0, 1.0}, "threshold"),
      // etab moves the DIBL coefficient eta0 + etab Vbs with body bias; the pfet fit
      // with the range [-5, 5] ended at etab = 5 and eta0 = 0, and that card stopped
      // the transient solver (design review K11)
      grouped("etab", "1/V", -0.07, {-1.0, 0.0}, "threshold"),

      // subthreshold
      grouped("voff", "V", -0.08, {-1.0, 1.0}, "subthreshold"),
      grouped("voffl", "V m", 0.0, {-1e-7, 1e-7}, "subthreshold"),
      grouped("nfactor", "-", 1.0, {0.1, 5.0}, "subthreshold"),
      grouped("cdsc", "F/m^2", 2.4e-4, {0.0, 0.01}, "subthreshold"),
      grouped("cdscb", "F/(V m^2)", 0.0, {-0.01, 0.01}, "subthreshold"),
      grouped("cdscd", "F/(V m^2)", 0.0, {-0.1, 1.0}, "subthreshold"),
      // a negative cit would take the subthreshold slope below the ideal one
      grouped("cit", "F/m^2", 0.0, {0.0, 0.01}, "subthreshold"),
      grouped("minv", "-", 0.0, {-10.0, 10.0}, "subthreshold"),
      same("tvoff", "1/K", 0.0, {-1.0, 1.0}),

      // mobility (mobmod 0 defaults)
      // the low-field mobility stays below the bulk mobility of electrons and holes
      {"u0", "m^2/(V s)", 0.067, 0.025, {1e-3, 0.14}, {1e-3, 0.05}, "mobility"},
      // ua and ub only degrade the mobility, so that u0 cannot be traded against a negative one
      grouped("ua", "m/V", 1.0e-9, {-2e-9, 1e-7}, "mobility"),
      grouped("ub", "(m/V)^2", 1.0e-19, {0.0, 1e-16}, "mobility"),
      grouped("uc", "m/V^2", -0.0465e-9, {-1e-7, 1e-7}, "mobility"),
      grouped("ud", "m^-2", 1.0e14, {0.0, 1e16}, "mobility"),
      same("up", "-", 0.0, {-10.0, 10.0}),
      same("lp", "m", 1.0e-8, {1e-10, 1e-5}),
      typed("eu", "-", 1.67, 1.0, {0.0, 10.0}),  // read by mobmod 2 only

      // saturation, bulk charge, output resistance
      grouped("vsat", "m/s", 8.0e4, {1e4, 3e5}, "saturation"),
      grouped("a0", "-", 1.0, {0.0, 10.0}, "saturation"),
      grouped("ags", "1/V", 0.0, {-1.0, 10.0}, "saturation"),
      same("a1", "1/V", 0.0, {-10.0, 10.0}),
      // bsim4v5 clamps a2 to 0.01 to 1
      grouped("a2", "-", 1.0, {0.01, 1.0}, "saturation"),
      grouped("b0", "m", 0.0, {-5e-7, 5e-7}, "saturation"),
      grouped("b1", "m", 0.0, {-1e-5, 1e-5}, "saturation"),
      grouped("keta", "1/V", -0.047, {-1.0, 1.0}, "saturation"),
      grouped("dwg", "m/V", 0.0, {-2e-8, 2e-8}, "mobility"),
      grouped("dwb", "m/V^0.5", 0.0, {-2e-8, 2e-8}, "body"),
      same("delta", "V", 0.01, {0.0, 1.0}),
      grouped("pclm", "-", 1.3, {1e-4, 50.0}, "output"),
      grouped("pdiblc1", "-", 0.39, {0.0, 10.0}, "output"),
      grouped("pdiblc2", "-", 0.0086, {0.0, 1.0}, "output"),
      grouped("pdiblcb", "1/V", 0.0, {-5.0, 5.0}, "output"),
      same("fprout", "V/m^0.5", 0.0, {0.0, 1e3}),
      same("pdits", "1/V", 0.0, {0.0, 10.0}),
      same("pditsd", "1/V", 0.0, {0.0, 10.0}),
      same("pditsl", "1/m", 0.0, {0.0, 1e8}),
      grouped("pscbe1", "V/m", 4.24e8, {0.0, 1e11}, "output"),
      grouped("pscbe2", "m/V", 1.0e-5, {0.0, 1.0}, "output"),
      same("pvag", "-", 0.0, {-10.0, 50.0}),
      same("lambda", "-", NaN, {0.0, 1e-8}),  // velocity overshoot only when given and positive
      same("vtl", "m/s", NaN, {0.0, 1e6}),    // source-end velocity limit only when given and positive
      same("lc", "m", 5.0e-9, {0.0, 1e-6}),
      same("xn", "-", 3.0, {0.0, 100.0}),

      // series resistance
      grouped("rdsw", "ohm um", 200.0, {1.0, 1e5}, "series"),
      same("rdswmin", "ohm um", 0.0, {0.0, 1e5}),
      grouped("prwg", "1/V", 1.0, {0.0, 50.0}, "series"),
      grouped("prwb", "1/V^0.5", 0.0, {-10.0, 10.0}, "series"),
      same("wr", "-", 1.0, {0.0, 2.0}),
      grouped("rsh", "ohm/sq", 0.0, {0.0, 1e4}, "series"),

      // substrate current, GIDL and GISL
      grouped("alpha0", "A m/V", 0.0, {0.0, 1e-4}, "output"),
      grouped("alpha1", "A/V", 0.0, {0.0, 10.0}, "output"),
      grouped("beta0", "V", 0.0, {0.0, 100.0}, "output"),
      grouped("agidl", "1/ohm", 0.0, {0.0, 1.0}, "leakage"),
      grouped("bgidl", "V/m", 2.3e9, {0.0, 1e11}, "leakage"),
      grouped("cgidl", "V^3", 0.5, {0.0, 100.0}, "leakage"),
      grouped("egidl", "V", 0.8, {-2.0, 5.0}, "leakage"),

      // temperature
      grouped("kt1", "V", -0.11, {-1.5, 0.5}, "temperature"),
      same("kt1l", "V m", 0.0, {-1e-6, 1e-6}),
      grouped("kt2", "-", 0.022, {-1.0, 1.0}, "temperature"),
      grouped("ute", "-", -1.5, {-3.0, -0.5}, "temperature"),
      grouped("ua1", "m/V", 1.0e-9, {-1e-8, 1e-8}, "temperature"),
      grouped("ub1", "(m/V)^2", -1.0e-18, {-1e-17, 1e-17}, "temperature"),
      grouped("uc1", "m/V^2", -0.056e-9, {-1e-9, 1e-9}, "temperature"),
      same("ud1", "m^-2", 0.0, {-1e20, 1e20}),
      grouped("at", "m/s", 3.3e4, {0.0, 3e5}, "temperature"),
      same("prt", "ohm um", 0.0, {-1e4, 1e4}),

      // charge and overlap
      grouped("cgso", "F/m", NaN, {0.0, 1e-8}, "charge"),  // dlc*coxe - cgsl, or 0.6*xj*coxe
      grouped("cgdo", "F/m", NaN, {0.0, 1e-8}, "charge"),  // dlc*coxe - cgdl, or 0.6*xj*coxe
      // the gate-bulk overlap of a C-V width offset of up to 12 nm at each edge, 2 dwc coxe
      grouped("cgbo", "F/m", NaN, {0.0, 2e-10}, "charge"),
      grouped("cgsl", "F/m", 0.0, {0.0, 1e-8}, "charge"),
      grouped("cgdl", "F/m", 0.0, {0.0, 1e-8}, "charge"),
      same("ckappas", "V", 0.6, {0.0, 10.0}),
      same("ckappad", "V", NaN, {0.0, 10.0}),               // ckappas
      grouped("cf", "F/m", NaN, {0.0, 1e-8}, "charge"),  // fringing from toxe
      same("clc", "m", 1.0e-7, {0.0, 1e-5}),
      same("cle", "-", 0.6, {0.0, 10.0}),
      same("xpart", "-", 0.0, {0.0, 1.0}),
      grouped("voffcv", "V", 0.0, {-0.5, 0.5}, "charge"),
      grouped("noff", "-", 1.0, {0.5, 4.0}, "charge"),
      grouped("acde", "m/V", 1.0, {0.01, 10.0}, "charge"),
      grouped("moin", "-", 15.0, {5.0, 30.0}, "charge"),

      // source junction
      // cjs, cjsws, jss and rdsw stay above zero, where their terms switch off with no slope
      grouped("cjs", "F/m^2", 5.0e-4, {1e-5, 0.01}, "junction"),
      grouped("mjs", "-", 0.5, {0.1, 0.9}, "junction"),
      grouped("pbs", "V", 1.0, {0.4, 1.5}, "junction"),
      grouped("cjsws", "F/m", 5.0e-10, {1e-12, 1e-8}, "junction"),
      grouped("mjsws", "-", 0.33, {0.05, 0.9}, "junction"),
      grouped("pbsws", "V", 1.0, {0.2, 1.5}, "junction"),
      grouped("cjswgs", "F/m", NaN, {0.0, 1e-8}, "junction"),  // cjsws
      grouped("mjswgs", "-", NaN, {0.05, 0.9}, "junction"),   // mjsws
      grouped("pbswgs", "V", NaN, {0.2, 1.5}, "junction"),     // pbsws
      grouped("jss", "A/m^2", 1.0e-4, {1e-9, 1.0}, "leakage"),
      grouped("jsws", "A/m", 0.0, {0.0, 1e-3}, "leakage"),
      same("jswgs", "A/m", 0.0, {0.0, 1e-3}),
      grouped("njs", "-", 1.0, {0.8, 2.0}, "leakage"),
      grouped("xtis", "-", 3.0, {1.0, 10.0}, "junction temperature"),
      same("ijthsfwd", "A", 0.1, {1e-15, 10.0}),
      same("ijthsrev", "A", 0.1, {1e-15, 10.0}),
      same("xjbvs", "-", 1.0, {0.0, 10.0}),
      same("bvs", "V", 10.0, {0.1, 100.0}),

      // drain junction: each not given takes its source twin's value
      same("cjd", "F/m^2", NaN, {0.0, 0.1}),
      same("mjd", "-", NaN, {0.0, 0.99}),
      same("pbd", "V", NaN, {0.1, 5.0}),
      same("cjswd", "F/m", NaN, {0.0, 1e-8}),
      same("mjswd", "-", NaN, {0.0, 0.99}),
      same("pbswd", "V", NaN, {0.1, 5.0}),
      same("cjswgd", "F/m", NaN, {0.0, 1e-8}),
      same("mjswgd", "-", NaN, {0.0, 0.99}),
      same("pbswgd", "V", NaN, {0.1, 5.0}),
      same("jsd", "A/m^2", NaN, {0.0, 1.0}),
      same("jswd", "A/m", NaN, {0.0, 1e-3}),
      same("jswgd", "A/m", NaN, {0.0, 1e-3}),
      same("njd", "-", NaN, {0.1, 10.0}),
      same("xtid", "-", NaN, {0.0, 20.0}),
      same("ijthdfwd", "A", NaN, {1e-15, 10.0}),
      same("ijthdrev", "A", NaN, {1e-15, 10.0}),
      same("xjbvd", "-", NaN, {0.0, 10.0}),
      same("bvd", "V", NaN, {0.1, 100.0}),

      // junction temperature
      grouped("tpb", "V/K", 0.0, {-5e-3, 5e-3}, "junction temperature"),
      grouped("tcj", "1/K", 0.0, {-0.01, 0.01}, "junction temperature"),
      grouped("tpbsw", "V/K", 0.0, {-5e-3, 5e-3}, "junction temperature"),
      grouped("tcjsw", "1/K", 0.0, {-0.01, 0.01}, "junction temperature"),
      grouped("tpbswg", "V/K", 0.0, {-5e-3, 5e-3}, "junction temperature"),
      grouped("tcjswg", "1/K", 0.0, {-0.01, 0.01}, "junction temperature"),

      // trap-assisted tunnelling leakage
      same("jtss", "A/m^2", 0.0, {0.0, 1.0}),
      same("jtsd", "A/m^2", NaN, {0.0, 1.0}),
      same("jtssws", "A/m", 0.0, {0.0, 1e-3}),
      same("jtsswd", "A/m", NaN, {0.0, 1e-3}),
      same("jtsswgs", "A/m", 0.0, {0.0, 1e-3}),
      same("jtsswgd", "A/m", NaN, {0.0, 1e-3}),
      same("njts", "-", 20.0, {0.1, 100.0}),
      same("njtssw", "-", 20.0, {0.1, 100.0}),
      same("njtsswg", "-", 20.0, {0.1, 100.0}),
      same("xtss", "-", 0.02, {0.0, 10.0}),
      same("xtsd", "-", NaN, {0.0, 10.0}),
      same("xtssws", "-", 0.02, {0.0, 10.0}),
      same("xtsswd", "-", NaN, {0.0, 10.0}),
      same("xtsswgs", "-", 0.02, {0.0, 10.0}),
      same("xtsswgd", "-", NaN, {0.0, 10.0}),
      same("tnjts", "-", 0.0, {-10.0, 10.0}),
      same("tnjtssw", "-", 0.0, {-10.0, 10.0}),
      same("tnjtsswg", "-", 0.0, {-10.0, 10.0}),
      same("vtss", "V", 10.0, {0.0, 100.0}),
      same("vtsd", "V", NaN, {0.0, 100.0}),
      same("vtssws", "V", 10.0, {0.0, 100.0}),
      same("vtsswd", "V", NaN, {0.0, 100.0}),
      same("vtsswgs", "V", 10.0, {0.0, 100.0}),
      same("vtsswgd", "V", NaN, {0.0, 100.0}),
  };

  // The names must follow the index enum exactly
#define LUPROX_BSIM4_NAME_STRING(name) #name,
  static const char* const names[] = {LUPROX_BSIM4_PARAMETER_NAMES(LUPROX_BSIM4_NAME_STRING)};
#undef LUPROX_BSIM4_NAME_STRING
  if (t.size() != static_cast<std::size_t>(P::count)) {
    throw std::logic_error("bsim4 parameter table has " + std::to_string(t.size()) + " entries, the index enum " +
                           std::to_string(P::count));
  }
  for (std::size_t i = 0; i < t.size(); ++i) {
    if (std::string_view(t[i].name) != names[i]) {
      throw std::logic_error(std::string("bsim4 parameter table entry ") + t[i].name + " stands where the enum has " +
                             names[i]);
    }
  }
  return t;
}

std::string lower(std::string_view text) {
  std::string out(text);
  std::transform(out.begin(), out.end(), out.begin(), [](unsigned char c) { return std::tolower(c); });
  return out;
}

const std::unordered_map<std::string, int>& name_index() {
  static const std::unordered_map<std::string, int> map = [] {
    std::unordered_map<std::string, int> m;
    const auto& table = parameter_table();
    for (int i = 0; i < static_cast<int>(table.size()); ++i) m.emplace(table[i].name, i);
    return m;
  }();
  return map;
}

}  // namespace

const std::vector<ParameterInfo>& parameter_table() {
  static const std::vector<ParameterInfo> table = build_table();
  return table;
}

int parameter_count() { return static_cast<int>(parameter_table().size()); }

int find_parameter(std::string_view name) {
  const auto& map = name_index();
  auto it = map.find(lower(name));
  return it == map.end() ? -1 : it->second;
}

int parameter_index(std::string_view name, std::string_view where) {
  int index = find_parameter(name);
  if (index < 0) {
    std::string message = "unknown BSIM4 parameter '" + std::string(name) + "'";
    if (!where.empty()) message += " in " + std::string(where);
    throw std::invalid_argument(message);
  }
  return index;
}

double default_value(const ParameterInfo& info, Kind kind) {
  return kind == Kind::nfet ? info.nmos_default : info.pmos_default;
}

const Bound& bound(const ParameterInfo& info, Kind kind) {
  return kind == Kind::nfet ? info.nmos_bound : info.pmos_bound;
}

std::vector<double> default_values(Kind kind) {
  const auto& table = parameter_table();
  std::vector<double> values(table.size());
  for (std::size_t i = 0; i < table.size(); ++i) values[i] = default_value(table[i], kind);
  return values;
}

namespace {

// The free list of each type, in table order. It must equal the list that scripts/kit_structure.py writes
// to config/free_parameters.toml from the kit's cards, which a test checks.
const char* const nfet_free[] = {
    "toxe", "lint", "wint", "dlc", "dwc", "vth0", "k1", "k2", "k3", "k3b", "w0", "lpe0", "lpeb", "dvt0", "dsub",
    "drout", "eta0", "etab", "voff", "voffl", "nfactor", "cdsc", "cdscd", "u0", "ua", "ub", "uc", "ud", "vsat",
    "a0", "ags", "a2", "keta", "pclm", "pdiblc1", "pdiblc2", "pdiblcb", "pscbe1", "pscbe2", "rdsw", "prwg", "rsh",
    "alpha0", "alpha1", "beta0", "kt1", "kt2", "ute", "ua1", "ub1", "uc1", "at", "cgso", "cgdo", "cgbo", "cf",
    "voffcv", "noff", "moin", "cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs", "jss",
    "jsws", "njs", "xtis", "tpb", "tcj", "tcjsw"};
const char* const pfet_free[] = {
    "toxe", "ngate", "lint", "wint", "dlc", "dwc", "vth0", "k1", "k2", "k3", "k3b", "w0", "lpe0", "dvt0", "dvt1",
    "dvt2", "dsub", "drout", "eta0", "etab", "voff", "nfactor", "cdsc", "cdscb", "cit", "u0", "ua", "ub", "uc",
    "ud", "vsat", "a0", "ags", "a2", "b0", "b1", "keta", "dwg", "dwb", "pclm", "pdiblc1", "pdiblc2", "pdiblcb",
    "pscbe1", "pscbe2", "rdsw", "prwg", "prwb", "rsh", "alpha0", "alpha1", "beta0", "agidl", "bgidl", "cgidl",
    "egidl", "kt1", "kt2", "ute", "ua1", "ub1", "uc1", "at", "cgso", "cgdo", "cgsl", "cgdl", "cf", "voffcv", "noff",
    "moin", "cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs", "jss", "jsws", "njs",
    "xtis", "tpb", "tcj", "tpbsw", "tcjsw", "tcjswg"};

template <std::size_t N>
std::vector<int> free_list(const char* const (&names)[N]) {
  std::vector<int> out;
  for (const char* name : names) {
    const int index = parameter_index(name, "the free list");
    if (std::string_view(parameter_table()[index].group).empty())
      throw std::logic_error(std::string("the free list holds ") + name + ", which has no group of the fit");
    out.push_back(index);
  }
  std::sort(out.begin(), out.end());
  if (std::adjacent_find(out.begin(), out.end()) != out.end())
    throw std::logic_error("the free list holds a parameter twice");
  return out;
}

}  // namespace

const std::vector<int>& free_parameters(Kind kind) {
  static const std::vector<int> nfet = free_list(nfet_free), pfet = free_list(pfet_free);
  return kind == Kind::nfet ? nfet : pfet;
}

bool is_free(int parameter, Kind kind) {
  const auto& list = free_parameters(kind);
  return std::binary_search(list.begin(), list.end(), parameter);
}

const std::vector<Selector>& fixed_selectors() {
  static const std::vector<Selector> list = {
      {"mobmod", 0},  {"capmod", 2},   {"rdsmod", 0},   {"diomod", 1},  {"tempmod", 0},
      {"igcmod", 0},  {"igbmod", 0},   {"rbodymod", 0}, {"rgatemod", 0}, {"trnqsmod", 0},
      {"acnqsmod", 0}, {"permod", 1},  {"geomod", 0},   {"rgeomod", 0}, {"wpemod", 0},
      {"paramchk", 1}, {"tnoimod", 0},
  };
  return list;
}

}  // namespace luprox::bsim4
