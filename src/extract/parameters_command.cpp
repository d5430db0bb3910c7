// luprox parameters
#include <cmath>
#include <memory>
#include <string>

#include <CLI/CLI.hpp>
#include <fmt/core.h>
#include <nlohmann/json.hpp>

#include "commands.hpp"
#include "extract/bsim4_objective.hpp"
#include "model/bsim4_parameters.hpp"

namespace luprox {

namespace {

using bsim4::Kind;
using Json = nlohmann::ordered_json;

Json number_or_null(double value) { return std::isnan(value) ? Json() : Json(value); }

Json table_json() {
  const auto& table = bsim4::parameter_table();
  const auto nfet_start = extract::b4::start_values(Kind::nfet), pfet_start = extract::b4::start_values(Kind::pfet);
  Json entries = Json::array();
  for (int i = 0; i < static_cast<int>(table.size()); ++i) {
    const auto& info = table[i];
    Json entry;
    entry["name"] = info.name;
    entry["unit"] = info.unit;
    entry["group"] = info.group;
    entry["default"] = {{"nfet", number_or_null(info.nmos_default)}, {"pfet", number_or_null(info.pmos_default)}};
    entry["bound"] = {{"nfet", {info.nmos_bound.low, info.nmos_bound.high}},
                      {"pfet", {info.pmos_bound.low, info.pmos_bound.high}}};
    entry["start"] = {{"nfet", number_or_null(nfet_start[i])}, {"pfet", number_or_null(pfet_start[i])}};
    entry["scale"] = {{"nfet", extract::b4::parameter_scale(i, Kind::nfet)},
                      {"pfet", extract::b4::parameter_scale(i, Kind::pfet)}};
    entry["free"] = {{"nfet", bsim4::is_free(i, Kind::nfet)}, {"pfet", bsim4::is_free(i, Kind::pfet)}};
    entries.push_back(entry);
  }
  return {{"parameters", entries}};
}

void print_table() {
  fmt::print("{:<10} {:<14} {:<22} {:>12} {:>12}  free\n", "name", "unit", "group", "nfet", "pfet");
  const auto& table = bsim4::parameter_table();
  for (int i = 0; i < static_cast<int>(table.size()); ++i) {
    const auto& info = table[i];
    std::string free;
    if (bsim4::is_free(i, Kind::nfet)) free += " nfet";
    if (bsim4::is_free(i, Kind::pfet)) free += " pfet";
    fmt::print("{:<10} {:<14} {:<22} {:>12.5g} {:>12.5g} {}\n", info.name, info.unit, info.group, info.nmos_default,
               info.pmos_default, free);
  }
}

}  // namespace

void add_parameters_command(CLI::App& app) {
  auto json = std::make_shared<bool>(false);
  CLI::App* parameters = app.add_subcommand(
      "parameters",
      "the BSIM4 parameter table: units, defaults, bounds, the fit's groups, starts, scales and free lists");
  parameters->add_flag("--json", *json,
                       "print JSON; null marks a default bsim4v5 derives, and the start of rsh is zero until the data "
                       "give it");
  parameters->callback([json]() {
    if (*json)
      fmt::print("{}\n", table_json().dump(1));
    else
      print_table();
  });
}

}  // namespace luprox
