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
  return {name, unit, value, value, bound, bound, false, ""};
}

// Type-dependent default, same bound
ParameterInfo typed(const char* name, const char* unit, double nmos, double pmos, Bound bound) {
  return {name, unit, nmos, pmos, bound, bound, false, ""};
}

ParameterInfo free_same(const char* name, const char* unit, double value, Bound bound, const char* group) {
  return {name, unit, value, value, bound, bound, true, group};
}

std::vector<ParameterInfo> build_table() {
  const Bound any_length{-1e-6, 1e-6};     // m, offsets such as lint or xl
  const Bound coefficient{-1.0, 1.0};      // the size-dependence coefficients ll, lw, ...
  const Bound exponent{-10.0, 10.0};       // lln, lwn, ...
  std::vector<ParameterInfo> t = {
      // process and geometry
      same("tnom", "degC", 27.0, {-60.0, 200.0}),
      same("toxe", "m", 3.0e-9, {0.5e-9, 20e-9}),
      same("toxp", "m", NaN, {0.5e-9, 20e-9}),  // toxe - dtox
      same("toxm", "m", NaN, {0.5e-9, 20e-9}),  // toxe
      same("dtox", "m", 0.0, {-5e-9, 5e-9}),
      same("epsrox", "-", 3.9, {1.0, 30.0}),
      same("xj", "m", 1.5e-7, {1e-9, 1e-6}),
      same("ndep", "cm^-3", 1.7e17, {1e14, 1e20}),
      same("nsub", "cm^-3", 6.0e16, {1e14, 1e20}),
      same("nsd", "cm^-3", 1.0e20, {1e17, 1e22}),
      same("ngate", "cm^-3", 0.0, {0.0, 1e25}),
      same("phin", "V", 0.0, {-1.0, 1.0}),
      same("gamma1", "V^0.5", NaN, {0.0, 5.0}),  // from ndep
      same("gamma2", "V^0.5", NaN, {0.0, 5.0}),  // from nsub
      same("vbx", "V", NaN, {-10.0, 10.0}),      // from phi, ndep and xt
      same("vbm", "V", -3.0, {-10.0, 10.0}),
      same("xt", "m", 1.55e-7, {0.0, 1e-5}),
      same("binunit", "-", 1.0, {0.0, 2.0}),
      same("lint", "m", 0.0, any_length),
      same("ll", "m^lln", 0.0, coefficient),
      same("lln", "-", 1.0, exponent),
      same("lw", "m^lwn", 0.0, coefficient),
      same("lwn", "-", 1.0, exponent),
      same("lwl", "m^(lln+lwn)", 0.0, coefficient),
      same("llc", "m^lln", NaN, coefficient),         // ll
      same("lwc", "m^lwn", NaN, coefficient),         // lw
      same("lwlc", "m^(lln+lwn)", NaN, coefficient),  // lwl
      same("wint", "m", 0.0, any_length),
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
      free_same("dlc", "m", NaN, {-1e-7, 1e-7}, "charge"),  // lint
      same("dwc", "m", NaN, {-1e-7, 1e-7}),                 // wint
      same("dwj", "m", NaN, {-1e-7, 1e-7}),                 // dwc

      // threshold and body effect
      {"vth0", "V", NaN, NaN, {0.0, 1.5}, {-1.5, 0.0}, true, "threshold"},  // from vfb, phi and k1
      same("vfb", "V", NaN, {-3.0, 3.0}),                                    // from vth0, or -1
      free_same("k1", "V^0.5", NaN, {0.0, 3.0}, "threshold"),                // from gamma1, gamma2
      free_same("k2", "-", NaN, {-1.0, 1.0}, "threshold"),
      same("k3", "-", 80.0, {-1000.0, 1000.0}),
      same("k3b", "1/V", 0.0, {-100.0, 100.0}),
      same("w0", "m", 2.5e-6, {0.0, 1e-4}),
      same("lpe0", "m", 1.74e-7, {-5e-8, 1e-5}),
      same("lpeb", "m", 0.0, {-5e-8, 1e-5}),
      free_same("dvt0", "-", 2.2, {0.0, 100.0}, "threshold"),
      free_same("dvt1", "-", 0.53, {0.0, 10.0}, "threshold"),
      same("dvt2", "1/V", -0.032, {-1.0, 1.0}),
      same("dvt0w", "-", 0.0, {0.0, 100.0}),
      same("dvt1w", "1/m", 5.3e6, {0.0, 1e9}),
      same("dvt2w", "1/V", -0.032, {-1.0, 1.0}),
      same("dvtp0", "m", 0.0, {0.0, 1e-5}),
      same("dvtp1", "1/V", 0.0, {0.0, 100.0}),
      free_same("dsub", "-", NaN, {0.0, 10.0}, "threshold"),  // drout
      free_same("drout", "-", 0.56, {0.0, 10.0}, "output"),
      free_same("eta0", "-", 0.08, {0.0, 5.0}, "threshold"),
      free_same("etab", "1/V", -0.07, {-5.0, 5.0}, "threshold"),

      // subthreshold
      free_same("voff", "V", -0.08, {-1.0, 1.0}, "subthreshold"),
      same("voffl", "V m", 0.0, {-1e-6, 1e-6}),
      free_same("nfactor", "-", 1.0, {0.0, 10.0}, "subthreshold"),
      same("cdsc", "F/m^2", 2.4e-4, {0.0, 1.0}),
      same("cdscb", "F/(V m^2)", 0.0, {-1.0, 1.0}),
      free_same("cdscd", "F/(V m^2)", 0.0, {-0.1, 1.0}, "subthreshold"),
      same("cit", "F/m^2", 0.0, {-1.0, 1.0}),
      free_same("minv", "-", 0.0, {-10.0, 10.0}, "subthreshold"),
      same("tvoff", "1/K", 0.0, {-1.0, 1.0}),

      // mobility (mobmod 0 defaults)
      {"u0", "m^2/(V s)", 0.067, 0.025, {1e-4, 0.2}, {1e-4, 0.2}, true, "mobility"},
      free_same("ua", "m/V", 1.0e-9, {-1e-7, 1e-7}, "mobility"),
      free_same("ub", "(m/V)^2", 1.0e-19, {-1e-16, 1e-16}, "mobility"),
      free_same("uc", "m/V^2", -0.0465e-9, {-1e-7, 1e-7}, "mobility"),
      same("ud", "m^-2", 1.0e14, {0.0, 1e20}),
      same("up", "-", 0.0, {-10.0, 10.0}),
      same("lp", "m", 1.0e-8, {1e-10, 1e-5}),
      typed("eu", "-", 1.67, 1.0, {0.0, 10.0}),  // read by mobmod 2 only

      // saturation, bulk charge, output resistance
      free_same("vsat", "m/s", 8.0e4, {1e3, 1e6}, "saturation"),
      free_same("a0", "-", 1.0, {-5.0, 20.0}, "saturation"),
      free_same("ags", "1/V", 0.0, {-1.0, 10.0}, "saturation"),
      same("a1", "1/V", 0.0, {-10.0, 10.0}),
      same("a2", "-", 1.0, {0.0, 2.0}),
      same("b0", "m", 0.0, {-1e-5, 1e-5}),
      same("b1", "m", 0.0, {-1e-5, 1e-5}),
      free_same("keta", "1/V", -0.047, {-1.0, 1.0}, "saturation"),
      same("dwg", "m/V", 0.0, {-1e-7, 1e-7}),
      same("dwb", "m/V^0.5", 0.0, {-1e-7, 1e-7}),
      same("delta", "V", 0.01, {0.0, 1.0}),
      free_same("pclm", "-", 1.3, {1e-4, 50.0}, "output"),
      free_same("pdiblc1", "-", 0.39, {0.0, 10.0}, "output"),
      free_same("pdiblc2", "-", 0.0086, {0.0, 1.0}, "output"),
      free_same("pdiblcb", "1/V", 0.0, {-5.0, 5.0}, "output"),
      same("fprout", "V/m^0.5", 0.0, {0.0, 1e3}),
      same("pdits", "1/V", 0.0, {0.0, 10.0}),
      same("pditsd", "1/V", 0.0, {0.0, 10.0}),
      same("pditsl", "1/m", 0.0, {0.0, 1e8}),
      free_same("pscbe1", "V/m", 4.24e8, {0.0, 1e11}, "output"),
      free_same("pscbe2", "m/V", 1.0e-5, {0.0, 1.0}, "output"),
      same("pvag", "-", 0.0, {-10.0, 50.0}),
      same("lambda", "-", NaN, {0.0, 1e-8}),  // velocity overshoot only when given and positive
      same("vtl", "m/s", NaN, {0.0, 1e6}),    // source-end velocity limit only when given and positive
      same("lc", "m", 5.0e-9, {0.0, 1e-6}),
      same("xn", "-", 3.0, {0.0, 100.0}),

      // series resistance
      free_same("rdsw", "ohm um", 200.0, {0.0, 1e5}, "series"),
      same("rdswmin", "ohm um", 0.0, {0.0, 1e5}),
      free_same("prwg", "1/V", 1.0, {0.0, 50.0}, "series"),
      free_same("prwb", "1/V^0.5", 0.0, {-10.0, 10.0}, "series"),
      same("wr", "-", 1.0, {0.0, 2.0}),
      free_same("rsh", "ohm/sq", 0.0, {0.0, 1e4}, "series"),

      // substrate current, GIDL and GISL
      same("alpha0", "A m/V", 0.0, {0.0, 1.0}),
      same("alpha1", "A/V", 0.0, {0.0, 10.0}),
      same("beta0", "V", 0.0, {0.0, 100.0}),
      same("agidl", "1/ohm", 0.0, {0.0, 1.0}),
      same("bgidl", "V/m", 2.3e9, {0.0, 1e11}),
      same("cgidl", "V^3", 0.5, {0.0, 100.0}),
      same("egidl", "V", 0.8, {-2.0, 5.0}),

      // temperature
      free_same("kt1", "V", -0.11, {-2.0, 2.0}, "temperature"),
      same("kt1l", "V m", 0.0, {-1e-6, 1e-6}),
      free_same("kt2", "-", 0.022, {-1.0, 1.0}, "temperature"),
      free_same("ute", "-", -1.5, {-5.0, 2.0}, "temperature"),
      free_same("ua1", "m/V", 1.0e-9, {-1e-7, 1e-7}, "temperature"),
      free_same("ub1", "(m/V)^2", -1.0e-18, {-1e-16, 1e-16}, "temperature"),
      free_same("uc1", "m/V^2", -0.056e-9, {-1e-7, 1e-7}, "temperature"),
      same("ud1", "m^-2", 0.0, {-1e20, 1e20}),
      free_same("at", "m/s", 3.3e4, {-1e5, 1e6}, "temperature"),
      same("prt", "ohm um", 0.0, {-1e4, 1e4}),

      // charge and overlap
      free_same("cgso", "F/m", NaN, {0.0, 1e-8}, "charge"),  // dlc*coxe - cgsl, or 0.6*xj*coxe
      free_same("cgdo", "F/m", NaN, {0.0, 1e-8}, "charge"),  // dlc*coxe - cgdl, or 0.6*xj*coxe
      same("cgbo", "F/m", NaN, {0.0, 1e-8}),                  // 2*dwc*coxe
      same("cgsl", "F/m", 0.0, {0.0, 1e-8}),
      same("cgdl", "F/m", 0.0, {0.0, 1e-8}),
      same("ckappas", "V", 0.6, {0.0, 10.0}),
      same("ckappad", "V", NaN, {0.0, 10.0}),               // ckappas
      free_same("cf", "F/m", NaN, {0.0, 1e-8}, "charge"),  // fringing from toxe
      same("clc", "m", 1.0e-7, {0.0, 1e-5}),
      same("cle", "-", 0.6, {0.0, 10.0}),
      same("xpart", "-", 0.0, {0.0, 1.0}),
      free_same("voffcv", "V", 0.0, {-1.0, 1.0}, "charge"),
      free_same("noff", "-", 1.0, {0.1, 10.0}, "charge"),
      free_same("acde", "m/V", 1.0, {0.01, 10.0}, "charge"),
      free_same("moin", "-", 15.0, {1.0, 100.0}, "charge"),

      // source junction
      free_same("cjs", "F/m^2", 5.0e-4, {0.0, 0.1}, "junction"),
      free_same("mjs", "-", 0.5, {0.0, 0.99}, "junction"),
      free_same("pbs", "V", 1.0, {0.1, 5.0}, "junction"),
      free_same("cjsws", "F/m", 5.0e-10, {0.0, 1e-8}, "junction"),
      free_same("mjsws", "-", 0.33, {0.0, 0.99}, "junction"),
      free_same("pbsws", "V", 1.0, {0.1, 5.0}, "junction"),
      free_same("cjswgs", "F/m", NaN, {0.0, 1e-8}, "junction"),  // cjsws
      free_same("mjswgs", "-", NaN, {0.0, 0.99}, "junction"),    // mjsws
      free_same("pbswgs", "V", NaN, {0.1, 5.0}, "junction"),     // pbsws
      free_same("jss", "A/m^2", 1.0e-4, {0.0, 1.0}, "leakage"),
      free_same("jsws", "A/m", 0.0, {0.0, 1e-3}, "leakage"),
      same("jswgs", "A/m", 0.0, {0.0, 1e-3}),
      same("njs", "-", 1.0, {0.1, 10.0}),
      same("xtis", "-", 3.0, {0.0, 20.0}),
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
      same("tpb", "V/K", 0.0, {-0.1, 0.1}),
      same("tcj", "1/K", 0.0, {-0.1, 0.1}),
      same("tpbsw", "V/K", 0.0, {-0.1, 0.1}),
      same("tcjsw", "1/K", 0.0, {-0.1, 0.1}),
      same("tpbswg", "V/K", 0.0, {-0.1, 0.1}),
      same("tcjswg", "1/K", 0.0, {-0.1, 0.1}),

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

const std::vector<int>& free_parameters() {
  static const std::vector<int> list = [] {
    std::vector<int> out;
    const auto& table = parameter_table();
    for (int i = 0; i < static_cast<int>(table.size()); ++i) {
      if (table[i].free) out.push_back(i);
    }
    return out;
  }();
  return list;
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
