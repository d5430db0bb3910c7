// Screening, refits and the greedy search
#include "extract/greedy.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <stdexcept>

#include <Eigen/Dense>
#include <ceres/ceres.h>
#include <fmt/core.h>

namespace luprox::extract {

namespace {

using model::kParameterScales;

// Parameters of the first stage of the seed fit
const std::array<int, 14> kCoreParameters = {model::vth0, model::gamma, model::phi, model::eta0, model::nfactor,
                                             model::u0,   model::theta, model::vsat, model::rsw,  model::toxe,
                                             model::cgo,  model::cj,    model::gjmin, model::pclm};

double seconds_since(std::chrono::steady_clock::time_point start) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

std::array<double, 3> powers(double x) { return {x, x * x, x * x * x}; }

double deviation_of(const PointData& point, int deviation) {
  return deviation == 0 ? point.length_deviation : point.threshold_deviation;
}

// Unknowns of a refit, in units of each parameter's scale
struct Unknowns {
  std::array<double, P> nominal{};
  std::vector<std::array<double, 3>> terms;
  std::vector<model::Term> layout;

  explicit Unknowns(const model::ProcessModel& model) : terms(model.terms.size()), layout(model.terms) {
    for (int i = 0; i < P; ++i) nominal[i] = model.nominal[i] / kParameterScales[i];
    for (std::size_t k = 0; k < layout.size(); ++k) {
      const double scale = kParameterScales[layout[k].parameter];
      terms[k] = {layout[k].a1 / scale, layout[k].a2 / scale, layout[k].a3 / scale};
    }
  }

  std::array<double, P> at(const PointData& point) const {
    std::array<double, P> p{};
    for (int i = 0; i < P; ++i) p[i] = nominal[i];
    for (std::size_t k = 0; k < layout.size(); ++k) {
      const auto v = powers(deviation_of(point, layout[k].deviation));
      p[layout[k].parameter] += terms[k][0] * v[0] + terms[k][1] * v[1] + terms[k][2] * v[2];
    }
    for (int i = 0; i < P; ++i) p[i] *= kParameterScales[i];
    return p;
  }

  void store(model::ProcessModel& model) const {
    for (int i = 0; i < P; ++i) model.nominal[i] = nominal[i] * kParameterScales[i];
    for (std::size_t k = 0; k < layout.size(); ++k) {
      const double scale = kParameterScales[layout[k].parameter];
      model.terms[k].a1 = terms[k][0] * scale;
      model.terms[k].a2 = terms[k][1] * scale;
      model.terms[k].a3 = terms[k][2] * scale;
    }
  }
};

// Evaluates every point at the current unknowns before Ceres asks for any block,
// on the workers, each point into its own slot, so the sums do not depend on them
class PointCache : public ceres::EvaluationCallback {
 public:
  PointCache(const Dataset& data, const std::array<double, kQuantityCount>& weights, const Unknowns& unknowns,
             Form form, int workers)
      : data_(data), weights_(weights), unknowns_(unknowns), form_(form), workers_(workers),
        compressed(data.points.size()), norm2(data.points.size(), 0.0), ok(data.points.size(), 0) {}

  void PrepareForEvaluation(bool evaluate_jacobians, bool /*new_evaluation_point*/) override {
    have_jacobians = evaluate_jacobians;
    parallel_for(static_cast<int>(data_.points.size()), workers_, [&](int t) {
      const PointData& point = data_.points[t];
      const std::array<double, P> p = unknowns_.at(point);
      if (evaluate_jacobians) {
        ok[t] = compress_point(data_, weights_, point, p.data(), form_, compressed[t]);
        norm2[t] = compressed[t].norm2;
        if (!std::isfinite(norm2[t])) ok[t] = 0;
      } else {
        std::vector<double> residuals(point.rows);
        ok[t] = point_residuals(data_, weights_, point, p.data(), form_, residuals.data());
        double sum = 0.0;
        for (double r : residuals) sum += r * r;
        norm2[t] = sum;
        if (!std::isfinite(sum)) ok[t] = 0;
      }
    });
  }

