// Reader for ngspice wrdata files
#include "spice/wrdata.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <stdexcept>

#include <fmt/core.h>

namespace luprox::spice {

std::vector<std::vector<double>> read_wrdata(const std::string& text, std::size_t columns, const std::string& name) {
  std::vector<std::vector<double>> rows;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    std::istringstream tokens(line);
    std::vector<double> row;
    std::string token;
    while (tokens >> token) {
      errno = 0;
      char* end = nullptr;
      double value = std::strtod(token.c_str(), &end);
      if (errno == ERANGE && std::abs(value) < 1.0) errno = 0;
      if (errno != 0 || end != token.c_str() + token.size() || !std::isfinite(value))
        throw std::runtime_error(fmt::format("{} line {}: cannot read '{}' as a number", name, number, token));
      row.push_back(value);
    }
    if (row.size() != columns)
      throw std::runtime_error(fmt::format("{} line {}: expected {} columns, found {}", name, number, columns, row.size()));
    rows.push_back(std::move(row));
  }
  if (rows.empty()) throw std::runtime_error(name + ": no data");
  return rows;
}

}  // namespace luprox::spice
