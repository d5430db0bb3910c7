// Table lookup
#include "characterise/table.hpp"

#include <cmath>
#include <stdexcept>

#include <fmt/core.h>

namespace luprox::characterise {

namespace {

// Lower index of the interval used for x; the end intervals serve beyond the axis
std::size_t interval(const std::vector<double>& axis, double x) {
  if (axis.size() < 2) return 0;
  std::size_t i = 0;
  while (i + 2 < axis.size() && x >= axis[i + 1]) ++i;
  return i;
}

}  // namespace

Table make_table(std::vector<double> index1, std::vector<double> index2) {
  Table table;
  table.values.assign(index1.size() * index2.size(), 0.0);
  table.index1 = std::move(index1);
  table.index2 = std::move(index2);
  return table;
}

void check_table(const Table& table, const std::string& what) {
  if (table.index1.empty() || table.index2.empty()) throw std::runtime_error(what + ": empty axis");
  for (const auto* axis : {&table.index1, &table.index2})
    for (std::size_t i = 1; i < axis->size(); ++i)
      if (!((*axis)[i] > (*axis)[i - 1])) throw std::runtime_error(what + ": axis values do not rise");
  if (table.values.size() != table.index1.size() * table.index2.size())
    throw std::runtime_error(fmt::format("{}: {} values for a {} x {} grid", what, table.values.size(),
                                         table.index1.size(), table.index2.size()));
  for (double value : table.values)
    if (!std::isfinite(value)) throw std::runtime_error(what + ": value not finite");
}

double lookup(const Table& table, double x1, double x2) {
  check_table(table, "lookup");
  const std::size_t n2 = table.index2.size();
  const std::size_t i = interval(table.index1, x1), j = interval(table.index2, x2);
  const std::size_t i1 = table.index1.size() > 1 ? i + 1 : i, j1 = n2 > 1 ? j + 1 : j;
  const double f1 = i1 == i ? 0.0 : (x1 - table.index1[i]) / (table.index1[i1] - table.index1[i]);
  const double f2 = j1 == j ? 0.0 : (x2 - table.index2[j]) / (table.index2[j1] - table.index2[j]);
  const double v00 = table.values[i * n2 + j], v01 = table.values[i * n2 + j1];
  const double v10 = table.values[i1 * n2 + j], v11 = table.values[i1 * n2 + j1];
  return (1 - f1) * (1 - f2) * v00 + (1 - f1) * f2 * v01 + f1 * (1 - f2) * v10 + f1 * f2 * v11;
}

}  // namespace luprox::characterise
