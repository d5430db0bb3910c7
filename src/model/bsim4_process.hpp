// Process-aware BSIM4 model of one device
#pragma once

#include <string>
#include <vector>

#include "model/bsim4_parameters.hpp"

namespace luprox::bsim4 {

// One term of equation 6: parameter, deviation (0 length, 1 threshold), three coefficients
struct Term {
  int parameter = 0;
  int deviation = 0;
  double a1 = 0.0, a2 = 0.0, a3 = 0.0;
};

// A free parameter whose sensitivity column is a multiple or a combination of others', within a relative
// residual
struct Dependence {
  int parameter = 0;
  std::vector<int> partners;
  double residual = 0.0;
};

struct ProcessModel {
  std::string device;  // sky130_fd_pr__nfet_01v8
  Kind kind = Kind::nfet;
  model::Geometry geometry;     // W and diffusion of the fixed geometry; l comes from the point
  std::vector<double> nominal;  // one per parameter_table() entry, NaN where not given
  std::vector<Term> terms;      // in the order the search chose them
  std::vector<int> fitted;      // the free parameters whose nominal values the fit moves, in table order
  std::vector<Dependence> dropped;  // free parameters left at their start because others carry their effect
  std::vector<double> objective_history;
  std::string generator;        // the command that wrote the file
};

// The drain side's overlap parameters, each equal to its source-side twin at every point: the devices are
// symmetric, as the drain junction takes the source's values
struct Twin {
  int drain, source;
};
const std::vector<Twin>& drain_twins();

// Equation 6 at one pair of normalised deviations, with the drain twins set
std::vector<double> parameters_at(const ProcessModel& model, double length_deviation, double threshold_deviation);

// Model files carry "model": "bsim4"; a file without that key holds the first, charge-based model
bool is_bsim4_file(const std::string& json_path);

ProcessModel load_process_model(const std::string& json_path);
void save_process_model(const ProcessModel& model, const std::string& json_path);

}  // namespace luprox::bsim4
