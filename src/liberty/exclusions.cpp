// Exclusions and Verilog specify delays
#include <algorithm>
#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

#include <fmt/core.h>

#include "liberty/liberty.hpp"
#include "process/toml_reader.hpp"

namespace luprox::liberty {

std::vector<Exclusion> read_exclusions(const std::string& path) {
  const toml::table root = parse_toml(path);
  std::vector<Exclusion> out;
  for (const auto& [key, value] : root)
    if (key.str() != "exclusion" && key.str() != "model")
      throw std::runtime_error(fmt::format("{}: unknown key '{}'", path, key.str()));
  exclusions_model(path);
  const toml::node* entries = root.get("exclusion");
  if (!entries) return out;
  const toml::array* list = entries->as_array();
  if (!list) throw std::runtime_error(fmt::format("{}: 'exclusion' must be an array of tables", path));
  int number = 0;
  for (const auto& entry : *list) {
    ++number;
    const toml::table* table = entry.as_table();
    if (!table) throw std::runtime_error(fmt::format("{}: exclusion {} is not a table", path, number));
    TableReader reader(*table, fmt::format("{} exclusion {}", path, number));
    Exclusion exclusion;
    exclusion.cell = reader.text("cell");
    exclusion.corner = reader.text("corner");
    exclusion.reason = reader.text("reason");
    reader.finish();
    if (exclusion.cell.empty() || exclusion.corner.empty() || exclusion.reason.empty())
      throw std::runtime_error(fmt::format("{}: exclusion {} has an empty field", path, number));
    out.push_back(exclusion);
  }
  return out;
}

std::string exclusions_model(const std::string& path) {
  const toml::table root = parse_toml(path);
  const auto model = root["model"].value<std::string>();
  if (!model) throw std::runtime_error(fmt::format("{}: no model = \"charge\" or \"bsim4\" names the device model "
                                                   "its entries were measured on",
                                                   path));
  if (*model != "charge" && *model != "bsim4")
    throw std::runtime_error(fmt::format("{}: model '{}' is neither charge nor bsim4", path, *model));
  return *model;
}

const Exclusion* find_exclusion(const std::vector<Exclusion>& exclusions, const std::string& cell,
                                const std::string& corner) {
  for (const auto& exclusion : exclusions)
    if (exclusion.cell == cell && (exclusion.corner == "*" || exclusion.corner == corner)) return &exclusion;
  return nullptr;
}

const Point* matching_corner(const Point& point, const std::vector<Point>& corners, const ProcessSpace& space) {
  const auto close = [](double a, double b, const Range& range) {
    return std::abs(a - b) <= kCornerTolerance * range.half_width();
  };
  for (const auto& corner : corners)
    if (close(point.l_um, corner.l_um, space.l_um) && close(point.dvtn, corner.dvtn, space.dvtn) &&
        close(point.dvtp, corner.dvtp, space.dvtp) && close(point.temp, corner.temp, space.temp))
      return &corner;
  return nullptr;
}

std::vector<LeftOut> left_out(const std::vector<Exclusion>& exclusions, const std::vector<std::string>& cells,
                              const Point& point, const std::vector<Point>& corners, const ProcessSpace& space) {
  // A named corner, a point that equals one, or a point that was never validated
  std::string corner = point.name;
  if (corner.empty())
    if (const Point* match = matching_corner(point, corners, space)) corner = match->name;

  std::vector<LeftOut> out;
  for (const auto& cell : cells) {
    std::vector<std::string> missed;
    std::string reason;
    for (const auto& exclusion : exclusions) {
      if (exclusion.cell != cell) continue;
      if (exclusion.corner == "*") {
        reason = "left out at every point: " + exclusion.reason;
        break;
      }
      if (!corner.empty() && exclusion.corner == corner) {
        reason = point.name.empty()
                     ? fmt::format("the point equals the signoff corner {}, where {}", corner, exclusion.reason)
                     : exclusion.reason;
        break;
      }
      if (std::find(missed.begin(), missed.end(), exclusion.corner) == missed.end()) missed.push_back(exclusion.corner);
    }
    if (reason.empty() && corner.empty() && !missed.empty()) {
      std::string list;
      for (std::size_t k = 0; k < missed.size(); ++k)
        list += (k == 0 ? "" : k + 1 == missed.size() ? " and " : ", ") + missed[k];
      reason = fmt::format("the point equals no signoff corner, so it was never validated, and {} misses ngspice "
                           "at {} (the exclusions file gives each miss)",
                           cell, list);
    }
    if (!reason.empty()) out.push_back({cell, reason});
  }
  return out;
}

namespace {

double unit_in_ns(const std::string& count, const std::string& unit) {
  static const std::map<std::string, double> units{{"s", 1e9}, {"ms", 1e6}, {"us", 1e3},
                                                   {"ns", 1.0}, {"ps", 1e-3}, {"fs", 1e-6}};
  const auto found = units.find(unit);
  if (found == units.end()) throw std::runtime_error("unknown time unit " + unit);
  return std::stod(count) * found->second;
}

}  // namespace

std::map<std::pair<std::string, std::string>, std::vector<double>> specify_delays(const std::string& verilog_path,
                                                                                    const std::string& module) {
  std::ifstream file(verilog_path);
  if (!file) throw std::runtime_error(fmt::format("cannot open Verilog model {}", verilog_path));
  std::stringstream buffer;
  buffer << file.rdbuf();
  std::string text = buffer.str();

  // Drop comments
  text = std::regex_replace(text, std::regex(R"(/\*[\s\S]*?\*/)"), " ");
  text = std::regex_replace(text, std::regex(R"(//[^\n]*)"), " ");

  // Time unit of the last timescale before the module
  std::smatch match;
  const std::regex module_pattern("\\bmodule\\s+" + module + "\\b([\\s\\S]*?)\\bendmodule\\b");
  if (!std::regex_search(text, match, module_pattern))
    throw std::runtime_error(fmt::format("{}: no module {}", verilog_path, module));
  const std::string body = match[1];
  const std::string before = match.prefix();
  double scale = 0.0;
  const std::regex timescale(R"(`timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s*/\s*(\d+)\s*(s|ms|us|ns|ps|fs))");
  for (auto it = std::sregex_iterator(before.begin(), before.end(), timescale); it != std::sregex_iterator(); ++it)
    scale = unit_in_ns((*it)[1], (*it)[2]);
  if (scale == 0.0) throw std::runtime_error(fmt::format("{}: no `timescale before module {}", verilog_path, module));

  // Paths of every specify block
  std::map<std::pair<std::string, std::string>, std::vector<double>> delays;
  const std::regex block(R"(\bspecify\b([\s\S]*?)\bendspecify\b)");
  const std::regex path(R"(^\s*\(\s*(\w+)\s*[-+]?\s*=>\s*(\w+)\s*\)\s*=\s*\(?([^()]*)\)?\s*$)");
  for (auto it = std::sregex_iterator(body.begin(), body.end(), block); it != std::sregex_iterator(); ++it) {
    std::stringstream statements((*it)[1].str());
    for (std::string statement; std::getline(statements, statement, ';');) {
      if (statement.find_first_not_of(" \t\r\n") == std::string::npos) continue;
      std::smatch parts;
      if (!std::regex_match(statement, parts, path))
        throw std::runtime_error(fmt::format("{}: cannot read the specify statement '{}'", verilog_path, statement));
      std::stringstream values(parts[3].str());
      auto& list = delays[{parts[1].str(), parts[2].str()}];
      for (std::string value; std::getline(values, value, ',');) {
        std::size_t used = 0;
        double delay = 0.0;
        try {
          delay = std::stod(value, &used);
        } catch (const std::exception&) {
          used = 0;
        }
        if (used == 0 || value.find_first_not_of(" \t\r\n", used) != std::string::npos)
          throw std::runtime_error(fmt::format("{}: '{}' is not a delay", verilog_path, value));
        list.push_back(delay * scale);
      }
    }
  }
  if (delays.empty()) throw std::runtime_error(fmt::format("{}: module {} has no specify path", verilog_path, module));
  return delays;
}

void check_specify(const characterise::CellResult& cell, const std::string& verilog_path, const std::string& library) {
  const auto delays = specify_delays(verilog_path, cell.name);
  for (const auto& arc : cell.arcs)
    if (!delays.count({arc.pin, cell.output}))
      throw std::runtime_error(fmt::format("{}: ({} => {}) has no specify delay", verilog_path, arc.pin, cell.output));
  for (const auto& [pair, values] : delays) {
    const auto arc = std::find_if(cell.arcs.begin(), cell.arcs.end(), [&](const auto& a) {
      return a.pin == pair.first && cell.output == pair.second;
    });
    if (arc == cell.arcs.end())
      throw std::runtime_error(
          fmt::format("{}: ({} => {}) is not an arc of {}", verilog_path, pair.first, pair.second, cell.name));
    double low = 1e300, high = -1e300;
    for (const auto* table : {&arc->cell_rise, &arc->cell_fall}) {
      if (table->values.empty()) continue;
      low = std::min(low, *std::min_element(table->values.begin(), table->values.end()));
      high = std::max(high, *std::max_element(table->values.begin(), table->values.end()));
    }
    if (low > high) throw std::runtime_error(fmt::format("{} {}: no delay tables", library, cell.name));
    for (double delay : values)
      if (delay < low || delay > high)
        throw std::runtime_error(fmt::format("{}: ({} => {}) = {:g} ns lies outside the tables of {} in {} ({:g} to {:g} ns)",
                                             verilog_path, pair.first, pair.second, delay, cell.name, library, low, high));
  }
}

}  // namespace luprox::liberty
