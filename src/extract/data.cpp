// Reading and grouping the device data
#include "extract/data.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include <fmt/core.h>

#include "spice/kit.hpp"

namespace luprox::extract {

const std::array<const char*, kQuantityCount> kQuantityNames = {"id", "gm", "gds", "cg", "cd"};
const std::array<const char*, kQuantityCount> kQuantityUnits = {"A", "S", "S", "F", "F"};

namespace {

const char* const kDataHeader = "quantity,vgs,vds,vbs,value";


std::vector<std::string> split(const std::string& line, char separator) {
  std::vector<std::string> fields;
  std::string field;
  std::istringstream stream(line);
  while (std::getline(stream, field, separator)) fields.push_back(field);
  if (!line.empty() && line.back() == separator) fields.emplace_back();
  return fields;
}

// # device sky130_fd_pr__nfet_01v8 l_um 0.18 dvtn 0 dvtp 0 temp 25
DataHeader parse_header(const std::string& line, const std::string& where) {
  std::istringstream stream(line.substr(1));
  std::vector<std::string> words;
  std::string word;
  while (stream >> word) words.push_back(word);
  if (words.size() != 10 || words[0] != "device" || words[2] != "l_um" || words[4] != "dvtn" ||
      words[6] != "dvtp" || words[8] != "temp")
    throw std::runtime_error(where + ": the first line must read '# device NAME l_um L dvtn N dvtp P temp T'");
  DataHeader header;
  header.device = words[1];
  header.l_um = parse_number(words[3], where);
  header.dvtn = parse_number(words[5], where);
  header.dvtp = parse_number(words[7], where);
  header.temp = parse_number(words[9], where);
  return header;
}

Quantity parse_quantity(const std::string& name, const std::string& where) {
  for (int q = 0; q < kQuantityCount; ++q)
    if (name == kQuantityNames[q]) return static_cast<Quantity>(q);
  throw std::runtime_error(fmt::format("{}: unknown quantity '{}'", where, name));
}

bool same(double a, double b) { return std::abs(a - b) <= 1e-9 * std::max(1.0, std::abs(a)); }

}  // namespace

std::vector<Sample> read_samples(const std::string& path, DataHeader& header) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot open data file " + path);

  std::vector<Sample> samples;
  std::string line;
  int line_number = 0;
  bool have_header = false, have_columns = false;
  while (std::getline(in, line)) {
    ++line_number;
    const std::string where = fmt::format("{}:{}", path, line_number);
    if (!line.empty() && line.back() == '\r') line.pop_back();

    // Comments, of which the first names the device and point
    if (!line.empty() && line[0] == '#') {
      if (!have_header) {
        header = parse_header(line, where);
        have_header = true;
      }
      continue;
    }
    if (!have_header) throw std::runtime_error(where + ": the file must begin with its '# device' line");
    if (!have_columns) {
      if (line != kDataHeader) throw std::runtime_error(fmt::format("{}: expected the header '{}'", where, kDataHeader));
      have_columns = true;
      continue;
    }

    // quantity,vgs,vds,vbs,value
    std::vector<std::string> fields = split(line, ',');
    if (fields.size() != 5) throw std::runtime_error(fmt::format("{}: expected 5 fields, found {}", where, fields.size()));
    Sample sample;
    sample.quantity = parse_quantity(fields[0], where);
    sample.vgs = parse_number(fields[1], where);
    sample.vds = parse_number(fields[2], where);
    sample.vbs = parse_number(fields[3], where);
    sample.value = parse_number(fields[4], where);
    samples.push_back(sample);
  }
  if (!have_header) throw std::runtime_error(path + ": empty data file");
  if (!have_columns) throw std::runtime_error(path + ": no header line '" + std::string(kDataHeader) + "'");
  if (samples.empty()) throw std::runtime_error(path + ": no data rows");
  return samples;
}

Floors floors_of(const ProcessSpace& space) {
  Floors floors;
  floors.value = {space.floor_id, space.floor_gm, space.floor_gds, space.floor_cg, space.floor_cd};
  return floors;
}

namespace {

// A bias voltage in whole microvolts, so that the same bias written twice meets in one key
long microvolts(double volts) { return std::lround(volts * 1e6); }

}  // namespace