 private:
  const Dataset& data_;
  const std::array<double, kQuantityCount>& weights_;
  const Unknowns& unknowns_;
  Form form_;
  int workers_;

 public:
  std::vector<Compressed> compressed;
  std::vector<double> norm2;
  std::vector<char> ok;
  bool have_jacobians = false;
};

// Point-wise cost whose blocks are the nominal values, then each term
class PointwiseCost : public ceres::CostFunction {
 protected:
  void add_blocks(std::size_t terms) {
    mutable_parameter_block_sizes()->push_back(P);
    for (std::size_t k = 0; k < terms; ++k) mutable_parameter_block_sizes()->push_back(3);
  }
};

// One point's data rows, as 22 compressed rows and the rest
class PointCost : public PointwiseCost {
 public:
  PointCost(const PointCache& cache, int point, const PointData& data, const std::vector<model::Term>& layout)
      : cache_(cache), point_(point), data_(data), layout_(layout) {
    set_num_residuals(P + 1);
    add_blocks(layout.size());
  }

  bool Evaluate(double const* const* /*parameters*/, double* residuals, double** jacobians) const override {
    if (!cache_.ok[point_]) return false;
    if (jacobians == nullptr) {
      // Only the cost is wanted, and it is the norm of the point's rows
      for (int r = 0; r <= P; ++r) residuals[r] = 0.0;
      residuals[0] = std::sqrt(cache_.norm2[point_]);
      return true;
    }
    if (!cache_.have_jacobians) return false;
    const Compressed& c = cache_.compressed[point_];
    for (int r = 0; r < P; ++r) residuals[r] = c.y[r];
    residuals[P] = c.rest;

    if (jacobians[0] != nullptr) {
      for (int r = 0; r <= P; ++r)
        for (int i = 0; i < P; ++i) jacobians[0][r * P + i] = r < P ? c.r(r, i) * kParameterScales[i] : 0.0;
    }
    for (std::size_t k = 0; k < layout_.size(); ++k) {
      double* block = jacobians[k + 1];
      if (block == nullptr) continue;
      const int i = layout_[k].parameter;
      const auto v = powers(deviation_of(data_, layout_[k].deviation));
      for (int r = 0; r <= P; ++r)
        for (int n = 0; n < 3; ++n) block[r * 3 + n] = r < P ? c.r(r, i) * kParameterScales[i] * v[n] : 0.0;
    }
    return true;
  }

 private:
  const PointCache& cache_;
  int point_;
  const PointData& data_;
  const std::vector<model::Term>& layout_;
};

// Bound walls of one point, each divided by the root of the point count
class WallCost : public PointwiseCost {
 public:
  WallCost(const PointData& data, const std::vector<model::Term>& layout, double weight)
      : data_(data), layout_(layout), weight_(weight) {
    set_num_residuals(P);
    add_blocks(layout.size());
  }

  bool Evaluate(double const* const* parameters, double* residuals, double** jacobians) const override {
    std::array<double, P> p{};
    for (int i = 0; i < P; ++i) p[i] = parameters[0][i];
    for (std::size_t k = 0; k < layout_.size(); ++k) {
      const auto v = powers(deviation_of(data_, layout_[k].deviation));
      const double* a = parameters[k + 1];
      p[layout_[k].parameter] += a[0] * v[0] + a[1] * v[1] + a[2] * v[2];
    }
    std::array<double, P> slope{};
    for (int i = 0; i < P; ++i) {
      const double value = p[i] * kParameterScales[i];
      residuals[i] = weight_ * wall(i, value);
      const model::Bound& bound = model::kParameterBounds[i];
      slope[i] = value < bound.low ? -weight_ : value > bound.high ? weight_ : 0.0;
    }
    if (jacobians == nullptr) return true;
    if (jacobians[0] != nullptr) {
      for (int r = 0; r < P; ++r)
        for (int i = 0; i < P; ++i) jacobians[0][r * P + i] = r == i ? slope[i] : 0.0;
    }
    for (std::size_t k = 0; k < layout_.size(); ++k) {
      double* block = jacobians[k + 1];
      if (block == nullptr) continue;
      const int i = layout_[k].parameter;
      const auto v = powers(deviation_of(data_, layout_[k].deviation));
      for (int r = 0; r < P; ++r)
        for (int n = 0; n < 3; ++n) block[r * 3 + n] = r == i ? slope[i] * v[n] : 0.0;
    }
    return true;
  }

