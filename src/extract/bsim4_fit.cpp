// Staged nominal fit, screening, refits and the greedy search of the BSIM4 extraction
#include "extract/bsim4_fit.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <numeric>
#include <stdexcept>

#include <Eigen/Dense>
#include <ceres/ceres.h>
#include <fmt/core.h>

namespace luprox::extract::b4 {

namespace {

double seconds_since(std::chrono::steady_clock::time_point start) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

std::array<double, 3> powers(double x) { return {x, x * x, x * x * x}; }

double deviation_of(const PointData& point, int deviation) {
  return deviation == 0 ? point.length_deviation : point.threshold_deviation;
}

Kind kind_of(const Dataset& data) { return data.kind == model::Kind::nfet ? Kind::nfet : Kind::pfet; }

const char* name_of(int parameter) { return bsim4::parameter_table().at(parameter).name; }

const char* deviation_name(int deviation) { return deviation == 0 ? "length" : "threshold"; }

std::string names_of(const std::vector<int>& parameters) {
  std::string names;
  for (int i : parameters) names += std::string(names.empty() ? "" : ", ") + name_of(i);
  return names;
}

// Lowest value the fit gives a parameter: its bound, and for rsh kLowestRsh, so that the inner nodes stay
double fit_low(int parameter, Kind kind) {
  const double low = bsim4::bound(bsim4::parameter_table().at(parameter), kind).low;
  return parameter == bsim4::P::rsh ? std::max(low, kLowestRsh) : low;
}

// Columns of a refit: the freed nominal values first, then each term's parameter not among them
std::vector<int> columns_of(const std::vector<int>& free, const std::vector<bsim4::Term>& terms) {
  std::vector<int> columns = free;
  for (const auto& term : terms)
    if (std::find(columns.begin(), columns.end(), term.parameter) == columns.end()) columns.push_back(term.parameter);
  return columns;
}

int column_of(const std::vector<int>& columns, int parameter) {
  const auto found = std::find(columns.begin(), columns.end(), parameter);
  if (found == columns.end()) throw std::logic_error(fmt::format("{} is not a column", name_of(parameter)));
  return static_cast<int>(found - columns.begin());
}

// Unknowns of a refit in units of each parameter's scale
struct Unknowns {
  Kind kind;
  std::vector<int> free;
  std::vector<double> scales;  // of free
  std::vector<double> nominal; // scaled, of free
  std::vector<bsim4::Term> layout;
  std::vector<std::array<double, 3>> terms;  // scaled
  std::vector<double> base;    // the model's nominal vector
  std::vector<bsim4::Tie> ties;

  Unknowns(const bsim4::ProcessModel& model, const std::vector<int>& free_list, Kind k)
      : kind(k), free(free_list), layout(model.terms), base(model.nominal), ties(model.tied) {
    for (int i : free) {
      scales.push_back(parameter_scale(i, kind));
      nominal.push_back(model.nominal[i] / scales.back());
    }
    for (const auto& term : layout) {
      const double s = parameter_scale(term.parameter, kind);
      terms.push_back({term.a1 / s, term.a2 / s, term.a3 / s});
    }
  }

  // The values at a point exactly as bsim4::parameters_at gives them for the stored model
  std::vector<double> at(const PointData& point) const {
    std::vector<double> values = base;
    for (std::size_t k = 0; k < free.size(); ++k) values[free[k]] = nominal[k] * scales[k];
    for (std::size_t k = 0; k < layout.size(); ++k) {
      const auto v = powers(deviation_of(point, layout[k].deviation));
      values[layout[k].parameter] +=
          parameter_scale(layout[k].parameter, kind) * (terms[k][0] * v[0] + terms[k][1] * v[1] + terms[k][2] * v[2]);
    }
    bsim4::finish_values(values, kind, layout, ties);
    return values;
  }

  void store(bsim4::ProcessModel& model) const {
    for (std::size_t k = 0; k < free.size(); ++k) model.nominal[free[k]] = nominal[k] * scales[k];
    for (std::size_t k = 0; k < layout.size(); ++k) {
      const double s = parameter_scale(layout[k].parameter, kind);
      model.terms[k].a1 = terms[k][0] * s;
      model.terms[k].a2 = terms[k][1] * s;
      model.terms[k].a3 = terms[k][2] * s;
    }
  }
};

// Every point evaluated at the current unknowns before Ceres asks for a block, each point into its own slot
class PointCache : public ceres::EvaluationCallback {
 public:
  PointCache(const Dataset& data, const std::array<double, kQuantityCount>& weights, const Unknowns& unknowns,
             const std::vector<int>& columns, Form form, int workers)
      : data_(data), weights_(weights), unknowns_(unknowns), columns_(columns), form_(form), workers_(workers),
        compressed(data.points.size()), norm2(data.points.size(), 0.0), ok(data.points.size(), 0) {}

  void PrepareForEvaluation(bool evaluate_jacobians, bool new_evaluation_point) override {
    // Ceres asks again at the same unknowns after it accepts a step; what is held already answers that
    if (!new_evaluation_point && evaluated_ && (have_jacobians || !evaluate_jacobians)) return;
    evaluated_ = true;
    have_jacobians = evaluate_jacobians;
    parallel_for(static_cast<int>(data_.points.size()), workers_, [&](int t) {
      const PointData& point = data_.points[t];
      const std::vector<double> values = unknowns_.at(point);
      if (evaluate_jacobians) {
        ok[t] = b4::compress_point(data_, weights_, point, values.data(), columns_, form_, compressed[t],
                                   unknowns_.ties);
        norm2[t] = compressed[t].norm2;
      } else {
        std::vector<double> residuals(point.rows);
        ok[t] = b4::point_residuals(data_, weights_, point, values.data(), form_, residuals.data());
        double sum = 0.0;
        for (double r : residuals) sum += r * r;
        norm2[t] = sum;
      }
      if (!std::isfinite(norm2[t])) ok[t] = 0;
    });
  }

 private:
  const Dataset& data_;
  const std::array<double, kQuantityCount>& weights_;
  const Unknowns& unknowns_;
  const std::vector<int>& columns_;
  Form form_;
  int workers_;
  bool evaluated_ = false;

 public:
  std::vector<Compressed> compressed;
  std::vector<double> norm2;
  std::vector<char> ok;
  bool have_jacobians = false;
};

// Blocks: the freed nominal values (if any), then each term
class PointwiseCost : public ceres::CostFunction {
 protected:
  void add_blocks(std::size_t free, std::size_t terms) {
    if (free > 0) mutable_parameter_block_sizes()->push_back(static_cast<int>(free));
    for (std::size_t k = 0; k < terms; ++k) mutable_parameter_block_sizes()->push_back(3);
  }
};

// One point's rows as one compressed row per column and the rest
class PointCost : public PointwiseCost {
 public:
  PointCost(const PointCache& cache, int point, const PointData& data, const Unknowns& unknowns,
            const std::vector<int>& columns, std::size_t first_term)
      : cache_(cache), point_(point), data_(data), unknowns_(unknowns), columns_(columns), first_term_(first_term) {
    set_num_residuals(static_cast<int>(columns.size()) + 1);
    add_blocks(unknowns.free.size(), unknowns.layout.size() - first_term);
  }

  bool Evaluate(double const* const* /*parameters*/, double* residuals, double** jacobians) const override {
    if (!cache_.ok[point_]) return false;
    const int width = static_cast<int>(columns_.size());
    if (jacobians == nullptr) {
      for (int r = 0; r <= width; ++r) residuals[r] = 0.0;
      residuals[0] = std::sqrt(cache_.norm2[point_]);
      return true;
    }
    if (!cache_.have_jacobians) return false;
    const Compressed& c = cache_.compressed[point_];
    for (int r = 0; r < width; ++r) residuals[r] = c.y[r];
    residuals[width] = c.rest;

    int block = 0;
    const int free = static_cast<int>(unknowns_.free.size());
    if (free > 0) {
      if (jacobians[0] != nullptr) {
        for (int r = 0; r <= width; ++r)
          for (int k = 0; k < free; ++k) jacobians[0][r * free + k] = r < width ? c.r(r, k) * unknowns_.scales[k] : 0.0;
      }
      block = 1;
    }
    for (std::size_t k = first_term_; k < unknowns_.layout.size(); ++k) {
      double* out = jacobians[block + k - first_term_];
      if (out == nullptr) continue;
      const int parameter = unknowns_.layout[k].parameter;
      const int column = column_of(columns_, parameter);
      const double scale = parameter_scale(parameter, unknowns_.kind);
      const auto v = powers(deviation_of(data_, unknowns_.layout[k].deviation));
      for (int r = 0; r <= width; ++r)
        for (int n = 0; n < 3; ++n) out[r * 3 + n] = r < width ? c.r(r, column) * scale * v[n] : 0.0;
    }
    return true;
  }

 private:
  const PointCache& cache_;
  int point_;
  const PointData& data_;
  const Unknowns& unknowns_;
  const std::vector<int>& columns_;
  std::size_t first_term_;
};

// Bound walls of one point on the columns, each divided by the root of the point count
class WallCost : public PointwiseCost {
 public:
  WallCost(const PointData& data, const Unknowns& unknowns, const std::vector<int>& columns, double weight,
           std::size_t first_term)
      : data_(data), unknowns_(unknowns), columns_(columns), weight_(weight), first_term_(first_term) {
    set_num_residuals(static_cast<int>(columns.size()));
    add_blocks(unknowns.free.size(), unknowns.layout.size() - first_term);
  }

