// Liberty libraries of the luprox cells
#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/characterise.hpp"

namespace luprox::liberty {

struct Library {
  std::string name;        // luprox_nominal
  Point point;
  characterise::Index index;
  std::vector<characterise::CellResult> cells;
};

std::string library_name(const Point& point);

// Library text; throws on an empty or malformed table
std::string write_library(const Library& library);

// A cell left out of the libraries of one corner, or of every library with "*"
struct Exclusion {
  std::string cell, corner, reason;
};

// Reads config/exclusions.toml; every entry needs cell, corner and reason
std::vector<Exclusion> read_exclusions(const std::string& path);

// The exclusion that removes `cell` from the library of `corner`, or null
const Exclusion* find_exclusion(const std::vector<Exclusion>& exclusions, const std::string& cell,
                                const std::string& corner);

// Delays of a Verilog specify block, in ns: (input, output) to every value written for the path
std::map<std::pair<std::string, std::string>, std::vector<double>> specify_delays(const std::string& verilog_path,
                                                                                    const std::string& module);

// Throws unless each specify delay of the cell lies within the range of its arc's cell_rise and cell_fall tables
void check_specify(const characterise::CellResult& cell, const std::string& verilog_path,
                   const std::string& library);

}  // namespace luprox::liberty
