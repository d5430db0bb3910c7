// Model parameters, process polynomial and model files
#include "model/mos.hpp"

#include <cmath>
#include <fstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

namespace luprox::model {

const std::array<const char*, kParameterCount> kParameterNames = {
    "vth0", "gamma", "phi", "eta0", "nfactor", "u0", "theta", "vsat",
    "pclm", "dlen", "dwid", "rsw", "kt1", "ute", "at", "toxe",
    "cgo", "cj", "cjsw", "mj", "pb", "gjmin", "voff", "etab",
    "etad", "theta2", "voffcv", "noff", "k2", "nds", "kt2", "js",
    "ej", "agidl", "bgidl", "mstar", "delta", "prwg", "thetab", "abulk"};

const std::array<const char*, kParameterCount> kParameterUnits = {
    "V", "V^0.5", "V", "1", "1", "m^2/Vs", "1/V", "m/s",
    "1", "m", "m", "ohm m", "V", "1", "m/s", "m",
    "F/m", "F/m^2", "F/m", "1", "V", "S", "V", "1/V",
    "1/V", "1/V^2", "V", "1", "1", "1/V", "1", "A",
    "V", "A/(V m)", "V", "1", "V", "1/V", "1/V^2", "1"};

const std::array<Bound, kParameterCount> kParameterBounds = {{
    {0.0, 1.5},        // vth0
    {0.2, 1.5},        // gamma
    {0.6, 2.0},        // phi
    {0.0, 0.5},        // eta0
    {0.8, 3.0},        // nfactor
    {1e-3, 0.1},       // u0
    {-2.0, 5.0},       // theta
    {1e4, 5e5},        // vsat
    {0.0, 10.0},       // pclm
    {-5e-8, 1e-7},     // dlen
    {-1e-7, 3e-7},     // dwid
    {0.0, 3e-3},       // rsw
    {-1.5, 0.5},       // kt1
    {-3.0, 0.5},       // ute
    {-1e5, 2e5},       // at
    {2e-9, 8e-9},      // toxe
    {0.0, 2e-9},       // cgo
    {1e-5, 1e-2},      // cj
    {1e-12, 1e-9},     // cjsw
    {0.05, 0.95},      // mj
    {0.2, 1.5},        // pb
    {0.0, 1e-9},       // gjmin
    {-0.6, 0.6},       // voff
    {-0.5, 1.0},       // etab
    {0.0, 5.0},        // etad
    {-2.0, 5.0},       // theta2
    {-0.5, 0.5},       // voffcv
    {0.5, 6.0},        // noff
    {-0.5, 0.5},       // k2
    {-0.5, 1.0},       // nds
    {-0.5, 0.5},       // kt2
    {0.0, 1e-12},      // js
    {0.3, 2.0},        // ej
    {0.0, 10.0},       // agidl
    {2.0, 100.0},      // bgidl
    {0.1, 0.9},        // mstar
    {1e-3, 0.2},       // delta
    {-0.5, 20.0},      // prwg
    {-2.0, 2.0},       // thetab
    {0.0, 3.0},        // abulk
}};

const std::array<double, kParameterCount> kParameterScales = {
    0.5, 0.5, 0.8, 0.1, 1.0, 0.03, 1.0, 1e5,
    1.0, 1e-8, 1e-8, 1e-4, 0.1, 1.0, 1e4, 4e-9,
    3e-10, 1e-3, 1e-10, 0.3, 0.8, 1e-12, 0.05, 0.1,
    0.5, 0.1, 0.05, 1.0, 0.05, 0.05, 0.05, 1e-15,
    0.5, 1e-2, 5.0, 0.1, 0.01, 0.1, 0.1, 0.5};

const std::array<const char*, kDeviationCount> kDeviationNames = {"length", "threshold"};

int parameter_index(const std::string& name) {
  for (int i = 0; i < kParameterCount; ++i)
    if (name == kParameterNames[i]) return i;
  throw std::runtime_error("unknown model parameter '" + name + "'");
}

int deviation_index(const std::string& name) {
  for (int j = 0; j < kDeviationCount; ++j)
    if (name == kDeviationNames[j]) return j;
  throw std::runtime_error("unknown process deviation '" + name + "'");
}

std::array<double, kParameterCount> parameters_at(const ProcessModel& model, double length_deviation,
                                                  double threshold_deviation) {
  std::array<double, kParameterCount> p = model.nominal;
  for (const Term& term : model.terms) {
    const double x = term.deviation == 0 ? length_deviation : threshold_deviation;
    p[term.parameter] += term.a1 * x + term.a2 * x * x + term.a3 * x * x * x;
  }
  return p;
}

namespace {

using nlohmann::json;

double number(const json& node, const char* key, const std::string& path) {
  if (!node.contains(key) || !node.at(key).is_number())
    throw std::runtime_error(path + ": missing or non-numeric field '" + key + "'");
  return node.at(key).get<double>();
}

}  // namespace

ProcessModel load_process_model(const std::string& json_path) {
  std::ifstream in(json_path);
  if (!in) throw std::runtime_error("cannot open model file " + json_path);
  json root;
  try {
    in >> root;
  } catch (const json::exception& error) {
    throw std::runtime_error(json_path + ": " + error.what());
  }

  ProcessModel model;
  if (!root.contains("device") || !root.at("device").is_string())
    throw std::runtime_error(json_path + ": missing field 'device'");
  model.device = root.at("device").get<std::string>();
  const std::string kind = root.value("kind", "");
  if (kind == "nfet")
    model.kind = Kind::nfet;
  else if (kind == "pfet")
    model.kind = Kind::pfet;
  else
    throw std::runtime_error(json_path + ": kind must be nfet or pfet, not '" + kind + "'");

  // Geometry in metres
  if (!root.contains("geometry")) throw std::runtime_error(json_path + ": missing field 'geometry'");
  const json& g = root.at("geometry");
  model.geometry.w = number(g, "w", json_path);
  model.geometry.ad = number(g, "ad", json_path);
  model.geometry.as = number(g, "as", json_path);
  model.geometry.pd = number(g, "pd", json_path);
  model.geometry.ps = number(g, "ps", json_path);

  // Every nominal value must be present, and no unknown name may appear
  if (!root.contains("nominal")) throw std::runtime_error(json_path + ": missing field 'nominal'");
  const json& nominal = root.at("nominal");
  for (auto it = nominal.begin(); it != nominal.end(); ++it) parameter_index(it.key());
  for (int i = 0; i < kParameterCount; ++i) model.nominal[i] = number(nominal, kParameterNames[i], json_path);

  for (const json& t : root.value("terms", json::array())) {
    Term term;
    if (!t.contains("parameter") || !t.contains("deviation"))
      throw std::runtime_error(json_path + ": a term lacks its parameter or deviation");
    term.parameter = parameter_index(t.at("parameter").get<std::string>());
    term.deviation = deviation_index(t.at("deviation").get<std::string>());
    term.a1 = number(t, "a1", json_path);
    term.a2 = number(t, "a2", json_path);
    term.a3 = number(t, "a3", json_path);
    model.terms.push_back(term);
  }
  for (const json& value : root.value("objective_history", json::array()))
    model.objective_history.push_back(value.get<double>());
  model.generator = root.value("generator", "");
  return model;
}

void save_process_model(const ProcessModel& model, const std::string& json_path) {
  json root;
  root["device"] = model.device;
  root["kind"] = model.kind == Kind::nfet ? "nfet" : "pfet";
  if (!model.generator.empty()) root["generator"] = model.generator;
  root["geometry"] = {{"w", model.geometry.w},   {"ad", model.geometry.ad}, {"as", model.geometry.as},
                      {"pd", model.geometry.pd}, {"ps", model.geometry.ps}, {"unit", "m"}};

  json nominal = json::object();
  json units = json::object();
  for (int i = 0; i < kParameterCount; ++i) {
    nominal[kParameterNames[i]] = model.nominal[i];
    units[kParameterNames[i]] = kParameterUnits[i];
  }
  root["nominal"] = nominal;
  root["units"] = units;

  // Coefficients are per unit of normalised deviation, in the parameter's own unit
  json terms = json::array();
  for (const Term& term : model.terms) {
    terms.push_back({{"parameter", kParameterNames[term.parameter]},
                     {"deviation", kDeviationNames[term.deviation]},
                     {"a1", term.a1},
                     {"a2", term.a2},
                     {"a3", term.a3}});
  }
  root["terms"] = terms;
  root["objective_history"] = model.objective_history;

  std::ofstream out(json_path);
  if (!out) throw std::runtime_error("cannot write model file " + json_path);
  out << root.dump(2) << "\n";
  if (!out) throw std::runtime_error("write failed for " + json_path);
}

}  // namespace luprox::model
