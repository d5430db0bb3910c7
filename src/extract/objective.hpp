// Objective of the global extraction
#pragma once

#include <array>
#include <functional>
#include <vector>

#include <Eigen/Core>

#include "extract/data.hpp"
#include "model/mos.hpp"

namespace luprox::extract {

inline constexpr int P = model::kParameterCount;

// Central-difference step of gm, gds, Cg and Cd, V
inline constexpr double kDifferenceStep = 1e-4;

// Weight of the ridge on the scaled coefficients
inline constexpr double kRidge = 1e-6;

// The nominal fit runs first on logarithmic residuals, which keep a poor start from
// being driven by a few huge ratios, and then on the relative residuals of equation 8
enum class Form { relative, logarithmic };

// Model values of the five quantities at one group (id as a magnitude); false if any is not finite
bool model_values(model::Kind kind, const double* p, const model::Geometry& geometry, double temp,
                  const Group& group, std::array<double, kQuantityCount>& values);

// Weighted residual rows of one point, groups in order and quantities in order within a group
bool point_residuals(const Dataset& data, const std::array<double, kQuantityCount>& weights, const PointData& point,
                     const double* p, Form form, double* residuals);

// Residual rows and their derivatives by the 22 parameters (rows x 22, row major)
bool point_jacobian(const Dataset& data, const std::array<double, kQuantityCount>& weights, const PointData& point,
                    const double* p, Form form, double* residuals, double* jacobian);

// Sum of squared relative errors and count per quantity at one point, unweighted
void point_errors(const Dataset& data, const PointData& point, const double* p, std::array<double, kQuantityCount>& sum,
                  std::array<int, kQuantityCount>& count);

// One point's rows reduced by QR to 22 rows and the norm of the rest:
// |r + J d|^2 = |y + R d|^2 + rest^2 for every step d
struct Compressed {
  Eigen::Matrix<double, P, P> r;
  Eigen::Matrix<double, P, 1> y;
  double rest = 0.0;
  double norm2 = 0.0;  // |r|^2 at the point
};
bool compress_point(const Dataset& data, const std::array<double, kQuantityCount>& weights, const PointData& point,
                    const double* p, Form form, Compressed& out);

// Bound wall of parameter i at value v in units of its scale: zero inside, the distance past a bound outside
double wall(int i, double v);

// Penalty of equation 8 over a set of points: mean over points of the summed squared walls
double penalty(const std::vector<std::array<double, P>>& parameters);

// Ridge over a model's coefficients
double ridge(const model::ProcessModel& model);

struct Objective {
  double data = 0.0, penalty = 0.0, ridge = 0.0;
  double total() const { return data + penalty + ridge; }
};

// The full objective of a model over a data set (relative form), evaluated point by point on workers
Objective objective(const Dataset& data, const std::array<double, kQuantityCount>& weights,
                    const model::ProcessModel& model, int workers);

// Parameters of a model at every point of a data set
std::vector<std::array<double, P>> point_parameters(const Dataset& data, const model::ProcessModel& model);

// Runs body(i) for i in [0, count) on up to `workers` threads; results must go to slot i
void parallel_for(int count, int workers, const std::function<void(int)>& body);

}  // namespace luprox::extract