  bool Evaluate(double const* const* parameters, double* residuals, double** jacobians) const override {
    // The value of each column's parameter at this point from the blocks Ceres passes
    std::vector<double> values = unknowns_.base;
    const int free = static_cast<int>(unknowns_.free.size());
    int block = 0;
    if (free > 0) {
      for (int k = 0; k < free; ++k) values[unknowns_.free[k]] = parameters[0][k] * unknowns_.scales[k];
      block = 1;
    }
    for (std::size_t k = 0; k < unknowns_.layout.size(); ++k) {
      const auto v = powers(deviation_of(data_, unknowns_.layout[k].deviation));
      const double* a = k >= first_term_ ? parameters[block + k - first_term_] : unknowns_.terms[k].data();
      values[unknowns_.layout[k].parameter] +=
          parameter_scale(unknowns_.layout[k].parameter, unknowns_.kind) * (a[0] * v[0] + a[1] * v[1] + a[2] * v[2]);
    }
    const int width = static_cast<int>(columns_.size());
    std::vector<double> slope(width, 0.0);
    for (int r = 0; r < width; ++r) {
      const int i = columns_[r];
      residuals[r] = weight_ * wall(i, unknowns_.kind, values[i]);
      const auto& range = bsim4::bound(bsim4::parameter_table()[i], unknowns_.kind);
      const double per_unit = weight_ / parameter_scale(i, unknowns_.kind);
      slope[r] = values[i] < range.low || values[i] > range.high ? per_unit : 0.0;
    }
    if (jacobians == nullptr) return true;
    if (free > 0 && jacobians[0] != nullptr) {
      for (int r = 0; r < width; ++r)
        for (int k = 0; k < free; ++k)
          jacobians[0][r * free + k] = columns_[r] == unknowns_.free[k] ? slope[r] * unknowns_.scales[k] : 0.0;
    }
    for (std::size_t k = first_term_; k < unknowns_.layout.size(); ++k) {
      double* out = jacobians[block + k - first_term_];
      if (out == nullptr) continue;
      const int parameter = unknowns_.layout[k].parameter;
      const double scale = parameter_scale(parameter, unknowns_.kind);
      const auto v = powers(deviation_of(data_, unknowns_.layout[k].deviation));
      for (int r = 0; r < width; ++r)
        for (int n = 0; n < 3; ++n) out[r * 3 + n] = columns_[r] == parameter ? slope[r] * scale * v[n] : 0.0;
    }
    return true;
  }

 private:
  const PointData& data_;
  const Unknowns& unknowns_;
  const std::vector<int>& columns_;
  double weight_;
  std::size_t first_term_;
};

// Ridge on one term's scaled coefficients
class RidgeCost : public ceres::SizedCostFunction<3, 3> {
 public:
  bool Evaluate(double const* const* parameters, double* residuals, double** jacobians) const override {
    const double weight = std::sqrt(kRidge);
    for (int n = 0; n < 3; ++n) residuals[n] = weight * parameters[0][n];
    if (jacobians != nullptr && jacobians[0] != nullptr)
      for (int r = 0; r < 3; ++r)
        for (int n = 0; n < 3; ++n) jacobians[0][r * 3 + n] = r == n ? weight : 0.0;
    return true;
  }
};

// Sum of squared residuals of a data set at a model, in a form
double data_objective(const Dataset& data, const std::array<double, kQuantityCount>& weights,
                      const bsim4::ProcessModel& model, Form form, int workers) {
  std::vector<double> sums(data.points.size(), 0.0);
  std::vector<char> ok(data.points.size(), 0);
  parallel_for(static_cast<int>(data.points.size()), workers, [&](int t) {
    const auto values = values_at(model, data.points[t]);
    std::vector<double> residuals(data.points[t].rows);
    ok[t] = b4::point_residuals(data, weights, data.points[t], values.data(), form, residuals.data());
    for (double r : residuals) sums[t] += r * r;
  });
  double total = 0.0;
  for (std::size_t t = 0; t < sums.size(); ++t) {
    if (!ok[t] || !std::isfinite(sums[t])) return std::numeric_limits<double>::infinity();
    total += sums[t];
  }
  return total;
}

// Rebuilds the per-quantity counts of a data set after its groups or points changed
void recount(Dataset& data) {
  data.rows = {};
  data.left_out = {};
  for (auto& point : data.points) {
    point.rows = 0;
    for (const auto& group : point.groups)
      for (int q = 0; q < kQuantityCount; ++q)
        if (group.used[q]) {
          ++point.rows;
          ++data.rows[q];
        }
  }
}

// Weights of a stage's data: as quantity_weights for the quantities it fits, zero for the others
std::array<double, kQuantityCount> stage_weights(const Dataset& data, const Stage& stage) {
  std::array<double, kQuantityCount> weights{};
  for (int q = 0; q < kQuantityCount; ++q) {
    if (!stage.quantities[q]) continue;
    if (data.rows[q] == 0)
      throw std::runtime_error(fmt::format("{}: stage '{}' has no {} value above its floor", data.short_name,
                                           stage.name, kQuantityNames[q]));
    weights[q] = 1.0 / std::sqrt(static_cast<double>(data.rows[q]));
  }
  return weights;
}

// The parameters that join in the last stage only
bool is_last_stage_only(int parameter) {
  using namespace bsim4::P;
  return parameter == wint || parameter == dwc || parameter == dwg || parameter == dwb || parameter == ud ||
         parameter == ngate;
}

// Temperature difference that counts as one unit of deviation when the stages choose their points, C
constexpr double kStageTemperatureScale = 40.0;

}  // namespace

int pick_best(const std::vector<Candidate>& candidates) {
  int best = -1;
  for (std::size_t n = 0; n < candidates.size(); ++n) {
    const Candidate& candidate = candidates[n];
    if (!candidate.valid) continue;
    if (best < 0) {
      best = static_cast<int>(n);
      continue;
    }
    const Candidate& current = candidates[best];
    const double tie = kTieFraction * std::max(std::abs(candidate.objective), std::abs(current.objective));
    const auto key = [](const Candidate& c) { return std::make_pair(c.parameter, c.deviation); };
    if (candidate.objective < current.objective - tie ||
        (std::abs(candidate.objective - current.objective) <= tie && key(candidate) < key(current)))
      best = static_cast<int>(n);
  }
  return best;
}

bool step_kept(double before, double after, double stop_fraction) {
  if (!std::isfinite(before) || !std::isfinite(after)) return false;
  return before - after >= stop_fraction * before;
}

namespace {

// A line every kProgressIterations iterations of a solve
class Progress : public ceres::IterationCallback {
 public:
  Progress(const std::function<void(const std::string&)>& log, int before) : log_(log), before_(before) {}
  ceres::CallbackReturnType operator()(const ceres::IterationSummary& summary) override {
    const int iteration = before_ + summary.iteration;
    if (summary.iteration > 0 && iteration % kProgressIterations == 0)
      log_(fmt::format("iteration {}: objective {:.8g}, trust region {:.3g}", iteration, 2.0 * summary.cost,
                       summary.trust_region_radius));
    return ceres::SOLVER_CONTINUE;
  }

