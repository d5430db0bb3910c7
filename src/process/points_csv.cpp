// Point tables
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <fmt/core.h>

#include "process/point.hpp"

namespace luprox {

namespace {

const char* const points_header = "index,l_um,dvtn,dvtp,temp";


}  // namespace

void write_points_csv(const std::string& path, const std::vector<Point>& points) {
  std::filesystem::path target(path);
  if (target.has_parent_path()) std::filesystem::create_directories(target.parent_path());

  // Write a temporary file and rename it, so a reader never sees half a table
  std::string temporary = path + ".tmp";
  {
    std::ofstream out(temporary);
    if (!out) throw std::runtime_error("cannot write " + temporary);
    out << points_header << '\n';
    for (std::size_t i = 0; i < points.size(); ++i) {
      const Point& point = points[i];
      out << fmt::format("{},{},{},{},{}\n", i, point.l_um, point.dvtn, point.dvtp, point.temp);
    }
    if (!out) throw std::runtime_error("cannot write " + temporary);
  }
  std::filesystem::rename(temporary, path);
}

double parse_number(const std::string& field, const std::string& where) {
  if (field.empty()) throw std::runtime_error(where + ": empty field");
  errno = 0;
  char* end = nullptr;
  double value = std::strtod(field.c_str(), &end);
  if (errno != 0 || end != field.c_str() + field.size() || !std::isfinite(value))
    throw std::runtime_error(fmt::format("{}: cannot read '{}' as a number", where, field));
  return value;
}

std::vector<Point> read_points_csv(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot open " + path);

  std::string line;
  if (!std::getline(in, line) || line != points_header)
    throw std::runtime_error(fmt::format("{}: the first line must read '{}'", path, points_header));

  std::vector<Point> points;
  int line_number = 1;
  while (std::getline(in, line)) {
    ++line_number;
    std::string where = fmt::format("{}:{}", path, line_number);
    std::vector<std::string> fields;
    std::stringstream stream(line);
    std::string field;
    while (std::getline(stream, field, ',')) fields.push_back(field);
    if (!line.empty() && line.back() == ',') fields.emplace_back();
    if (fields.size() != 5) throw std::runtime_error(fmt::format("{}: expected 5 fields, found {}", where, fields.size()));

    double index = parse_number(fields[0], where);
    if (index != static_cast<double>(points.size()))
      throw std::runtime_error(fmt::format("{}: index {} out of sequence", where, fields[0]));

    Point point;
    point.l_um = parse_number(fields[1], where);
    point.dvtn = parse_number(fields[2], where);
    point.dvtp = parse_number(fields[3], where);
    point.temp = parse_number(fields[4], where);
    points.push_back(point);
  }
  if (points.empty()) throw std::runtime_error(path + ": no points");
  return points;
}

}  // namespace luprox
