// BSIM4 model files and equation 6
#include "model/bsim4_process.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <stdexcept>

#include <fmt/core.h>
#include <nlohmann/json.hpp>

namespace luprox::bsim4 {

namespace {

using nlohmann::json;

json read_json(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot open model file " + path);
  try {
    json root;
    in >> root;
    return root;
  } catch (const json::exception& error) {
    throw std::runtime_error(path + ": " + error.what());
  }
}

double number(const json& node, const std::string& key, const std::string& where) {
  if (!node.is_object() || !node.contains(key) || !node.at(key).is_number())
    throw std::runtime_error(fmt::format("{}: missing or non-numeric field '{}'", where, key));
  return node.at(key).get<double>();
}

std::string text(const json& node, const std::string& key, const std::string& where) {
  if (!node.contains(key) || !node.at(key).is_string())
    throw std::runtime_error(fmt::format("{}: missing field '{}'", where, key));
  return node.at(key).get<std::string>();
}

const char* const kDeviationNames[] = {"length", "threshold"};

int known_parameter(const std::string& name, const std::string& where) {
  const int index = find_parameter(name);
  if (index < 0) throw std::runtime_error(fmt::format("{}: unknown BSIM4 parameter '{}'", where, name));
  return index;
}

int deviation_index(const std::string& name, const std::string& where) {
  for (int i = 0; i < 2; ++i)
    if (name == kDeviationNames[i]) return i;
  throw std::runtime_error(fmt::format("{}: unknown deviation '{}'", where, name));
}

}  // namespace

std::vector<double> parameters_at(const ProcessModel& model, double length_deviation, double threshold_deviation) {
  std::vector<double> values = model.nominal;
  const double deviation[2] = {length_deviation, threshold_deviation};
  for (const Term& term : model.terms) {
    const double x = deviation[term.deviation];
    double& value = values.at(term.parameter);
    if (std::isnan(value))
      throw std::runtime_error(fmt::format("{}: term on {}, which has no nominal value", model.device,
                                           parameter_table()[term.parameter].name));
    value += term.a1 * x + term.a2 * x * x + term.a3 * x * x * x;
  }
  finish_values(values, model.kind, model.terms, model.tied);
  return values;
}

void finish_values(std::vector<double>& values, Kind kind, const std::vector<Term>& terms,
                   const std::vector<Tie>& ties) {
  // A polynomial that leaves its parameter's physical bounds somewhere in the process space stops at them
  for (const Term& term : terms) {
    const Bound& range = bound(parameter_table()[term.parameter], kind);
    values[term.parameter] = std::clamp(values[term.parameter], range.low, range.high);
  }
  for (const Tie& tie : ties) values[tie.follower] = values[tie.leader];
}

const std::vector<Tie>& fit_ties() {
  static const std::vector<Tie> ties = {{P::cgdo, P::cgso},     {P::cgdl, P::cgsl},     {P::cjswgs, P::cjsws},
                                        {P::mjswgs, P::mjsws},   {P::pbswgs, P::pbsws},  {P::tcjswg, P::tcjsw},
                                        {P::tpbswg, P::tpbsw}};
  return ties;
}

bool is_bsim4_file(const std::string& json_path) {
  const json root = read_json(json_path);
  if (!root.is_object()) throw std::runtime_error(json_path + ": not a JSON object");
  if (!root.contains("model")) return false;
  if (root.at("model") != "bsim4")
    throw std::runtime_error(fmt::format("{}: unknown model '{}'", json_path, root.at("model").dump()));
  return true;
}

ProcessModel load_process_model(const std::string& json_path) {
  const json root = read_json(json_path);
  if (!root.is_object() || root.value("model", "") != "bsim4")
    throw std::runtime_error(json_path + ": not a BSIM4 model file (no \"model\": \"bsim4\")");

  ProcessModel model;
  model.device = text(root, "device", json_path);
  const std::string kind = text(root, "kind", json_path);
  if (kind == "nfet")
    model.kind = Kind::nfet;
  else if (kind == "pfet")
    model.kind = Kind::pfet;
  else
    throw std::runtime_error(fmt::format("{}: kind must be nfet or pfet, not '{}'", json_path, kind));

  // Geometry in metres
  if (!root.contains("geometry")) throw std::runtime_error(json_path + ": missing field 'geometry'");
  const json& g = root.at("geometry");
  model.geometry.w = number(g, "w", json_path);
  model.geometry.ad = number(g, "ad", json_path);
  model.geometry.as = number(g, "as", json_path);
  model.geometry.pd = number(g, "pd", json_path);
  model.geometry.ps = number(g, "ps", json_path);

  // Nominal values of the given parameters; each must be known and within its bounds
  if (!root.contains("nominal") || !root.at("nominal").is_object())
    throw std::runtime_error(json_path + ": missing field 'nominal'");
  model.nominal.assign(parameter_table().size(), std::nan(""));
  for (const auto& [name, value] : root.at("nominal").items()) {
    const int index = known_parameter(name, json_path);
    if (!value.is_number()) throw std::runtime_error(fmt::format("{}: nominal {} is not a number", json_path, name));
    const double number_value = value.get<double>();
    const Bound& limits = bound(parameter_table()[index], model.kind);
    if (!(number_value >= limits.low && number_value <= limits.high))
      throw std::runtime_error(fmt::format("{}: nominal {} = {} is outside its bounds [{}, {}]", json_path, name,
                                           number_value, limits.low, limits.high));
    model.nominal[index] = number_value;
  }
  for (std::size_t i = 0; i < parameter_table().size(); ++i)
    if (is_free(static_cast<int>(i), model.kind) && std::isnan(model.nominal[i]))
      throw std::runtime_error(
          fmt::format("{}: free parameter {} has no nominal value", json_path, parameter_table()[i].name));

  for (const json& t : root.value("terms", json::array())) {
    Term term;
    term.parameter = known_parameter(text(t, "parameter", json_path), json_path);
    if (!is_free(term.parameter, model.kind))
      throw std::runtime_error(fmt::format("{}: term on {}, which the fit does not free", json_path,
                                           parameter_table()[term.parameter].name));
    term.deviation = deviation_index(text(t, "deviation", json_path), json_path);
    term.a1 = number(t, "a1", json_path);
    term.a2 = number(t, "a2", json_path);
    term.a3 = number(t, "a3", json_path);
    model.terms.push_back(term);
  }
  // The fitted list and the dropped parameters, each free for the type
  for (const json& value : root.value("fitted", json::array())) {
    if (!value.is_string()) throw std::runtime_error(json_path + ": a name of 'fitted' is not a string");
    const int index = known_parameter(value.get<std::string>(), json_path);
    if (!is_free(index, model.kind))
      throw std::runtime_error(fmt::format("{}: fitted {} is not free for the type", json_path, value.get<std::string>()));
    model.fitted.push_back(index);
  }
  for (const json& entry : root.value("dropped", json::array())) {
    Dependence dependence;
    dependence.parameter = known_parameter(text(entry, "parameter", json_path), json_path);
    if (!is_free(dependence.parameter, model.kind))
      throw std::runtime_error(fmt::format("{}: dropped {} is not free for the type", json_path,
                                           parameter_table()[dependence.parameter].name));
    if (!entry.contains("partners") || !entry.at("partners").is_array())
      throw std::runtime_error(json_path + ": a dropped parameter without partners");
    for (const json& name : entry.at("partners")) {
      if (!name.is_string()) throw std::runtime_error(json_path + ": a partner is not a string");
      dependence.partners.push_back(known_parameter(name.get<std::string>(), json_path));
    }
    dependence.residual = number(entry, "residual", json_path);
    model.dropped.push_back(dependence);
  }
  for (const json& entry : root.value("tied", json::array())) {
    Tie tie;
    tie.follower = known_parameter(text(entry, "parameter", json_path), json_path);
    tie.leader = known_parameter(text(entry, "follows", json_path), json_path);
    if (tie.follower == tie.leader || std::isnan(model.nominal[tie.leader]))
      throw std::runtime_error(fmt::format("{}: {} cannot follow {}", json_path,
                                           parameter_table()[tie.follower].name, parameter_table()[tie.leader].name));
    model.tied.push_back(tie);
  }
  for (const json& value : root.value("objective_history", json::array()))
    model.objective_history.push_back(value.get<double>());
  model.generator = root.value("generator", "");
  if (root.contains("trust_region")) {
    const json& radius = root["trust_region"];
    if (!radius.is_number() || !(radius.get<double>() > 0.0) || !std::isfinite(radius.get<double>()))
      throw std::runtime_error(json_path + ": 'trust_region' is not a positive number");
    model.trust_region = radius.get<double>();
  }
  return model;
}

void save_process_model(const ProcessModel& model, const std::string& json_path) {
  json root;
  root["model"] = "bsim4";
  root["device"] = model.device;
  root["kind"] = model.kind == Kind::nfet ? "nfet" : "pfet";
  if (!model.generator.empty()) root["generator"] = model.generator;
  root["geometry"] = {{"w", model.geometry.w},   {"ad", model.geometry.ad}, {"as", model.geometry.as},
                      {"pd", model.geometry.pd}, {"ps", model.geometry.ps}, {"unit", "m"}};

  json nominal = json::object();
  json units = json::object();
  const auto& table = parameter_table();
  for (std::size_t i = 0; i < table.size(); ++i) {
    if (std::isnan(model.nominal.at(i))) continue;
    nominal[table[i].name] = model.nominal[i];
    units[table[i].name] = table[i].unit;
  }
  root["nominal"] = nominal;
  root["units"] = units;

  // Coefficients are per unit of normalised deviation, in the parameter's own unit
  json terms = json::array();
  for (const Term& term : model.terms)
    terms.push_back({{"parameter", table.at(term.parameter).name},
                     {"deviation", kDeviationNames[term.deviation]},
                     {"a1", term.a1},
                     {"a2", term.a2},
                     {"a3", term.a3}});
  root["terms"] = terms;
  json fitted = json::array();
  for (int i : model.fitted) fitted.push_back(table.at(i).name);
  root["fitted"] = fitted;
  json dropped = json::array();
  for (const Dependence& dependence : model.dropped) {
    json partners = json::array();
    for (int i : dependence.partners) partners.push_back(table.at(i).name);
    dropped.push_back({{"parameter", table.at(dependence.parameter).name},
                       {"partners", partners},
                       {"residual", dependence.residual}});
  }
  root["dropped"] = dropped;
  json tied = json::array();
  for (const Tie& tie : model.tied)
    tied.push_back({{"parameter", table.at(tie.follower).name}, {"follows", table.at(tie.leader).name}});
  root["tied"] = tied;
  root["objective_history"] = model.objective_history;
  if (model.trust_region > 0.0) root["trust_region"] = model.trust_region;

  std::ofstream out(json_path);
  if (!out) throw std::runtime_error("cannot write model file " + json_path);
  out << root.dump(2) << "\n";
  if (!out) throw std::runtime_error("write failed for " + json_path);
}

}  // namespace luprox::bsim4