 private:
  const std::function<void(const std::string&)>& log_;
  int before_;
};

// One Levenberg-Marquardt solve within the bounds
RefitReport solve_once(const Dataset& data, const std::array<double, kQuantityCount>& weights,
                       bsim4::ProcessModel& model, const std::vector<int>& free, Form form, int iterations, int workers,
                       std::size_t first_term, double radius, const std::function<void(const std::string&)>& progress,
                       int before) {
  const Kind kind = kind_of(data);
  first_term = std::min(first_term, model.terms.size());
  Unknowns unknowns(model, free, kind);
  const std::vector<int> columns =
      columns_of(free, std::vector<bsim4::Term>(model.terms.begin() + first_term, model.terms.end()));
  if (columns.empty()) throw std::logic_error("a refit with nothing to fit");
  PointCache cache(data, weights, unknowns, columns, form, workers);

  ceres::Problem::Options problem_options;
  problem_options.evaluation_callback = &cache;
  ceres::Problem problem(problem_options);
  std::vector<double*> blocks;
  if (!free.empty()) blocks.push_back(unknowns.nominal.data());
  for (std::size_t k = first_term; k < unknowns.terms.size(); ++k) blocks.push_back(unknowns.terms[k].data());
  const double wall_weight = 1.0 / std::sqrt(static_cast<double>(std::max<std::size_t>(1, data.points.size())));
  for (std::size_t t = 0; t < data.points.size(); ++t) {
    problem.AddResidualBlock(new PointCost(cache, static_cast<int>(t), data.points[t], unknowns, columns, first_term),
                             nullptr, blocks);
    problem.AddResidualBlock(new WallCost(data.points[t], unknowns, columns, wall_weight, first_term), nullptr, blocks);
  }
  // The walls also stand at the corners of the process space, which no training point reaches
  std::vector<PointData> corners(data.box_corners.size());
  for (std::size_t c = 0; c < corners.size(); ++c) {
    corners[c].length_deviation = data.box_corners[c].first;
    corners[c].threshold_deviation = data.box_corners[c].second;
    problem.AddResidualBlock(new WallCost(corners[c], unknowns, columns, wall_weight, first_term), nullptr, blocks);
  }
  for (std::size_t k = first_term; k < unknowns.terms.size(); ++k)
    problem.AddResidualBlock(new RidgeCost, nullptr, unknowns.terms[k].data());
  // The nominal values stay inside their bounds; rsh stays above zero, so the inner nodes stay
  for (std::size_t k = 0; k < free.size(); ++k) {
    const auto& range = bsim4::bound(bsim4::parameter_table()[free[k]], kind);
    problem.SetParameterLowerBound(unknowns.nominal.data(), static_cast<int>(k),
                                   fit_low(free[k], kind) / unknowns.scales[k]);
    problem.SetParameterUpperBound(unknowns.nominal.data(), static_cast<int>(k), range.high / unknowns.scales[k]);
  }

  ceres::Solver::Options options;
  options.trust_region_strategy_type = ceres::LEVENBERG_MARQUARDT;
  options.linear_solver_type = ceres::DENSE_QR;
  options.num_threads = 1;
  options.max_num_iterations = iterations;
  options.max_num_consecutive_invalid_steps = kInvalidSteps;
  options.initial_trust_region_radius = radius;
  options.function_tolerance = kFunctionTolerance;
  options.parameter_tolerance = kParameterTolerance;
  options.gradient_tolerance = kGradientTolerance;
  options.logging_type = ceres::SILENT;
  options.minimizer_progress_to_stdout = false;
  Progress lines(progress, before);
  if (progress) options.callbacks.push_back(&lines);
  ceres::Solver::Summary summary;
  ceres::Solve(options, &problem, &summary);
  if (!summary.IsSolutionUsable()) {
    std::string failed;
    for (std::size_t t = 0; t < cache.ok.size(); ++t)
      if (!cache.ok[t]) failed += fmt::format("{}{}", failed.empty() ? "" : ", ", data.points[t].path);
    throw std::runtime_error(fmt::format("{}: the refit failed: {}{}", data.short_name, summary.message,
                                         failed.empty() ? "" : " (the model does not solve at " + failed + ")"));
  }
  unknowns.store(model);
  RefitReport report;
  report.iterations = static_cast<int>(summary.iterations.size()) - 1;
  report.limit = iterations;
  report.objective = 2.0 * summary.final_cost;
  report.converged = summary.termination_type == ceres::CONVERGENCE;
  report.message = summary.message;
  if (!summary.iterations.empty()) report.radius = summary.iterations.back().trust_region_radius;
  for (const auto& iteration : summary.iterations) {
    if (!iteration.step_is_valid) ++report.invalid_steps;
    else if (!iteration.step_is_successful) ++report.rejected_steps;
  }
  return report;
}

// Of the parameters at a bound, those that the objective's gradient pushes out of their range (a parameter at its
// lower bound whose objective falls as it falls); the gradient of each point's rows is R^T y of their compressed form
std::vector<int> pushed_out(const Dataset& data, const std::array<double, kQuantityCount>& weights,
                            const bsim4::ProcessModel& model, const std::vector<int>& free, Form form, int workers) {
  const std::vector<int> at = parameters_at_bound(model, free);
  if (at.empty()) return {};
  std::vector<Compressed> compressed(data.points.size());
  std::vector<char> ok(data.points.size(), 0);
  parallel_for(static_cast<int>(data.points.size()), workers, [&](int t) {
    const auto values = values_at(model, data.points[t]);
    ok[t] = b4::compress_point(data, weights, data.points[t], values.data(), free, form, compressed[t], model.tied);
  });
  Eigen::VectorXd gradient = Eigen::VectorXd::Zero(static_cast<Eigen::Index>(free.size()));
  for (std::size_t t = 0; t < compressed.size(); ++t) {
    if (!ok[t]) throw std::runtime_error("the model does not solve at " + data.points[t].path);
    gradient += compressed[t].r.transpose() * compressed[t].y;
  }
  std::vector<int> out;
  for (int i : at) {
    const double g = gradient[column_of(free, i)];
    const bool low = std::abs(model.nominal[i] - fit_low(i, model.kind)) <= 1e-6 * parameter_scale(i, model.kind);
    if (low ? g > 0.0 : g < 0.0) out.push_back(i);
  }
  return out;
}

}  // namespace

RefitReport refit(const Dataset& data, const std::array<double, kQuantityCount>& weights, bsim4::ProcessModel& model,
                  const std::vector<int>& free, Form form, int iterations, int workers, std::size_t first_term,
                  double radius, const std::function<void(const std::string&)>& progress) {
  // A step that a bound cuts short is rejected again and again, until the trust region collapses and Ceres
  // reports convergence where there is none, or is clipped to a crawl. So a parameter that starts at a bound and
  // is pushed out of its range, or stands at one at the end of a solve, is held there and the others are solved
  // again, until a solve converges with none newly at a bound. A solve stops after kRoundIterations to look for
  // such parameters, and the next goes on from its trust region.
  RefitReport total;
  total.limit = iterations;
  total.held = pushed_out(data, weights, model, free, form, workers);
  std::vector<int> active;
  for (int i : free)
    if (std::find(total.held.begin(), total.held.end(), i) == total.held.end()) active.push_back(i);
  if (active.empty() && first_term >= model.terms.size()) {
    total.converged = true;
    total.message = "every parameter starts at a bound";
    return total;
  }
  while (true) {
    const int cap = std::min(kRoundIterations, iterations - total.iterations);
    const RefitReport once = solve_once(data, weights, model, active, form, cap, workers, first_term, radius, progress,
                                        total.iterations);
    total.iterations += once.iterations;
    total.objective = once.objective;
    total.converged = once.converged;
    total.message = once.message;
    total.radius = once.radius;
    total.invalid_steps += once.invalid_steps;
    total.rejected_steps += once.rejected_steps;
    ++total.rounds;
    const bool capped = !once.converged && once.iterations >= cap;
    if (!once.converged && !capped) return total;
    const std::vector<int> at = parameters_at_bound(model, active);
    if (once.converged && at.empty()) return total;
    if (capped) radius = once.radius;
    for (int i : at) {
      active.erase(std::find(active.begin(), active.end(), i));
      total.held.push_back(i);
    }
    const bool terms_left = first_term < model.terms.size();
    if (active.empty() && !terms_left) {
      total.converged = true;
      total.message = "every parameter ends at a bound";
      return total;
    }
    if (total.iterations >= iterations) {
      total.converged = false;
      return total;
    }
  }
}

void require_converged(const RefitReport& report, const std::string& what) {
  if (report.converged) return;
  throw std::runtime_error(fmt::format("{} did not converge within its limit of {} iterations ({} taken)", what,
                                       report.limit, report.iterations));
}

namespace {

// The training point nearest the nominal process at a temperature, or null without points
const PointData* nearest_point(const Dataset& data, double temp) {
  const PointData* nearest = nullptr;
  double best = 0.0;
  for (const auto& point : data.points) {
    const double scaled = (point.point.temp - temp) / kStageTemperatureScale;
    const double distance = point.length_deviation * point.length_deviation +
                            point.threshold_deviation * point.threshold_deviation + scaled * scaled;
    if (!nearest || distance < best) {
      nearest = &point;
      best = distance;
    }
  }
  return nearest;
}

}  // namespace

double threshold_estimate(const Dataset& data, double vbs) {
  const PointData* nearest = nearest_point(data, 25.0);
  if (!nearest) throw std::runtime_error(data.short_name + ": no training point");

  // Linear extrapolation of Id from the gate voltage of the largest gm, at the lowest Vds and that body bias
  double vds = std::numeric_limits<double>::infinity();
  for (const auto& group : nearest->groups)
    if (group.vbs == vbs && group.present[id] && group.present[gm]) vds = std::min(vds, group.vds);
  const Group* peak = nullptr;
  for (const auto& group : nearest->groups)
    if (group.vbs == vbs && group.vds == vds && group.present[id] && group.present[gm] &&
        (!peak || group.reference[gm] > peak->reference[gm]))
      peak = &group;
  if (!peak || !(peak->reference[gm] > 0.0))
    throw std::runtime_error(fmt::format("{}: no transconductance peak at a body bias of {} V to estimate the threshold "
                                         "from",
                                         data.short_name, vbs));
  return peak->vgs - peak->reference[id] / peak->reference[gm] - 0.5 * vds;
}

std::vector<int> parameters_at_bound(const bsim4::ProcessModel& model, const std::vector<int>& parameters) {
  const Kind kind = model.kind;
  std::vector<int> out;
  for (int i : parameters) {
    const double high = bsim4::bound(bsim4::parameter_table().at(i), kind).high;
    const double tolerance = 1e-6 * parameter_scale(i, kind);
    const double value = model.nominal.at(i);
    if (std::abs(value - fit_low(i, kind)) <= tolerance || std::abs(value - high) <= tolerance) out.push_back(i);
  }
  return out;
}

Thresholds threshold_estimates(const Dataset& data) {
  std::vector<double> biases;
  for (const auto& point : data.points)
    for (const auto& group : point.groups)
      if (std::find(biases.begin(), biases.end(), group.vbs) == biases.end()) biases.push_back(group.vbs);
  std::sort(biases.begin(), biases.end());
  Thresholds thresholds;
  for (double vbs : biases) thresholds.by_body_bias.push_back({vbs, threshold_estimate(data, vbs)});
  if (thresholds.by_body_bias.empty() || thresholds.by_body_bias.front().first != 0.0)
    throw std::runtime_error(data.short_name + ": no bias without body bias to estimate the threshold from");
  return thresholds;
}

double Thresholds::at(double vbs) const {
  if (by_body_bias.empty()) throw std::logic_error("a threshold asked of no estimates");
  if (vbs <= by_body_bias.front().first) return by_body_bias.front().second;
  for (std::size_t n = 1; n < by_body_bias.size(); ++n)
    if (vbs <= by_body_bias[n].first) {
      const auto& [x0, y0] = by_body_bias[n - 1];
      const auto& [x1, y1] = by_body_bias[n];
      return y0 + (y1 - y0) * (vbs - x0) / (x1 - x0);
    }
  return by_body_bias.back().second;
}

std::vector<Stage> stages(const Thresholds& thresholds, const std::vector<int>& fitted) {
  using namespace bsim4::P;
  auto quantities = [](std::initializer_list<Quantity> list) {
    std::array<bool, kQuantityCount> on{};
    for (Quantity q : list) on[q] = true;
    return on;
  };
  // The order of an ordinary extraction: the overlaps first, then the linear region in strong inversion, the
  // subthreshold slope at low Vds, the series resistance, the short-channel threshold and DIBL from the
  // subthreshold current at high Vds, saturation and output resistance. The windows follow the extrapolated
  // threshold of the data. Each window follows the threshold at the group's own body bias
  const auto strong = [thresholds](const Group& g, double above) {
    return g.vgs >= thresholds.at(g.vbs) + kStrongInversion + above;
  };
  // and the subthreshold windows take the channel's current only, at least kChannelOverLeakage times the
  // off-state current of its curve, because the leakage at Vgs 0 is the junctions' and the drain's, which no
  // subthreshold parameter follows
  const auto weak = [thresholds](const Group& g) {
    return g.vgs <= thresholds.at(g.vbs) - kWeakInversion && g.present[id] && g.off_id > 0.0 &&
           g.reference[id] >= kChannelOverLeakage * g.off_id;
  };
  const auto on = [thresholds](const Group& g) { return g.vgs >= thresholds.at(g.vbs); };
  std::vector<Stage> list;
  // The low-field mobility and threshold come first alone, because with the degradation free from the defaults
  // a near-zero mobility denominator can fit the linear region as well as a physical one
  const Stage threshold{"threshold and mobility", {vth0, u0}, quantities({id, gm}),
                        [strong](const Group& g) { return g.vds < 0.06 && g.vbs == 0.0 && strong(g, 0.0); }};
  const Stage mobility{"mobility degradation", {vth0, u0, ua, ub}, quantities({id, gm}),
                       [strong](const Group& g) { return g.vds < 0.06 && g.vbs == 0.0 && strong(g, 0.0); }};
  const Stage body{"body effect", {k1, k2, k3b, uc}, quantities({id, gm}),
                   [strong](const Group& g) { return g.vds < 0.06 && strong(g, 0.0); }};
  list.push_back(threshold);
  list.push_back(mobility);
  list.push_back(body);
  // The overlaps and the C-V length offset on the whole Cg sweep of every length, once the threshold is fitted
  // and the oxide stage has set toxe again. The stages after it do not keep these biases, which would pull the
  // threshold towards the Cg transition. lint is set to its dlc, so the three stages above run again with it.
  Stage overlaps{"overlaps", {dlc, cgso, cgsl, cf}, quantities({cg}), [](const Group&) { return true; }};
  overlaps.every_length = true;
  overlaps.carried = false;
  list.push_back(overlaps);
  for (Stage again : {threshold, mobility, body}) {
    again.name += " with lint";
    list.push_back(again);
  }
  Stage subthreshold{"subthreshold", {voff, voffl, nfactor, minv}, quantities({id, gm}),
                     [weak](const Group& g) { return g.vds < 0.06 && weak(g); }};
  subthreshold.logarithmic = true;
  list.push_back(subthreshold);
  // The series resistance needs the spread in length to part from the channel, so it takes points by
  // temperature alone
  // rsh stays at its start here: only rdsw with prwg and prwb follows the gate voltage of the outside resistance
  Stage series{"series resistance", {rdsw, prwg, prwb}, quantities({id, gds}),
               [strong](const Group& g) { return g.vds <= 0.35 && strong(g, 0.15); }};
  series.every_length = true;
  list.push_back(series);
  Stage short_channel{"short channel and DIBL",
                      {lpe0, lpeb, dvt0, dvt1, dvt2, dvt0w, dvt1w, dvt2w, k3, w0, dsub, eta0, etab, cdsc, cdscb, cdscd,
                       cit},
                      quantities({id, gm}), [weak](const Group& g) { return g.vds >= 0.5 && weak(g); }};
  short_channel.logarithmic = true;
  list.push_back(short_channel);
  list.push_back({"saturation", {vsat, a0, ags, a2, b0, b1, keta}, quantities({id, gm}),
                  [strong](const Group& g) { return g.vds >= 0.5 && strong(g, 0.0); }});
  list.push_back({"output resistance",
                  {pclm, pdiblc1, pdiblc2, pdiblcb, drout, pscbe1, pscbe2, alpha0, alpha1, beta0},
                  quantities({id, gds}), [on](const Group& g) { return g.vds >= 0.5 && on(g); }});
  // The temperature stage takes the channel's windows at every temperature; the off-state band, where GIDL and
  // the junctions' leakage carry the current, belongs to the junction stage
  Stage temperature{"temperature", {kt1, kt2, ute, ua1, ub1, uc1, at}, quantities({id, gm, gds}),
                    [weak, on](const Group& g) { return weak(g) || on(g); }};
  temperature.every_temperature = true;
  list.push_back(temperature);
  // Cg alone: the junctions, which Cd carries, are fitted after it
  list.push_back({"charges", {dlc, cgso, cgbo, cgsl, cf, voffcv, noff, acde, moin}, quantities({cg}),
                  [](const Group&) { return true; }});
  list.push_back({"junctions",
                  {cjs, mjs, pbs, cjsws, mjsws, pbsws, cjswgs, mjswgs, pbswgs, jss, jsws, njs, agidl, bgidl, cgidl,
                   egidl},
                  quantities({cd, id}), [](const Group& g) { return g.vgs == 0.0 || g.present[cd]; }});
  Stage junction_temperature{"junction temperature", {tpb, tcj, tpbsw, tcjsw, tpbswg, tcjswg, xtis},
                             quantities({cd, id}), [](const Group& g) { return g.vgs == 0.0 || g.present[cd]; }};
  junction_temperature.every_temperature = true;
  list.push_back(junction_temperature);
  // The width terms (wint, dwc, dwg, dwb), the Coulomb term ud and the poly depletion ngate act at the single
  // width of each type mostly as a rescaling of what the stages above fit, so they join here only
  Stage all{"all free parameters", fitted, quantities({id, gm, gds, cg, cd}), [](const Group&) { return true; }};
  all.every_temperature = true;
  all.every_point = true;
  list.push_back(all);

  // Only the fitted parameters of each stage, and no stage without one
  std::vector<Stage> kept;
  for (Stage stage : list) {
    std::vector<int> own;
    for (int i : stage.parameters)
      if (std::find(fitted.begin(), fitted.end(), i) != fitted.end()) own.push_back(i);
    if (own.empty()) continue;
    stage.parameters = own;
    kept.push_back(stage);
  }
  return kept;
}

Dataset stage_data(const Dataset& data, const Stage& stage, int point_count) {
  // Distance of each point from the nominal process; temperature counts unless the stage spans every one
  std::vector<std::pair<double, std::size_t>> order;
  for (std::size_t t = 0; t < data.points.size(); ++t) {
    const PointData& point = data.points[t];
    const double temp = stage.every_temperature ? 0.0 : (point.point.temp - 25.0) / kStageTemperatureScale;
    const double length = stage.every_length ? 0.0 : point.length_deviation;
    const double distance = length * length + point.threshold_deviation * point.threshold_deviation + temp * temp;
    order.push_back({distance, t});
  }
  std::stable_sort(order.begin(), order.end());
  const std::size_t keep = stage.every_point ? order.size() : std::min<std::size_t>(order.size(), point_count);
  std::vector<std::size_t> chosen;
  for (std::size_t n = 0; n < keep; ++n) chosen.push_back(order[n].second);
  std::sort(chosen.begin(), chosen.end());

  Dataset out = data;
  out.points.clear();
  for (std::size_t t : chosen) {
    PointData point = data.points[t];
    std::vector<Group> groups;
    for (Group group : point.groups) {
      if (!stage.acts(group)) continue;
      bool any = false;
      for (int q = 0; q < kQuantityCount; ++q) {
        group.used[q] = group.used[q] && stage.quantities[q] && (!stage.takes || stage.takes(group, q));
        any = any || group.used[q];
      }
      if (any) groups.push_back(group);
    }
    point.groups = groups;
    out.points.push_back(point);
  }
  recount(out);
  return out;
}

Dataset thinned(const Dataset& data, int stride) {
  if (stride < 1) throw std::invalid_argument("a bias stride below 1");
  Dataset out = data;
  for (auto& point : out.points) {
    // The capacitance sweeps are short, so every Cg and Cd bias stays; the DC grid keeps every stride-th
    std::vector<Group> kept;
    std::size_t dc = 0;
    for (const Group& group : point.groups) {
      if (group.used[cg] || group.used[cd]) {
        kept.push_back(group);
      } else if (dc++ % stride == 0) {
        kept.push_back(group);
      }
    }
    point.groups = kept;
  }
  recount(out);
  return out;
}

std::vector<int> inert_parameters(const Dataset& data, const std::array<double, kQuantityCount>& weights,
                                  const bsim4::ProcessModel& model, const std::vector<int>& parameters, int workers) {
  std::vector<Eigen::VectorXd> norms(data.points.size(), Eigen::VectorXd::Zero(parameters.size()));
  std::vector<char> ok(data.points.size(), 0);
  parallel_for(static_cast<int>(data.points.size()), workers, [&](int t) {
    const PointData& point = data.points[t];
    const auto values = values_at(model, point);
    std::vector<double> residuals(point.rows), jacobian(point.rows * parameters.size());
    ok[t] = b4::point_jacobian(data, weights, point, values.data(), parameters, Form::relative, residuals.data(),
                               jacobian.data(), model.tied);
    for (int r = 0; r < point.rows; ++r)
      for (std::size_t k = 0; k < parameters.size(); ++k)
        norms[t][k] += jacobian[r * parameters.size() + k] * jacobian[r * parameters.size() + k];
  });
  Eigen::VectorXd total = Eigen::VectorXd::Zero(parameters.size());
  for (std::size_t t = 0; t < norms.size(); ++t) {
    if (!ok[t]) throw std::runtime_error("the model does not solve at " + data.points[t].path);
    total += norms[t];
  }
  // A column counts as zero when a parameter's full scale moves no residual by 1e-9 of the data's scale
  std::vector<int> inert;
  for (std::size_t k = 0; k < parameters.size(); ++k) {
    const double moved = std::sqrt(total[k]) * parameter_scale(parameters[k], kind_of(data));
    if (!(moved > 1e-9)) inert.push_back(parameters[k]);
  }
  return inert;
}

ResistanceStart resistance_start(const Dataset& data, double lint) {
  // Least squares R = intercept + slope * L over the points at 25 C or nearest it
  double sx = 0, sy = 0, sxx = 0, sxy = 0;
  int n = 0;
  for (const auto& point : data.points) {
    if (std::abs(point.point.temp - 25.0) > 30.0) continue;
    for (const auto& group : point.groups) {
      if (!group.present[id] || group.vbs != 0.0 || std::abs(group.vgs - 1.8) > 1e-9 || std::abs(group.vds - 0.05) > 1e-9)
        continue;
      const double r = group.vds / group.reference[id];
      const double x = point.point.l_um;
      sx += x;
      sy += r;
      sxx += x * x;
      sxy += x * r;
      ++n;
    }
  }
  if (n < 3) throw std::runtime_error(data.short_name + ": fewer than three linear-region points to start rsh from");
  const double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
  ResistanceStart start;
  start.points = n;
  start.lint = lint;
  const double zero_length = 2.0 * lint * 1e6;
  start.intercept = (sy - slope * sx) / n + slope * zero_length;
  if (!(start.intercept > 0.0))
    throw std::runtime_error(fmt::format("{}: the linear-region resistance has no positive intercept at L = {} um ({} "
                                         "ohm)",
                                         data.short_name, zero_length, start.intercept));
  // Half of the outside resistance on the two outer resistors, half on the model's own rdsw (ohm um over W)
  start.rsh = start.intercept / 4.0;
  start.rdsw = start.intercept / 2.0 * data.geometry.w * 1e6;
  return start;
}

GidlStart gidl_start(const Dataset& data, const bsim4::ProcessModel& model) {
  const PointData* nearest = nearest_point(data, -40.0);
  if (!nearest) throw std::runtime_error(data.short_name + ": no training point for the GIDL start");

  // Its off-state bias at the largest Vds and body bias
  const Group* off = nullptr;
  for (const auto& group : nearest->groups)
    if (group.vgs == 0.0 && group.present[id] &&
        (!off || group.vbs > off->vbs || (group.vbs == off->vbs && group.vds > off->vds)))
      off = &group;
  if (!off) throw std::runtime_error(data.short_name + ": no off-state current at " + nearest->path);

  GidlStart start;
  start.point = nearest->path;
  start.vds = off->vds;
  start.vbs = off->vbs;
  start.data = off->reference[id];
  const auto current = [&](double agidl) {
    bsim4::ProcessModel trial = model;
    trial.nominal[bsim4::P::agidl] = agidl;
    const auto values = values_at(trial, *nearest);
    std::array<double, kQuantityCount> out{};
    if (!group_values(data, *nearest, values.data(), *off, out))
      throw std::runtime_error("the model does not solve at " + nearest->path + " for the GIDL start");
    return out[id];
  };
  constexpr double probe = 1e-9;
  start.without = current(0.0);
  start.per_unit = (current(probe) - start.without) / probe;
  if (start.data > start.without && start.per_unit > 0.0) {
    const auto& range = bsim4::bound(bsim4::parameter_table()[bsim4::P::agidl], model.kind);
    start.agidl = std::clamp((start.data - start.without) / start.per_unit, range.low, range.high);
  }
  return start;
}

ColumnCheck dependent_columns(const Eigen::MatrixXd& columns, double tolerance) {
  ColumnCheck check;
  const int count = static_cast<int>(columns.cols());
  std::vector<int> kept;
  Eigen::MatrixXd basis(columns.rows(), 0);
  for (int j = 0; j < count; ++j) {
    const double norm = columns.col(j).norm();
    if (!(norm > 0.0)) {
      check.zero.push_back(j);
      continue;
    }
    // Residual against the kept columns' orthonormal basis, projected twice to hold the rounding down
    Eigen::VectorXd residual = columns.col(j) / norm;
    for (int pass = 0; pass < 2; ++pass)
      if (basis.cols() > 0) residual -= basis * (basis.transpose() * residual);
    const double left = residual.norm();
    if (left < tolerance && !kept.empty()) {
      // The kept columns that carry it, by their share of the least-squares combination
      Eigen::MatrixXd span(columns.rows(), kept.size());
      for (std::size_t k = 0; k < kept.size(); ++k) span.col(k) = columns.col(kept[k]);
      const Eigen::VectorXd weights = span.colPivHouseholderQr().solve(columns.col(j));
      std::vector<std::pair<double, int>> shares;
      for (std::size_t k = 0; k < kept.size(); ++k)
        shares.push_back({std::abs(weights[k]) * span.col(k).norm() / norm, kept[k]});
      std::sort(shares.begin(), shares.end(), [](const auto& x, const auto& y) {
        return x.first != y.first ? x.first > y.first : x.second < y.second;
      });
      ColumnDependence dependence;
      dependence.column = j;
      dependence.residual = left;
      for (const auto& [share, column] : shares)
        if (dependence.partners.size() < 3 && share >= 0.01) dependence.partners.push_back(column);
      check.dependent.push_back(dependence);
      continue;
    }
    kept.push_back(j);
    basis.conservativeResize(Eigen::NoChange, basis.cols() + 1);
    basis.col(basis.cols() - 1) = residual / left;
  }
  return check;
}

namespace {

// Each point's compressed rows over `columns`, stacked: the same inner products as the full Jacobian's columns,
// each column in units of its parameter's scale
Eigen::MatrixXd stacked_columns(const Dataset& data, const std::vector<Compressed>& compressed,
                                const std::vector<int>& columns) {
  const Kind kind = kind_of(data);
  const int width = static_cast<int>(columns.size());
  Eigen::MatrixXd stacked = Eigen::MatrixXd::Zero(width * static_cast<Eigen::Index>(compressed.size()), width);
  for (std::size_t t = 0; t < compressed.size(); ++t)
    for (int k = 0; k < width; ++k)
      stacked.block(static_cast<Eigen::Index>(t) * width, k, width, 1) =
          compressed[t].r.col(k) * parameter_scale(columns[k], kind);
  return stacked;
}

std::vector<Compressed> compress_all(const Dataset& data, const std::array<double, kQuantityCount>& weights,
                                     const bsim4::ProcessModel& model, const std::vector<int>& columns, int workers) {
  std::vector<Compressed> compressed(data.points.size());
  std::vector<char> ok(data.points.size(), 0);
  parallel_for(static_cast<int>(data.points.size()), workers, [&](int t) {
    const auto values = values_at(model, data.points[t]);
    ok[t] = b4::compress_point(data, weights, data.points[t], values.data(), columns, Form::relative, compressed[t],
                               model.tied);
  });
  for (std::size_t t = 0; t < ok.size(); ++t)
    if (!ok[t]) throw std::runtime_error("the model does not solve at " + data.points[t].path);
  return compressed;
}

}  // namespace

ParameterCheck dependent_parameters(const Dataset& data, const std::array<double, kQuantityCount>& weights,
                                    const bsim4::ProcessModel& model, const std::vector<int>& parameters,
                                    int workers) {
  const std::vector<Compressed> compressed = compress_all(data, weights, model, parameters, workers);
  const ColumnCheck check = dependent_columns(stacked_columns(data, compressed, parameters));
  ParameterCheck result;
  for (int column : check.zero) result.without_effect.push_back(parameters[column]);
  for (const ColumnDependence& dependence : check.dependent) {
    bsim4::Dependence dropped;
    dropped.parameter = parameters[dependence.column];
    dropped.residual = dependence.residual;
    for (int column : dependence.partners) dropped.partners.push_back(parameters[column]);
    result.dropped.push_back(dropped);
  }
  return result;
}

std::vector<std::pair<int, int>> dependent_candidates(const Dataset& data, const bsim4::ProcessModel& model,
                                                      const std::vector<Compressed>& compressed,
                                                      const std::vector<int>& columns) {
  const Kind kind = kind_of(data);
  const int width = static_cast<int>(columns.size());
  // The chosen terms first, then every candidate in (parameter, deviation) order, three columns each
  std::vector<std::pair<int, int>> order;
  for (const auto& term : model.terms) order.push_back({term.parameter, term.deviation});
  const std::size_t chosen = order.size();
  for (int i : columns)
    for (int j = 0; j < 2; ++j)
      if (std::find(order.begin(), order.begin() + chosen, std::make_pair(i, j)) == order.begin() + chosen)
        order.push_back({i, j});
  Eigen::MatrixXd stacked =
      Eigen::MatrixXd::Zero(width * static_cast<Eigen::Index>(compressed.size()), 3 * order.size());
  for (std::size_t c = 0; c < order.size(); ++c) {
    const int column = column_of(columns, order[c].first);
    const double scale = parameter_scale(order[c].first, kind);
    for (std::size_t t = 0; t < compressed.size(); ++t) {
      const auto v = powers(deviation_of(data.points[t], order[c].second));
      for (int n = 0; n < 3; ++n)
        stacked.block(static_cast<Eigen::Index>(t) * width, 3 * c + n, width, 1) =
            compressed[t].r.col(column) * (scale * v[n]);
    }
  }
  // A candidate counts as dependent when all three of its columns are
  const ColumnCheck check = dependent_columns(stacked);
  std::vector<int> hits(order.size(), 0);
  for (const ColumnDependence& dependence : check.dependent) ++hits[dependence.column / 3];
  for (int column : check.zero) ++hits[column / 3];
  std::vector<std::pair<int, int>> out;
  for (std::size_t c = chosen; c < order.size(); ++c)
    if (hits[c] == 3) out.push_back(order[c]);
  return out;
}

OxideReport oxide_thickness(const Dataset& data, bsim4::ProcessModel& model, int workers) {
  // The strong-inversion Cg of each training point: the largest Vgs at Vds and Vbs zero
  OxideReport report;
  for (const auto& point : data.points)
    for (const auto& group : point.groups)
      if (group.present[cg] && group.vds == 0.0 && group.vbs == 0.0) report.vgs = std::max(report.vgs, group.vgs);
  std::vector<const Group*> groups(data.points.size(), nullptr);
  for (std::size_t t = 0; t < data.points.size(); ++t)
    for (const auto& group : data.points[t].groups)
      if (group.present[cg] && group.vds == 0.0 && group.vbs == 0.0 && group.vgs == report.vgs) groups[t] = &group;
  for (std::size_t t = 0; t < groups.size(); ++t)
    if (!groups[t]) throw std::runtime_error(fmt::format("{}: no Cg at Vgs {} V, Vds 0 at {}", data.short_name,
                                                         report.vgs, data.points[t].path));
  report.points = static_cast<int>(groups.size());
  if (report.points < 3) throw std::runtime_error(data.short_name + ": fewer than three points for the oxide stage");

  // Least-squares slope of a value against L
  const auto slope_of = [&](const std::vector<double>& values) {
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    const double n = static_cast<double>(values.size());
    for (std::size_t t = 0; t < values.size(); ++t) {
      const double x = data.points[t].point.l_um * 1e-6;
      sx += x;
      sy += values[t];
      sxx += x * x;
      sxy += x * values[t];
    }
    return (n * sxy - sx * sy) / (n * sxx - sx * sx);
  };
  std::vector<double> measured(groups.size());
  for (std::size_t t = 0; t < groups.size(); ++t) measured[t] = groups[t]->reference[cg];
  report.data_slope = slope_of(measured);
  if (!(report.data_slope > 0.0))
    throw std::runtime_error(fmt::format("{}: the strong-inversion Cg does not rise with L (slope {} F/m)",
                                         data.short_name, report.data_slope));

  // The model's slope at one toxe, with cf following toxe as bsim4v5 derives it
  const auto model_slope = [&](double toxe) {
    bsim4::ProcessModel trial = model;
    trial.nominal[bsim4::P::toxe] = toxe;
    trial.nominal[bsim4::P::cf] = 2.0 * trial.nominal[bsim4::P::epsrox] * 8.85418e-12 / 3.141592654 *
                                  std::log(1.0 + 0.4e-6 / toxe);
    std::vector<double> values(groups.size());
    std::vector<char> ok(groups.size(), 0);
    parallel_for(static_cast<int>(groups.size()), workers, [&](int t) {
      std::array<double, kQuantityCount> out{};
      const auto parameters = values_at(trial, data.points[t]);
      ok[t] = group_values(data, data.points[t], parameters.data(), *groups[t], out);
      values[t] = out[cg];
    });
    for (std::size_t t = 0; t < ok.size(); ++t)
      if (!ok[t]) throw std::runtime_error("the model does not solve at " + data.points[t].path);
    ++report.evaluations;
    return slope_of(values);
  };

  // Bisection in log(toxe) within its bounds: a thicker oxide gives a smaller slope
  const auto& range = bsim4::bound(bsim4::parameter_table()[bsim4::P::toxe], model.kind);
  double low = range.low, high = range.high;
  if (!(model_slope(low) > report.data_slope && model_slope(high) < report.data_slope))
    throw std::runtime_error(fmt::format("{}: no oxide thickness within [{}, {}] m gives the strong-inversion Cg "
                                         "slope of {} F/m",
                                         data.short_name, low, high, report.data_slope));
  while (high / low > 1.0 + 1e-9) {
    const double middle = std::sqrt(low * high);
    (model_slope(middle) > report.data_slope ? low : high) = middle;
  }
  report.toxe = std::sqrt(low * high);
  report.model_slope = model_slope(report.toxe);
  model.nominal[bsim4::P::toxe] = report.toxe;
  model.nominal[bsim4::P::cf] =
      2.0 * model.nominal[bsim4::P::epsrox] * 8.85418e-12 / 3.141592654 * std::log(1.0 + 0.4e-6 / report.toxe);
  return report;
}

std::vector<Candidate> screen(const Dataset& data, const bsim4::ProcessModel& model,
                              const std::vector<Compressed>& compressed, const std::vector<int>& columns, int workers) {
  const Kind kind = kind_of(data);
  std::vector<Candidate> candidates;
  for (int i : columns)
    for (int j = 0; j < 2; ++j) {
      bool chosen = false;
      for (const auto& term : model.terms) chosen = chosen || (term.parameter == i && term.deviation == j);
      if (chosen) continue;
      Candidate candidate;
      candidate.parameter = i;
      candidate.deviation = j;
      candidates.push_back(candidate);
    }
  double base = 0.0;
  for (const auto& c : compressed) base += c.norm2;

  parallel_for(static_cast<int>(candidates.size()), workers, [&](int n) {
    Candidate& candidate = candidates[n];
    const int column = column_of(columns, candidate.parameter);
    const double scale = parameter_scale(candidate.parameter, kind);
    // Linearised data part over the three scaled coefficients: F(d) = F0 + 2 g.d + d.A.d
    Eigen::Matrix3d a = Eigen::Matrix3d::Zero();
    Eigen::Vector3d g = Eigen::Vector3d::Zero();
    for (std::size_t t = 0; t < data.points.size(); ++t) {
      const auto v = powers(deviation_of(data.points[t], candidate.deviation));
      const Eigen::Vector3d w(v[0], v[1], v[2]);
      const auto r = compressed[t].r.col(column);
      a += (scale * scale * r.squaredNorm()) * w * w.transpose();
      g += (scale * r.dot(compressed[t].y)) * w;
    }
    const Eigen::Matrix3d h = a + kRidge * Eigen::Matrix3d::Identity();
    const Eigen::Vector3d d = -h.ldlt().solve(g);
    const double value = base + 2.0 * g.dot(d) + d.dot(a * d) + kRidge * d.squaredNorm();
    candidate.objective = value;
    candidate.coefficients = {d[0] * scale, d[1] * scale, d[2] * scale};
    candidate.valid = std::isfinite(value) && d.allFinite();
  });
  return candidates;
}

namespace {

// The followers' nominal values as their leaders', which bsim4::parameters_at gives at every point
void set_followers(bsim4::ProcessModel& model) {
  for (const bsim4::Tie& tie : model.tied) model.nominal[tie.follower] = model.nominal[tie.leader];
}

// The last refit on every bias, over the fitted list and every term, to convergence
void last_refit(const Dataset& data, const FitOptions& options, FitResult& result, const std::vector<int>& free,
                double radius) {
  const auto last_start = std::chrono::steady_clock::now();
  bsim4::ProcessModel& model = result.model;
  const auto weights = quantity_weights(data);
  const std::function<void(const std::string&)> progress = [&](const std::string& line) {
    options.log(fmt::format("{}: last refit: {}", data.short_name, line));
  };
  const RefitReport last = refit(data, weights, model, free, Form::relative, options.last_iterations,
                                 options.workers, 0, radius, options.log ? progress : nullptr);
  if (last.radius > 0.0) model.trust_region = last.radius;
  result.last_iterations = last.iterations;
  result.last_converged = last.converged;
  result.last_seconds = seconds_since(last_start);
  result.final_objective = objective(data, weights, model, options.workers).total();
  if (options.log)
    options.log(fmt::format("{}: last refit on every bias, objective {:.6g} ({} iterations{}, {:.1f} s)",
                            data.short_name, result.final_objective, last.iterations,
                            last.converged ? ", converged" : ", not converged", result.last_seconds));
  require_converged(last, data.short_name + ": the last refit on every bias");
}

// Steps 2 to 5 of the greedy search from result.model, then the last refit on every bias
void search_and_refit(const Dataset& data, const FitOptions& options, FitResult& result) {
  auto log = [&](const std::string& line) {
    if (options.log) options.log(line);
  };
  bsim4::ProcessModel& model = result.model;
  // The greedy search on a fixed subset of the biases
  const auto search_start = std::chrono::steady_clock::now();
  const Dataset search = thinned(data, options.search_stride);
  const auto search_weights = quantity_weights(search);
  const std::vector<int> free = model.fitted;
  double current = data_objective(search, search_weights, model, Form::relative, options.workers);
  result.nominal_objective = current;
  log(fmt::format("{}: nominal objective {:.6g} on every {}th bias", data.short_name, current, options.search_stride));
  while (static_cast<int>(model.terms.size()) < options.max_terms) {
    const auto step_start = std::chrono::steady_clock::now();
    Step step;
    // Step 2: screen every candidate from the compressed Jacobians at the model, less those that copy another
    const std::vector<Compressed> compressed = compress_all(search, search_weights, model, free, options.workers);
    step.dependent = dependent_candidates(search, model, compressed, free);
    std::vector<Candidate> candidates = screen(search, model, compressed, free, options.workers);
    for (Candidate& candidate : candidates)
      if (std::find(step.dependent.begin(), step.dependent.end(),
                    std::make_pair(candidate.parameter, candidate.deviation)) != step.dependent.end())
        candidate.valid = false;
    for (const auto& [parameter, deviation] : step.dependent)
      log(fmt::format("{}: candidate {}({}) left out of the step, its columns have no effect or lie in the span of "
                      "the others'",
                      data.short_name, name_of(parameter), deviation_name(deviation)));

    // The few best screened candidates that lower the objective when fitted with the model, each alone with all
    // else fixed; a candidate that the model cannot follow gives way to the next screened, up to candidates_tried
    std::vector<Candidate> fitted;
    int lowering = 0;
    for (int n = 0; n < options.candidates_tried && lowering < options.candidates_fitted; ++n) {
      const int best = pick_best(candidates);
      if (best < 0) break;
      Candidate candidate = candidates[best];
      candidates[best].valid = false;
      // The screen's coefficients come from a linear model and can leave the device without a solution at some
      // point, so the fit starts from the largest of 1, 1/2, 1/4 and 0 times them at which every point solves
      bsim4::ProcessModel trial = model;
      bool started = false;
      for (const double fraction : {1.0, 0.5, 0.25, 0.0}) {
        try {
          trial = model;
          trial.terms.push_back({candidate.parameter, candidate.deviation, fraction * candidate.coefficients[0],
                                 fraction * candidate.coefficients[1], fraction * candidate.coefficients[2]});
          if (!std::isfinite(data_objective(search, search_weights, trial, Form::relative, options.workers))) continue;
          refit(search, search_weights, trial, {}, Form::relative, options.candidate_iterations, options.workers,
                model.terms.size(), options.step_radius);
          started = true;
          break;
        } catch (const std::exception& error) {
          log(fmt::format("{}: candidate {}({}) at {} of its screened coefficients: {}", data.short_name,
                          name_of(candidate.parameter), deviation_name(candidate.deviation), fraction, error.what()));
        }
      }
      if (!started) continue;
      candidate.coefficients = {trial.terms.back().a1, trial.terms.back().a2, trial.terms.back().a3};
      candidate.objective = data_objective(search, search_weights, trial, Form::relative, options.workers);
      candidate.valid = std::isfinite(candidate.objective);
      if (candidate.valid && candidate.objective < current) ++lowering;
      log(fmt::format("{}: candidate {}({}) screened {:.6g}, fitted alone {:.6g}", data.short_name,
                      name_of(candidate.parameter), deviation_name(candidate.deviation), candidates[best].objective,
                      candidate.objective));
      fitted.push_back(candidate);
    }
    const int chosen = pick_best(fitted);
    if (chosen < 0) throw std::runtime_error(data.short_name + ": no candidate could be fitted");

    // Step 5 judges the index by what it removes alone, because the refit also continues the nominal fit
    for (const auto& c : candidates)
      if (c.parameter == fitted[chosen].parameter && c.deviation == fitted[chosen].deviation) step.screened = c.objective;
    step.fitted = fitted[chosen].objective;
    step.term = {fitted[chosen].parameter, fitted[chosen].deviation, fitted[chosen].coefficients[0],
                 fitted[chosen].coefficients[1], fitted[chosen].coefficients[2]};
    step.kept = step_kept(current, step.fitted, options.stop_fraction);
    if (!step.kept) {
      step.seconds = seconds_since(step_start);
      log(fmt::format("{}: step {} {}({}) fitted alone {:.6g} ({:.3g}% of {:.6g}), not kept ({:.1f} s)",
                      data.short_name, result.steps.size() + 1, name_of(step.term.parameter),
                      deviation_name(step.term.deviation), step.fitted, 100.0 * (current - step.fitted) / current,
                      current, step.seconds));
      result.steps.push_back(step);
      break;
    }

    // Steps 3 and 4: add it and refit the nominal values and every chosen coefficient
    bsim4::ProcessModel trial = model;
    trial.terms.push_back(step.term);
    const std::function<void(const std::string&)> progress = [&](const std::string& line) {
      log(fmt::format("{}: refit of step {}: {}", data.short_name, result.steps.size() + 1, line));
    };
    const RefitReport report = refit(search, search_weights, trial, free, Form::relative, options.refit_iterations,
                                     options.workers, 0, options.step_radius, options.log ? progress : nullptr);
    step.iterations = report.iterations;
    step.converged = report.converged;
    step.term = trial.terms.back();
    step.objective = data_objective(search, search_weights, trial, Form::relative, options.workers);
    step.seconds = seconds_since(step_start);
    log(fmt::format("{}: step {} {}({}) fitted alone {:.6g} ({:.3g}% of {:.6g}), refit {:.6g} ({} iterations{}) "
                    "({:.1f} s)",
                    data.short_name, result.steps.size() + 1, name_of(step.term.parameter),
                    deviation_name(step.term.deviation), step.fitted, 100.0 * (current - step.fitted) / current,
                    current, step.objective, report.iterations, report.converged ? ", converged" : ", not converged",
                    step.seconds));
    result.steps.push_back(step);
    require_converged(report, fmt::format("{}: the refit of step {}", data.short_name, result.steps.size()));
    model = trial;
    model.objective_history.push_back(step.objective);
    current = step.objective;
  }
  result.search_seconds = seconds_since(search_start);
  const std::vector<int> fitted = result.model.fitted;
  last_refit(data, options, result, fitted, options.step_radius);
}

}  // namespace

FitResult fit_device(const Dataset& data, const FitOptions& options) {
  auto log = [&](const std::string& line) {
    if (options.log) options.log(line);
  };
  const Kind kind = kind_of(data);
  FitResult result;
  bsim4::ProcessModel& model = result.model;
  model.device = data.device;
  model.kind = data.kind;
  model.geometry = data.geometry;
  model.geometry.l = 0.0;
  model.nominal = start_values(kind);

  // The threshold deviation is a shift of the threshold by (dvt - nominal) = h * deviation, which the kit applies as
  // delvto on vth0, so its own term starts at that slope: a1 = h (the pfet's vth0 moves away from zero). Without
  // it the points nearest nominal differ by tens of millivolts of threshold that no nominal value can follow.
  model.terms.push_back({bsim4::P::vth0, 1, (kind == Kind::nfet ? 1.0 : -1.0) * options.threshold_half_width, 0.0, 0.0});

  // rsh and rdsw from the linear-region data, so that the inner nodes exist from the start
  result.resistance = resistance_start(data);
  model.nominal[bsim4::P::rsh] = result.resistance.rsh;
  model.nominal[bsim4::P::rdsw] = result.resistance.rdsw;
  const auto nominal_start = std::chrono::steady_clock::now();

  // The fit's ties where both sides are free. toxe is set by the oxide stage and lint by the overlap stage, and
  // both are held.
  const bool sets_toxe = bsim4::is_free(bsim4::P::toxe, kind);
  const bool holds_lint = bsim4::is_free(bsim4::P::lint, kind);
  for (const bsim4::Tie& tie : bsim4::fit_ties())
    if (bsim4::is_free(tie.follower, kind) && bsim4::is_free(tie.leader, kind)) model.tied.push_back(tie);
  set_followers(model);
  // Drop each other free parameter whose column over the training biases is a multiple or a combination of
  // others'. The check keeps the earlier columns, so the width, Coulomb and poly-depletion terms come last: at one
  // width a scale of Weff is undone by u0, vsat and at, and the width term is the one to drop.
  std::vector<int> candidates, last;
  for (int i : bsim4::free_parameters(kind)) {
    const bool follows = std::any_of(model.tied.begin(), model.tied.end(),
                                     [i](const bsim4::Tie& tie) { return tie.follower == i; });
    if (i == bsim4::P::toxe || i == bsim4::P::lint || follows) continue;
    (is_last_stage_only(i) ? last : candidates).push_back(i);
  }
  candidates.insert(candidates.end(), last.begin(), last.end());
  {
    const Dataset search = thinned(data, options.search_stride);
    const ParameterCheck check =
        dependent_parameters(search, quantity_weights(search), model, candidates, options.workers);
    model.dropped = check.dropped;
    result.without_effect = check.without_effect;
    for (const auto& dropped : check.dropped) {
      std::string partners;
      for (int i : dropped.partners) partners += std::string(partners.empty() ? "" : ", ") + name_of(i);
      log(fmt::format("{}: {} dropped, its column is a combination of {} within {:.2g}", data.short_name,
                      name_of(dropped.parameter), partners.empty() ? "the others'" : partners, dropped.residual));
    }
    if (!check.without_effect.empty())
      log(fmt::format("{}: {} have no effect at the start", data.short_name, names_of(check.without_effect)));
  }
  for (int i : candidates) {
    const bool dropped = std::any_of(model.dropped.begin(), model.dropped.end(),
                                     [i](const bsim4::Dependence& d) { return d.parameter == i; });
    if (!dropped) model.fitted.push_back(i);
  }
  std::sort(model.fitted.begin(), model.fitted.end());

  // The oxide thickness from the slope of the strong-inversion Cg in length
  const auto set_oxide = [&](const char* when) {
    result.oxide = oxide_thickness(data, model, options.workers);
    log(fmt::format("{}: toxe {:.4g} nm {}, from the strong-inversion Cg at Vgs {} V over {} points (slope {:.5g} "
                    "F/m in the data, {:.5g} in the model)",
                    data.short_name, result.oxide.toxe * 1e9, when, result.oxide.vgs, result.oxide.points,
                    result.oxide.data_slope, result.oxide.model_slope));
  };
  if (sets_toxe) {
    set_oxide("at the start");
    result.first_toxe = result.oxide.toxe;
  }

  // The stages of the nominal fit, every coefficient at zero. Each stage keeps the biases of the stages before it
  // in its data, so that a stage cannot trade away what they fitted
  result.thresholds = threshold_estimates(data);
  for (const auto& [vbs, threshold] : result.thresholds.by_body_bias)
    log(fmt::format("{}: threshold {:.3f} V at a body bias of {} V by linear extrapolation at the largest gm",
                    data.short_name, threshold, vbs));
  const std::vector<Stage> plan = stages(result.thresholds, model.fitted);
  const std::size_t stage_count =
      options.stages < 0 ? plan.size() : std::min(plan.size(), static_cast<std::size_t>(options.stages));
  for (std::size_t n = 0; n < stage_count; ++n) {
    const Stage& own = plan[n];
    Stage stage = own;
    // A stage that the later ones do not keep stands alone on its own biases
    if (!own.every_point && own.carried) {
      std::vector<Stage> earlier;
      for (std::size_t e = 0; e < n; ++e)
        if (plan[e].carried) earlier.push_back(plan[e]);
      stage.acts = [own, earlier](const Group& g) {
        if (own.acts(g)) return true;
        for (const Stage& e : earlier)
          if (e.acts(g)) return true;
        return false;
      };
      for (const Stage& e : earlier)
        for (int q = 0; q < kQuantityCount; ++q) stage.quantities[q] = stage.quantities[q] || e.quantities[q];
      // A bias of an earlier stage brings only that stage's quantities
      stage.takes = [own, earlier](const Group& g, int q) {
        if (own.acts(g) && own.quantities[q]) return true;
        for (const Stage& e : earlier)
          if (e.acts(g) && e.quantities[q]) return true;
        return false;
      };
    }
    // GIDL starts from the off-state current before the junction stage
    if (stage.name == "junctions" &&
        std::find(model.fitted.begin(), model.fitted.end(), bsim4::P::agidl) != model.fitted.end()) {
      result.gidl = gidl_start(data, model);
      model.nominal[bsim4::P::agidl] = result.gidl.agidl;
      log(fmt::format("{}: agidl starts at {:.4g} 1/ohm from {} at Vgs 0, Vds {} V, Vbs {} V: {:.4g} A in the data, "
                      "{:.4g} A in the model without GIDL, {:.4g} A per unit agidl",
                      data.short_name, result.gidl.agidl, result.gidl.point, result.gidl.vds, result.gidl.vbs,
                      result.gidl.data, result.gidl.without, result.gidl.per_unit));
    }

    const auto stage_start = std::chrono::steady_clock::now();
    Dataset part = stage_data(stage.every_point ? thinned(data, options.search_stride) : data, stage,
                              options.stage_points);
    int own_rows = 0;
    for (const auto& point : part.points)
      for (const auto& group : point.groups)
        if (own.acts(group))
          for (int q = 0; q < kQuantityCount; ++q) own_rows += group.used[q] && own.quantities[q] ? 1 : 0;
    if (own_rows == 0)
      throw std::runtime_error(fmt::format("{}: stage '{}' has no data of its own", data.short_name, own.name));
    const auto weights = stage_weights(part, stage);
    // A parameter without effect on the stage's data at the model (a1 at 0, GIDL while agidl is 0) is held and
    // named, and the stage fits the others
    StageReport report;
    report.name = stage.name;
    report.without_effect = inert_parameters(part, weights, model, stage.parameters, options.workers);
    std::vector<int> moving;
    for (int i : stage.parameters)
      if (std::find(report.without_effect.begin(), report.without_effect.end(), i) == report.without_effect.end())
        moving.push_back(i);
    if (!report.without_effect.empty())
      log(fmt::format("{}: stage '{}': {} have no effect on its data at the model and are held", data.short_name,
                      stage.name, names_of(report.without_effect)));
    // Currents spanning decades are fitted on their logarithm, every other stage on equation 8's relative form
    const Form form = stage.logarithmic ? Form::logarithmic : Form::relative;
    report.points = static_cast<int>(part.points.size());
    for (const auto& point : part.points) report.rows += point.rows;
    report.before = data_objective(part, weights, model, form, options.workers);
    const std::vector<double> before = model.nominal;
    if (!moving.empty()) {
      const std::function<void(const std::string&)> progress = [&](const std::string& line) {
        log(fmt::format("{}: stage '{}': {}", data.short_name, stage.name, line));
      };
      const RefitReport fit = refit(part, weights, model, moving, form, options.stage_iterations, options.workers,
                                    model.terms.size(), kStageRadius, options.log ? progress : nullptr);
      report.iterations = fit.iterations;
      report.converged = fit.converged;
      log(fmt::format("{}: stage '{}': {} rounds, {} invalid and {} rejected steps, radius {:.3g}, held at a bound: "
                      "{}; {}",
                      data.short_name, stage.name, fit.rounds, fit.invalid_steps, fit.rejected_steps, fit.radius,
                      fit.held.empty() ? std::string("none") : names_of(fit.held), fit.message));
      require_converged(fit, fmt::format("{}: stage '{}'", data.short_name, stage.name));
    } else {
      report.converged = true;
    }
    report.after = data_objective(part, weights, model, form, options.workers);
    for (int i : stage.parameters)
      if (model.nominal[i] != before[i]) report.moved.push_back({i, model.nominal[i]});
    report.at_bound = parameters_at_bound(model, stage.parameters);
    if (!report.at_bound.empty())
      log(fmt::format("{}: stage '{}' leaves {} at a bound", data.short_name, stage.name, names_of(report.at_bound)));
    report.seconds = seconds_since(stage_start);
    std::string moved;
    for (const auto& [i, value] : report.moved)
      moved += fmt::format("{}{} {:.4g}", moved.empty() ? "" : ", ", name_of(i), value);
    log(fmt::format("{}: stage '{}' on {} points, {} rows: objective {:.6g} -> {:.6g} in {} iterations, converged "
                    "({:.1f} s); moved {}",
                    data.short_name, stage.name, report.points, report.rows, report.before, report.after,
                    report.iterations, report.seconds, moved.empty() ? "nothing" : moved));
    result.stages.push_back(report);

    // The slope depends a little on the threshold through the inversion charge's centroid, so toxe is set again
    // once the threshold and body effect are fitted
    if (stage.name == "body effect" && sets_toxe) set_oxide("with the threshold fitted");

    // lint is set once, equal to the overlap stage's dlc, and held; the resistance starts again from it
    if (stage.name == "overlaps" && holds_lint) {
      model.nominal[bsim4::P::lint] = model.nominal[bsim4::P::dlc];
      result.resistance = resistance_start(data, model.nominal[bsim4::P::lint]);
      model.nominal[bsim4::P::rsh] = result.resistance.rsh;
      model.nominal[bsim4::P::rdsw] = result.resistance.rdsw;
      log(fmt::format("{}: lint held at dlc, {:.4g} nm; linear-region resistance {:.1f} ohm at Leff = 0: rsh starts "
                      "at {:.1f} ohm, rdsw at {:.1f} ohm um",
                      data.short_name, model.nominal[bsim4::P::lint] * 1e9, result.resistance.intercept,
                      result.resistance.rsh, result.resistance.rdsw));
    }
  }
  result.nominal_seconds = seconds_since(nominal_start);
  if (options.search) search_and_refit(data, options, result);
  set_followers(model);
  return result;
}

FitResult refit_device(const Dataset& data, const FitOptions& options, const bsim4::ProcessModel& start) {
  if (start.fitted.empty())
    throw std::runtime_error(data.short_name + ": the model to refit from names no fitted parameters");
  if (start.kind != data.kind) throw std::runtime_error(data.short_name + ": the model to refit is of the other type");
  FitResult result;
  result.refitted = true;
  result.model = start;
  result.model.objective_history.clear();

  // What the fit left at a bound was held there by its last refit, so the refit holds it too and starts where the
  // fit ended; freed, such a parameter moves the refit away from the committed figures
  const std::vector<int> at = parameters_at_bound(start, start.fitted);
  std::vector<int> free;
  for (int i : start.fitted)
    if (std::find(at.begin(), at.end(), i) == at.end()) free.push_back(i);
  if (options.log && !at.empty())
    options.log(fmt::format("{}: the refit holds {} at the bounds where the fit left them", data.short_name,
                            names_of(at)));
  // The refit goes on from the trust region at which the fit's last refit converged. From the first radius, the
  // CI refit of the pfet of commit 4ba8103 took 50 iterations to lower the objective by 0.04%, each step near the
  // function tolerance
  const double radius = start.trust_region > 0.0 ? start.trust_region : options.step_radius;
  if (options.log)
    options.log(fmt::format("{}: the refit starts at a trust-region radius of {:.4g}{}", data.short_name, radius,
                            start.trust_region > 0.0 ? ", where the fit's last refit converged"
                                                     : ", the first radius, because the model records none"));
  last_refit(data, options, result, free, radius);
  set_followers(result.model);
  return result;
}

}  // namespace luprox::extract::b4
