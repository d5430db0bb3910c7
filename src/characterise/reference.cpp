// ngspice reference transients
#include "characterise/reference.hpp"

#include <algorithm>
#include <cctype>
#include <stdexcept>

#include <fmt/core.h>

#include "spice/cache.hpp"
#include "spice/deck_template.hpp"
#include "spice/wrdata.hpp"

namespace luprox::characterise {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string node_of(const solver::CellNetlist& cell, const std::string& pin) {
  if (pin == "VPWR" || pin == "VPB") return "vpwr";
  if (pin == "VGND" || pin == "VNB") return "0";
  if (pin == cell.output) return "out";
  return "in_" + lower(pin);
}

}  // namespace

std::map<std::string, std::string> bench_fields(const solver::CellNetlist& cell, const EdgeCase& edge) {
  const double ramp = edge.slew / 0.6;

  // Side inputs held, the switching input ramped
  std::string sources;
  for (const auto& pin : solver::input_pins(cell)) {
    const std::string node = node_of(cell, pin);
    if (pin == edge.pin) {
      const double from = edge.input_rises ? 0.0 : kSupply;
      sources += fmt::format("v{} {} 0 pwl(0 {} {:.9g} {})\n", node, node, from, ramp, kSupply - from);
      continue;
    }
    const auto level = edge.others.find(pin);
    if (level == edge.others.end()) throw std::runtime_error(fmt::format("{}: no level for input {}", cell.name, pin));
    sources += fmt::format("v{} {} 0 {}\n", node, node, level->second ? kSupply : 0.0);
  }
  std::string nodes;
  for (const auto& pin : cell.pins) nodes += (nodes.empty() ? "" : " ") + node_of(cell, pin);

  return {
      {"cell", cell.name},
      {"arc", fmt::format("{}->{} input {}, slew {:g} ns, load {:g} pF", edge.pin, cell.output,
                          edge.input_rises ? "rise" : "fall", edge.slew * 1e9, edge.load * 1e12)},
      {"sources", sources},
      {"nodes", nodes},
      {"output", node_of(cell, cell.output)},
      {"load", fmt::format("{:.9g}", edge.load)},
      {"input", node_of(cell, edge.pin)},
      {"input_source", "v" + node_of(cell, edge.pin)},
  };
}

std::string cell_transient_deck(const std::string& template_text, const spice::Kit& kit,
                                const solver::CellNetlist& cell, const Point& point, const std::string& label,
                                const std::string& netlist, const EdgeCase& edge, double stop) {
  auto values = bench_fields(cell, edge);
  values["label"] = label;
  values["header"] = spice::deck_header(kit, point);
  values["netlist"] = netlist;
  values["stop"] = fmt::format("{:.9g}", stop);
  return spice::render_template(template_text, values, "decks/cell_transient.sp");
}

EdgeRun measure_transient(const std::string& wrdata_text, const EdgeCase& edge, const std::string& name) {
  const auto rows = spice::read_wrdata(wrdata_text, 5, name);
  if (rows.size() < 3) throw std::runtime_error(name + ": fewer than three time points");
  std::vector<double> time, input, output;
  for (const auto& row : rows) {
    time.push_back(row[0]);
    input.push_back(row[1]);
    output.push_back(row[2]);
  }
  EdgeRun run;
  measure_crossings(time, input, output, edge, name, run);

  // Charge out of each source's plus terminal, trapezoidal
  double supply = 0.0, driven = 0.0;
  for (std::size_t k = 1; k < rows.size(); ++k) {
    const double dt = rows[k][0] - rows[k - 1][0];
    supply -= 0.5 * (rows[k][3] + rows[k - 1][3]) * dt;
    driven -= 0.5 * (rows[k][4] + rows[k - 1][4]) * dt;
  }
  run.energy = kSupply * supply - (edge.output_rises ? edge.load * kSupply * kSupply : 0.0);
  run.input_charge = driven;
  run.steps = static_cast<int>(rows.size()) - 1;
  return run;
}

EdgeRun run_reference(const std::string& template_path, const spice::Kit& kit, const solver::CellNetlist& cell,
                      const Point& point, const std::string& label, const std::string& netlist, const EdgeCase& edge,
                      double stop, const std::string& folder) {
  const std::string deck =
      cell_transient_deck(spice::read_template(template_path), kit, cell, point, label, netlist, edge, stop);
  EdgeRun run;
  spice::run_cached(folder, deck, {"transient.txt"}, [&](const spice::Files& files) {
    run = measure_transient(files.at("transient.txt"), edge, folder + "/transient.txt");
  });
  return run;
}

}  // namespace luprox::characterise
