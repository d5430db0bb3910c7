// Liberty libraries of the luprox cells
#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/characterise.hpp"

namespace luprox::liberty {

// A cell that a library leaves out, and why
struct LeftOut {
  std::string cell, reason;
};

struct Library {
  std::string name;        // luprox_nominal
  Point point;
  characterise::Index index;
  std::vector<characterise::CellResult> cells;
  std::vector<LeftOut> left_out;  // named in the library's comment
};

std::string library_name(const Point& point);

// Folder of a point's library and netlists: the corner's name, or the point's label (l165_n040_p020_t085)
std::string point_folder(const Point& point);

// Library text; throws on an empty or malformed table
std::string write_library(const Library& library);

// A cell left out of the libraries of one corner, or of every library with "*"
struct Exclusion {
  std::string cell, corner, reason;
};

// Reads config/exclusions.toml; every entry needs cell, corner and reason
std::vector<Exclusion> read_exclusions(const std::string& path);

// The device model the file's entries were measured on: "charge" (the first model) or "bsim4"
std::string exclusions_model(const std::string& path);

// The exclusion that removes `cell` from the library of `corner`, or null
const Exclusion* find_exclusion(const std::vector<Exclusion>& exclusions, const std::string& cell,
                                const std::string& corner);

// A point equals a signoff corner when each coordinate lies within this share of its half range of the corner's,
// which a coordinate printed to six significant digits meets
inline constexpr double kCornerTolerance = 1e-4;

// The signoff corner that the point equals, or null
const Point* matching_corner(const Point& point, const std::vector<Point>& corners, const ProcessSpace& space);

// Cells left out of the library of a point, with the reason for each. A signoff corner, or a point that equals
// one, takes that corner's entries. Any other point was never validated, so it loses every cell with an entry
// for any corner. An entry for corner "*" applies everywhere.
std::vector<LeftOut> left_out(const std::vector<Exclusion>& exclusions, const std::vector<std::string>& cells,
                              const Point& point, const std::vector<Point>& corners, const ProcessSpace& space);

// Delays of a Verilog specify block, in ns: (input, output) to every value written for the path
std::map<std::pair<std::string, std::string>, std::vector<double>> specify_delays(const std::string& verilog_path,
                                                                                    const std::string& module);

// Throws unless each specify delay of the cell lies within the range of its arc's cell_rise and cell_fall tables
void check_specify(const characterise::CellResult& cell, const std::string& verilog_path,
                   const std::string& library);

}  // namespace luprox::liberty
