// The BSIM4 extraction: staged nominal fit, greedy search of equations 13 to 15, refits
#pragma once

#include <functional>
#include <string>
#include <vector>

#include <Eigen/Core>

#include "extract/bsim4_objective.hpp"

namespace luprox::extract::b4 {

// One (parameter, deviation) candidate of the search, with its screened objective and coefficients
struct Candidate {
  int parameter = 0;   // table index
  int deviation = 0;   // 0 length, 1 threshold
  double objective = 0.0;
  std::array<double, 3> coefficients{};  // a1..a3 in the parameter's unit per unit deviation
  bool valid = false;
};

// Objectives closer than this fraction of the larger count as a tie, which the lower (parameter, deviation) wins
inline constexpr double kTieFraction = 1e-9;

// Lowest rsh of the fit, ohm a square: it stays above zero so that the inner nodes of ngspice stay
inline constexpr double kLowestRsh = 1.0;

// Position of the best candidate; -1 if none is valid
int pick_best(const std::vector<Candidate>& candidates);

// Step 5: a step is kept when it lowers the objective by at least stop_fraction of its value before the step
bool step_kept(double before, double after, double stop_fraction);

// First trust-region radius of Levenberg-Marquardt, in the scaled unknowns: the stages start far from their
// optimum and take long steps; the refits of the search and the last refit start near theirs with a few
// iterations, where steps rejected from a long radius would use them all
inline constexpr double kStageRadius = 1e4;
inline constexpr double kStepRadius = 1.0;

struct RefitReport {
  int iterations = 0;
  int limit = 0;
  double objective = 0.0;  // data + walls + ridge in the form fitted
  bool converged = false;  // Ceres reported convergence by its function, parameter or gradient tolerance
  std::string message;     // Ceres' reason for stopping
  double radius = 0.0;     // the trust region's radius at the last iteration
  int rounds = 0;          // solves, each after holding the parameters that ended at a bound
  int invalid_steps = 0;   // steps where the model did not solve at some point
  int rejected_steps = 0;  // steps that did not lower the objective enough
  std::vector<int> held;   // parameters held at a bound
};

// Throws naming `what` when a refit stopped at its iteration limit without converging: a model that is not at its
// optimum cannot be refitted to the same figures
void require_converged(const RefitReport& report, const std::string& what);

// Ceres' tolerances of every fit, its own defaults
inline constexpr double kFunctionTolerance = 1e-6;
inline constexpr double kParameterTolerance = 1e-8;
inline constexpr double kGradientTolerance = 1e-10;

// Failed steps in a row (a card the model refuses, a point that does not solve) that Ceres takes before it
// gives up, each with a smaller trust region
inline constexpr int kInvalidSteps = 40;

// Levenberg-Marquardt over the nominal values of `free` (table indices) and the coefficients of the model's terms
// from first_term on; the terms before it are held. progress, where given, gets a line every kProgressIterations.
RefitReport refit(const Dataset& data, const std::array<double, kQuantityCount>& weights, bsim4::ProcessModel& model,
                  const std::vector<int>& free, Form form, int iterations, int workers, std::size_t first_term = 0,
                  double radius = kStageRadius, const std::function<void(const std::string&)>& progress = {});

// Iterations between two progress lines of a long solve
inline constexpr int kProgressIterations = 50;
// Iterations of one solve, after which a refit holds what stands at a bound and goes on
inline constexpr int kRoundIterations = 100;

// One stage of the nominal extraction
struct Stage {
  std::string name;
  std::vector<int> parameters;                                   // table indices
  std::array<bool, kQuantityCount> quantities{};                  // which quantities it fits
  std::function<bool(const Group&)> acts;                         // the biases where its parameters act
  bool every_temperature = false;                                 // over every training temperature
  bool every_point = false;                                       // the last stage: every training point
  bool logarithmic = false;                                       // fitted on the logarithm of each value
  bool every_length = false;                                      // points chosen by temperature alone
  bool carried = true;  // later stages keep its biases; one that they do not keep takes no earlier stage's
  // Where set, the rows that stage_data takes: a quantity at a bias where this stage or an earlier one takes both;
  // otherwise every quantity of the stage at every bias of its window
  std::function<bool(const Group&, int)> takes;
};

// Gate overdrive above the extrapolated threshold where the strong-inversion stages start, and below it where
// the subthreshold stages end, V
inline constexpr double kStrongInversion = 0.1;
inline constexpr double kWeakInversion = 0.15;

// Least ratio of a subthreshold current to the off-state current of its curve (Vgs 0, the same Vds and Vbs) for
// the subthreshold stages to count it as the channel's
inline constexpr double kChannelOverLeakage = 10.0;

// Threshold of the point nearest the nominal process at 25 C, by linear extrapolation of Id at the gate voltage
// of the largest gm, at the lowest Vds and the given body bias (magnitudes, V)
double threshold_estimate(const Dataset& data, double vbs);

// The thresholds at each body bias of the data, and between them by straight lines
struct Thresholds {
  std::vector<std::pair<double, double>> by_body_bias;  // (vbs, threshold), vbs rising from 0
  double at(double vbs) const;
};
Thresholds threshold_estimates(const Dataset& data);

// The stages in order, their bias windows from the thresholds, each with the parameters of `fitted` in its group,
// ending with every fitted parameter on every training point; a stage left with no parameter is left out
std::vector<Stage> stages(const Thresholds& thresholds, const std::vector<int>& fitted);

struct StageReport {
  std::string name;
  int points = 0, rows = 0, iterations = 0;
  bool converged = false;
  double before = 0.0, after = 0.0;                // objective of the stage's data, in its form
  std::vector<std::pair<int, double>> moved;       // parameter and its value after, where it moved
  std::vector<int> at_bound;                       // its parameters that ended at a bound of the fit
  std::vector<int> without_effect;                 // its parameters that had no effect on its data and were held
  double seconds = 0.0;
};

// Of the parameters, those whose nominal value lies at a bound of the fit (rsh's lowest is kLowestRsh), within a
// millionth of the parameter's scale
std::vector<int> parameters_at_bound(const bsim4::ProcessModel& model, const std::vector<int>& parameters);

// The training points nearest the nominal process (length and threshold deviations, and temperature unless
// every_temperature), as a data set restricted to the stage's biases and quantities
Dataset stage_data(const Dataset& data, const Stage& stage, int point_count);

// Parameters whose Jacobian column is zero on the data at the model: a stage holds them and names them
std::vector<int> inert_parameters(const Dataset& data, const std::array<double, kQuantityCount>& weights,
                                  const bsim4::ProcessModel& model, const std::vector<int>& parameters, int workers);

// Start of rsh from the linear-region data: the resistance Vds / Id at Vgs 1.8 V, Vds 0.05 V, no body bias, as a
// straight line in length over the training points, where the effective length is zero (L = 2 lint), shared
// between the two outer resistors and the model's own rdsw
struct ResistanceStart {
  double rsh = 0.0, rdsw = 0.0, intercept = 0.0, lint = 0.0;
  int points = 0;
};
ResistanceStart resistance_start(const Dataset& data, double lint = 0.0);

// Relative residual below which a sensitivity column counts as a multiple or a combination of others
inline constexpr double kDependenceTolerance = 1e-6;

// Columns, in order of priority, that lie within `tolerance` (relative residual) of the span of the earlier
// columns kept, with the kept columns that carry them; columns of zero norm are listed apart
struct ColumnDependence {
  int column = 0;
  std::vector<int> partners;  // kept columns in order of their share, at most three
  double residual = 0.0;
};
struct ColumnCheck {
  std::vector<ColumnDependence> dependent;
  std::vector<int> zero;
};
ColumnCheck dependent_columns(const Eigen::MatrixXd& columns, double tolerance = kDependenceTolerance);

// The same check on a model's sensitivity columns of `parameters` over a data set: each point's rows reduced by
// QR, which keeps every inner product of the columns
struct ParameterCheck {
  std::vector<bsim4::Dependence> dropped;
  std::vector<int> without_effect;
};
ParameterCheck dependent_parameters(const Dataset& data, const std::array<double, kQuantityCount>& weights,
                                    const bsim4::ProcessModel& model, const std::vector<int>& parameters, int workers);

// Oxide thickness from the slope of the strong-inversion Cg against L (Vgs at its largest, Vds and Vbs zero) over
// the training points: toxe is set where the model's slope over the same points equals the data's
struct OxideReport {
  int points = 0;
  double vgs = 0.0;
  double data_slope = 0.0, model_slope = 0.0;  // F/m
  double toxe = 0.0;
  int evaluations = 0;
};
OxideReport oxide_thickness(const Dataset& data, bsim4::ProcessModel& model, int workers);

// Start of agidl from the off-state current: at the training point nearest -40 C and the nominal process, at Vgs 0
// and the largest Vds and body bias, the data's current less the model's without GIDL, divided by the model's GIDL
// current per unit agidl (GIDL is linear in agidl). At zero, bsim4v5 switches GIDL off with no slope.
struct GidlStart {
  std::string point;
  double vds = 0.0, vbs = 0.0;
  double data = 0.0, without = 0.0, per_unit = 0.0;  // A, and A per unit of agidl
  double agidl = 0.0;                                 // 0 when the data leave no GIDL to start from
};
GidlStart gidl_start(const Dataset& data, const bsim4::ProcessModel& model);

// Iteration limits are counts well above what the committed fit needs; a stage or refit that reaches one fails
struct FitOptions {
  int workers = 1;
  double threshold_half_width = 0.075;  // V per unit threshold deviation, the h of dvtn and dvtp
  int stage_points = 8;        // training points nearest nominal in each stage
  int stage_iterations = 2000;
  int refit_iterations = 2000;  // each step's refit of the nominal values and every chosen coefficient
  int last_iterations = 2000;   // the last refit, on every bias
  int max_terms = 16;
  double stop_fraction = 0.01;
  int candidates_fitted = 2;   // the best screened candidates that lower the objective when fitted with the model
  int candidates_tried = 6;    // most screened candidates fitted in one step
  int candidate_iterations = 3;  // candidate fits only rank, so they stop at this count
  int search_stride = 8;       // the last stage and the search use every search_stride-th DC bias of each point
  double step_radius = kStepRadius;  // first trust-region radius of the candidate fits and refits
  int stages = -1;             // the first this many stages of the nominal fit, or every stage when negative
  bool search = true;          // the greedy search and the last refit after the stages
  std::function<void(const std::string&)> log;
};

struct Step {
  bsim4::Term term;
  double screened = 0.0, fitted = 0.0, objective = 0.0;
  bool kept = false;
  int iterations = 0;
  bool converged = false;
  std::vector<std::pair<int, int>> dependent;  // candidates (parameter, deviation) the check left out this step
  double seconds = 0.0;
};

struct FitResult {
  bsim4::ProcessModel model;
  OxideReport oxide;         // the last oxide stage, once the threshold is fitted
  double first_toxe = 0.0;   // the oxide stage's toxe at the start values
  GidlStart gidl;            // agidl's start before the junction stage, where the fit frees it
  std::vector<int> without_effect;  // free parameters whose column is zero at the start
  std::vector<StageReport> stages;
  std::vector<Step> steps;
  ResistanceStart resistance;
  Thresholds thresholds;
  double nominal_objective = 0.0, final_objective = 0.0;
  int last_iterations = 0;
  bool last_converged = false;
  bool refitted = false;  // a refit from a model given, with its fitted list and terms, not a fit from the defaults
  double nominal_seconds = 0.0, search_seconds = 0.0, last_seconds = 0.0;
};

// The whole fit of one device from the BSIM4 start values
FitResult fit_device(const Dataset& data, const FitOptions& options);

// The last refit on every bias from a model, over its fitted list and every term, to convergence
FitResult refit_device(const Dataset& data, const FitOptions& options, const bsim4::ProcessModel& start);

// Every bias_stride-th group of each point, the same groups whatever the worker count
Dataset thinned(const Dataset& data, int stride);

// Step 2's screen of every candidate not in the model, from compressed Jacobians over all free parameters
std::vector<Candidate> screen(const Dataset& data, const bsim4::ProcessModel& model,
                              const std::vector<Compressed>& compressed, const std::vector<int>& columns, int workers);

// Candidates whose three columns are zero or lie within kDependenceTolerance of the span of the chosen terms' and
// the earlier candidates' columns, in (parameter, deviation) order
std::vector<std::pair<int, int>> dependent_candidates(const Dataset& data, const bsim4::ProcessModel& model,
                                                      const std::vector<Compressed>& compressed,
                                                      const std::vector<int>& columns);

}  // namespace luprox::extract::b4
