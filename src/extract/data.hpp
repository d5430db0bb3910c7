// Reference data of the device sweeps
#pragma once

#include <array>
#include <string>
#include <vector>

#include "model/device.hpp"
#include "process/point.hpp"

namespace luprox::extract {

enum Quantity : int { id, gm, gds, cg, cd };
inline constexpr int kQuantityCount = 5;
extern const std::array<const char*, kQuantityCount> kQuantityNames;
extern const std::array<const char*, kQuantityCount> kQuantityUnits;

// One reference value as the data file holds it; voltages are magnitudes
struct Sample {
  Quantity quantity = id;
  double vgs = 0.0, vds = 0.0, vbs = 0.0;
  double value = 0.0;
};

// The header comment of a data file
struct DataHeader {
  std::string device;
  double l_um = 0.0, dvtn = 0.0, dvtp = 0.0, temp = 0.0;
};

// Reads one data file; throws on a missing file, an unparsed line or a bad header
std::vector<Sample> read_samples(const std::string& path, DataHeader& header);

// All quantities wanted at one bias point
struct Group {
  double vgs = 0.0, vds = 0.0, vbs = 0.0;
  std::array<double, kQuantityCount> reference{};
  std::array<bool, kQuantityCount> present{};
  std::array<bool, kQuantityCount> used{};  // present and at or above its floor
  double off_id = 0.0;  // Id at Vgs 0 of the same Vds and Vbs at the point, or 0 where that bias is missing
};

struct PointData {
  Point point;
  int index = 0;
  std::string path;
  double length_deviation = 0.0, threshold_deviation = 0.0;
  std::vector<Group> groups;
  int rows = 0;  // used reference values
  std::array<int, kQuantityCount> present{}, left_out{};
};

struct Dataset {
  std::string device;       // sky130_fd_pr__nfet_01v8
  std::string short_name;   // nfet_01v8
  model::Kind kind = model::Kind::nfet;
  model::Geometry geometry; // fixed geometry in metres; l is set per point
  std::vector<PointData> points;
  std::array<int, kQuantityCount> rows{}, left_out{};
  // The corners of the process space as (length, threshold) deviations, where the fit's bound walls also stand,
  // because a library may be asked for there; empty for data without a process space
  std::vector<std::pair<double, double>> box_corners;
};

struct Floors {
  std::array<double, kQuantityCount> value{};
};
Floors floors_of(const ProcessSpace& space);

// Groups one point's samples by bias and applies the floors
PointData make_point_data(const std::vector<Sample>& samples, const Floors& floors);

// Reads build/points/SET.csv and build/data/DEVICE/SET_NNN.csv for one device
Dataset read_dataset(const std::string& build_dir, const std::string& set, const std::string& short_name,
                     const ProcessSpace& space);

// Weight per quantity: one over the square root of its used rows, so that each
// quantity's sum of squares is its mean, as in equation 8
std::array<double, kQuantityCount> quantity_weights(const Dataset& data);

}  // namespace luprox::extract