 private:
  const PointData& data_;
  const std::vector<model::Term>& layout_;
  double weight_;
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

}  // namespace

Dataset seed_point(const Dataset& data) {
  if (data.points.empty()) throw std::runtime_error(data.short_name + ": no training points");
  std::size_t best = 0;
  double best_distance = 0.0;
  for (std::size_t t = 0; t < data.points.size(); ++t) {
    const PointData& point = data.points[t];
    const double temp = (point.point.temp - 25.0) / 82.5;
    const double distance = point.length_deviation * point.length_deviation +
                            point.threshold_deviation * point.threshold_deviation + temp * temp;
    if (t == 0 || distance < best_distance) {
      best = t;
      best_distance = distance;
    }
  }
  Dataset seed = data;
  seed.points = {data.points[best]};
  seed.rows = {};
  seed.left_out = {};
  for (int q = 0; q < kQuantityCount; ++q) {
    seed.rows[q] = seed.points[0].present[q] - seed.points[0].left_out[q];
    seed.left_out[q] = seed.points[0].left_out[q];
  }
  return seed;
}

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
    const int candidate_k = candidate_index(candidate.parameter, candidate.deviation);
    const int current_k = candidate_index(current.parameter, current.deviation);
    if (candidate.objective < current.objective - tie ||
        (std::abs(candidate.objective - current.objective) <= tie && candidate_k < current_k))
      best = static_cast<int>(n);
  }
  return best;
}

std::array<double, P> initial_parameters(model::Kind kind) {
  using namespace model;
  std::array<double, P> p{};
  p[vth0] = 0.65;
  p[gamma] = 0.5;
  p[phi] = 0.8;
  p[eta0] = 0.05;
  p[nfactor] = 1.3;
  p[u0] = kind == Kind::nfet ? 0.03 : 0.008;
  p[theta] = 0.3;
  p[vsat] = kind == Kind::nfet ? 1e5 : 8e4;
  p[pclm] = 0.2;
  p[dlen] = 2.4e-8;
  p[dwid] = 4.4e-8;
  p[rsw] = kind == Kind::nfet ? 8e-5 : 2.6e-4;
  p[kt1] = -0.25;
  p[ute] = -1.5;
  p[at] = 2e4;
  p[toxe] = 4.5e-9;
  p[cgo] = 2.5e-10;
  p[cj] = 1e-3;
  p[cjsw] = 1e-10;
  p[mj] = 0.35;
  p[pb] = 0.7;
  p[gjmin] = 1e-12;
  p[voff] = 0.0;
  p[etab] = 0.0;
  p[etad] = 0.0;
  p[theta2] = 0.0;
  p[voffcv] = 0.0;
  p[noff] = 1.0;
  p[k2] = 0.0;
  p[nds] = 0.0;
  p[kt2] = 0.0;
  p[js] = 1e-15;
  p[ej] = 1.1;
  p[agidl] = 0.0;
  p[bgidl] = 15.0;
  p[mstar] = 0.5;
  p[delta] = 0.01;
  p[prwg] = 0.0;
  p[thetab] = 0.0;
  p[abulk] = 1.0;
  return p;
}

