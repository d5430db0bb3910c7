// Greedy search of equations 13 to 15
#pragma once

#include <array>
#include <functional>
#include <string>
#include <vector>

#include "extract/data.hpp"
#include "extract/objective.hpp"
#include "model/mos.hpp"

namespace luprox::extract {

inline constexpr int kCandidateCount = model::kParameterCount * model::kDeviationCount;

// Candidate index k of a (parameter, deviation) pair
inline int candidate_index(int parameter, int deviation) { return parameter * model::kDeviationCount + deviation; }

struct Candidate {
  int parameter = 0, deviation = 0;
  double objective = 0.0;                // predicted objective with this term added
  std::array<double, 3> coefficients{};  // a1..a3 in the parameter's unit
  bool valid = false;
};

// Objectives closer than this fraction of the larger count as a tie, which the lower index wins
inline constexpr double kTieFraction = 1e-9;

// Position of the best candidate in a list ordered by index; -1 if none is valid
int pick_best(const std::vector<Candidate>& candidates);

struct FitOptions {
  int workers = 1;
  int max_terms = 16;
  double stop_fraction = 0.01;
  int seed_iterations = 100;
  int nominal_iterations = 25;
  int refit_iterations = 20;
  int screening_steps = 3;
  std::function<void(const std::string&)> log;  // progress lines
};

struct Step {
  model::Term term;            // as refitted
  double screened = 0.0;       // objective predicted by screening
  double objective = 0.0;      // after the refit
  bool kept = false;
  double screen_seconds = 0.0, refit_seconds = 0.0;
};

struct FitResult {
  model::ProcessModel model;
  Objective nominal;
  std::vector<Step> steps;
  double nominal_seconds = 0.0;
};

// Starting nominal values of each kind
std::array<double, P> initial_parameters(model::Kind kind);

// The training point nearest the nominal process at 25 C, as a data set of its own
Dataset seed_point(const Dataset& data);

// Levenberg-Marquardt over the nominal values and every term's coefficients of `model`
struct RefitReport {
  int iterations = 0;
  double objective = 0.0;
  bool converged = false;
};
RefitReport refit(const Dataset& data, const std::array<double, kQuantityCount>& weights, model::ProcessModel& model,
                  Form form, int iterations, int workers, const std::vector<int>& fixed = {});

// Step 2: every candidate not yet in the model, from the compressed point Jacobians at `model`
std::vector<Candidate> screen(const Dataset& data, const model::ProcessModel& model,
                              const std::vector<Compressed>& compressed, int steps, int workers);

// Compressed Jacobians of every point at `model`
std::vector<Compressed> compress_all(const Dataset& data, const std::array<double, kQuantityCount>& weights,
                                     const model::ProcessModel& model, Form form, int workers);

// The whole search for one device; the model comes back with its terms in the order chosen
FitResult fit_device(const Dataset& data, const FitOptions& options);

// Parameters beyond the starting list of 22, each with the value at which it has no effect
struct AddedParameter {
  int parameter = 0;
  double neutral = 0.0;
  std::vector<int> companions;  // parameters that lose their meaning with it and are fixed too
};
const std::vector<AddedParameter>& added_parameters();

// Contribution of one added parameter: the nominal fit over a few points with and without it
struct Ablation {
  int parameter = 0;
  double with = 0.0, without = 0.0;  // objective
  std::array<double, kQuantityCount> rms_with{}, rms_without{};
};

// The points of the ablation fits: the seed point, the coldest and the hottest training point
Dataset ablation_points(const Dataset& data);

std::vector<Ablation> ablate(const Dataset& data, const model::ProcessModel& fitted, int iterations, int workers);

}  // namespace luprox::extract
