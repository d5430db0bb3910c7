// Index values of the library's table template
#pragma once

#include <string>
#include <vector>

#include "characterise/characterise.hpp"

namespace luprox::characterise {

// Bound on bilinear interpolation between chosen index values: 1% or 0.5 ps, whichever is larger
struct IndexBound {
  double relative = 0.01;
  double absolute = 0.5e-3;  // ns
};

std::vector<double> geometric(double low, double high, int count);

// The dense grid of the process space
Index dense_index(const ProcessSpace& space);

// Worst ratio of interpolation error to the bound over every dense point; at most 1 passes
double interpolation_error(const std::vector<Table>& dense, const std::vector<std::size_t>& rows,
                           const std::vector<std::size_t>& columns, const IndexBound& bound);

struct Selection {
  Index index;
  std::vector<std::size_t> rows, columns;  // positions in the dense axes
  double worst = 0.0;                      // interpolation_error of the choice
};

// Fewest values per axis, the ends included, for which bilinear interpolation reproduces every dense point
Selection select_index(const std::vector<Table>& dense, const IndexBound& bound = {});

// Timing tables of every arc, the ones index selection must reproduce
std::vector<Table> timing_tables(const std::vector<CellResult>& cells);

void save_index(const std::string& path, const Selection& selection, const std::string& source);
Index load_index(const std::string& path);

}  // namespace luprox::characterise