RefitReport refit(const Dataset& data, const std::array<double, kQuantityCount>& weights, model::ProcessModel& model,
                  Form form, int iterations, int workers, const std::vector<int>& fixed) {
  Unknowns unknowns(model);
  PointCache cache(data, weights, unknowns, form, workers);

  ceres::Problem::Options problem_options;
  problem_options.evaluation_callback = &cache;
  ceres::Problem problem(problem_options);

  std::vector<double*> blocks{unknowns.nominal.data()};
  for (auto& term : unknowns.terms) blocks.push_back(term.data());
  const double wall_weight = 1.0 / std::sqrt(static_cast<double>(data.points.size()));
  for (std::size_t t = 0; t < data.points.size(); ++t) {
    problem.AddResidualBlock(new PointCost(cache, static_cast<int>(t), data.points[t], unknowns.layout), nullptr, blocks);
    problem.AddResidualBlock(new WallCost(data.points[t], unknowns.layout, wall_weight), nullptr, blocks);
  }
  for (auto& term : unknowns.terms) problem.AddResidualBlock(new RidgeCost, nullptr, term.data());
  if (!fixed.empty()) problem.SetManifold(unknowns.nominal.data(), new ceres::SubsetManifold(P, fixed));

  ceres::Solver::Options options;
  options.trust_region_strategy_type = ceres::LEVENBERG_MARQUARDT;
  options.linear_solver_type = ceres::DENSE_QR;
  options.num_threads = 1;
  options.max_num_iterations = iterations;
  options.function_tolerance = 1e-10;
  options.parameter_tolerance = 1e-12;
  options.gradient_tolerance = 1e-12;
  options.logging_type = ceres::SILENT;
  options.minimizer_progress_to_stdout = false;

  ceres::Solver::Summary summary;
  ceres::Solve(options, &problem, &summary);
  if (!summary.IsSolutionUsable())
    throw std::runtime_error(fmt::format("{}: the refit failed: {}", data.short_name, summary.message));

  unknowns.store(model);
  RefitReport report;
  report.iterations = static_cast<int>(summary.iterations.size());
  report.objective = 2.0 * summary.final_cost;
  report.converged = summary.termination_type == ceres::CONVERGENCE;
  return report;
}

std::vector<Compressed> compress_all(const Dataset& data, const std::array<double, kQuantityCount>& weights,
                                     const model::ProcessModel& model, Form form, int workers) {
  std::vector<Compressed> compressed(data.points.size());
  std::vector<char> ok(data.points.size(), 0);
  const std::vector<std::array<double, P>> parameters = point_parameters(data, model);
  parallel_for(static_cast<int>(data.points.size()), workers, [&](int t) {
    ok[t] = compress_point(data, weights, data.points[t], parameters[t].data(), form, compressed[t]);
  });
  for (std::size_t t = 0; t < ok.size(); ++t)
    if (!ok[t]) throw std::runtime_error("the model is not finite at " + data.points[t].path);
  return compressed;
}

