// Residuals, penalty and objective
#include "extract/objective.hpp"

#include <atomic>
#include <cmath>
#include <exception>
#include <mutex>
#include <thread>

#include <Eigen/QR>
#include <ceres/jet.h>

namespace luprox::extract {

namespace {

using Jet = ceres::Jet<double, P>;

template <typename T>
bool finite(const T& x) {
  return std::isfinite(model::detail::value_of(x));
}

// gm, gds, Cg and Cd by central differences of the true terminal voltages
template <typename T>
bool values_at(model::Kind kind, const T* p, const model::Geometry& geometry, double temp, const Group& group,
               std::array<T, kQuantityCount>& values) {
  const double sign = kind == model::Kind::pfet ? -1.0 : 1.0;
  const double h = kDifferenceStep;
  auto at = [&](double gate_step, double drain_step) {
    model::Bias<T> bias{T(sign * group.vds + drain_step), T(sign * group.vgs + gate_step), T(0.0), T(-sign * group.vbs)};
    return model::evaluate(kind, p, geometry, temp, bias);
  };

  for (auto& value : values) value = T(0.0);
  if (group.used[id]) values[id] = sign * at(0.0, 0.0).id;
  if (group.used[gm] || group.used[cg]) {
    model::Response<T> up = at(h, 0.0), down = at(-h, 0.0);
    values[gm] = (up.id - down.id) / (2.0 * h);
    values[cg] = (up.qg - down.qg) / (2.0 * h);
  }
  if (group.used[gds] || group.used[cd]) {
    model::Response<T> up = at(0.0, h), down = at(0.0, -h);
    values[gds] = (up.id - down.id) / (2.0 * h);
    values[cd] = (up.qd - down.qd) / (2.0 * h);
  }
  for (int q = 0; q < kQuantityCount; ++q)
    if (group.used[q] && !finite(values[q])) return false;
  return true;
}

template <typename T>
bool residuals_at(const Dataset& data, const std::array<double, kQuantityCount>& weights, const PointData& point,
                  const T* p, Form form, T* out) {
  model::Geometry geometry = data.geometry;
  geometry.l = point.point.l_um * 1e-6;
  std::array<T, kQuantityCount> values;
  int row = 0;
  for (const Group& group : point.groups) {
    if (!values_at(data.kind, p, geometry, point.point.temp, group, values)) return false;
    for (int q = 0; q < kQuantityCount; ++q) {
      if (!group.used[q]) continue;
      const double reference = group.reference[q];
      T difference = values[q] - reference;
      if (form == Form::relative) {
        out[row] = weights[q] * difference / reference;
      } else {
        // A value at or below zero maps to a large negative logarithm instead of failing
        using std::log;
        using std::sqrt;
        T positive = 0.5 * (values[q] + sqrt(values[q] * values[q] + 1e-6 * reference * reference));
        out[row] = weights[q] * log(positive / reference);
      }
      ++row;
    }
  }
  return true;
}

}  // namespace

bool model_values(model::Kind kind, const double* p, const model::Geometry& geometry, double temp, const Group& group,
                  std::array<double, kQuantityCount>& values) {
  Group all = group;
  all.used.fill(true);
  return values_at(kind, p, geometry, temp, all, values);
}

bool point_residuals(const Dataset& data, const std::array<double, kQuantityCount>& weights, const PointData& point,
                     const double* p, Form form, double* residuals) {
  return residuals_at(data, weights, point, p, form, residuals);
}

bool point_jacobian(const Dataset& data, const std::array<double, kQuantityCount>& weights, const PointData& point,
                    const double* p, Form form, double* residuals, double* jacobian) {
  std::array<Jet, P> jets;
  for (int i = 0; i < P; ++i) jets[i] = Jet(p[i], i);
  std::vector<Jet> rows(point.rows);
  if (!residuals_at(data, weights, point, jets.data(), form, rows.data())) return false;
  for (int row = 0; row < point.rows; ++row) {
    residuals[row] = rows[row].a;
    for (int i = 0; i < P; ++i) {
      const double derivative = rows[row].v[i];
      if (!std::isfinite(derivative)) return false;
      jacobian[row * P + i] = derivative;
    }
  }
  return true;
}

void point_errors(const Dataset& data, const PointData& point, const double* p, std::array<double, kQuantityCount>& sum,
                  std::array<int, kQuantityCount>& count) {
  model::Geometry geometry = data.geometry;
  geometry.l = point.point.l_um * 1e-6;
  std::array<double, kQuantityCount> values;
  for (const Group& group : point.groups) {
    if (!values_at(data.kind, p, geometry, point.point.temp, group, values))
      throw std::runtime_error("the model is not finite at a bias point of " + point.path);
    for (int q = 0; q < kQuantityCount; ++q) {
      if (!group.used[q]) continue;
      const double error = (values[q] - group.reference[q]) / group.reference[q];
      sum[q] += error * error;
      ++count[q];
    }
  }
}

bool compress_point(const Dataset& data, const std::array<double, kQuantityCount>& weights, const PointData& point,
                    const double* p, Form form, Compressed& out) {
  const int rows = point.rows;
  Eigen::VectorXd residuals(rows);
  Eigen::Matrix<double, Eigen::Dynamic, P, Eigen::RowMajor> jacobian(rows, P);
  if (!point_jacobian(data, weights, point, p, form, residuals.data(), jacobian.data())) return false;

  // Householder QR: the first 22 rows of Q^T r pair with R, the others are the rest
  Eigen::MatrixXd dense = jacobian;
  Eigen::HouseholderQR<Eigen::MatrixXd> qr(dense);
  Eigen::VectorXd projected = qr.householderQ().transpose() * residuals;
  const int kept = std::min(rows, P);
  out.r.setZero();
  out.r.topRows(kept) = qr.matrixQR().topRows(kept).triangularView<Eigen::Upper>();
  out.y.setZero();
  out.y.head(kept) = projected.head(kept);
  out.rest = rows > kept ? projected.tail(rows - kept).norm() : 0.0;
  out.norm2 = residuals.squaredNorm();
  return true;
}

double wall(int i, double v) {
  const model::Bound& bound = model::kParameterBounds[i];
  const double scale = model::kParameterScales[i];
  if (v < bound.low) return (bound.low - v) / scale;
  if (v > bound.high) return (v - bound.high) / scale;
  return 0.0;
}

double penalty(const std::vector<std::array<double, P>>& parameters) {
  if (parameters.empty()) return 0.0;
  double sum = 0.0;
  for (const auto& p : parameters)
    for (int i = 0; i < P; ++i) {
      const double w = wall(i, p[i]);
      sum += w * w;
    }
  return sum / static_cast<double>(parameters.size());
}

double ridge(const model::ProcessModel& model) {
  double sum = 0.0;
  for (const model::Term& term : model.terms) {
    const double scale = model::kParameterScales[term.parameter];
    for (double a : {term.a1, term.a2, term.a3}) sum += (a / scale) * (a / scale);
  }
  return kRidge * sum;
}

std::vector<std::array<double, P>> point_parameters(const Dataset& data, const model::ProcessModel& model) {
  std::vector<std::array<double, P>> parameters;
  parameters.reserve(data.points.size());
  for (const PointData& point : data.points)
    parameters.push_back(model::parameters_at(model, point.length_deviation, point.threshold_deviation));
  return parameters;
}

Objective objective(const Dataset& data, const std::array<double, kQuantityCount>& weights,
                    const model::ProcessModel& model, int workers) {
  const std::vector<std::array<double, P>> parameters = point_parameters(data, model);
  std::vector<double> sums(data.points.size(), 0.0);
  std::vector<char> valid(data.points.size(), 1);
  parallel_for(static_cast<int>(data.points.size()), workers, [&](int t) {
    const PointData& point = data.points[t];
    std::vector<double> residuals(point.rows);
    if (!point_residuals(data, weights, point, parameters[t].data(), Form::relative, residuals.data())) {
      valid[t] = 0;
      return;
    }
    double sum = 0.0;
    for (double r : residuals) sum += r * r;
    sums[t] = sum;
  });

  Objective result;
  for (std::size_t t = 0; t < sums.size(); ++t) {
    if (!valid[t]) throw std::runtime_error("the model is not finite at " + data.points[t].path);
    result.data += sums[t];
  }
  result.penalty = penalty(parameters);
  result.ridge = ridge(model);
  return result;
}

void parallel_for(int count, int workers, const std::function<void(int)>& body) {
  if (workers <= 1 || count <= 1) {
    for (int i = 0; i < count; ++i) body(i);
    return;
  }
  std::atomic<int> next{0};
  std::exception_ptr failure;
  std::mutex failure_mutex;
  auto run = [&]() {
    for (int i = next++; i < count; i = next++) {
      try {
        body(i);
      } catch (...) {
        std::lock_guard<std::mutex> lock(failure_mutex);
        if (!failure) failure = std::current_exception();
      }
    }
  };
  std::vector<std::thread> threads;
  const int used = std::min(workers, count);
  for (int w = 0; w < used; ++w) threads.emplace_back(run);
  for (std::thread& thread : threads) thread.join();
  if (failure) std::rethrow_exception(failure);
}

}  // namespace luprox::extract
