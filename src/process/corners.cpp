// Signoff corners as process points
#include <cmath>
#include <set>
#include <stdexcept>

#include <fmt/core.h>
#include <toml++/toml.hpp>

#include "process/point.hpp"
#include "process/toml_reader.hpp"

namespace luprox {

std::vector<Point> read_corners(const std::string& limits_toml, const ProcessSpace& space) {
  toml::table document = parse_toml(limits_toml);
  const toml::array* corners = document.get_as<toml::array>("corner");
  if (!corners || corners->empty()) throw std::runtime_error(limits_toml + ": no [[corner]] entries");

  std::vector<Point> points;
  std::set<std::string> names;
  for (std::size_t i = 0; i < corners->size(); ++i) {
    const toml::table* entry = corners->get(i)->as_table();
    if (!entry) throw std::runtime_error(fmt::format("{}: corner {} is not a table", limits_toml, i));
    TableReader corner(*entry, fmt::format("{}: corner {}", limits_toml, i));

    Point point;
    point.name = corner.text("name");
    if (point.name.empty() || !names.insert(point.name).second)
      throw std::runtime_error(fmt::format("{}: corner {} has an empty or repeated name '{}'", limits_toml, i, point.name));

    point.temp = corner.number("temp");
    TableReader params = corner.table("params");
    point.l_um = params.number("luprox_l");
    point.dvtn = params.number("luprox_dvtn");
    point.dvtp = params.number("luprox_dvtp");

    // Refuse a corner at another supply
    if (entry->contains("vdd") && std::abs(corner.number("vdd") - space.vdd) > 1e-12)
      throw std::runtime_error(fmt::format("{}: corner {} has vdd {} where the process space has {}", limits_toml,
                                           point.name, corner.number("vdd"), space.vdd));

    try {
      check_point(space, point);
    } catch (const std::exception& error) {
      throw std::runtime_error(fmt::format("{}: corner {}: {}", limits_toml, point.name, error.what()));
    }
    points.push_back(point);
  }
  return points;
}

Point find_corner(const std::string& limits_toml, const ProcessSpace& space, const std::string& name) {
  for (const Point& point : read_corners(limits_toml, space)) {
    if (point.name == name) return point;
  }
  throw std::runtime_error(fmt::format("{}: no corner named '{}'", limits_toml, name));
}

}  // namespace luprox
