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

  Unknowns(const bsim4::ProcessModel& model, const std::vector<int>& free_list, Kind k)
      : kind(k), free(free_list), layout(model.terms), base(model.nominal) {
    for (int i : free) {
      scales.push_back(parameter_scale(i, kind));
      nominal.push_back(model.nominal[i] / scales.back());
    }
    for (const auto& term : layout) {
      const double s = parameter_scale(term.parameter, kind);
      terms.push_back({term.a1 / s, term.a2 / s, term.a3 / s});
    }
  }

  std::vector<double> at(const PointData& point) const {
    std::vector<double> values = base;
    for (std::size_t k = 0; k < free.size(); ++k) values[free[k]] = nominal[k] * scales[k];
    for (std::size_t k = 0; k < layout.size(); ++k) {
      const auto v = powers(deviation_of(point, layout[k].deviation));
      values[layout[k].parameter] +=
          parameter_scale(layout[k].parameter, kind) * (terms[k][0] * v[0] + terms[k][1] * v[1] + terms[k][2] * v[2]);
    }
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
        ok[t] = b4::compress_point(data_, weights_, point, values.data(), columns_, form_, compressed[t]);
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

RefitReport refit(const Dataset& data, const std::array<double, kQuantityCount>& weights, bsim4::ProcessModel& model,
                  const std::vector<int>& free, Form form, int iterations, int workers, std::size_t first_term,
                  double radius) {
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
  options.initial_trust_region_radius = radius;
  options.function_tolerance = 1e-10;
  options.parameter_tolerance = 1e-12;
  options.gradient_tolerance = 1e-12;
  options.logging_type = ceres::SILENT;
  options.minimizer_progress_to_stdout = false;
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
  report.objective = 2.0 * summary.final_cost;
  report.converged = summary.termination_type == ceres::CONVERGENCE;
  return report;
}

double threshold_estimate(const Dataset& data, double vbs) {
  // The point nearest the nominal process at 25 C
  const PointData* nearest = nullptr;
  double best = 0.0;
  for (const auto& point : data.points) {
    const double temp = (point.point.temp - 25.0) / kStageTemperatureScale;
    const double distance = point.length_deviation * point.length_deviation +
                            point.threshold_deviation * point.threshold_deviation + temp * temp;
    if (!nearest || distance < best) {
      nearest = &point;
      best = distance;
    }
  }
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

std::vector<Stage> stages(const Thresholds& thresholds) {
  using namespace bsim4::P;
  auto quantities = [](std::initializer_list<Quantity> list) {
    std::array<bool, kQuantityCount> on{};
    for (Quantity q : list) on[q] = true;
    return on;
  };
  // The order of an ordinary extraction: the linear region in strong inversion, then the subthreshold slope at
  // low Vds, the series resistance, the short-channel threshold and DIBL from the subthreshold current at high
  // Vds, saturation and output resistance. The windows follow the extrapolated threshold of the data.
  // Each window follows the threshold at the group's own body bias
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
  list.push_back({"threshold and mobility", {vth0, u0}, quantities({id, gm}),
                  [strong](const Group& g) { return g.vds < 0.06 && g.vbs == 0.0 && strong(g, 0.0); }});
  list.push_back({"mobility degradation", {vth0, u0, ua, ub}, quantities({id, gm}),
                  [strong](const Group& g) { return g.vds < 0.06 && g.vbs == 0.0 && strong(g, 0.0); }});
  list.push_back({"body effect", {k1, k2, uc}, quantities({id, gm}),
                  [strong](const Group& g) { return g.vds < 0.06 && strong(g, 0.0); }});
  Stage subthreshold{"subthreshold", {voff, nfactor, minv}, quantities({id, gm}),
                     [weak](const Group& g) { return g.vds < 0.06 && weak(g); }};
  subthreshold.logarithmic = true;
  list.push_back(subthreshold);
  // The series resistance needs the spread in length to part from the channel, so it takes points by
  // temperature alone
  Stage series{"series resistance", {rdsw, prwg, prwb, rsh}, quantities({id, gds}),
               [strong](const Group& g) { return g.vds <= 0.35 && strong(g, 0.15); }};
  series.every_length = true;
  list.push_back(series);
  Stage short_channel{"short channel and DIBL", {dvt0, dvt1, dsub, eta0, etab, cdscd}, quantities({id, gm}),
                      [weak](const Group& g) { return g.vds >= 0.5 && weak(g); }};
  short_channel.logarithmic = true;
  list.push_back(short_channel);
  list.push_back({"saturation", {vsat, a0, ags, keta}, quantities({id, gm}),
                  [strong](const Group& g) { return g.vds >= 0.5 && strong(g, 0.0); }});
  list.push_back({"output resistance", {pclm, pdiblc1, pdiblc2, pdiblcb, drout, pscbe1, pscbe2}, quantities({id, gds}),
                  [on](const Group& g) { return g.vds >= 0.5 && on(g); }});
  Stage temperature{"temperature", {kt1, kt2, ute, ua1, ub1, uc1, at}, quantities({id, gm, gds}),
                    [](const Group&) { return true; }};
  temperature.every_temperature = true;
  list.push_back(temperature);
  list.push_back({"charges", {cgso, cgdo, cf, dlc, voffcv, noff, acde, moin}, quantities({cg, cd}),
                  [](const Group&) { return true; }});
  list.push_back({"junctions", {cjs, mjs, pbs, cjsws, mjsws, pbsws, cjswgs, mjswgs, pbswgs, jss, jsws},
                  quantities({cd, id}), [](const Group& g) { return g.vgs == 0.0; }});
  Stage all{"all free parameters", {}, quantities({id, gm, gds, cg, cd}),
            [](const Group&) { return true; }};
  all.every_temperature = true;
  all.every_point = true;
  list.push_back(all);
  return list;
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
        group.used[q] = group.used[q] && stage.quantities[q];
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
                           jacobian.data());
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

ResistanceStart resistance_start(const Dataset& data) {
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
  start.intercept = (sy - slope * sx) / n;
  if (!(start.intercept > 0.0))
    throw std::runtime_error(fmt::format("{}: the linear-region resistance has no positive intercept at L = 0 ({} ohm)",
                                         data.short_name, start.intercept));
  // Half of the outside resistance on the two outer resistors, half on the model's own rdsw (ohm um over W)
  start.rsh = start.intercept / 4.0;
  start.rdsw = start.intercept / 2.0 * data.geometry.w * 1e6;
  return start;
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
  const std::vector<int>& free = bsim4::free_parameters(model.kind);
  double current = data_objective(search, search_weights, model, Form::relative, options.workers);
  result.nominal_objective = current;
  log(fmt::format("{}: nominal objective {:.6g} on every {}th bias", data.short_name, current, options.search_stride));
  while (static_cast<int>(model.terms.size()) < options.max_terms) {
    const auto step_start = std::chrono::steady_clock::now();
    // Step 2: screen every candidate from the compressed Jacobians at the model
    std::vector<Compressed> compressed(search.points.size());
    std::vector<char> ok(search.points.size(), 0);
    parallel_for(static_cast<int>(search.points.size()), options.workers, [&](int t) {
      const auto values = values_at(model, search.points[t]);
      ok[t] = b4::compress_point(search, search_weights, search.points[t], values.data(), free, Form::relative,
                             compressed[t]);
    });
    for (std::size_t t = 0; t < ok.size(); ++t)
      if (!ok[t]) throw std::runtime_error("the model does not solve at " + search.points[t].path);
    std::vector<Candidate> candidates = screen(search, model, compressed, free, options.workers);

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
        trial = model;
        trial.terms.push_back({candidate.parameter, candidate.deviation, fraction * candidate.coefficients[0],
                               fraction * candidate.coefficients[1], fraction * candidate.coefficients[2]});
        if (!std::isfinite(data_objective(search, search_weights, trial, Form::relative, options.workers))) continue;
        try {
          refit(search, search_weights, trial, {}, Form::relative, options.candidate_iterations, options.workers,
                model.terms.size(), options.step_radius);
          started = true;
          break;
        } catch (const std::runtime_error& error) {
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

    // Steps 3 and 4: add it and refit the nominal values and every chosen coefficient
    Step step;
    step.screened = 0.0;
    for (const auto& c : candidates)
      if (c.parameter == fitted[chosen].parameter && c.deviation == fitted[chosen].deviation) step.screened = c.objective;
    step.fitted = fitted[chosen].objective;
    bsim4::ProcessModel trial = model;
    trial.terms.push_back({fitted[chosen].parameter, fitted[chosen].deviation, fitted[chosen].coefficients[0],
                           fitted[chosen].coefficients[1], fitted[chosen].coefficients[2]});
    const RefitReport report =
        refit(search, search_weights, trial, free, Form::relative, options.refit_iterations, options.workers, 0,
              options.step_radius);
    const double value = data_objective(search, search_weights, trial, Form::relative, options.workers);
    step.term = trial.terms.back();
    step.objective = value;
    // The index is judged by what it removes alone, because the refit also continues the nominal fit
    step.kept = step_kept(current, step.fitted, options.stop_fraction);
    step.seconds = seconds_since(step_start);
    log(fmt::format("{}: step {} {}({}) fitted alone {:.6g} ({:.3g}% of {:.6g}), refit {:.6g} ({} iterations{}){} "
                    "({:.1f} s)",
                    data.short_name, result.steps.size() + 1, name_of(step.term.parameter),
                    deviation_name(step.term.deviation), step.fitted, 100.0 * (current - step.fitted) / current,
                    current, value, report.iterations, report.converged ? ", converged" : "",
                    step.kept ? "" : ", not kept", step.seconds));
    result.steps.push_back(step);
    if (!step.kept) break;
    model = trial;
    model.objective_history.push_back(value);
    current = value;
  }
  result.search_seconds = seconds_since(search_start);

  // The last refit on every bias
  const auto last_start = std::chrono::steady_clock::now();
  const auto weights = quantity_weights(data);
  // A bias that the search's subset did not hold can fail to solve; the model then stays as the search left it,
  // and the report says so
  try {
    bsim4::ProcessModel refitted = model;
    const RefitReport last =
        refit(data, weights, refitted, free, Form::relative, options.last_iterations, options.workers, 0,
              options.step_radius);
    model = refitted;
    result.final_objective = objective(data, weights, model, options.workers).total();
    log(fmt::format("{}: last refit on every bias, objective {:.6g} ({} iterations{})", data.short_name,
                    result.final_objective, last.iterations, last.converged ? ", converged" : ""));
  } catch (const std::exception& error) {
    result.last_failure = error.what();
    log(fmt::format("{}: the last refit did not run, and the model stays as the search left it: {}", data.short_name,
                    error.what()));
  }
  result.last_seconds = seconds_since(last_start);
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
  log(fmt::format("{}: linear-region resistance {:.1f} ohm at L = 0 over {} points: rsh starts at {:.1f} ohm, rdsw at "
                  "{:.1f} ohm um",
                  data.short_name, result.resistance.intercept, result.resistance.points, result.resistance.rsh,
                  result.resistance.rdsw));

  // The stages of the nominal fit, every coefficient at zero. Each stage keeps the biases of the stages before it
  // in its data, so that a stage cannot trade away what they fitted
  const auto nominal_start = std::chrono::steady_clock::now();
  result.thresholds = threshold_estimates(data);
  for (const auto& [vbs, threshold] : result.thresholds.by_body_bias)
    log(fmt::format("{}: threshold {:.3f} V at a body bias of {} V by linear extrapolation at the largest gm",
                    data.short_name, threshold, vbs));
  const std::vector<Stage> plan = stages(result.thresholds);
  const std::size_t stage_count =
      options.stages < 0 ? plan.size() : std::min(plan.size(), static_cast<std::size_t>(options.stages));
  for (std::size_t n = 0; n < stage_count; ++n) {
    const Stage& own = plan[n];
    Stage stage = own;
    if (!own.every_point) {
      std::vector<Stage> earlier(plan.begin(), plan.begin() + n);
      stage.acts = [own, earlier](const Group& g) {
        if (own.acts(g)) return true;
        for (const Stage& e : earlier)
          if (e.acts(g)) return true;
        return false;
      };
      for (const Stage& e : earlier)
        for (int q = 0; q < kQuantityCount; ++q) stage.quantities[q] = stage.quantities[q] || e.quantities[q];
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
    // The last stage frees everything, and a parameter that an earlier stage left where it has no effect
    // (a resistance coefficient at rdsw = 0) stays where it is
    const std::vector<int> inert = inert_parameters(part, weights, model, stage.parameters, options.workers);
    if (!inert.empty() && stage.every_point) {
      log(fmt::format("{}: stage '{}': {} have no effect at the model and stay", data.short_name, stage.name,
                      names_of(inert)));
    } else if (!inert.empty()) {
      throw std::runtime_error(fmt::format("{}: stage '{}' has data on which {} {} no effect", data.short_name,
                                           stage.name, names_of(inert), inert.size() == 1 ? "has" : "have"));
    }
    // Currents spanning decades are fitted on their logarithm, every other stage on equation 8's relative form
    const Form form = stage.logarithmic ? Form::logarithmic : Form::relative;
    StageReport report;
    report.name = stage.name;
    report.points = static_cast<int>(part.points.size());
    for (const auto& point : part.points) report.rows += point.rows;
    report.before = data_objective(part, weights, model, form, options.workers);
    const std::vector<double> before = model.nominal;
    const RefitReport fit = refit(part, weights, model, stage.parameters, form,
                                  stage.every_point ? options.final_iterations : options.stage_iterations,
                                  options.workers, model.terms.size());
    report.iterations = fit.iterations;
    report.after = data_objective(part, weights, model, form, options.workers);
    for (int i : stage.parameters)
      if (model.nominal[i] != before[i]) report.moved.push_back({i, model.nominal[i]});
    report.at_bound = parameters_at_bound(model, stage.parameters);
    if (stage.every_point) report.without_effect = inert;
    if (!report.at_bound.empty())
      log(fmt::format("{}: stage '{}' leaves {} at a bound", data.short_name, stage.name, names_of(report.at_bound)));
    report.seconds = seconds_since(stage_start);
    std::string moved;
    for (const auto& [i, value] : report.moved)
      moved += fmt::format("{}{} {:.4g}", moved.empty() ? "" : ", ", name_of(i), value);
    log(fmt::format("{}: stage '{}' on {} points, {} rows: objective {:.6g} -> {:.6g} in {} iterations ({:.1f} s); "
                    "moved {}",
                    data.short_name, stage.name, report.points, report.rows, report.before, report.after,
                    report.iterations, report.seconds, moved.empty() ? "nothing" : moved));
    result.stages.push_back(report);
  }
  result.nominal_seconds = seconds_since(nominal_start);
  if (options.search) search_and_refit(data, options, result);
  return result;
}


}  // namespace luprox::extract::b4
