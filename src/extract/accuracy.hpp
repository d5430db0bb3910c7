// Accuracy figures of a fit
#pragma once

#include <array>

#include "extract/data.hpp"

namespace luprox::extract {

// Gate-voltage bands of the by-region table, V
inline constexpr std::array<double, 4> kRegionEdges = {0.0, 0.3, 0.6, 0.9};
inline constexpr int kRegionCount = 4;  // below 0.3, 0.3 to 0.6, 0.6 to 0.9, from 0.9
extern const std::array<const char*, kRegionCount> kRegionNames;

struct Accuracy {
  std::array<double, kQuantityCount> rms{};  // relative RMS per quantity
  std::array<int, kQuantityCount> count{};
  std::array<int, kQuantityCount> left_out{};
  std::array<std::array<double, kRegionCount>, kQuantityCount> region_rms{};
  std::array<std::array<double, kRegionCount>, kQuantityCount> region_mean{};
  std::array<std::array<int, kRegionCount>, kQuantityCount> region_count{};
  // Id at the switching level (Vgs 0.9 V, the Vds nearest 0.9 V, no body bias) over the points
  double switching_rms = 0.0, switching_worst = 0.0;
  int switching_points = 0;
  int points = 0;
  int unsolved = 0;  // bias groups where the model gives no finite value, left out of the figures
};

}  // namespace luprox::extract
