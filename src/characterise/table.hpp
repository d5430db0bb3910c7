// Two-axis tables and their lookup
#pragma once

#include <string>
#include <vector>

namespace luprox::characterise {

// values[i * index2.size() + j] belongs to index1[i] (input transition) and index2[j] (load)
struct Table {
  std::vector<double> index1, index2;
  std::vector<double> values;

  double at(std::size_t i, std::size_t j) const { return values.at(i * index2.size() + j); }
  double& at(std::size_t i, std::size_t j) { return values.at(i * index2.size() + j); }
};

Table make_table(std::vector<double> index1, std::vector<double> index2);

// Bilinear in each cell of the grid and linear beyond its ends, as OpenSTA's table lookup
double lookup(const Table& table, double x1, double x2);

// Throws unless both axes rise strictly and the values fill the grid and are finite
void check_table(const Table& table, const std::string& what);

}  // namespace luprox::characterise