std::vector<Candidate> screen(const Dataset& data, const model::ProcessModel& model,
                              const std::vector<Compressed>& compressed, int steps, int workers) {
  // Every index not yet chosen, in index order
  std::vector<Candidate> candidates;
  for (int i = 0; i < P; ++i)
    for (int j = 0; j < model::kDeviationCount; ++j) {
      bool chosen = false;
      for (const model::Term& term : model.terms) chosen |= term.parameter == i && term.deviation == j;
      if (chosen) continue;
      Candidate candidate;
      candidate.parameter = i;
      candidate.deviation = j;
      candidates.push_back(candidate);
    }

  const std::vector<std::array<double, P>> parameters = point_parameters(data, model);
  const double count = static_cast<double>(data.points.size());
  double data_objective = 0.0;
  for (const Compressed& c : compressed) data_objective += c.norm2;
  const double base_penalty = penalty(parameters);
  const double base_ridge = ridge(model);

  parallel_for(static_cast<int>(candidates.size()), workers, [&](int n) {
    Candidate& candidate = candidates[n];
    const int i = candidate.parameter;
    const double scale = kParameterScales[i];

    // Linear data part: F(d) = F0 + 2 g.d + d.A.d
    Eigen::Matrix3d a = Eigen::Matrix3d::Zero();
    Eigen::Vector3d g = Eigen::Vector3d::Zero();
    double own_penalty = 0.0;
    for (std::size_t t = 0; t < data.points.size(); ++t) {
      const auto v = powers(deviation_of(data.points[t], candidate.deviation));
      const Eigen::Vector3d column(v[0], v[1], v[2]);
      const auto r = compressed[t].r.col(i);
      a += (scale * scale * r.squaredNorm()) * column * column.transpose();
      g += (scale * r.dot(compressed[t].y)) * column;
      const double w = wall(i, parameters[t][i]);
      own_penalty += w * w / count;
    }

    // Gauss-Newton on the three coefficients, re-linearising the walls each step
    auto predicted = [&](const Eigen::Vector3d& d, Eigen::Matrix3d* hessian, Eigen::Vector3d* gradient) {
      double penalty_sum = 0.0;
      Eigen::Matrix3d h = a + kRidge * Eigen::Matrix3d::Identity();
      Eigen::Vector3d grad = g + a * d + kRidge * d;
      for (std::size_t t = 0; t < data.points.size(); ++t) {
        const auto v = powers(deviation_of(data.points[t], candidate.deviation));
        const Eigen::Vector3d column(v[0], v[1], v[2]);
        const double value = parameters[t][i] + scale * column.dot(d);
        const double w = wall(i, value);
        if (w == 0.0) continue;
        penalty_sum += w * w / count;
        const double sign = value < model::kParameterBounds[i].low ? -1.0 : 1.0;
        h += column * column.transpose() / count;
        grad += sign * w * column / count;
      }
      if (hessian) *hessian = h;
      if (gradient) *gradient = grad;
      return data_objective + 2.0 * g.dot(d) + d.dot(a * d) + (base_penalty - own_penalty + penalty_sum) +
             base_ridge + kRidge * d.squaredNorm();
    };

    Eigen::Vector3d d = Eigen::Vector3d::Zero();
    double best = predicted(d, nullptr, nullptr);
    for (int step = 0; step < steps; ++step) {
      Eigen::Matrix3d h;
      Eigen::Vector3d grad;
      predicted(d, &h, &grad);
      const Eigen::Vector3d next = d - h.ldlt().solve(grad);
      const double value = predicted(next, nullptr, nullptr);
      if (!std::isfinite(value) || value >= best) break;
      d = next;
      best = value;
    }
    candidate.objective = best;
    candidate.coefficients = {d[0] * scale, d[1] * scale, d[2] * scale};
    candidate.valid = std::isfinite(best);
  });
  return candidates;
}

