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

// A parameter that equals another at every point of the process space
struct Tie {
  int follower, leader;
};

struct ProcessModel {
  std::string device;  // sky130_fd_pr__nfet_01v8
  Kind kind = Kind::nfet;
  model::Geometry geometry;     // W and diffusion of the fixed geometry; l comes from the point
  std::vector<double> nominal;  // one per parameter_table() entry, NaN where not given
  std::vector<Term> terms;      // in the order the search chose them
  std::vector<int> fitted;      // the free parameters whose nominal values the fit moves, in table order
  std::vector<Dependence> dropped;  // free parameters left at their start because others carry their effect
  std::vector<Tie> tied;        // followers set to their leaders' values at every point
  std::vector<double> objective_history;
  // The trust-region radius at which the last refit on every bias converged, 0 where none is recorded; a refit
  // from the file goes on from it
  double trust_region = 0.0;
  std::string generator;        // the command that wrote the file
};

// The ties the fit makes where both are free for the type: the drain side's overlaps equal the source side's,
// because the devices are symmetric and the drain junction takes the source's values too, and the gate-edge
// junction values follow the sidewall's, as bsim4v5 takes them when a card leaves them out. At the one geometry
// of each type a gate-edge value and its sidewall twin move the data alike, so a fit could not part them.
const std::vector<Tie>& fit_ties();

// Equation 6 at one pair of normalised deviations, with the ties set
std::vector<double> parameters_at(const ProcessModel& model, double length_deviation, double threshold_deviation);

// The last part of parameters_at on values that already hold the terms: each term's parameter stopped at its
// bounds, and each follower set to its leader
void finish_values(std::vector<double>& values, Kind kind, const std::vector<Term>& terms,
                   const std::vector<Tie>& ties);

// Model files carry "model": "bsim4"; a file without that key holds the first, charge-based model
bool is_bsim4_file(const std::string& json_path);

ProcessModel load_process_model(const std::string& json_path);
void save_process_model(const ProcessModel& model, const std::string& json_path);

}  // namespace luprox::bsim4
