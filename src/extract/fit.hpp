// One device's fit from files to files
#pragma once

#include <array>
#include <string>
#include <vector>

#include "extract/data.hpp"
#include "extract/accuracy.hpp"
#include "extract/greedy.hpp"

namespace luprox::extract {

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