FitResult fit_device(const Dataset& data, const FitOptions& options) {
  auto log = [&](const std::string& line) {
    if (options.log) options.log(line);
  };
  const std::array<double, kQuantityCount> weights = quantity_weights(data);

  FitResult result;
  model::ProcessModel& model = result.model;
  model.device = data.device;
  model.kind = data.kind;
  model.geometry = data.geometry;
  model.geometry.l = 0.0;
  model.nominal = initial_parameters(data.kind);

  // Step 1: nominal values with every coefficient zero. The search starts on the
  // training point nearest the nominal process at 25 C alone, because the fit over
  // every point from the generic starting values can stall in a poor minimum.
  auto start = std::chrono::steady_clock::now();
  const Dataset seed = seed_point(data);
  const std::array<double, kQuantityCount> seed_weights = quantity_weights(seed);
  // The seed fit first moves only the core of the starting list and holds the rest
  // at their starting values, which keeps the first large steps out of the corners
  // where the added parameters can trade against each other
  std::vector<int> held;
  for (int i = 0; i < P; ++i)
    if (std::find(kCoreParameters.begin(), kCoreParameters.end(), i) == kCoreParameters.end()) held.push_back(i);
  refit(seed, seed_weights, model, Form::logarithmic, options.seed_iterations, options.workers, held);
  RefitReport seed_log = refit(seed, seed_weights, model, Form::logarithmic, options.seed_iterations, options.workers);
  RefitReport seed_relative = refit(seed, seed_weights, model, Form::relative, options.seed_iterations, options.workers);
  RefitReport logarithmic = refit(data, weights, model, Form::logarithmic, options.nominal_iterations, options.workers);
  RefitReport relative = refit(data, weights, model, Form::relative, options.nominal_iterations, options.workers);
  result.nominal = objective(data, weights, model, options.workers);
  result.nominal_seconds = seconds_since(start);
  model.objective_history.push_back(result.nominal.total());
  log(fmt::format("{}: nominal fit, objective {:.6g} ({} + {} iterations at point {}, {} + {} over every point, "
                  "{:.1f} s)",
                  data.short_name, result.nominal.total(), seed_log.iterations, seed_relative.iterations,
                  seed.points[0].index, logarithmic.iterations, relative.iterations, result.nominal_seconds));

  double current = result.nominal.total();
  while (static_cast<int>(model.terms.size()) < options.max_terms) {
    // Step 2: screen every index not yet chosen
    auto screen_start = std::chrono::steady_clock::now();
    const std::vector<Compressed> compressed = compress_all(data, weights, model, Form::relative, options.workers);
    const std::vector<Candidate> candidates = screen(data, model, compressed, options.screening_steps, options.workers);
    const int best = pick_best(candidates);
    if (best < 0) throw std::runtime_error(data.short_name + ": no candidate could be screened");
    Step step;
    step.screen_seconds = seconds_since(screen_start);
    step.screened = candidates[best].objective;

    // Steps 3 and 4: add the best index and refit everything chosen
    auto refit_start = std::chrono::steady_clock::now();
    model::ProcessModel trial = model;
    model::Term term;
    term.parameter = candidates[best].parameter;
    term.deviation = candidates[best].deviation;
    term.a1 = candidates[best].coefficients[0];
    term.a2 = candidates[best].coefficients[1];
    term.a3 = candidates[best].coefficients[2];
    trial.terms.push_back(term);

    // The screened coefficients come from a linear model, so the refit starts from the
    // best true objective among fractions of them, zero included
    double start_objective = current;
    double start_fraction = 0.0;
    for (double fraction : {1.0, 0.5, 0.25, 0.125}) {
      model::Term& added = trial.terms.back();
      added.a1 = fraction * term.a1;
      added.a2 = fraction * term.a2;
      added.a3 = fraction * term.a3;
      const double value = objective(data, weights, trial, options.workers).total();
      if (value < start_objective) {
        start_objective = value;
        start_fraction = fraction;
      }
    }
    trial.terms.back().a1 = start_fraction * term.a1;
    trial.terms.back().a2 = start_fraction * term.a2;
    trial.terms.back().a3 = start_fraction * term.a3;
    if (start_fraction < 1.0)
      log(fmt::format("{}: refit of {}({}) starts from {} of the screened coefficients", data.short_name,
                      model::kParameterNames[term.parameter], model::kDeviationNames[term.deviation], start_fraction));
    RefitReport report = refit(data, weights, trial, Form::relative, options.refit_iterations, options.workers);
    const double value = objective(data, weights, trial, options.workers).total();
    step.refit_seconds = seconds_since(refit_start);
    step.term = trial.terms.back();
    step.objective = value;

    // Step 5: a gain under the stop fraction ends the search and the index is not kept
    const double gain = current - value;
    step.kept = gain >= options.stop_fraction * current;
    log(fmt::format("{}: step {} {}({}) screened {:.6g}, refit {:.6g} ({} iterations), gain {:.3g}%{} "
                    "[screen {:.1f} s, refit {:.1f} s]",
                    data.short_name, model.terms.size() + 1, model::kParameterNames[term.parameter],
                    model::kDeviationNames[term.deviation], step.screened, value, report.iterations,
                    100.0 * gain / current, step.kept ? "" : ", not kept", step.screen_seconds, step.refit_seconds));
    log(fmt::format("{}:   {}({}) a1 {:.6g}, a2 {:.6g}, a3 {:.6g} {} per unit deviation", data.short_name,
                    model::kParameterNames[step.term.parameter], model::kDeviationNames[step.term.deviation],
                    step.term.a1, step.term.a2, step.term.a3, model::kParameterUnits[step.term.parameter]));
    result.steps.push_back(step);
    if (!step.kept) break;
    model = trial;
    model.objective_history.push_back(value);
    current = value;
  }
  return result;
}

}  // namespace luprox::extract

