// Process points and the process space
#pragma once

#include <array>
#include <cstdint>
#include <string>
#include <vector>

namespace luprox {

// One process point: channel length, threshold shift per type, temperature
struct Point {
  double l_um = 0.18;
  double dvtn = 0.0;  // V, positive raises |Vth| of the nfet
  double dvtp = 0.0;  // V, positive raises |Vth| of the pfet
  double temp = 25.0; // degC
  std::string name;   // corner name, or empty for a plain point
};

struct Range {
  double low = 0.0;
  double high = 0.0;
  double nominal = 0.0;
  double half_width() const { return 0.5 * (high - low); }
};

struct ProcessSpace {
  Range l_um, dvtn, dvtp, temp;
  double vdd = 1.8;
  int training_count = 128;
  std::uint64_t training_seed = 1;
  int unseen_random_count = 16;
  std::uint64_t unseen_seed = 2;
  // reference values below these floors are left out of a quantity
  double floor_id = 1e-13, floor_gm = 0.0, floor_gds = 0.0, floor_cg = 0.0, floor_cd = 0.0;
  // dense characterisation grid, geometric
  double dense_slew_low_ns = 0.005, dense_slew_high_ns = 1.5;
  double dense_load_low_pf = 0.0005, dense_load_high_pf = 0.085;
  int dense_count = 24;
};

// Normalised deviations of one point, for one device kind
struct Deviation {
  double length = 0.0;     // (l - l0) / h
  double threshold = 0.0;  // (dvt - 0) / h, of the device's own type
};

ProcessSpace load_process_space(const std::string& toml_path);

// Throws with the coordinate and its range when the point lies outside
void check_point(const ProcessSpace& space, const Point& point);

Deviation nfet_deviation(const ProcessSpace& space, const Point& point);
Deviation pfet_deviation(const ProcessSpace& space, const Point& point);

// luprox_l165_n040_p020_t085 style name without the prefix: l165_n040_p020_t085
std::string point_label(const Point& point);

// Portable uniform draws in [0, 1): top 53 bits of mt19937_64 output times 2^-53
std::vector<double> uniform_draws(std::uint64_t seed, std::size_t count);

std::vector<Point> training_points(const ProcessSpace& space);
std::vector<Point> unseen_points(const ProcessSpace& space);

// Corners of signoff/luprox.limits.toml, with their points from params
std::vector<Point> read_corners(const std::string& limits_toml, const ProcessSpace& space);
Point find_corner(const std::string& limits_toml, const ProcessSpace& space, const std::string& name);

// A whole CSV field as a finite number; throws with `where` on anything else
double parse_number(const std::string& field, const std::string& where);

// Point tables of luprox sample: header index,l_um,dvtn,dvtp,temp, full precision
void write_points_csv(const std::string& path, const std::vector<Point>& points);
std::vector<Point> read_points_csv(const std::string& path);

}  // namespace luprox
