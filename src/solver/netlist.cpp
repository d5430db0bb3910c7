// Cell netlist reader and writer
#include "solver/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include <fmt/core.h>

namespace luprox::solver {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

std::vector<std::string> words(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> out;
  for (std::string word; stream >> word;) out.push_back(word);
  return out;
}

double parse_number(const std::string& text, const std::string& where) {
  std::size_t used = 0;
  double value = 0.0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used == 0 || used != text.size())
    throw std::runtime_error(fmt::format("{}: '{}' is not a plain number", where, text));
  return value;
}

}  // namespace

bool is_supply_pin(const std::string& pin) {
  return pin == "VPWR" || pin == "VGND" || pin == "VPB" || pin == "VNB";
}

std::vector<std::string> input_pins(const CellNetlist& cell) {
  std::vector<std::string> out;
  for (const auto& pin : cell.pins)
    if (!is_supply_pin(pin) && pin != cell.output) out.push_back(pin);
  return out;
}

CellNetlist read_cell_netlist(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error(fmt::format("cannot open cell netlist {}", path));

  CellNetlist cell;
  bool in_subckt = false, ended = false, titled = false;
  int number = 0;
  for (std::string raw; std::getline(file, raw);) {
    ++number;
    const std::string line = trim(raw);
    const std::string where = fmt::format("{}:{}", path, number);
    if (line.empty()) continue;

    // Title: "* NAME: PIN = FUNCTION"
    if (line[0] == '*') {
      if (number == 1) {
        const auto colon = line.find(':');
        const auto equals = line.find('=');
        if (colon == std::string::npos || equals == std::string::npos || equals < colon)
          throw std::runtime_error(fmt::format("{}: title must read '* NAME: PIN = FUNCTION'", where));
        cell.name = trim(line.substr(1, colon - 1));
        cell.output = trim(line.substr(colon + 1, equals - colon - 1));
        cell.function = trim(line.substr(equals + 1));
        titled = true;
      }
      continue;
    }
    if (line[0] == '+') throw std::runtime_error(fmt::format("{}: continuation lines are not read", where));

    const auto parts = words(line);
    const std::string head = lower(parts[0]);
    if (head == ".subckt") {
      if (in_subckt || ended) throw std::runtime_error(fmt::format("{}: one .subckt a file", where));
      if (parts.size() < 3) throw std::runtime_error(fmt::format("{}: .subckt without pins", where));
      if (titled && parts[1] != cell.name)
        throw std::runtime_error(fmt::format("{}: .subckt {} under the title of {}", where, parts[1], cell.name));
      cell.name = parts[1];
      cell.pins.assign(parts.begin() + 2, parts.end());
      in_subckt = true;
      continue;
    }
    if (head == ".ends") {
      if (!in_subckt) throw std::runtime_error(fmt::format("{}: .ends outside a .subckt", where));
      in_subckt = false;
      ended = true;
      continue;
    }
    if (!in_subckt) throw std::runtime_error(fmt::format("{}: line outside the .subckt: {}", where, line));
    if (head[0] != 'x') throw std::runtime_error(fmt::format("{}: only X lines of kit devices are read: {}", where, line));

    // X line: name, four nodes, device, six sizes
    if (parts.size() != 12) throw std::runtime_error(fmt::format("{}: expected 4 nodes, a device and 6 sizes: {}", where, line));
    Transistor device;
    device.name = parts[0];
    device.drain = parts[1];
    device.gate = parts[2];
    device.source = parts[3];
    device.body = parts[4];
    device.device = parts[5];
    std::map<std::string, double> sizes;
    for (std::size_t i = 6; i < parts.size(); ++i) {
      const auto equals = parts[i].find('=');
      if (equals == std::string::npos) throw std::runtime_error(fmt::format("{}: '{}' is not key=value", where, parts[i]));
      const std::string key = lower(parts[i].substr(0, equals));
      if (sizes.count(key)) throw std::runtime_error(fmt::format("{}: {} given twice", where, key));
      sizes[key] = parse_number(parts[i].substr(equals + 1), where);
    }
    for (const char* key : {"w", "l", "ad", "as", "pd", "ps"})
      if (!sizes.count(key)) throw std::runtime_error(fmt::format("{}: {} missing", where, key));
    device.w_um = sizes["w"];
    device.l_um = sizes["l"];
    device.ad_um2 = sizes["ad"];
    device.as_um2 = sizes["as"];
    device.pd_um = sizes["pd"];
    device.ps_um = sizes["ps"];
    cell.transistors.push_back(device);
  }

  if (!titled) throw std::runtime_error(fmt::format("{}: no title line '* NAME: PIN = FUNCTION'", path));
  if (!ended || in_subckt) throw std::runtime_error(fmt::format("{}: no complete .subckt", path));
  if (cell.transistors.empty()) throw std::runtime_error(fmt::format("{}: no transistors", path));
  for (const char* pin : {"VPWR", "VGND", "VPB", "VNB"})
    if (std::find(cell.pins.begin(), cell.pins.end(), pin) == cell.pins.end())
      throw std::runtime_error(fmt::format("{}: power pin {} missing", path, pin));
  if (std::find(cell.pins.begin(), cell.pins.end(), cell.output) == cell.pins.end())
    throw std::runtime_error(fmt::format("{}: output {} of the title is not a pin", path, cell.output));
  if (input_pins(cell).empty()) throw std::runtime_error(fmt::format("{}: no input pin", path));
  return cell;
}

std::vector<CellNetlist> read_cell_netlists(const std::string& folder) {
  namespace fs = std::filesystem;
  if (!fs::is_directory(folder)) throw std::runtime_error(fmt::format("cell folder {} not found", folder));
  std::vector<std::string> paths;
  for (const auto& entry : fs::directory_iterator(folder))
    if (entry.is_regular_file() && entry.path().extension() == ".spice") paths.push_back(entry.path().string());
  std::sort(paths.begin(), paths.end());
  if (paths.empty()) throw std::runtime_error(fmt::format("no cell netlists in {}", folder));
  std::vector<CellNetlist> cells;
  for (const auto& path : paths) cells.push_back(read_cell_netlist(path));
  return cells;
}

std::string write_cell_netlist(const CellNetlist& cell, double l_um) {
  std::string text = fmt::format("* {}: {} = {}\n.subckt {}", cell.name, cell.output, cell.function, cell.name);
  for (const auto& pin : cell.pins) text += " " + pin;
  text += "\n";
  for (const auto& device : cell.transistors)
    text += fmt::format("{} {} {} {} {} {} w={:g} l={:g} ad={:g} as={:g} pd={:g} ps={:g}\n", device.name, device.drain,
                        device.gate, device.source, device.body, device.device, device.w_um, l_um, device.ad_um2,
                        device.as_um2, device.pd_um, device.ps_um);
  text += fmt::format(".ends {}\n", cell.name);
  return text;
}

}  // namespace luprox::solver