namespace luprox::extract {

const std::vector<AddedParameter>& added_parameters() {
  using namespace model;
  static const std::vector<AddedParameter> list = {
      {voff, 0.0, {}},     {etab, 0.0, {}},   {etad, 0.0, {}},    {theta2, 0.0, {}},  {voffcv, 0.0, {}},
      {noff, 1.0, {}},     {k2, 0.0, {}},     {nds, 0.0, {}},     {kt2, 0.0, {}},     {js, 0.0, {ej}},
      {agidl, 0.0, {bgidl}}, {mstar, 0.5, {}}, {delta, 0.005, {}}, {prwg, 0.0, {}},    {thetab, 0.0, {}},
      {abulk, 1.0, {}},
  };
  return list;
}

Dataset ablation_points(const Dataset& data) {
  Dataset chosen = seed_point(data);
  std::size_t cold = 0, hot = 0;
  for (std::size_t t = 0; t < data.points.size(); ++t) {
    if (data.points[t].point.temp < data.points[cold].point.temp) cold = t;
    if (data.points[t].point.temp > data.points[hot].point.temp) hot = t;
  }
  for (std::size_t t : {cold, hot}) {
    if (data.points[t].index == chosen.points[0].index) continue;
    chosen.points.push_back(data.points[t]);
  }
  chosen.rows = {};
  chosen.left_out = {};
  for (const PointData& point : chosen.points)
    for (int q = 0; q < kQuantityCount; ++q) {
      chosen.rows[q] += point.present[q] - point.left_out[q];
      chosen.left_out[q] += point.left_out[q];
    }
  return chosen;
}

namespace {

std::array<double, kQuantityCount> rms_of(const Dataset& data, const model::ProcessModel& model) {
  std::array<double, kQuantityCount> sum{}, rms{};
  std::array<int, kQuantityCount> count{};
  for (const PointData& point : data.points) {
    const auto p = model::parameters_at(model, point.length_deviation, point.threshold_deviation);
    point_errors(data, point, p.data(), sum, count);
  }
  for (int q = 0; q < kQuantityCount; ++q) rms[q] = count[q] > 0 ? std::sqrt(sum[q] / count[q]) : 0.0;
  return rms;
}

}  // namespace

std::vector<Ablation> ablate(const Dataset& data, const model::ProcessModel& fitted, int iterations, int workers) {
  const Dataset points = ablation_points(data);
  const std::array<double, kQuantityCount> weights = quantity_weights(points);

  // Nominal values at these points with every parameter free, from the fitted model's
  // values at the seed point
  model::ProcessModel full = fitted;
  full.nominal = model::parameters_at(fitted, points.points[0].length_deviation, points.points[0].threshold_deviation);
  full.terms.clear();
  refit(points, weights, full, Form::relative, iterations, 1);
  const double full_objective = objective(points, weights, full, 1).total();
  const auto full_rms = rms_of(points, full);

  // Each added parameter at its neutral value, one fit per worker
  const std::vector<AddedParameter>& list = added_parameters();
  std::vector<Ablation> result(list.size());
  parallel_for(static_cast<int>(list.size()), workers, [&](int n) {
    model::ProcessModel reduced = full;
    std::vector<int> fixed{list[n].parameter};
    reduced.nominal[list[n].parameter] = list[n].neutral;
    for (int companion : list[n].companions) fixed.push_back(companion);
    refit(points, weights, reduced, Form::relative, iterations, 1, fixed);
    Ablation& ablation = result[n];
    ablation.parameter = list[n].parameter;
    ablation.with = full_objective;
    ablation.without = objective(points, weights, reduced, 1).total();
    ablation.rms_with = full_rms;
    ablation.rms_without = rms_of(points, reduced);
  });
  return result;
}

}  // namespace luprox::extract
