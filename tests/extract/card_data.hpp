// Training data of the extraction tests: the sweep deck run in ngspice on a card
#pragma once

#include <algorithm>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/core.h>

#include "extract/data.hpp"
#include "model/card.hpp"
#include "spice/cache.hpp"
#include "spice/kit.hpp"
#include "spice/ngspice.hpp"
#include "spice/sweep.hpp"

namespace luprox::test {

inline std::string source_path(const std::string& relative) { return std::string(LUPROX_SOURCE_DIR) + "/" + relative; }

inline std::string read_text(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot open " + path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

inline ProcessSpace process_space() { return load_process_space(source_path("config/process.toml")); }

inline spice::Device spice_device(bsim4::Kind kind) {
  return kind == bsim4::Kind::nfet ? spice::Device::nfet_01v8 : spice::Device::pfet_01v8;
}

// One point's data from the samples of a sweep
inline extract::PointData point_data(const std::vector<spice::Sample>& samples) {
  std::vector<extract::Sample> converted;
  for (const auto& s : samples) {
    const auto found = std::find(extract::kQuantityNames.begin(), extract::kQuantityNames.end(), s.quantity);
    if (found == extract::kQuantityNames.end()) throw std::runtime_error("unknown quantity " + s.quantity);
    converted.push_back({static_cast<extract::Quantity>(found - extract::kQuantityNames.begin()), s.vgs, s.vds, s.vbs,
                         s.value});
  }
  return extract::make_point_data(converted, extract::floors_of(process_space()));
}

// The card's values written again for length l_um, into folder
inline std::string card_at_length(const std::string& card_path, double l_um, const std::string& folder) {
  bsim4::Card card = bsim4::read_card(card_path);
  card.l_um = l_um;
  card.name = fmt::format("{}_l{:.0f}", card.name, 1000.0 * l_um);
  const std::string path = folder + "/" + card.name + ".spice";
  bsim4::write_card(card, path, fmt::format("the extraction tests, from {} at another length", card_path));
  return path;
}

// The sweep deck of one type at each (length, temperature), run in folder on the card's values written for that
// length
inline extract::Dataset card_dataset(const std::string& card_path, bsim4::Kind kind,
                                     const std::vector<std::pair<double, double>>& points, const std::string& folder) {
  const std::string deck_template = read_text(source_path("decks/device_sweep.sp"));
  const spice::Device device = spice_device(kind);
  const auto& spec = spice::device_spec(device);
  extract::Dataset data;
  data.device = spec.name;
  data.short_name = spec.short_name;
  data.kind = kind;
  data.geometry.w = spec.w_um * 1e-6;
  data.geometry.ad = data.geometry.as = spec.area_um2 * 1e-12;
  data.geometry.pd = data.geometry.ps = spec.perimeter_um * 1e-6;
  const ProcessSpace space = process_space();
  for (std::size_t n = 0; n < points.size(); ++n) {
    Point point;
    point.l_um = points[n].first;
    point.temp = points[n].second;
    const std::string card_file = card_at_length(card_path, point.l_um, folder);
    std::vector<spice::Sample> samples;
    const std::string deck = spice::render_sweep_deck_on_card(deck_template, card_file, device, point);
    spice::run_cached(folder, deck, spice::sweep_outputs(),
                      [&](const spice::Files& files) { samples = spice::read_sweep_outputs(files, device); });
    extract::PointData one = point_data(samples);
    one.point = point;
    one.index = static_cast<int>(n);
    one.path = fmt::format("{} at {} C", card_file, point.temp);
    const Deviation deviation = kind == bsim4::Kind::nfet ? nfet_deviation(space, point) : pfet_deviation(space, point);
    one.length_deviation = deviation.length;
    one.threshold_deviation = deviation.threshold;
    data.points.push_back(one);
  }
  data.rows = {};
  data.left_out = {};
  for (const auto& point : data.points)
    for (int q = 0; q < extract::kQuantityCount; ++q) {
      data.rows[q] += point.present[q] - point.left_out[q];
      data.left_out[q] += point.left_out[q];
    }
  return data;
}

}  // namespace luprox::test
