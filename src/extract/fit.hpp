// One device's fit from files to files
#pragma once

#include <array>
#include <string>
#include <vector>

#include "extract/data.hpp"
#include "extract/greedy.hpp"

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
};

// Relative RMS of each quantity of a model over a data set
Accuracy accuracy(const Dataset& data, const model::ProcessModel& model);

struct FitSettings {
  std::string build_dir = "build";
  std::string short_name;  // nfet_01v8
  FitOptions options;
  std::string generator;   // the command, written into the model file
  bool ablation = false;    // also measure what each added parameter removes
  int ablation_iterations = 150;
};

struct DeviceFit {
  std::string short_name, device;
  FitResult result;
  Accuracy training, unseen;
  std::vector<Ablation> ablations;
  int ablation_points = 0;
  std::string model_path;
  double read_seconds = 0.0, fit_seconds = 0.0, check_seconds = 0.0, ablation_seconds = 0.0;
};

// Reads the training and unseen data, runs the search, writes build/model/DEVICE.json
DeviceFit fit_and_write(const FitSettings& settings, const ProcessSpace& space);

// The text of reports/fit.md
std::string fit_report(const std::vector<DeviceFit>& fits, const std::string& command, const std::string& commit,
                       double elapsed_seconds);

}  // namespace luprox::extract
