// Terminal values of a BSIM4 device with its outer diffusion resistors, as the training decks measure them
#pragma once

#include <array>
#include <cmath>
#include <type_traits>

#include <ceres/jet.h>

#include "extract/data.hpp"
#include "model/bsim4.hpp"

namespace luprox::extract::bsim4_terminal {

// The training decks measure Id at the drain terminal, and gm, gds, Cg and Cd from the admittances at 1 MHz
// (real parts, and imaginary parts over omega), so the inner drain and source nodes behind rsh * nrd and
// rsh * nrs move with every terminal voltage. The DC solution of the inner nodes is found in double, one Newton
// step in the device's scalar carries its derivatives by the parameters, and the small-signal solution is the
// complex one at the deck's frequency, so the omega-squared part that the resistors give the real parts is in.
// A zero outer resistance is a short: the inner node is the terminal.

// Most Newton steps on the inner nodes, and the step at which they count as solved, V
inline constexpr int kInnerIterations = 50;
// The steps end in a round-off cycle of a few 1e-13 V at some biases, so the tolerance lies above it
inline constexpr double kInnerTolerance = 1e-11;
inline constexpr double kInnerStepLimit = 0.2;

namespace detail {

using bsim4::detail::value_of;

// Solves the inner node voltages in double for terminal voltages vd, vg, vs, vb (true signs)
// a holds the inner nodes' conductance matrix at the solution, row major
inline bool solve_inner(const bsim4::Device<double>& device, double vd, double vg, double vs, double vb, double& vdi,
                        double& vsi, std::array<double, 4>& a) {
  using J = ceres::Jet<double, 2>;
  const double rd = value_of(device.drain_resistance), rs = value_of(device.source_resistance);
  vdi = vd;
  vsi = vs;
  a = {1.0, 0.0, 0.0, 1.0};
  if (rd <= 0.0 && rs <= 0.0) return true;
  for (int iteration = 0; iteration < kInnerIterations; ++iteration) {
    bsim4::Bias<J> bias{J(vdi, 0), J(vg), J(vsi, 1), J(vb)};
    const auto result = bsim4::evaluate(device, bias);
    // Residuals: current in through each resistor less the current into the device at that side
    double fd = 0.0, fs = 0.0;
    double a00 = 1.0, a01 = 0.0, a10 = 0.0, a11 = 1.0;
    const double id = value_of(result.id.a), is = value_of(result.is.a);
    if (rd > 0.0) {
      fd = (vd - vdi) / rd - id;
      a00 = 1.0 / rd + value_of(result.id.v[0]);
      a01 = value_of(result.id.v[1]);
    }
    if (rs > 0.0) {
      fs = (vs - vsi) / rs - is;
      a10 = value_of(result.is.v[0]);
      a11 = 1.0 / rs + value_of(result.is.v[1]);
    }
    const double det = a00 * a11 - a01 * a10;
    if (!std::isfinite(det) || det == 0.0) return false;
    a = {a00, a01, a10, a11};
    // x += A^-1 F, since dF/dx = -A
    double dd = (a11 * fd - a01 * fs) / det;
    double ds = (a00 * fs - a10 * fd) / det;
    if (!std::isfinite(dd) || !std::isfinite(ds)) return false;
    // Limit each step, so that a poor start far from the solution does not throw the nodes past the supply
    const double largest = std::max(std::abs(dd), std::abs(ds));
    if (largest > kInnerStepLimit) {
      dd *= kInnerStepLimit / largest;
      ds *= kInnerStepLimit / largest;
    }
    vdi += dd;
    vsi += ds;
    if (std::abs(dd) < kInnerTolerance && std::abs(ds) < kInnerTolerance) return true;
  }
  return false;
}

// Complex arithmetic on any scalar, Jets included
template <typename T>
struct Complex {
  T re, im;
};
template <typename T>
Complex<T> operator+(const Complex<T>& a, const Complex<T>& b) {
  return {a.re + b.re, a.im + b.im};
}
template <typename T>
Complex<T> operator-(const Complex<T>& a, const Complex<T>& b) {
  return {a.re - b.re, a.im - b.im};
}
template <typename T>
Complex<T> operator*(const Complex<T>& a, const Complex<T>& b) {
  return {a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re};
}
template <typename T>
Complex<T> operator*(const Complex<T>& a, const T& b) {
  return {a.re * b, a.im * b};
}
template <typename T>
Complex<T> operator/(const Complex<T>& a, const Complex<T>& b) {
  const T norm = b.re * b.re + b.im * b.im;
  return {(a.re * b.re + a.im * b.im) / norm, (a.im * b.re - a.re * b.im) / norm};
}

}  // namespace detail

// Values of the five quantities at one bias group, in the data's conventions: Id as a magnitude, gm and gds
// as dId/dV in true signs (positive on both types), Cg and Cd positive. T is the device's scalar (double or a
// Jet over parameters) and plain the same device in double, which solves the inner nodes; frequency is the
// decks' AC frequency in Hz. False when the inner nodes do not solve or a value is not finite.
template <typename T>
bool values(const bsim4::Device<double>& plain, const bsim4::Device<T>& device, const Group& group, double frequency,
            std::array<T, kQuantityCount>& out) {
  using V = ceres::Jet<T, 3>;  // seeded on the inner drain, the gate and the inner source
  const double sign = device.kind == bsim4::Kind::pfet ? -1.0 : 1.0;
  const double vd = sign * group.vds, vg = sign * group.vgs, vs = 0.0, vb = -sign * group.vbs;

  double vdi0 = vd, vsi0 = vs;
  std::array<double, 4> a{};
  if (!detail::solve_inner(plain, vd, vg, vs, vb, vdi0, vsi0, a)) return false;

  const T rd = device.drain_resistance, rs = device.source_resistance;
  const bool drain_short = detail::value_of(rd) <= 0.0, source_short = detail::value_of(rs) <= 0.0;
  const T gd = drain_short ? T(0.0) : T(1.0) / rd;
  const T gs = source_short ? T(0.0) : T(1.0) / rs;

  // One Newton step in the device's scalar from the solution in double carries the inner voltages'
  // derivatives by the parameters (their values do not move, since the residual there is zero). The
  // conductance matrix in double is enough for first derivatives, since the residual is zero in value.
  T vdi = T(vdi0), vsi = T(vsi0);
  if constexpr (!std::is_arithmetic_v<T>) {
    if (!drain_short || !source_short) {
      const auto at = bsim4::evaluate(device, bsim4::Bias<T>{T(vdi0), T(vg), T(vsi0), T(vb)});
      const T fd = drain_short ? T(0.0) : T(gd * (vd - vdi0) - at.id);
      const T fs = source_short ? T(0.0) : T(gs * (vs - vsi0) - at.is);
      const double det = a[0] * a[3] - a[1] * a[2];
      vdi = T(vdi0) + (a[3] * fd - a[1] * fs) / det;
      vsi = T(vsi0) + (a[0] * fs - a[2] * fd) / det;
    }
  }

  const auto r = bsim4::evaluate(device, bsim4::Bias<V>{V(vdi, 0), V(T(vg), 1), V(vsi, 2), V(T(vb))});

  // Admittance of the device terminals (drain, gate, source) by the voltages of (inner drain, gate, inner
  // source): dI/dV + j omega dQ/dV. The body is at AC ground.
  using C = detail::Complex<T>;
  const double omega = 2.0 * 3.14159265358979323846 * frequency;
  auto admittance = [&](const V& current, const V& charge, int k) { return C{current.v[k], omega * charge.v[k]}; };
  const std::array<std::array<C, 3>, 3> y{{{admittance(r.id, r.qd, 0), admittance(r.id, r.qd, 1), admittance(r.id, r.qd, 2)},
                                           {C{T(0.0), omega * r.qg.v[0]}, C{T(0.0), omega * r.qg.v[1]}, C{T(0.0), omega * r.qg.v[2]}},
                                           {admittance(r.is, r.qs, 0), admittance(r.is, r.qs, 1), admittance(r.is, r.qs, 2)}}};

  // Unit excitation at the drain terminal (0) or the gate (1): the device voltages, the inner nodes solved
  // from their KCL, and the currents into the drain and gate terminals
  auto excite = [&](int terminal, C& drain_current, C& gate_current) {
    std::array<C, 3> v{C{T(0.0), T(0.0)}, C{T(terminal == 1 ? 1.0 : 0.0), T(0.0)}, C{T(0.0), T(0.0)}};
    const C drive{T(terminal == 0 ? 1.0 : 0.0), T(0.0)};
    if (drain_short) v[0] = drive;
    // KCL rows of the unknown inner nodes: g (terminal - inner) = sum_j y[i][j] v_j
    std::array<int, 2> unknowns{};
    int count = 0;
    if (!drain_short) unknowns[count++] = 0;
    if (!source_short) unknowns[count++] = 2;
    auto conductance = [&](int node) { return node == 0 ? gd : gs; };
    auto outer = [&](int node) { return node == 0 ? drive : C{T(0.0), T(0.0)}; };
    // m z = rhs with m = y[i][i'] + g delta, rhs = g outer - sum over known j of y[i][j] v_j
    std::array<std::array<C, 2>, 2> m{};
    std::array<C, 2> rhs{};
    for (int i = 0; i < count; ++i) {
      const int row = unknowns[i];
      rhs[i] = outer(row) * conductance(row);
      for (int j = 0; j < 3; ++j) {
        const bool unknown = (j == 0 && !drain_short) || (j == 2 && !source_short);
        if (!unknown) rhs[i] = rhs[i] - y[row][j] * v[j];
      }
      for (int k = 0; k < count; ++k) {
        m[i][k] = y[row][unknowns[k]];
        if (k == i) m[i][k] = m[i][k] + C{conductance(row), T(0.0)};
      }
    }
    if (count == 1) {
      v[unknowns[0]] = rhs[0] / m[0][0];
    } else if (count == 2) {
      const C det = m[0][0] * m[1][1] - m[0][1] * m[1][0];
      v[unknowns[0]] = (rhs[0] * m[1][1] - m[0][1] * rhs[1]) / det;
      v[unknowns[1]] = (m[0][0] * rhs[1] - rhs[0] * m[1][0]) / det;
    }
    gate_current = y[1][0] * v[0] + y[1][1] * v[1] + y[1][2] * v[2];
    if (drain_short)
      drain_current = y[0][0] * v[0] + y[0][1] * v[1] + y[0][2] * v[2];
    else
      drain_current = (drive - v[0]) * gd;
  };
  C drain_by_drain, gate_by_drain, drain_by_gate, gate_by_gate;
  excite(0, drain_by_drain, gate_by_drain);
  excite(1, drain_by_gate, gate_by_gate);

  const T id_inner = r.id.a;
  const T gm_value = drain_by_gate.re;
  const T gds_value = drain_by_drain.re;
  const T cg_value = gate_by_gate.im / omega;
  const T cd_value = drain_by_drain.im / omega;

  out[id] = sign * id_inner;
  out[gm] = gm_value;
  out[gds] = gds_value;
  out[cg] = cg_value;
  out[cd] = cd_value;
  for (const auto& v : out)
    if (!std::isfinite(detail::value_of(v))) return false;
  return true;
}

}  // namespace luprox::extract::bsim4_terminal
