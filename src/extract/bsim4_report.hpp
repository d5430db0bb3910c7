// Accuracy of a BSIM4 fit and its report
#pragma once

#include <string>
#include <vector>

#include "extract/accuracy.hpp"
#include "extract/bsim4_fit.hpp"

namespace luprox::extract::b4 {

// Relative RMS of each quantity, by gate-voltage band, and Id at the switching level, over a data set
Accuracy accuracy(const Dataset& data, const bsim4::ProcessModel& model, int workers);

struct DeviceFit {
  std::string short_name, device;
  std::string refit_from;  // the model file refitted, empty for a fit from the defaults
  FitResult result;
  Accuracy training, unseen;
  std::string model_path;
  double read_seconds = 0.0, fit_seconds = 0.0, check_seconds = 0.0;
};

// Reads the training and unseen data, fits, checks and writes MODEL_DIR/DEVICE.json. With a folder in refit_from,
// the fit is the last refit on every bias from the model file there, with its fitted list and terms.
DeviceFit fit_and_write(const std::string& build_dir, const std::string& model_dir, const std::string& short_name,
                        const FitOptions& options, const std::string& generator, const ProcessSpace& space,
                        const std::string& refit_from = "");

// The text of reports/fit.md
std::string fit_report(const std::vector<DeviceFit>& fits, const std::string& command, const std::string& commit,
                       double elapsed_seconds, int workers);

}  // namespace luprox::extract::b4
