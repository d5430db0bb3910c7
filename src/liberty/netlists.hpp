// Cell netlists of the signoff corners
#pragma once

#include <string>

#include "process/point.hpp"
#include "solver/netlist.hpp"
#include "spice/kit.hpp"

namespace luprox::liberty {

// The subcircuit at the point's length, then the threshold lines, which must follow the models
std::string corner_netlist(const spice::Kit& kit, const solver::CellNetlist& cell, const Point& point);

// Writes FOLDER/CELL.sp for every cell of cells/ and returns the paths
std::vector<std::string> write_corner_netlists(const spice::Kit& kit, const std::string& cell_folder,
                                               const Point& point, const std::string& folder);

}  // namespace luprox::liberty