PointData make_point_data(const std::vector<Sample>& samples, const Floors& floors) {
  PointData data;
  std::map<std::tuple<long, long, long>, std::size_t> slots;
  for (const Sample& sample : samples) {
    auto key = std::make_tuple(microvolts(sample.vgs), microvolts(sample.vds), microvolts(sample.vbs));
    auto found = slots.find(key);
    if (found == slots.end()) {
      found = slots.emplace(key, data.groups.size()).first;
      Group group;
      group.vgs = sample.vgs;
      group.vds = sample.vds;
      group.vbs = sample.vbs;
      data.groups.push_back(group);
    }
    Group& group = data.groups[found->second];
    const int q = sample.quantity;
    if (group.present[q])
      throw std::runtime_error(fmt::format("{} at vgs {} vds {} vbs {} appears twice", kQuantityNames[q], sample.vgs,
                                           sample.vds, sample.vbs));
    group.reference[q] = sample.value;
    group.present[q] = true;
    ++data.present[q];
    if (sample.value >= floors.value[q] && sample.value > 0.0) {
      group.used[q] = true;
      ++data.rows;
    } else {
      ++data.left_out[q];
    }
  }
  // The off-state current of each curve, which tells the channel's subthreshold current from leakage
  std::map<std::pair<long, long>, double> off;
  for (const Group& group : data.groups)
    if (group.vgs == 0.0 && group.present[id])
      off[{microvolts(group.vds), microvolts(group.vbs)}] = group.reference[id];
  for (Group& group : data.groups) {
    const auto found = off.find({microvolts(group.vds), microvolts(group.vbs)});
    if (found != off.end()) group.off_id = found->second;
  }
  return data;
}

Dataset read_dataset(const std::string& build_dir, const std::string& set, const std::string& short_name,
                     const ProcessSpace& space) {
  Dataset data;
  const spice::Device device = short_name == "nfet_01v8"   ? spice::Device::nfet_01v8
                               : short_name == "pfet_01v8" ? spice::Device::pfet_01v8
                                                           : throw std::runtime_error("unknown device '" + short_name + "'");
  const spice::DeviceSpec& spec = spice::device_spec(device);
  data.device = spec.name;
  data.short_name = spec.short_name;
  data.kind = device == spice::Device::nfet_01v8 ? model::Kind::nfet : model::Kind::pfet;
  data.geometry.w = spec.w_um * 1e-6;
  data.geometry.ad = data.geometry.as = spec.area_um2 * 1e-12;
  data.geometry.pd = data.geometry.ps = spec.perimeter_um * 1e-6;

  const std::string points_path = build_dir + "/points/" + set + ".csv";
  const std::vector<Point> points = read_points_csv(points_path);
  if (points.empty()) throw std::runtime_error(points_path + ": no points");
  const Floors floors = floors_of(space);
  const int digits = set == "training" ? 3 : 2;

  for (std::size_t i = 0; i < points.size(); ++i) {
    const std::string path = fmt::format("{}/data/{}/{}_{:0{}}.csv", build_dir, short_name, set, i, digits);
    DataHeader header;
    std::vector<Sample> samples = read_samples(path, header);

    // The file must describe this device at this point
    const Point& point = points[i];
    if (header.device != data.device)
      throw std::runtime_error(fmt::format("{}: device {} where {} was expected", path, header.device, data.device));
    if (!same(header.l_um, point.l_um) || !same(header.dvtn, point.dvtn) || !same(header.dvtp, point.dvtp) ||
        !same(header.temp, point.temp))
      throw std::runtime_error(fmt::format("{}: its point differs from line {} of {}", path, i + 2, points_path));

    PointData point_data = make_point_data(samples, floors);
    point_data.point = point;
    point_data.index = static_cast<int>(i);
    point_data.path = path;
    const Deviation deviation = data.kind == model::Kind::nfet ? nfet_deviation(space, point) : pfet_deviation(space, point);
    point_data.length_deviation = deviation.length;
    point_data.threshold_deviation = deviation.threshold;
    for (int q = 0; q < kQuantityCount; ++q) {
      data.rows[q] += point_data.present[q] - point_data.left_out[q];
      data.left_out[q] += point_data.left_out[q];
    }
    data.points.push_back(std::move(point_data));
  }
  for (const double l_um : {space.l_um.low, space.l_um.high})
    for (const double dvt : {data.kind == model::Kind::nfet ? space.dvtn.low : space.dvtp.low,
                             data.kind == model::Kind::nfet ? space.dvtn.high : space.dvtp.high}) {
      Point corner;
      corner.l_um = l_um;
      corner.dvtn = corner.dvtp = dvt;
      const Deviation deviation =
          data.kind == model::Kind::nfet ? nfet_deviation(space, corner) : pfet_deviation(space, corner);
      data.box_corners.push_back({deviation.length, deviation.threshold});
    }
  return data;
}

std::array<double, kQuantityCount> quantity_weights(const Dataset& data) {
  std::array<double, kQuantityCount> weights{};
  for (int q = 0; q < kQuantityCount; ++q) {
    if (data.rows[q] == 0)
      throw std::runtime_error(fmt::format("{}: no {} value above its floor", data.short_name, kQuantityNames[q]));
    weights[q] = 1.0 / std::sqrt(static_cast<double>(data.rows[q]));
  }
  return weights;
}

}  // namespace luprox::extract
