// Corner netlists for signoff
#include "liberty/netlists.hpp"

#include <filesystem>
#include <fstream>
#include <stdexcept>

#include <fmt/core.h>

namespace luprox::liberty {

std::string corner_netlist(const spice::Kit& kit, const solver::CellNetlist& cell, const Point& point) {
  std::string text = solver::write_cell_netlist(cell, point.l_um);
  text += "* Include this file after the device models. The .param lines below set the\n";
  text += "* threshold shift of the point, and a .param read before the models is lost.\n";
  text += spice::threshold_lines(kit, point);
  if (!text.empty() && text.back() != '\n') text += "\n";
  return text;
}

std::vector<std::string> write_corner_netlists(const spice::Kit& kit, const std::string& cell_folder,
                                               const Point& point, const std::string& folder) {
  std::filesystem::create_directories(folder);
  std::vector<std::string> paths;
  for (const auto& cell : solver::read_cell_netlists(cell_folder)) {
    const std::string path = folder + "/" + cell.name + ".sp";
    std::ofstream file(path);
    if (!file) throw std::runtime_error(fmt::format("cannot write {}", path));
    file << corner_netlist(kit, cell, point);
    if (!file) throw std::runtime_error(fmt::format("cannot write {}", path));
    paths.push_back(path);
  }
  return paths;
}

}  // namespace luprox::liberty
