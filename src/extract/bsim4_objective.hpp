// Objective of the BSIM4 extraction: equation 8 over the training data, its Jacobian and the bound walls
#pragma once

#include <array>
#include <string>
#include <vector>

#include <Eigen/Core>

#include "extract/data.hpp"
#include "extract/objective.hpp"
#include "model/bsim4.hpp"
#include "model/bsim4_parameters.hpp"
#include "model/bsim4_process.hpp"

namespace luprox::extract::b4 {

using bsim4::Kind;

// Most columns of one Jacobian: a device's free list and room for those that join it
inline constexpr int kMaxColumns = 128;

// Start of the nominal fit: the BSIM4 defaults of the type, with the values that bsim4v5 derives for the free
// parameters that have no default of their own (vth0 0.7 V, k1 0.53, k2 -0.0186, dsub = drout, dlc = lint,
// dwc = wint, the overlap capacitances at zero, cgbo and cf from toxe, the gate-edge junction values from the
// sidewall's), and
// rsh at zero until the linear-region data give it a start
std::vector<double> start_values(Kind kind);

// Typical magnitude of a parameter, the unit in which the fit moves it and the walls count: its start value
// or a hundredth of its bound range, whichever is larger
double parameter_scale(int parameter, Kind kind);

// The instance of a training point: the data's fixed geometry, nrd = nrs = 1, L of the point
bsim4::Instance instance_of(const Dataset& data, const PointData& point);

// Values of the five quantities at one group, from a parameter vector (one per table entry)
bool group_values(const Dataset& data, const PointData& point, const double* values, const Group& group,
                  std::array<double, kQuantityCount>& out);

// Weighted residual rows of one point, groups in order and quantities in order within a group
bool point_residuals(const Dataset& data, const std::array<double, kQuantityCount>& weights, const PointData& point,
                     const double* values, Form form, double* residuals);

// Residual rows and their derivatives by the parameters in columns (table indices, at most kMaxColumns),
// row major, rows x columns.size(). Derivatives are by each parameter in its own unit; a follower of a tie moves
// with its leader.
bool point_jacobian(const Dataset& data, const std::array<double, kQuantityCount>& weights, const PointData& point,
                    const double* values, const std::vector<int>& columns, Form form, double* residuals,
                    double* jacobian, const std::vector<bsim4::Tie>& ties = {});

// One point's rows reduced by QR to one row per column and the norm of the rest:
// |r + J d|^2 = |y + R d|^2 + rest^2 for every step d
struct Compressed {
  Eigen::MatrixXd r;
  Eigen::VectorXd y;
  double rest = 0.0;
  double norm2 = 0.0;  // |r|^2 at the point
};
bool compress_point(const Dataset& data, const std::array<double, kQuantityCount>& weights, const PointData& point,
                    const double* values, const std::vector<int>& columns, Form form, Compressed& out,
                    const std::vector<bsim4::Tie>& ties = {});

// Bound wall of parameter i of the type at value v, in units of its scale: zero inside, the distance past a
// bound outside
double wall(int parameter, Kind kind, double value);


// Parameter vector of a model at a point of the data
std::vector<double> values_at(const bsim4::ProcessModel& model, const PointData& point);

// Equation 8 of a model over a data set in the relative form, with the walls at every point and the ridge on the
// scaled coefficients, evaluated point by point on workers
Objective objective(const Dataset& data, const std::array<double, kQuantityCount>& weights,
                    const bsim4::ProcessModel& model, int workers);

}  // namespace luprox::extract::b4
