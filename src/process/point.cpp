// Process space and process points
#include "process/point.hpp"

#include <cmath>
#include <cstdlib>
#include <random>
#include <stdexcept>

#include <fmt/core.h>
#include <toml++/toml.hpp>

#include "process/toml_reader.hpp"

namespace luprox {

namespace {

using std::runtime_error;

Range read_range(TableReader& parent, std::string_view key, bool with_h) {
  TableReader table = parent.table(key);
  Range range;
  range.low = table.number("low");
  range.high = table.number("high");
  range.nominal = table.number("nominal");
  if (!(range.low < range.high))
    throw runtime_error(fmt::format("{}: low {} must lie below high {}", key, range.low, range.high));
  if (range.nominal < range.low || range.nominal > range.high)
    throw runtime_error(fmt::format("{}: nominal {} lies outside {} to {}", key, range.nominal, range.low, range.high));
  if (with_h) {
    double h = table.number("h");
    if (std::abs(h - range.half_width()) > 1e-12 * range.half_width())
      throw runtime_error(fmt::format("{}: h {} is not half the range width {}", key, h, range.half_width()));
  }
  table.finish();
  return range;
}

int positive_count(TableReader& table, std::string_view key) {
  std::int64_t value = table.integer(key);
  if (value <= 0 || value > 1000000) throw runtime_error(fmt::format("'{}' must be a positive count, not {}", key, value));
  return static_cast<int>(value);
}

std::uint64_t seed_value(TableReader& table, std::string_view key) {
  std::int64_t value = table.integer(key);
  if (value < 0) throw runtime_error(fmt::format("'{}' must not be negative", key));
  return static_cast<std::uint64_t>(value);
}

double positive_number(TableReader& table, std::string_view key) {
  double value = table.number(key);
  if (!(value > 0.0)) throw runtime_error(fmt::format("'{}' must be positive, not {}", key, value));
  return value;
}

void check_coordinate(const char* name, const char* unit, double value, const Range& range) {
  if (!std::isfinite(value) || value < range.low || value > range.high)
    throw runtime_error(fmt::format("process point {} = {} {} lies outside its range {} to {} {}", name, value,
                                    unit, range.low, range.high, unit));
}

double scale(const Range& range, double unit) { return range.low + unit * (range.high - range.low); }

bool same_point(const Point& a, const Point& b) {
  return a.l_um == b.l_um && a.dvtn == b.dvtn && a.dvtp == b.dvtp && a.temp == b.temp;
}

std::string padded(long magnitude, int width) { return fmt::format("{:0{}d}", magnitude, width); }

}  // namespace

ProcessSpace load_process_space(const std::string& toml_path) {
  toml::table document = parse_toml(toml_path);
  try {
    TableReader root(document, toml_path);
    ProcessSpace space;
    space.vdd = positive_number(root, "vdd");
    space.l_um = read_range(root, "l_um", true);
    space.dvtn = read_range(root, "dvtn", true);
    space.dvtp = read_range(root, "dvtp", true);
    space.temp = read_range(root, "temp", false);
    if (!(space.l_um.low > 0.0)) throw runtime_error("l_um: the range must lie above zero");

    TableReader training = root.table("training");
    space.training_count = positive_count(training, "count");
    space.training_seed = seed_value(training, "seed");
    training.finish();

    TableReader unseen = root.table("unseen");
    space.unseen_random_count = positive_count(unseen, "random_count");
    space.unseen_seed = seed_value(unseen, "seed");
    unseen.finish();

    TableReader floors = root.table("floors");
    space.floor_id = positive_number(floors, "id");
    space.floor_gm = positive_number(floors, "gm");
    space.floor_gds = positive_number(floors, "gds");
    space.floor_cg = positive_number(floors, "cg");
    space.floor_cd = positive_number(floors, "cd");
    floors.finish();

    TableReader dense = root.table("dense");
    space.dense_count = positive_count(dense, "count");
    space.dense_slew_low_ns = positive_number(dense, "slew_low_ns");
    space.dense_slew_high_ns = positive_number(dense, "slew_high_ns");
    space.dense_load_low_pf = positive_number(dense, "load_low_pf");
    space.dense_load_high_pf = positive_number(dense, "load_high_pf");
    dense.finish();
    if (space.dense_count < 2 || !(space.dense_slew_low_ns < space.dense_slew_high_ns) ||
        !(space.dense_load_low_pf < space.dense_load_high_pf))
      throw runtime_error("dense: the grid needs two or more points and low values below high values");

    root.finish();
    return space;
  } catch (const std::exception& error) {
    std::string message = error.what();
    if (message.rfind(toml_path, 0) == 0) throw;
    throw runtime_error(toml_path + ": " + message);
  }
}

void check_point(const ProcessSpace& space, const Point& point) {
  check_coordinate("l_um", "um", point.l_um, space.l_um);
  check_coordinate("dvtn", "V", point.dvtn, space.dvtn);
  check_coordinate("dvtp", "V", point.dvtp, space.dvtp);
  check_coordinate("temp", "C", point.temp, space.temp);
}

Deviation nfet_deviation(const ProcessSpace& space, const Point& point) {
  return {(point.l_um - space.l_um.nominal) / space.l_um.half_width(),
          (point.dvtn - space.dvtn.nominal) / space.dvtn.half_width()};
}

Deviation pfet_deviation(const ProcessSpace& space, const Point& point) {
  return {(point.l_um - space.l_um.nominal) / space.l_um.half_width(),
          (point.dvtp - space.dvtp.nominal) / space.dvtp.half_width()};
}

std::string point_label(const Point& point) {
  long length_nm = std::lround(point.l_um * 1000.0);
  long dvtn_mv = std::lround(point.dvtn * 1000.0);
  long dvtp_mv = std::lround(point.dvtp * 1000.0);
  long temp_c = std::lround(point.temp);

  // Shifts keep three digits after the minus sign, the temperature keeps a three-character field
  auto shift = [](long mv) { return mv < 0 ? "m" + padded(-mv, 3) : padded(mv, 3); };
  std::string temperature = temp_c < 0 ? "m" + padded(-temp_c, 2) : padded(temp_c, 3);
  return fmt::format("l{}_n{}_p{}_t{}", padded(length_nm, 3), shift(dvtn_mv), shift(dvtp_mv), temperature);
}

std::vector<double> uniform_draws(std::uint64_t seed, std::size_t count) {
  std::mt19937_64 generator(seed);
  std::vector<double> draws(count);
  for (double& draw : draws) draw = static_cast<double>(generator() >> 11) * 0x1.0p-53;
  return draws;
}

std::vector<Point> training_points(const ProcessSpace& space) {
  std::vector<double> draws = uniform_draws(space.training_seed, 4 * static_cast<std::size_t>(space.training_count));
  std::vector<Point> points(space.training_count);
  for (std::size_t i = 0; i < points.size(); ++i) {
    points[i].l_um = scale(space.l_um, draws[4 * i]);
    points[i].dvtn = scale(space.dvtn, draws[4 * i + 1]);
    points[i].dvtp = scale(space.dvtp, draws[4 * i + 2]);
    points[i].temp = scale(space.temp, draws[4 * i + 3]);
    check_point(space, points[i]);
  }
  return points;
}

std::vector<Point> unseen_points(const ProcessSpace& space) {
  std::vector<Point> points;

  // Nominal and kit points
  points.push_back({space.l_um.nominal, space.dvtn.nominal, space.dvtp.nominal, space.temp.nominal, ""});
  points.push_back({space.l_um.low, 0.0, 0.0, 25.0, ""});

  // Corners of the box, l varying fastest
  for (int corner = 0; corner < 16; ++corner) {
    auto pick = [corner](const Range& range, int bit) { return (corner >> bit) & 1 ? range.high : range.low; };
    points.push_back({pick(space.l_um, 0), pick(space.dvtn, 1), pick(space.dvtp, 2), pick(space.temp, 3), ""});
  }

  // Random points of their own seed
  std::vector<double> draws = uniform_draws(space.unseen_seed, 4 * static_cast<std::size_t>(space.unseen_random_count));
  for (int i = 0; i < space.unseen_random_count; ++i) {
    points.push_back({scale(space.l_um, draws[4 * i]), scale(space.dvtn, draws[4 * i + 1]),
                      scale(space.dvtp, draws[4 * i + 2]), scale(space.temp, draws[4 * i + 3]), ""});
  }

  // Refuse overlap with training
  std::vector<Point> training = training_points(space);
  for (std::size_t i = 0; i < points.size(); ++i) {
    check_point(space, points[i]);
    for (std::size_t j = 0; j < training.size(); ++j) {
      if (same_point(points[i], training[j]))
        throw runtime_error(fmt::format("unseen point {} ({}) equals training point {}", i, point_label(points[i]), j));
    }
  }
  return points;
}

}  // namespace luprox
