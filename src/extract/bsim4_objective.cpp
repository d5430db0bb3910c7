// Residuals, Jacobians and the objective of the BSIM4 extraction
#include "extract/bsim4_objective.hpp"

#include <algorithm>
#include <cmath>
#include <optional>
#include <stdexcept>

#include <Eigen/QR>
#include <ceres/jet.h>
#include <fmt/core.h>

#include "extract/bsim4_terminal.hpp"
#include "spice/sweep.hpp"

namespace luprox::extract::b4 {

namespace {

using bsim4::P::Index;

template <typename T>
bool residuals_at(const Dataset& data, const std::array<double, kQuantityCount>& weights, const PointData& point,
                  const bsim4::Device<double>& plain, const bsim4::Device<T>& device, Form form, T* out) {
  const double frequency = spice::sweep_grid().frequency;
  std::array<T, kQuantityCount> values;
  int row = 0;
  for (const Group& group : point.groups) {
    bool wanted = false;
    for (int q = 0; q < kQuantityCount; ++q) wanted = wanted || group.used[q];
    if (!wanted) continue;
    if (!bsim4_terminal::values(plain, device, group, frequency, values)) return false;
    for (int q = 0; q < kQuantityCount; ++q) {
      if (!group.used[q]) continue;
      const double reference = group.reference[q];
      const T difference = values[q] - reference;
      if (form == Form::relative) {
        out[row] = weights[q] * difference / reference;
      } else {
        // A value at or below zero maps to a large negative logarithm instead of failing
        using std::log;
        using std::sqrt;
        const T positive = 0.5 * (values[q] + sqrt(values[q] * values[q] + 1e-6 * reference * reference));
        out[row] = weights[q] * log(positive / reference);
      }
      ++row;
    }
  }
  return true;
}

// The device of a parameter vector, or nothing where the model refuses the card (a C-V length at or below zero,
// say), which the fit treats as a point that does not solve
template <typename T>
bool prepared(Kind kind, const T* values, const bsim4::Instance& instance, double temp,
              std::optional<bsim4::Device<T>>& out) {
  try {
    out.emplace(bsim4::prepare<T>(kind, values, instance, temp));
    return true;
  } catch (const std::invalid_argument&) {
    return false;
  }
}

template <int N>
bool jacobian_n(const Dataset& data, const std::array<double, kQuantityCount>& weights, const PointData& point,
                const double* values, const std::vector<int>& columns, Form form, double* residuals,
                double* jacobian, const std::vector<bsim4::Tie>& ties) {
  using Jet = ceres::Jet<double, N>;
  const int count = bsim4::parameter_count();
  std::vector<Jet> seeded(count);
  for (int i = 0; i < count; ++i) seeded[i] = Jet(values[i]);
  for (std::size_t k = 0; k < columns.size(); ++k) {
    if (std::isnan(values[columns[k]]))
      throw std::runtime_error(fmt::format("{}: the fit frees {}, which has no value", data.short_name,
                                           bsim4::parameter_table()[columns[k]].name));
    seeded[columns[k]] = Jet(values[columns[k]], static_cast<int>(k));
  }
  // A follower moves with its leader
  for (const bsim4::Tie& tie : ties) seeded[tie.follower] = seeded[tie.leader];
  const bsim4::Instance instance = instance_of(data, point);
  const Kind kind = data.kind == model::Kind::nfet ? Kind::nfet : Kind::pfet;
  std::optional<bsim4::Device<double>> plain;
  std::optional<bsim4::Device<Jet>> device;
  if (!prepared(kind, values, instance, point.point.temp, plain) ||
      !prepared(kind, seeded.data(), instance, point.point.temp, device))
    return false;
  std::vector<Jet> rows(point.rows);
  if (!residuals_at(data, weights, point, *plain, *device, form, rows.data())) return false;
  const std::size_t width = columns.size();
  for (int row = 0; row < point.rows; ++row) {
    residuals[row] = rows[row].a;
    if (!std::isfinite(residuals[row])) return false;
    for (std::size_t k = 0; k < width; ++k) {
      const double derivative = rows[row].v[static_cast<int>(k)];
      if (!std::isfinite(derivative)) return false;
      jacobian[row * width + k] = derivative;
    }
  }
  return true;
}

Kind kind_of(const Dataset& data) { return data.kind == model::Kind::nfet ? Kind::nfet : Kind::pfet; }

}  // namespace

std::vector<double> start_values(Kind kind) {
  std::vector<double> values = bsim4::default_values(kind);
  using namespace bsim4::P;
  auto given_or = [&](int i, double value) {
    if (std::isnan(values[i])) values[i] = value;
  };
  given_or(vth0, kind == Kind::nfet ? 0.7 : -0.7);
  given_or(k1, 0.53);
  given_or(k2, -0.0186);
  given_or(dsub, values[drout]);
  given_or(dlc, std::isnan(values[lint]) ? 0.0 : values[lint]);
  given_or(cgso, 0.0);
  given_or(cgdo, 0.0);
  given_or(dwc, values[wint]);
  given_or(cgbo, 2.0 * values[dwc] * values[epsrox] * 8.85418e-12 / values[toxe]);
  // bsim4v5's fringing capacitance from the oxide thickness
  const double toxe_value = values[toxe], eps_ratio = values[epsrox];
  if (std::isnan(toxe_value) || std::isnan(eps_ratio)) throw std::runtime_error("the BSIM4 defaults lack toxe or epsrox");
  given_or(cf, 2.0 * eps_ratio * 8.85418e-12 / 3.141592654 * std::log(1.0 + 0.4e-6 / toxe_value));
  given_or(cjswgs, values[cjsws]);
  given_or(mjswgs, values[mjsws]);
  given_or(pbswgs, values[pbsws]);
  for (int i : bsim4::free_parameters(kind))
    if (std::isnan(values[i]))
      throw std::runtime_error(fmt::format("no start value for {}", bsim4::parameter_table()[i].name));
  return values;
}

double parameter_scale(int parameter, Kind kind) {
  static const std::vector<double> nfet = start_values(Kind::nfet), pfet = start_values(Kind::pfet);
  const auto& info = bsim4::parameter_table().at(parameter);
  const auto& range = bsim4::bound(info, kind);
  const double start = (kind == Kind::nfet ? nfet : pfet)[parameter];
  const double floor = 1e-2 * (range.high - range.low);
  return std::max(std::isnan(start) ? 0.0 : std::abs(start), floor);
}

bsim4::Instance instance_of(const Dataset& data, const PointData& point) {
  bsim4::Instance instance;
  instance.l = point.point.l_um * 1e-6;
  instance.w = data.geometry.w;
  instance.ad = data.geometry.ad;
  instance.as = data.geometry.as;
  instance.pd = data.geometry.pd;
  instance.ps = data.geometry.ps;
  instance.nrd = instance.nrs = 1.0;
  return instance;
}

bool group_values(const Dataset& data, const PointData& point, const double* values, const Group& group,
                  std::array<double, kQuantityCount>& out) {
  std::optional<bsim4::Device<double>> device;
  if (!prepared(kind_of(data), values, instance_of(data, point), point.point.temp, device)) return false;
  return bsim4_terminal::values(*device, *device, group, spice::sweep_grid().frequency, out);
}

bool point_residuals(const Dataset& data, const std::array<double, kQuantityCount>& weights, const PointData& point,
                     const double* values, Form form, double* residuals) {
  std::optional<bsim4::Device<double>> device;
  if (!prepared(kind_of(data), values, instance_of(data, point), point.point.temp, device)) return false;
  return residuals_at(data, weights, point, *device, *device, form, residuals);
}

bool point_jacobian(const Dataset& data, const std::array<double, kQuantityCount>& weights, const PointData& point,
                    const double* values, const std::vector<int>& columns, Form form, double* residuals,
                    double* jacobian, const std::vector<bsim4::Tie>& ties) {
  const std::size_t n = columns.size();
  if (n == 0 || n > static_cast<std::size_t>(kMaxColumns))
    throw std::runtime_error(fmt::format("a Jacobian of {} columns; 1 to {} are allowed", n, kMaxColumns));
  if (n <= 8) return jacobian_n<8>(data, weights, point, values, columns, form, residuals, jacobian, ties);
  if (n <= 16) return jacobian_n<16>(data, weights, point, values, columns, form, residuals, jacobian, ties);
  if (n <= 32) return jacobian_n<32>(data, weights, point, values, columns, form, residuals, jacobian, ties);
  if (n <= 64) return jacobian_n<64>(data, weights, point, values, columns, form, residuals, jacobian, ties);
  if (n <= 96) return jacobian_n<96>(data, weights, point, values, columns, form, residuals, jacobian, ties);
  return jacobian_n<kMaxColumns>(data, weights, point, values, columns, form, residuals, jacobian, ties);
}

bool compress_point(const Dataset& data, const std::array<double, kQuantityCount>& weights, const PointData& point,
                    const double* values, const std::vector<int>& columns, Form form, Compressed& out,
                    const std::vector<bsim4::Tie>& ties) {
  const int rows = point.rows, width = static_cast<int>(columns.size());
  Eigen::VectorXd residuals(rows);
  Eigen::Matrix<double, Eigen::Dynamic, Eigen::Dynamic, Eigen::RowMajor> jacobian(rows, width);
  if (!point_jacobian(data, weights, point, values, columns, form, residuals.data(), jacobian.data(), ties))
    return false;
  out.norm2 = residuals.squaredNorm();
  out.r = Eigen::MatrixXd::Zero(width, width);
  out.y = Eigen::VectorXd::Zero(width);
  out.rest = 0.0;
  if (rows == 0) return true;
  const Eigen::MatrixXd dense = jacobian;
  Eigen::HouseholderQR<Eigen::MatrixXd> qr(dense);
  const Eigen::VectorXd qtr = qr.householderQ().adjoint() * residuals;
  const int kept = std::min(rows, width);
  const Eigen::MatrixXd upper = qr.matrixQR().topRows(kept).triangularView<Eigen::Upper>();
  out.r.topRows(kept) = upper;
  out.y.head(kept) = qtr.head(kept);
  out.rest = rows > width ? qtr.tail(rows - width).norm() : 0.0;
  return std::isfinite(out.norm2) && out.r.allFinite() && out.y.allFinite();
}

double wall(int parameter, Kind kind, double value) {
  const auto& range = bsim4::bound(bsim4::parameter_table().at(parameter), kind);
  const double scale = parameter_scale(parameter, kind);
  if (value < range.low) return (value - range.low) / scale;
  if (value > range.high) return (value - range.high) / scale;
  return 0.0;
}

std::vector<double> values_at(const bsim4::ProcessModel& model, const PointData& point) {
  return bsim4::parameters_at(model, point.length_deviation, point.threshold_deviation);
}

Objective objective(const Dataset& data, const std::array<double, kQuantityCount>& weights,
                    const bsim4::ProcessModel& model, int workers) {
  const int points = static_cast<int>(data.points.size());
  std::vector<double> sums(points, 0.0), walls(points, 0.0);
  std::vector<char> ok(points, 0);
  const Kind kind = kind_of(data);
  parallel_for(points, workers, [&](int t) {
    const PointData& point = data.points[t];
    const std::vector<double> values = values_at(model, point);
    std::vector<double> residuals(point.rows);
    ok[t] = b4::point_residuals(data, weights, point, values.data(), Form::relative, residuals.data());
    double sum = 0.0;
    for (double r : residuals) sum += r * r;
    sums[t] = sum;
    double w = 0.0;
    for (int i : bsim4::free_parameters(kind)) {
      const double past = wall(i, kind, values[i]);
      w += past * past;
    }
    walls[t] = w;
  });
  Objective result;
  for (int t = 0; t < points; ++t) {
    if (!ok[t]) throw std::runtime_error("the model does not solve at " + data.points[t].path);
    result.data += sums[t];
    result.penalty += walls[t];
  }
  if (points > 0) result.penalty /= points;
  for (const auto& term : model.terms) {
    const double scale = parameter_scale(term.parameter, kind);
    result.ridge += kRidge * ((term.a1 / scale) * (term.a1 / scale) + (term.a2 / scale) * (term.a2 / scale) +
                              (term.a3 / scale) * (term.a3 / scale));
  }
  return result;
}

}  // namespace luprox::extract::b4
