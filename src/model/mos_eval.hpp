// Compact MOS model equations
#pragma once

#include <cmath>
#include <type_traits>

namespace luprox::model {

namespace detail {

inline constexpr double kBoltzmannOverCharge = 8.617333262e-5;  // V/K
inline constexpr double kNominalKelvin = 298.15;
inline constexpr double kOxidePermittivity = 3.9 * 8.8541878128e-12;  // F/m

// Smoothing widths of the model's soft limits
inline constexpr double kDiblWidth = 0.01;          // V, rounds |vds| in the DIBL term
inline constexpr double kAccumulationWidth = 0.05;  // V, pinch-off clamp in accumulation
inline constexpr double kVoltageWidth = 1e-3;       // V, rounds |vds| and its sign in the current
inline constexpr double kWeakFraction = 2.5e-3;     // about exp(-6)
inline constexpr double kVelocityFloor = 100.0;     // m/s
inline constexpr double kJunctionKnee = 0.5;        // 1 + v/pb below which the junction is linear
inline constexpr double kJunctionForward = 0.5;     // V, forward bias where the diode current stops growing

template <typename T>
double value_of(const T& x) {
  if constexpr (std::is_arithmetic_v<T>) {
    return static_cast<double>(x);
  } else {
    return value_of(x.a);
  }
}

// Softplus log(1 + exp(x)), split by sign so that neither side overflows
template <typename T>
T softplus(const T& x) {
  using std::exp;
  using std::log1p;
  if (value_of(x) > 0.0) return x + log1p(exp(-x));
  return log1p(exp(x));
}

// Normalised inversion charge from the normalised overdrive x, as BSIM's effective
// overdrive: x / 2 in strong inversion and exp(x - weak) / (2 m) in weak inversion,
// where weak = voff / uts sets the subthreshold level and m the width of the
// moderate-inversion transition
template <typename T>
T inversion_charge(const T& x, const T& weak, const T& m) {
  using std::exp;
  return softplus(m * x) / (2.0 * m * (1.0 + exp(weak - (1.0 - m) * x)));
}

// Smooth max(x, 0) with a corner of width `width`. Below zero the same value is
// formed without the cancellation of x + sqrt(x^2), and far below it is the
// asymptote, so that x^2 never overflows.
template <typename T>
T smooth_positive(const T& x, double width) {
  using std::sqrt;
  const double value = value_of(x);
  if (value >= 0.0) return 0.5 * (x + sqrt(x * x + 4.0 * width * width));
  if (value > -1e100) return 2.0 * width * width / (sqrt(x * x + 4.0 * width * width) - x);
  return -width * width / x;
}

// Smooth max(x, floor), for parameters that must keep their sign
template <typename T>
T at_least(const T& x, double floor, double width) {
  return floor + smooth_positive(x - floor, width);
}

// Depletion charge of one junction per unit capacitance, linear past the knee
template <typename T>
T junction_charge(const T& reverse, const T& mj, const T& pb) {
  using std::pow;
  T w = 1.0 + reverse / pb;
  T w_clamped = kJunctionKnee + smooth_positive(w - kJunctionKnee, 0.02);
  T depletion = pb * (pow(w_clamped, 1.0 - mj) - 1.0) / (1.0 - mj);
  T linear = pb * (w - w_clamped) * pow(T(kJunctionKnee), -mj);
  return depletion + linear;
}

}  // namespace detail

template <typename T>
Response<T> evaluate(Kind kind, const T* p, const Geometry& geometry, double temp_c, const Bias<T>& bias) {
  using std::exp;
  using std::expm1;
  using std::log;
  using std::log1p;
  using std::pow;
  using std::sqrt;
  using namespace detail;

  // Work in the nfet frame and flip the results back for the pfet
  const double sign = kind == Kind::pfet ? -1.0 : 1.0;
  T vgb = sign * (bias.vg - bias.vb);
  T vsb = sign * (bias.vs - bias.vb);
  T vdb = sign * (bias.vd - bias.vb);
  T vds = vdb - vsb;

  // Temperature
  const double kelvin = temp_c + 273.15;
  const double ratio = kelvin / kNominalKelvin;
  const double ut = kBoltzmannOverCharge * kelvin;
  T vth = p[vth0] + p[kt1] * (ratio - 1.0);
  T mobility = p[u0] * exp(p[ute] * log(ratio));
  T velocity = kVelocityFloor + smooth_positive(p[vsat] - p[at] * (ratio - 1.0) - kVelocityFloor, kVelocityFloor);

  // Geometry and oxide. The floors here and below lie far outside the parameter
  // bounds; they only keep a wild trial step of the fit finite.
  T leff = at_least(geometry.l - p[dlen], 1e-8, 1e-9);
  T weff = at_least(geometry.w - p[dwid], 1e-8, 1e-9);
  T cox = kOxidePermittivity / at_least(p[toxe], 1e-10, 1e-11);
  T uts = ut * at_least(p[nfactor], 0.2, 0.01);
  T phi_safe = at_least(p[phi], 0.05, 0.01);

  // Threshold with DIBL, and the depletion under the gate for the bulk charge. The
  // DIBL term is even in vds so that a swap leaves it alone.
  T vds_even = vds * vds / sqrt(vds * vds + kDiblWidth * kDiblWidth);
  T v_abs = sqrt(vds * vds + kVoltageWidth * kVoltageWidth);
  T v_low = 0.5 * (vsb + vdb - v_abs);
  T dibl = (p[eta0] + p[etab] * v_low) * vds_even / (1.0 + p[etad] * vds_even);
  T vth_eff = vth - dibl;
  T sqrt_phi = sqrt(phi_safe);
  T vgp = vgb - vth_eff + phi_safe + p[gamma] * sqrt_phi;
  T vgp_pos = smooth_positive(vgp, kAccumulationWidth);
  T half_gamma = 0.5 * p[gamma];
  T sqrt_psi = sqrt(vgp_pos + half_gamma * half_gamma) - half_gamma;

  // Normalised overdrive of the channel at potential v above the bulk. Each point
  // keeps its own threshold, so the body effect follows sqrt(phi + v) and the
  // subthreshold slope n uts does not change with the gate voltage.
  auto overdrive_at = [&](const T& v, T& slope_at) {
    T root = sqrt(smooth_positive(phi_safe + v, kAccumulationWidth));
    slope_at = at_least(1.0 + p[abulk] * p[gamma] / (2.0 * root) + p[k2] + p[kt2] * (ratio - 1.0) + p[nds] * vds_even,
                        0.2, 0.01);
    T vgst = vgb - vth_eff - v - p[gamma] * (root - sqrt_phi) - (p[k2] + p[kt2] * (ratio - 1.0)) * v;
    return vgst / (slope_at * uts);
  };
  T weak = p[voff] / uts;
  T m_safe = 0.98 - smooth_positive(0.98 - at_least(p[mstar], 0.02, 0.005), 0.005);

  // Forward and reverse normalised charges
  T slope_source, slope_drain;
  T x_source = overdrive_at(vsb, slope_source);
  T x_drain = overdrive_at(vdb, slope_drain);
  T slope_mean = 0.5 * (slope_source + slope_drain);

  // Velocity saturation acts on the end with the higher charge. The drain-source
  // voltage enters through its smoothed magnitude and its smoothed sign, so a
  // swap of source and drain flips the current and nothing else.
  T direction = vds / v_abs;
  T slope;
  T q_high = inversion_charge(overdrive_at(v_low, slope), weak, m_safe);

  // Mobility degrades with the vertical field at the higher-charged end
  T overdrive = 2.0 * slope * uts * q_high;
  T mobility_eff =
      mobility / at_least(1.0 + (p[theta] + p[thetab] * v_low + p[theta2] * overdrive) * overdrive, 0.05, 0.01);
  T lambda = mobility_eff * uts / (velocity * leff);
  T beta = mobility_eff * cox * weff / leff;
  T resistance = 2.0 * at_least(p[rsw], 0.0, 1e-8) / (weff * at_least(1.0 + p[prwg] * overdrive, 0.05, 0.01));

  // Saturation charge spread where the current with the series resistance peaks;
  // the resistance moves the peak out, and lambda_sat stays above -1 / s
  T s = 2.0 * q_high + 1.0;
  T rho = resistance * slope * beta * uts;
  T lambda_sat = (lambda - rho) / (1.0 + rho * s);
  T spread_sat = s / (1.0 + sqrt(1.0 + lambda_sat * s));

  // Saturation voltage from the charge left at the low end, which stays above a
  // fixed fraction of the high end so that weak inversion saturates by diffusion
  T fraction = kWeakFraction + smooth_positive(1.0 - spread_sat / (q_high + 1e-300) - kWeakFraction, 0.01);
  T vdsat = uts * (2.0 * q_high * (1.0 - fraction) - log(fraction));
  T knee_width = at_least(p[delta], 1e-4, 1e-5);
  T knee = vdsat - v_abs - knee_width;
  T v_eff = vdsat - 0.5 * (knee + sqrt(knee * knee + 4.0 * knee_width * vdsat));
  T slope_low;
  T q_low = inversion_charge(overdrive_at(v_low + v_eff, slope_low), weak, m_safe);

  // Channel current. The source and drain resistance 2 rsw/Weff enters as in BSIM's
  // rdsmod 0, Ids = Ids0 / (1 + Rds Ids0 / Vdseff), which keeps the model a closed
  // form with no internal nodes.
  T spread_eff = q_high - q_low;
  T ispec = 2.0 * slope * beta * uts * uts;
  T current0 = ispec * spread_eff * (q_high + q_low + 1.0) / (1.0 + lambda * spread_eff);
  T esat_length = velocity * leff / mobility_eff;
  T clm = 1.0 + p[pclm] * log1p((v_abs - v_eff) / esat_length);
  T channel = direction * current0 * clm / (1.0 + resistance * current0 / v_eff);

  // Ward-Dutton charges from the long-channel charges, in units of Cox W L uts. As in
  // BSIM's capacitance model, the charges take their own onset (voffcv) and a
  // transition noff times wider than the current's.
  T cv_shift = p[voffcv] / (slope_mean * uts);
  T noff_safe = at_least(p[noff], 0.05, 0.01);
  T qs = 0.5 * noff_safe * softplus((x_source - cv_shift) / noff_safe);
  T qd = 0.5 * noff_safe * softplus((x_drain - cv_shift) / noff_safe);
  T xf = qs + 0.5;
  T xr = qd + 0.5;
  T xsum = xf + xr;
  T xsum2 = xsum * xsum;
  T q_inv = -slope_mean * ((4.0 / 3.0) * (xf * xf + xf * xr + xr * xr) / xsum - 1.0);
  T q_drain = -slope_mean * ((4.0 / 15.0) * (3.0 * xr * xr * xr + 6.0 * xr * xr * xf + 4.0 * xr * xf * xf +
                                        2.0 * xf * xf * xf) / xsum2 - 0.5);
  T q_source = q_inv - q_drain;
  T q_bulk = -p[gamma] * sqrt_psi / uts - (slope_mean - 1.0) / slope_mean * q_inv - (vgp - vgp_pos) / uts;
  T scale = cox * weff * leff * uts;

  // Overlap
  T overlap = p[cgo] * weff;
  T q_ov_source = overlap * (vgb - vsb);
  T q_ov_drain = overlap * (vgb - vdb);

  // Junctions
  T cap_drain = p[cj] * geometry.ad + p[cjsw] * geometry.pd;
  T cap_source = p[cj] * geometry.as + p[cjsw] * geometry.ps;
  T mj_safe = 0.98 - smooth_positive(0.98 - p[mj], 0.005);
  T pb_safe = at_least(p[pb], 0.05, 0.01);
  T q_junction_drain = cap_drain * junction_charge(vdb, mj_safe, pb_safe);
  T q_junction_source = cap_source * junction_charge(vsb, mj_safe, pb_safe);
  // Junction leakage: the minimum conductance and a saturation current that rises with
  // temperature by the activation voltage ej. The forward bias in the exponential
  // stops near kJunctionForward so that the current stays finite at any bias.
  T saturation = p[js] * exp(p[ej] / kBoltzmannOverCharge * (1.0 / kNominalKelvin - 1.0 / kelvin));
  auto leakage = [&](const T& reverse) {
    T limited = -kJunctionForward + smooth_positive(reverse + kJunctionForward, 0.02);
    return p[gjmin] * reverse + saturation * (-expm1(-limited / ut));
  };
  // Gate-induced drain leakage, from a drain or source above the gate into the bulk
  auto gidl = [&](const T& drain_gate) {
    T field = smooth_positive(drain_gate, 0.02);
    return p[agidl] * weff * field * exp(-p[bgidl] / field);
  };
  T i_junction_drain = leakage(vdb) + gidl(vdb - vgb);
  T i_junction_source = leakage(vsb) + gidl(vsb - vgb);

  Response<T> out;
  out.id = sign * (channel + i_junction_drain);
  out.is = sign * (-channel + i_junction_source);
  out.ig = T(0.0) * vgb;
  out.ib = sign * (-i_junction_drain - i_junction_source);
  out.qd = sign * (scale * q_drain - q_ov_drain + q_junction_drain);
  out.qs = sign * (scale * q_source - q_ov_source + q_junction_source);
  out.qb = sign * (scale * q_bulk - q_junction_drain - q_junction_source);
  out.qg = -(out.qd + out.qs + out.qb);
  return out;
}

}  // namespace luprox::model
