// BSIM4 v4.5 equations, included by model/bsim4.hpp
#pragma once

#include <array>
#include <cmath>
#include <stdexcept>
#include <string>
#include <type_traits>
#include <utility>

#include "model/bsim4.hpp"

namespace luprox::bsim4 {

namespace detail {

using std::atan;
using std::exp;
using std::log;
using std::pow;
using std::sqrt;

// Constants as bsim4v5 spells them
inline constexpr double kMaxExp = 5.834617425e14;
inline constexpr double kMinExp = 1.713908431e-15;
inline constexpr double kExpThreshold = 34.0;
inline constexpr double kEps0 = 8.85418e-12;
inline constexpr double kEpsSi = 1.03594e-10;
inline constexpr double kPi = 3.141592654;
inline constexpr double kCharge = 1.60219e-19;     // Charge_q of the bsim4v5 sources
inline constexpr double kChargePoly = 1.6021766208e-19;  // ngspice's CHARGE, used by the poly depletion
inline constexpr double kKboQ = 8.617087e-5;
inline constexpr double kCtoK = 273.15;
inline constexpr double kGmin = 1.0e-12;           // ngspice's default gmin, part of each diode current
inline constexpr double kDelta1 = 0.02, kDelta3 = 0.02, kDelta4 = 0.02;

// Value part of a double or of a (nested) Jet
template <typename X>
double value_of(const X& x) {
  if constexpr (std::is_arithmetic_v<X>) {
    return static_cast<double>(x);
  } else {
    return value_of(x.a);
  }
}

// A constant of scalar type X
template <typename X>
X constant(double x) {
  if constexpr (std::is_arithmetic_v<X>) {
    return x;
  } else {
    using Inner = std::decay_t<decltype(std::declval<const X&>().a)>;
    return X(constant<Inner>(x));
  }
}

// Ceres gives a Jet arithmetic with its own scalar type only. For a nested Jet, such as
// Jet<Jet<double, 57>, 4> in the fit, these add arithmetic with plain doubles.
template <typename J, typename = void>
struct has_value_part : std::false_type {};
template <typename J>
struct has_value_part<J, std::void_t<decltype(std::declval<const J&>().a)>> : std::true_type {};
template <typename J, typename = void>
struct is_nested_jet : std::false_type {};
template <typename J>
struct is_nested_jet<J, std::enable_if_t<has_value_part<J>::value>>
    : has_value_part<std::decay_t<decltype(std::declval<const J&>().a)>> {};
template <typename J>
using inner_scalar = std::decay_t<decltype(std::declval<const J&>().a)>;
template <typename J>
using if_nested = std::enable_if_t<is_nested_jet<J>::value, int>;

template <typename J, if_nested<J> = 0>
J operator*(double s, const J& j) { return constant<inner_scalar<J>>(s) * j; }
template <typename J, if_nested<J> = 0>
J operator*(const J& j, double s) { return j * constant<inner_scalar<J>>(s); }
template <typename J, if_nested<J> = 0>
J operator/(double s, const J& j) { return constant<inner_scalar<J>>(s) / j; }
template <typename J, if_nested<J> = 0>
J operator/(const J& j, double s) { return j / constant<inner_scalar<J>>(s); }
template <typename J, if_nested<J> = 0>
J operator+(double s, const J& j) { return constant<inner_scalar<J>>(s) + j; }
template <typename J, if_nested<J> = 0>
J operator+(const J& j, double s) { return j + constant<inner_scalar<J>>(s); }
template <typename J, if_nested<J> = 0>
J operator-(double s, const J& j) { return constant<inner_scalar<J>>(s) - j; }
template <typename J, if_nested<J> = 0>
J operator-(const J& j, double s) { return j - constant<inner_scalar<J>>(s); }

// A device value of type T as the bias scalar type V
template <typename V, typename T>
V lift(const T& x) {
  if constexpr (std::is_same_v<V, T>) {
    return x;
  } else if constexpr (std::is_arithmetic_v<T>) {
    return constant<V>(x);
  } else {
    return V(x);
  }
}

template <typename X>
bool given(const X& x) {
  return !std::isnan(value_of(x));
}

// DEXP of bsim4v5: exp with linear growth above the threshold and a floor below it
template <typename X>
X dexp(const X& a) {
  double v = value_of(a);
  if (v > kExpThreshold) return kMaxExp * (1.0 + a - kExpThreshold);
  if (v < -kExpThreshold) return constant<X>(kMinExp);
  return exp(a);
}

// Value part one level down: the double itself, or a Jet's scalar (itself a Jet when nested)
template <typename X>
auto scalar_part(const X& x) {
  if constexpr (std::is_arithmetic_v<X>) {
    return x;
  } else {
    return x.a;
  }
}

// At vds = 0 bsim4v5 sets Vdseff to zero and its derivatives by Vgs and Vbs to zero, but keeps the one by
// Vds. f is the unclamped Vdseff as a Jet; this returns zero with f's partial derivative by Vds at fixed Vgs
// and Vbs, found by projecting f's derivative vector off the directions of vgs and vbs.
template <typename X>
X along_vds(const X& f, const X& vds, const X& vgs, const X& vbs) {
  if constexpr (std::is_arithmetic_v<X>) {
    (void)f, (void)vds, (void)vgs, (void)vbs;
    return 0.0;
  } else {
    using S = std::decay_t<decltype(f.a)>;
    constexpr int n = decltype(f.v)::RowsAtCompileTime;
    using Vector = std::array<S, n>;
    auto dot = [](const Vector& a, const Vector& b) {
      S sum = constant<S>(0.0);
      for (int k = 0; k < n; ++k) sum += a[k] * b[k];
      return sum;
    };
    auto take = [](const X& x) {
      Vector out;
      for (int k = 0; k < n; ++k) out[k] = x.v[k];
      return out;
    };
    // Remove from x its part along u (a no-op for a zero u)
    auto remove = [&](Vector& x, const Vector& u, const S& uu) {
      if (value_of(uu) <= 0.0) return;
      const S c = dot(x, u) / uu;
      for (int k = 0; k < n; ++k) x[k] -= c * u[k];
    };
    const Vector g = take(vgs);
    const S gg = dot(g, g);
    Vector b = take(vbs);
    remove(b, g, gg);
    const S bb = value_of(dot(b, b)) > 1e-24 * (1.0 + value_of(gg)) ? dot(b, b) : constant<S>(0.0);
    Vector rf = take(f), rd = take(vds);
    remove(rf, g, gg);
    remove(rf, b, bb);
    remove(rd, g, gg);
    remove(rd, b, bb);
    const S dd = dot(rd, rd);
    X out = constant<X>(0.0);
    if (value_of(dd) <= 1e-24) return out;  // Vds moves only with Vgs or Vbs: no direction of its own
    const S slope = dot(rf, rd) / dd;
    for (int k = 0; k < n; ++k) out.v[k] = slope * vds.v[k];
    return out;
  }
}

// Smoothed min(vdsat, vds) of the charge model with delta4, in the form that stays
// exact on either side of the knee. At vds = 0 bsim4v5 sets it to zero with its derivatives by
// vdsat's inputs, keeping its slope in vds at fixed vdsat, 0.5 (1 + t0 / t1)
template <typename X>
X vdseff_cv(const X& vdsat, const X& vds) {
  X t0 = vdsat - vds - kDelta4;
  X t1 = sqrt(t0 * t0 + 4.0 * kDelta4 * vdsat);
  if (value_of(vds) == 0.0) {
    const auto s0 = scalar_part(t0), s1 = scalar_part(t1);
    // The second form avoids the cancellation of 1 + t0 / t1 for t0 < 0
    const auto slope = value_of(s0) >= 0.0 ? decltype(s0)(0.5 * (1.0 + s0 / s1))
                                           : decltype(s0)(2.0 * kDelta4 * scalar_part(vdsat) / (s1 * (s1 - s0)));
    return slope * vds;
  }
  if (value_of(t0) >= 0.0) return vdsat - 0.5 * (t0 + t1);
  return vdsat * (1.0 - (kDelta4 + kDelta4) / (t1 - t0));
}

// exp(T0) / ((exp(T0) - 1)^2 + 2 exp(T0) MIN_EXP), bsim4v5's short-channel shape
template <typename X>
X theta_shape(const X& t0) {
  if (value_of(t0) < kExpThreshold) {
    X t1 = exp(t0);
    X t2 = t1 - 1.0;
    X t4 = t2 * t2 + 2.0 * t1 * kMinExp;
    return t1 / t4;
  }
  return constant<X>(1.0 / (kMaxExp - 2.0));
}

// Poly gate depletion: effective gate voltage
template <typename V, typename T>
V poly_depletion(const T& phi, const T& ngate, const T& coxe, const V& vgs) {
  double ng = value_of(ngate);
  if (ng > 1.0e18 && ng < 1.0e25 && value_of(vgs) > value_of(phi)) {
    T t1 = 1.0e6 * kChargePoly * kEpsSi * ngate / (coxe * coxe);
    V t8 = vgs - phi;
    V t4 = sqrt(1.0 + 2.0 * t8 / t1);
    V t2 = 2.0 * t8 / (t4 + 1.0);
    V t3 = 0.5 * t2 * t2 / t1;
    V t7 = 1.12 - t3 - 0.05;
    V t6 = sqrt(t7 * t7 + 0.224);
    V t5 = 1.12 - 0.5 * (t7 + t6);
    return vgs - t5;
  }
  return vgs;
}

// Junction charge of one side at the type-signed body-junction voltage v (bsim4v5's qbs or qbd)
template <typename T, typename V>
V junction_charge(const V& v, const T& cz, const T& czsw, const T& czswg, const T& mj, const T& mjsw,
                  const T& mjswg, const T& phib, const T& phibsw, const T& phibswg) {
  // bsim4v5 sets the charge to 0 at v = 0; the forward branch below gives that exactly, with the
  // capacitance bsim4v5 reports there as its derivative
  double value = value_of(v);
  if (value < 0.0) {
    V q = constant<V>(0.0);
    auto add = [&](const T& c, const T& m, const T& p) {
      if (value_of(c) > 0.0) {
        V arg = 1.0 - v / p;
        V sarg = value_of(m) == 0.5 ? V(1.0 / sqrt(arg)) : V(exp(-m * log(arg)));
        q += p * c * (1.0 - arg * sarg) / (1.0 - m);
      }
    };
    add(cz, mj, phib);
    add(czsw, mjsw, phibsw);
    add(czswg, mjswg, phibswg);
    return q;
  }
  T t0 = cz + czsw + czswg;
  V t1 = v * (cz * mj / phib + czsw * mjsw / phibsw + czswg * mjswg / phibswg);
  return v * (t0 + 0.5 * t1);
}

// Overlap charge of one side at the type-signed gate-to-side voltage v (capmod 1 and 2)
template <typename T, typename V>
V overlap_charge(const V& v, const T& cgxo, const T& cgxl_w, const T& ckappa) {
  V t0 = v + kDelta1;
  V t1 = sqrt(t0 * t0 + 4.0 * kDelta1);
  V t2 = 0.5 * (t0 - t1);
  V t4 = sqrt(1.0 - 4.0 * t2 / ckappa);
  return (cgxo + cgxl_w) * v - cgxl_w * (t2 + 0.5 * ckappa * (t4 - 1.0));
}

template <typename T, typename V>
V source_junction_charge(const Device<T>& d, const V& vbs) {
  return junction_charge(vbs, d.czbs, d.czbssw, d.czbsswg, d.mjs, d.mjsws, d.mjswgs, d.phibs, d.phibsws,
                         d.phibswgs);
}

template <typename T, typename V>
V drain_junction_charge(const Device<T>& d, const V& vbd) {
  return junction_charge(vbd, d.czbd, d.czbdsw, d.czbdswg, d.mjd, d.mjswd, d.mjswgd, d.phibd, d.phibswd,
                         d.phibswgd);
}

template <typename T, typename V>
V source_overlap_charge(const Device<T>& d, const V& vgs) {
  return overlap_charge(vgs, d.cgso, d.cgsl_w, d.ckappas);
}

template <typename T, typename V>
V drain_overlap_charge(const Device<T>& d, const V& vgd) {
  return overlap_charge(vgd, d.cgdo, d.cgdl_w, d.ckappad);
}

// Diode current of one side (diomod 1) with gmin, then less the trap-assisted tunnelling current
template <typename T, typename V>
V diode_current(const V& v, const T& isat, const T& nvtm, const T& vjm_fwd, const T& ivjm_fwd) {
  if (value_of(isat) <= 0.0) return kGmin * v;
  V t2 = v / nvtm;
  if (value_of(t2) < -kExpThreshold) return isat * (kMinExp - 1.0) + kGmin * v;
  if (value_of(v) <= value_of(vjm_fwd)) return isat * (exp(t2) - 1.0) + kGmin * v;
  T t0 = ivjm_fwd / nvtm;
  return ivjm_fwd - isat + t0 * (v - vjm_fwd) + kGmin * v;
}

template <typename T, typename V>
V tat_factor(const V& v, const T& vts, const T& nvtmr) {
  if (value_of(vts - v) < value_of(vts) * 1e-3) {
    V t0 = -v / nvtmr * 1.0e3;
    return dexp(t0);
  }
  V t9 = 1.0 / (vts - v);
  V t0 = -v / nvtmr * vts * t9;
  return dexp(t0);
}

// What bsim4v5's load code computes at one bias, in its own frame (type-signed voltages;
// intrinsic quantities in the frame where source and drain are exchanged when mode < 0)
template <typename V>
struct Parts {
  int mode = 1;
  V vds, vgs, vbs;                      // type-signed
  V cd, cbd, cbs, csub, igidl, igisl;   // bsim4v5's id, ibd, ibs, isub, igidl, igisl
  V qgate, qbulk, qdrn, qsrc;           // intrinsic charges as bsim4v5 reports qg, qb, qd, qs
  V qgdo, qgso, qgb, qbd, qbs;          // overlap and junction charges
  V von, vdsat, vgsteff, vdseff, qinv;  // bsim4v5's vth, vdsat, vgsteff, vdseff, qinv
};

template <typename T, typename V>
Parts<V> evaluate_parts(const Device<T>& d, const Bias<V>& bias) {
  Parts<V> out;
  const double type = d.type;
  const double vtm = d.vtm;

  const V vds = type * (bias.vd - bias.vs);
  const V vgs = type * (bias.vg - bias.vs);
  const V vbs = type * (bias.vb - bias.vs);
  const V vbd = vbs - vds;
  const V vgd = vgs - vds;
  const V vgb = vgs - vbs;
  out.vds = vds;
  out.vgs = vgs;
  out.vbs = vbs;

  // Source/drain junction diodes
  V cbs = diode_current(vbs, d.source_sat, d.nvtms, d.vjsm_fwd, d.ivjsm_fwd);
  V cbd = diode_current(vbd, d.drain_sat, d.nvtmd, d.vjdm_fwd, d.ivjdm_fwd);
  {
    V t1 = tat_factor(vbs, d.vtss, d.nvtmrs);
    V t2 = tat_factor(vbd, d.vtsd, d.nvtmrs);
    V t3 = tat_factor(vbs, d.vtssws, d.nvtmrssw);
    V t4 = tat_factor(vbd, d.vtsswd, d.nvtmrssw);
    V t5 = tat_factor(vbs, d.vtsswgs, d.nvtmrsswg);
    V t6 = tat_factor(vbd, d.vtsswgd, d.nvtmrsswg);
    cbs -= d.s_rev_area * (t1 - 1.0) + d.s_rev_sw * (t3 - 1.0) + d.s_rev_swg * (t5 - 1.0);
    cbd -= d.d_rev_area * (t2 - 1.0) + d.d_rev_sw * (t4 - 1.0) + d.d_rev_swg * (t6 - 1.0);
  }
  out.cbs = cbs;
  out.cbd = cbd;

  // Source and drain exchange for a negative drain-source voltage
  const int mode = value_of(vds) >= 0.0 ? 1 : -1;
  out.mode = mode;
  const V Vds = mode > 0 ? vds : V(-vds);
  const V Vbs = mode > 0 ? vbs : vbd;

  // Effective body bias
  V Vbseff;
  {
    V t0 = Vbs - d.vbsc - 0.001;
    V t1 = sqrt(t0 * t0 - 0.004 * d.vbsc);
    if (value_of(t0) >= 0.0) {
      Vbseff = d.vbsc + 0.5 * (t0 + t1);
    } else {
      V t2 = -0.002 / (t1 - t0);
      Vbseff = d.vbsc * (1.0 + t2);
    }
    T t9 = 0.95 * d.phi;
    V u0 = t9 - Vbseff - 0.001;
    V u1 = sqrt(u0 * u0 + 0.004 * t9);
    Vbseff = t9 - 0.5 * (u0 + u1);
  }
  const V Phis = d.phi - Vbseff;
  const V sqrtPhis = sqrt(Phis);
  const V Xdep = d.xdep0 * sqrtPhis / d.sqrt_phi;
  const T Leff = d.leff;

  // Threshold voltage
  V Vth, n, Theta0;
  T Vth_NarrowW;
  T Lpe_Vb;
  {
    V t3 = sqrt(Xdep);
    T V0 = d.vbi - d.phi;
    auto lt_factor = [&](const T& dvt2) {
      V t0 = dvt2 * Vbseff;
      if (value_of(t0) >= -0.5) return V(1.0 + t0);
      V t4 = 1.0 / (3.0 + 8.0 * t0);
      return V((1.0 + 3.0 * t0) * t4);
    };
    V lt1 = d.factor1 * t3 * lt_factor(d.dvt2);
    V ltw = d.factor1 * t3 * lt_factor(d.dvt2w);
    Theta0 = theta_shape(V(d.dvt1 * Leff / lt1));
    V Delt_vth = d.dvt0 * Theta0 * V0;
    V t5 = theta_shape(V(d.dvt1w * d.weff * Leff / ltw));
    V t2 = d.dvt0w * t5 * V0;

    T tl = sqrt(1.0 + d.lpe0 / Leff);
    V t1 = d.k1ox * (tl - 1.0) * d.sqrt_phi + (d.kt1 + d.kt1l / Leff + d.kt2 * Vbseff) * d.temp_ratio;
    Vth_NarrowW = d.toxe * d.phi / (d.weff + d.w0);

    V e3 = d.eta0 + d.etab * Vbseff;
    if (value_of(e3) < 1.0e-4) {
      V t9 = 1.0 / (3.0 - 2.0e4 * e3);
      e3 = (2.0e-4 - e3) * t9;
    }
    V DIBL_Sft = e3 * d.theta0vb0 * Vds;
    Lpe_Vb = sqrt(1.0 + d.lpeb / Leff);

    Vth = d.vth0 + (d.k1ox * sqrtPhis - d.k1 * d.sqrt_phi) * Lpe_Vb - d.k2ox * Vbseff - Delt_vth - t2 +
          (d.k3 + d.k3b * Vbseff) * Vth_NarrowW + t1 - DIBL_Sft;

    V tmp1 = kEpsSi / Xdep;
    V tmp2 = d.nfactor * tmp1;
    V tmp3 = d.cdsc + d.cdscb * Vbseff + d.cdscd * Vds;
    V tmp4 = (tmp2 + tmp3 * Theta0 + d.cit) / d.coxe;
    if (value_of(tmp4) >= -0.5) {
      n = 1.0 + tmp4;
    } else {
      V t0 = 1.0 / (3.0 + 8.0 * tmp4);
      n = (1.0 + 3.0 * tmp4) * t0;
    }

    // Pocket implant
    if (value_of(d.dvtp0) > 0.0) {
      V t0 = -d.dvtp1 * Vds;
      V e = value_of(t0) < -kExpThreshold ? constant<V>(kMinExp) : V(exp(t0));
      V t3p = Leff + d.dvtp0 * (1.0 + e);
      V t4 = vtm * log(Leff / t3p);
      Vth -= n * t4;
    }
  }
  out.von = Vth;

  // Poly gate depletion
  const T phi_pd = d.vfb + d.phi;
  const V vgs_eff = poly_depletion(phi_pd, d.ngate, d.coxe, vgs);
  const V vgd_eff = poly_depletion(phi_pd, d.ngate, d.coxe, vgd);
  const V Vgs_eff = mode > 0 ? vgs_eff : vgd_eff;

  const V Vgst = Vgs_eff - Vth;

  // Effective gate overdrive
  V Vgsteff;
  {
    V t0 = n * vtm;
    V t1 = d.mstar * Vgst;
    V t2 = t1 / t0;
    V t10;
    if (value_of(t2) > kExpThreshold) {
      t10 = t1;
    } else if (value_of(t2) < -kExpThreshold) {
      t10 = vtm * log(1.0 + kMinExp) * n;
    } else {
      t10 = n * (vtm * log(1.0 + exp(t2)));
    }
    V s1 = d.voffcbn - (1.0 - d.mstar) * Vgst;
    V s2 = s1 / t0;
    V t9;
    if (value_of(s2) < -kExpThreshold) {
      t9 = d.mstar + (d.coxe * kMinExp / d.cdep0) * n;
    } else if (value_of(s2) > kExpThreshold) {
      t9 = d.mstar + (d.coxe * kMaxExp / d.cdep0) * n;
    } else {
      t9 = d.mstar + n * ((d.coxe / d.cdep0) * exp(s2));
    }
    Vgsteff = t10 / t9;
  }
  out.vgsteff = Vgsteff;

  // Effective width and source/drain resistance inside the channel (rdsmod 0)
  const V t9w = sqrtPhis - d.sqrt_phi;
  V Weff = d.weff - 2.0 * (d.dwg * Vgsteff + d.dwb * t9w);
  if (value_of(Weff) < 2.0e-8) {
    V t0 = 1.0 / (6.0e-8 - 2.0 * Weff);
    Weff = 2.0e-8 * (4.0e-8 - Weff) * t0;
  }
  V Rds;
  {
    V t0 = 1.0 + d.prwg * Vgsteff;
    V t1 = d.prwb * t9w;
    V t2 = 1.0 / t0 + t1;
    V t3 = t2 + sqrt(t2 * t2 + 0.01);
    Rds = d.rdswmin + t3 * (d.rds0 * 0.5);
  }

  // Bulk charge factor
  V Abulk, Abulk0;
  {
    V t9 = 0.5 * d.k1ox * Lpe_Vb / sqrtPhis;
    V t1 = t9 + d.k2ox - d.k3b * Vth_NarrowW;
    V s9 = sqrt(d.xj * Xdep);
    V tmp1 = Leff + 2.0 * s9;
    V t5 = Leff / tmp1;
    V tmp2 = d.a0 * t5;
    T tmp4 = d.b0 / (d.weff + d.b1);
    V t2 = tmp2 + tmp4;
    V t7 = t5 * t5 * t5;
    Abulk0 = 1.0 + t1 * t2;
    V t8 = d.ags * d.a0 * t7;
    Abulk = Abulk0 + (-t1 * t8) * Vgsteff;
    if (value_of(Abulk0) < 0.1) {
      V s = 1.0 / (3.0 - 20.0 * Abulk0);
      Abulk0 = (0.2 - Abulk0) * s;
    }
    if (value_of(Abulk) < 0.1) {
      V s = 1.0 / (3.0 - 20.0 * Abulk);
      Abulk = (0.2 - Abulk) * s;
    }
    V k2 = d.keta * Vbseff;
    V f;
    if (value_of(k2) >= -0.9) {
      f = 1.0 / (1.0 + k2);
    } else {
      V s = 1.0 / (0.8 + k2);
      f = (17.0 + 20.0 * k2) * s;
    }
    Abulk *= f;
    Abulk0 *= f;
  }

  // Mobility (mobmod 0)
  V ueff;
  {
    V t0 = Vgsteff + Vth + Vth;
    V t2 = d.ua + d.uc * Vbseff;
    V t3 = t0 / d.toxe;
    V t6 = d.ud / t3 / t3 * Vth * Vth;
    V t5 = t3 * (t2 + d.ub * t3) + t6;
    V denomi;
    if (value_of(t5) >= -0.8) {
      denomi = 1.0 + t5;
    } else {
      V s = 1.0 / (7.0 + 10.0 * t5);
      denomi = (0.6 + t5) * s;
    }
    ueff = d.u0temp / denomi;
  }

  // Saturation voltage
  const V WVCox = Weff * d.vsattemp * d.coxe;
  const V WVCoxRds = WVCox * Rds;
  const V Esat = 2.0 * d.vsattemp / ueff;
  V EsatL = Esat * Leff;
  V Lambda;
  {
    double a1 = value_of(d.a1);
    if (a1 == 0.0) {
      Lambda = lift<V>(d.a2);
    } else if (a1 > 0.0) {
      T t0 = 1.0 - d.a2;
      V t1 = t0 - d.a1 * Vgsteff - 0.0001;
      V t2 = sqrt(t1 * t1 + 0.0004 * t0);
      Lambda = d.a2 + t0 - 0.5 * (t1 + t2);
    } else {
      V t1 = d.a2 + d.a1 * Vgsteff - 0.0001;
      V t2 = sqrt(t1 * t1 + 0.0004 * d.a2);
      Lambda = 0.5 * (t1 + t2);
    }
  }
  const V Vgst2Vtm = Vgsteff + 2.0 * vtm;
  V Vdsat;
  if (value_of(Rds) == 0.0 && value_of(Lambda) == 1.0) {
    V t0 = 1.0 / (Abulk * EsatL + Vgst2Vtm);
    Vdsat = EsatL * Vgst2Vtm * t0;
  } else {
    V t9 = Abulk * WVCoxRds;
    V t7 = Vgst2Vtm * t9;
    V t6 = Vgst2Vtm * WVCoxRds;
    V t0 = 2.0 * Abulk * (t9 - 1.0 + 1.0 / Lambda);
    V t1 = Vgst2Vtm * (2.0 / Lambda - 1.0) + Abulk * EsatL + 3.0 * t7;
    V t2 = Vgst2Vtm * (EsatL + 2.0 * t6);
    V t3 = sqrt(t1 * t1 - 2.0 * t0 * t2);
    Vdsat = (t1 - t3) / t0;
  }
  out.vdsat = Vdsat;

  // Effective drain-source voltage
  V Vdseff;
  {
    V t1 = Vdsat - Vds - d.delta;
    V t2 = sqrt(t1 * t1 + 4.0 * d.delta * Vdsat);
    if (value_of(t1) >= 0.0) {
      Vdseff = Vdsat - 0.5 * (t1 + t2);
    } else {
      V t4 = (2.0 * d.delta) / (t2 - t1);
      Vdseff = Vdsat * (1.0 - t4);
    }
    if (value_of(Vds) == 0.0) Vdseff = along_vds(Vdseff, Vds, vgs, vbs);
    if (value_of(Vdseff) > value_of(Vds)) Vdseff = Vds;
  }
  const V diffVds = Vds - Vdseff;
  out.vdseff = Vdseff;

  // Velocity overshoot
  if (d.lambda_on) {
    V t1 = Leff * ueff;
    V t2 = d.lambda / t1;
    V t5 = 1.0 / (Esat * d.litl);
    V t6 = 1.0 + diffVds * t5;
    V t7 = 2.0 / (t6 * t6 + 1.0);
    V t8 = 1.0 - t7;
    V t10 = 1.0 + t2 * t8;
    EsatL *= t10;
  }

  // Vasat
  V Vasat;
  {
    V tmp4 = 1.0 - 0.5 * Abulk * Vdsat / Vgst2Vtm;
    V t9 = WVCoxRds * Vgsteff;
    V t0 = EsatL + Vdsat + 2.0 * t9 * tmp4;
    V s9 = WVCoxRds * Abulk;
    V t1 = 2.0 / Lambda - 1.0 + s9;
    Vasat = t0 / t1;
  }

  // Linear-region current with the charge centroid of the inversion layer
  V Idl, Coxeff_iv, CoxeffWovL;
  {
    V t0 = (Vgsteff + d.vtfbphi2) / (2.0e8 * d.toxp);
    V tmp3 = exp(0.7 * log(t0));
    V t1 = 1.0 + tmp3;
    V Tcen = 1.9e-9 / t1;
    Coxeff_iv = kEpsSi * d.coxp / (kEpsSi + d.coxp * Tcen);
    CoxeffWovL = Coxeff_iv * Weff / Leff;
    V beta = ueff * CoxeffWovL;
    V abov = Abulk / Vgst2Vtm;
    V s0 = 1.0 - 0.5 * Vdseff * abov;
    V fgche1 = Vgsteff * s0;
    V t9 = Vdseff / EsatL;
    V fgche2 = 1.0 + t9;
    V gche = beta * fgche1 / fgche2;
    V g0 = 1.0 + gche * Rds;
    Idl = gche / g0;
  }

  // Pocket implant degradation
  V FP = constant<V>(1.0);
  if (value_of(d.fprout) > 0.0) {
    V t9 = d.fprout * sqrt(Leff) / Vgst2Vtm;
    FP = 1.0 / (1.0 + t9);
  }

  V PvagTerm;
  {
    V t8 = d.pvag / EsatL;
    V t9 = t8 * Vgsteff;
    if (value_of(t9) > -0.9) {
      PvagTerm = 1.0 + t9;
    } else {
      V t4 = 1.0 / (17.0 + 20.0 * t9);
      PvagTerm = (0.8 + t9) * t4;
    }
  }

  // Channel length modulation
  V VACLM, Cclm;
  if (value_of(d.pclm) > kMinExp && value_of(diffVds) > 1.0e-10) {
    V t0 = 1.0 + Rds * Idl;
    V t2 = Vdsat / Esat;
    V t1 = Leff + t2;
    Cclm = FP * PvagTerm * t0 * t1 / (d.pclm * d.litl);
    VACLM = Cclm * diffVds;
  } else {
    VACLM = Cclm = constant<V>(kMaxExp);
  }

  // Drain-induced barrier lowering
  V VADIBL;
  if (value_of(d.theta_rout) > kMinExp) {
    V t8 = Abulk * Vdsat;
    V t0 = Vgst2Vtm * t8;
    V t1 = Vgst2Vtm + t8;
    VADIBL = (Vgst2Vtm - t0 / t1) / d.theta_rout;
    V t7 = d.pdiblb * Vbseff;
    if (value_of(t7) >= -0.9) {
      VADIBL *= 1.0 / (1.0 + t7);
    } else {
      V t4 = 1.0 / (0.8 + t7);
      VADIBL *= (17.0 + 20.0 * t7) * t4;
    }
    VADIBL *= PvagTerm;
  } else {
    VADIBL = constant<V>(kMaxExp);
  }

  const V Va = Vasat + VACLM;

  // Drain-induced threshold shift
  V VADITS;
  {
    V t0 = d.pditsd * Vds;
    V t1 = value_of(t0) > kExpThreshold ? constant<V>(kMaxExp) : V(exp(t0));
    if (value_of(d.pdits) > kMinExp) {
      T t2 = 1.0 + d.pditsl * Leff;
      VADITS = (1.0 + t2 * t1) / d.pdits;
      VADITS *= FP;
    } else {
      VADITS = constant<V>(kMaxExp);
    }
  }

  // Substrate current induced body effect
  V VASCBE;
  if (value_of(d.pscbe2) > 0.0) {
    if (value_of(diffVds) > value_of(d.pscbe1 * d.litl / kExpThreshold)) {
      V t0 = d.pscbe1 * d.litl / diffVds;
      VASCBE = Leff * exp(t0) / d.pscbe2;
    } else {
      VASCBE = lift<V>(kMaxExp * Leff / d.pscbe2);
    }
  } else {
    VASCBE = constant<V>(kMaxExp);
  }

  V Idsa = Idl * (1.0 + diffVds / VADIBL);
  Idsa *= 1.0 + diffVds / VADITS;
  Idsa *= 1.0 + log(Va / Vasat) / Cclm;

  // Substrate current
  V Isub = constant<V>(0.0);
  {
    T tmp = d.alpha0 + d.alpha1 * Leff;
    if (!(value_of(tmp) <= 0.0 || value_of(d.beta0) <= 0.0)) {
      T t2 = tmp / Leff;
      V t1;
      if (value_of(diffVds) > value_of(d.beta0) / kExpThreshold) {
        V t0 = -d.beta0 / diffVds;
        t1 = t2 * diffVds * exp(t0);
      } else {
        t1 = (t2 * kMinExp) * diffVds;
      }
      Isub = t1 * (Idsa * Vdseff);
    }
  }
  out.csub = Isub;

  const V Ids = Idsa * (1.0 + diffVds / VASCBE);
  V cdrain = Ids * Vdseff;

  // Source-end velocity limit
  if (d.vtl_on) {
    V t12 = 1.0 / Leff / CoxeffWovL;
    V t11 = t12 / Vgsteff;
    V vs = cdrain * t11;
    const double t0 = 6.0;  // 2 * MM
    V t1 = vs / (d.vtl * d.tfactor);
    if (value_of(t1) > 0.0) {
      V t2 = 1.0 + exp(t0 * log(t1));
      V fsevl = 1.0 / exp(log(t2) / t0);
      cdrain *= fsevl;
    }
  }
  out.cd = cdrain;

  // GIDL and GISL
  {
    T t0 = 3.0 * d.toxe;
    auto gate_leak = [&](const V& t1, const V& vb_side) {
      if (value_of(d.agidl) <= 0.0 || value_of(d.bgidl) <= 0.0 || value_of(t1) <= 0.0 ||
          value_of(d.cgidl) <= 0.0 || value_of(vb_side) > 0.0) {
        return constant<V>(0.0);
      }
      V t2 = d.bgidl / t1;
      V i;
      if (value_of(t2) < 100.0) {
        i = d.agidl * d.weff_cj * t1 * exp(-t2);
      } else {
        i = (d.agidl * d.weff_cj * 3.720075976e-44) * t1;
      }
      V t4 = vb_side * vb_side;
      V t5 = -vb_side * t4;
      V t6 = d.cgidl + t5;
      V t7 = t5 / t6;
      return V(i * t7);
    };
    out.igidl = gate_leak(V((vds - vgs_eff - d.egidl) / t0), vbd);
    out.igisl = gate_leak(V((-vds - vgd_eff - d.egidl) / t0), vbs);
  }

  // Inversion charge for the thermal noise model (tnoimod 0), as bsim4v5 reports it
  {
    V abulk = Abulk0 * d.abulk_cv_factor;
    V vdseff = vdseff_cv(Vgsteff / abulk, Vds);
    V q0 = abulk * vdseff;
    V q1 = 12.0 * (Vgsteff - 0.5 * q0 + 1.0e-20);
    V q2 = vdseff / q1;
    V q3 = q0 * q2;
    out.qinv = Coxeff_iv * d.weff_cv * d.leff_cv * (Vgsteff - 0.5 * q0 + abulk * q3);
  }

  // Intrinsic charges, capmod 2 (charge-thickness model)
  {
    const V VbseffCV = value_of(Vbseff) < 0.0 ? Vbseff : V(d.phi - Phis);
    const T CoxWL = d.coxe * d.weff_cv * d.leff_cv;

    V noff = n * d.noff;
    V t0n = vtm * noff;
    V vgstnvt = (Vgst - d.voffcv) / t0n;
    V VgsteffCV;
    if (value_of(vgstnvt) > kExpThreshold) {
      VgsteffCV = Vgst - d.voffcv;
    } else if (value_of(vgstnvt) < -kExpThreshold) {
      VgsteffCV = t0n * log(1.0 + kMinExp);
    } else {
      VgsteffCV = t0n * log(1.0 + exp(vgstnvt));
    }

    V v3 = d.vfbzb - Vgs_eff + VbseffCV - kDelta3;
    V t0 = value_of(d.vfbzb) <= 0.0 ? V(sqrt(v3 * v3 - 4.0 * kDelta3 * d.vfbzb))
                                     : V(sqrt(v3 * v3 + 4.0 * kDelta3 * d.vfbzb));
    V Vfbeff = d.vfbzb - 0.5 * (v3 + t0);

    const T Cox = d.coxp;
    T Tox = 1.0e8 * d.toxp;
    V tq = (Vgs_eff - VbseffCV - d.vfbzb) / Tox;
    V tmp = tq * d.acde;
    V Tcen;
    if (-kExpThreshold < value_of(tmp) && value_of(tmp) < kExpThreshold) {
      Tcen = d.ldeb * exp(tmp);
    } else if (value_of(tmp) <= -kExpThreshold) {
      Tcen = lift<V>(d.ldeb * kMinExp);
    } else {
      Tcen = lift<V>(d.ldeb * kMaxExp);
    }
    T link = 1.0e-3 * d.toxp;
    V w3 = d.ldeb - Tcen - link;
    V w4 = sqrt(w3 * w3 + 4.0 * link * d.ldeb);
    Tcen = d.ldeb - 0.5 * (w3 + w4);
    V Ccen = kEpsSi / Tcen;
    V c2 = Cox / (Cox + Ccen);
    V Coxeff = c2 * Ccen;
    V CoxWLcen = CoxWL * Coxeff / d.coxe;

    V Qac0 = CoxWLcen * (Vfbeff - d.vfbzb);

    T h0 = 0.5 * d.k1ox;
    V h3 = Vgs_eff - Vfbeff - VbseffCV - VgsteffCV;
    V h1;
    if (value_of(d.k1ox) == 0.0) {
      h1 = constant<V>(0.0);
    } else if (value_of(h3) < 0.0) {
      h1 = h0 + h3 / d.k1ox;
    } else {
      h1 = sqrt(h0 * h0 + h3);
    }
    V Qsub0 = CoxWLcen * d.k1ox * (h1 - h0);

    T denomi, p0;
    if (value_of(d.k1ox) <= 0.0) {
      denomi = 0.25 * d.moin * vtm;
      p0 = 0.5 * d.sqrt_phi;
    } else {
      denomi = d.moin * vtm * d.k1ox * d.k1ox;
      p0 = d.k1ox * d.sqrt_phi;
    }
    V p1 = 2.0 * p0 + VgsteffCV;
    V DeltaPhi = vtm * log(1.0 + p1 * VgsteffCV / denomi);

    V g0 = VgsteffCV - DeltaPhi - 0.001;
    V g1 = sqrt(g0 * g0 + VgsteffCV * 0.004);
    V VgDP = 0.5 * (g0 + g1);

    Tox += Tox;
    V r0 = (VgsteffCV + d.vtfbphi2) / Tox;
    V rt = exp(0.7 * log(r0));
    V r1 = 1.0 + rt;
    Tcen = 1.9e-9 / r1;
    Ccen = kEpsSi / Tcen;
    V c0 = Cox / (Cox + Ccen);
    Coxeff = c0 * Ccen;
    CoxWLcen = CoxWL * Coxeff / d.coxe;

    T AbulkCV_factor = d.abulk_cv_factor;
    V AbulkCV = Abulk0 * AbulkCV_factor;
    V VdseffCV = vdseff_cv(VgDP / AbulkCV, Vds);

    V q0 = AbulkCV * VdseffCV;
    V q1 = VgDP;
    V q2 = 12.0 * (q1 - 0.5 * q0 + 1.0e-20);
    V q3 = q0 / q2;
    V qgate = CoxWLcen * (q1 - q0 * (0.5 - q3));
    V q7 = 1.0 - AbulkCV;
    V qbulk = CoxWLcen * q7 * (0.5 * VdseffCV - q0 * VdseffCV / q2);

    V qsrc;
    if (d.xpart_mode == 0) {
      qsrc = -CoxWLcen * (q1 / 2.0 + q0 / 4.0 - 0.5 * q0 * q0 / q2);
    } else if (d.xpart_mode == 1) {
      V r2 = q2 / 12.0;
      V r3 = 0.5 * CoxWLcen / (r2 * r2);
      V r4 = q1 * (2.0 * q0 * q0 / 3.0 + q1 * (q1 - 4.0 * q0 / 3.0)) - 2.0 * q0 * q0 * q0 / 15.0;
      qsrc = -r3 * r4;
    } else {
      qsrc = -0.5 * qgate;
    }

    qgate += Qac0 + Qsub0 - qbulk;
    qbulk -= (Qac0 + Qsub0);
    V qdrn = -(qgate + qbulk + qsrc);

    out.qgate = qgate;
    out.qbulk = qbulk;
    out.qdrn = qdrn;
    out.qsrc = -(qgate + qbulk + qdrn);
  }

  // Junction and overlap charges
  out.qbs = source_junction_charge(d, vbs);
  out.qbd = drain_junction_charge(d, vbd);
  out.qgdo = drain_overlap_charge(d, vgd);
  out.qgso = source_overlap_charge(d, vgs);
  out.qgb = d.cgbo * vgb;
  return out;
}

// Terminal currents and charges, true signs, from the parts
template <typename V>
Result<V> assemble(const Parts<V>& p, double type) {
  Result<V> r;
  // Currents into each terminal; the junction current cbd flows from body to drain
  V id, is;
  if (p.mode > 0) {
    id = p.cd + p.csub + p.igidl - p.cbd;
    is = -p.cd + p.igisl - p.cbs;
  } else {
    id = -p.cd + p.igidl - p.cbd;
    is = p.cd + p.csub + p.igisl - p.cbs;
  }
  V ib = p.cbd + p.cbs - p.csub - p.igidl - p.igisl;
  r.id = type * id;
  r.is = type * is;
  r.ib = type * ib;
  r.ig = 0.0 * r.id;

  // Intrinsic charges map back to the terminals when source and drain were exchanged
  V qgate = p.qgate + p.qgdo + p.qgso + p.qgb;
  V qbulk = p.qbulk - p.qgb;
  V qdrn, qsrc;
  if (p.mode > 0) {
    qdrn = p.qdrn - p.qgdo;
    qsrc = -(qgate + qbulk + qdrn);
  } else {
    qsrc = p.qdrn - p.qgso;
    qdrn = -(qgate + qbulk + qsrc);
  }
  r.qg = type * qgate;
  r.qd = type * (qdrn - p.qbd);
  r.qs = type * (qsrc - p.qbs);
  r.qb = type * (qbulk + p.qbd + p.qbs);

  r.vth = p.von;
  r.vdsat = p.vdsat;
  r.vgsteff = p.vgsteff;
  r.vdseff = p.vdseff;
  return r;
}

}  // namespace detail

template <typename T>
Device<T> prepare(Kind kind, const T* values, const Instance& instance, double temp_c) {
  using namespace detail;
  using P::Index;
  Device<T> d;
  d.kind = kind;
  const double type = kind == Kind::nfet ? 1.0 : -1.0;
  d.type = type;

  auto has = [&](Index i) { return given(values[i]); };
  auto get = [&](Index i, const T& fallback) -> T { return has(i) ? values[i] : fallback; };
  auto num = [&](Index i, double fallback) -> T { return has(i) ? values[i] : constant<T>(fallback); };

  if (!(instance.l > 0.0) || !(instance.w > 0.0)) throw std::invalid_argument("bsim4: instance needs l > 0 and w > 0");
  const double nf = 1.0;

  // Model defaults (setup)
  T toxe = num(P::toxe, 3.0e-9);
  T toxp = get(P::toxp, toxe);
  T toxm = get(P::toxm, toxe);
  const T dtox = num(P::dtox, 0.0);
  const T epsrox = num(P::epsrox, 3.9);
  const T cf = get(P::cf, T(2.0 * epsrox * kEps0 / kPi * log(1.0 + 0.4e-6 / toxe)));

  const T xj = num(P::xj, 0.15e-6);
  const T lint = num(P::lint, 0.0), ll = num(P::ll, 0.0), lln = num(P::lln, 1.0);
  const T lw = num(P::lw, 0.0), lwn = num(P::lwn, 1.0), lwl = num(P::lwl, 0.0);
  const T llc = get(P::llc, ll), lwc = get(P::lwc, lw), lwlc = get(P::lwlc, lwl);
  const T wint = num(P::wint, 0.0), wl = num(P::wl, 0.0), wln = num(P::wln, 1.0);
  const T ww = num(P::ww, 0.0), wwn = num(P::wwn, 1.0), wwl = num(P::wwl, 0.0);
  const T wlc = get(P::wlc, wl), wwc = get(P::wwc, ww), wwlc = get(P::wwlc, wwl);
  const T dwc = get(P::dwc, wint);
  const T dlc = get(P::dlc, lint);
  const T dwj = get(P::dwj, dwc);
  const T xl = num(P::xl, 0.0), xw = num(P::xw, 0.0);
  const T cgsl = num(P::cgsl, 0.0), cgdl = num(P::cgdl, 0.0);

  // Temperature code: oxide thicknesses and capacitances
  if (has(P::toxe) && has(P::toxp) && has(P::dtox) && value_of(toxe) != value_of(toxp + dtox)) {
    // bsim4v5 warns and ignores dtox
  } else if (has(P::toxe) && !has(P::toxp)) {
    toxp = toxe - dtox;
  } else if (!has(P::toxe) && has(P::toxp)) {
    toxe = toxp + dtox;
  }
  const T coxe = epsrox * kEps0 / toxe;
  const T coxp = epsrox * kEps0 / toxp;

  T cgdo_m, cgso_m;
  if (has(P::cgdo)) {
    cgdo_m = values[P::cgdo];
  } else if (has(P::dlc) && value_of(dlc) > 0.0) {
    cgdo_m = dlc * coxe - cgdl;
  } else {
    cgdo_m = 0.6 * xj * coxe;
  }
  if (has(P::cgso)) {
    cgso_m = values[P::cgso];
  } else if (has(P::dlc) && value_of(dlc) > 0.0) {
    cgso_m = dlc * coxe - cgsl;
  } else {
    cgso_m = 0.6 * xj * coxe;
  }
  const T cgbo_m = get(P::cgbo, T(2.0 * dwc * coxe));

  const double temp = temp_c + kCtoK;
  const T tnom = num(P::tnom, 27.0) + kCtoK;
  const T TRatio = temp / tnom;
  const T vtm0 = kKboQ * tnom;
  const T Eg0 = 1.16 - 7.02e-4 * tnom * tnom / (tnom + 1108.0);
  const T ni = 1.45e10 * (tnom / 300.15) * sqrt(tnom / 300.15) * exp(21.5565981 - Eg0 / (2.0 * vtm0));
  const double vtm = kKboQ * temp;
  const double Eg = 1.16 - 7.02e-4 * temp * temp / (temp + 1108.0);
  d.temp = temp;
  d.vtm = vtm;
  d.vtm0 = vtm0;
  const T factor1 = sqrt(kEpsSi / (epsrox * kEps0) * toxe);

  // Junction parameters; drain takes the source's value unless given
  const T jss = num(P::jss, 1.0e-4), jsws = num(P::jsws, 0.0), jswgs = num(P::jswgs, 0.0);
  const T jsd = get(P::jsd, jss), jswd = get(P::jswd, jsws), jswgd = get(P::jswgd, jswgs);
  const T njs = num(P::njs, 1.0), njd = get(P::njd, njs);
  const T xtis = num(P::xtis, 3.0), xtid = get(P::xtid, xtis);
  const T cjs = num(P::cjs, 5.0e-4), cjd = get(P::cjd, cjs);
  const T cjsws = num(P::cjsws, 5.0e-10), cjswd = get(P::cjswd, cjsws);
  const T cjswgs = get(P::cjswgs, cjsws), cjswgd = get(P::cjswgd, cjswgs);
  T pbs = num(P::pbs, 1.0), pbd = get(P::pbd, pbs);
  T pbsws = num(P::pbsws, 1.0), pbswd = get(P::pbswd, pbsws);
  T pbswgs = get(P::pbswgs, pbsws), pbswgd = get(P::pbswgd, pbswgs);
  T mjs = num(P::mjs, 0.5), mjd = get(P::mjd, mjs);
  T mjsws = num(P::mjsws, 0.33), mjswd = get(P::mjswd, mjsws);
  T mjswgs = get(P::mjswgs, mjsws), mjswgd = get(P::mjswgd, mjswgs);
  T ijthsfwd = num(P::ijthsfwd, 0.1), ijthdfwd = get(P::ijthdfwd, ijthsfwd);
  const T tpb = num(P::tpb, 0.0), tcj = num(P::tcj, 0.0), tpbsw = num(P::tpbsw, 0.0);
  const T tcjsw = num(P::tcjsw, 0.0), tpbswg = num(P::tpbswg, 0.0), tcjswg = num(P::tcjswg, 0.0);

  // Clamps of the temperature code and of the parameter check
  auto at_least = [](T& x, double low) {
    if (value_of(x) < low) x = constant<T>(low);
  };
  at_least(pbs, 0.1);
  at_least(pbsws, 0.1);
  at_least(pbswgs, 0.1);
  at_least(pbd, 0.1);
  at_least(pbswd, 0.1);
  at_least(pbswgd, 0.1);
  if (value_of(ijthdfwd) <= 0.0) ijthdfwd = constant<T>(0.1);
  if (value_of(ijthsfwd) <= 0.0) ijthsfwd = constant<T>(0.1);
  auto at_most = [](T& x, double high) {
    if (value_of(x) >= high) x = constant<T>(high);
  };
  at_most(mjs, 0.99);
  at_most(mjsws, 0.99);
  at_most(mjswgs, 0.99);
  at_most(mjd, 0.99);
  at_most(mjswd, 0.99);
  at_most(mjswgd, 0.99);

  // Saturation current densities at temperature
  T js_t = jss, jsws_t = jsws, jswgs_t = jswgs, jd_t = jsd, jswd_t = jswd, jswgd_t = jswgd;
  if (temp != value_of(tnom)) {
    T t0 = Eg0 / vtm0 - Eg / vtm;
    T t1 = log(temp / tnom);
    T t3 = exp((t0 + xtis * t1) / njs);
    js_t = jss * t3;
    jsws_t = jsws * t3;
    jswgs_t = jswgs * t3;
    T u3 = exp((t0 + xtid * t1) / njd);
    jd_t = jsd * u3;
    jswd_t = jswd * u3;
    jswgd_t = jswgd * u3;
  }
  at_least(js_t, 0.0);
  at_least(jsws_t, 0.0);
  at_least(jswgs_t, 0.0);
  at_least(jd_t, 0.0);
  at_least(jswd_t, 0.0);
  at_least(jswgd_t, 0.0);

  // Junction capacitances and potentials at temperature
  const T delTemp = temp - tnom;
  T cjs_t, cjd_t, cjsws_t, cjswd_t, cjswgs_t, cjswgd_t;
  {
    auto scale = [&](const T& tc, const T& cs, const T& cd, T& out_s, T& out_d) {
      T t0 = tc * delTemp;
      if (value_of(t0) >= -1.0) {
        out_s = cs * (1.0 + t0);
        out_d = cd * (1.0 + t0);
      } else {
        out_s = value_of(cs) > 0.0 ? constant<T>(0.0) : cs * (1.0 + t0);
        out_d = value_of(cd) > 0.0 ? constant<T>(0.0) : cd * (1.0 + t0);
      }
    };
    scale(tcj, cjs, cjd, cjs_t, cjd_t);
    scale(tcjsw, cjsws, cjswd, cjsws_t, cjswd_t);
    scale(tcjswg, cjswgs, cjswgd, cjswgs_t, cjswgd_t);
  }
  T phibs = pbs - tpb * delTemp;
  if (value_of(phibs) < 0.01) phibs = constant<T>(0.01);
  T phibd = pbd - tpb * delTemp;
  if (value_of(phibd) < 0.01) phibd = constant<T>(0.01);
  T phibsws = pbsws - tpbsw * delTemp;
  if (value_of(phibsws) <= 0.01) phibsws = constant<T>(0.01);
  T phibswd = pbswd - tpbsw * delTemp;
  if (value_of(phibswd) <= 0.01) phibswd = constant<T>(0.01);
  T phibswgs = pbswgs - tpbswg * delTemp;
  if (value_of(phibswgs) <= 0.01) phibswgs = constant<T>(0.01);
  T phibswgd = pbswgd - tpbswg * delTemp;
  if (value_of(phibswgd) <= 0.01) phibswgd = constant<T>(0.01);

  // Effective geometry
  const T Lnew_t = instance.l + xl;
  const T Wnew = instance.w / nf + xw;
  T leff, weff, leff_cv, weff_cv, weff_cj;
  {
    T t0 = pow(Lnew_t, lln);
    T t1 = pow(Wnew, lwn);
    T dl = lint + ll / t0 + lw / t1 + lwl / (t0 * t1);
    T dlc_eff = dlc + llc / t0 + lwc / t1 + lwlc / (t0 * t1);
    T t2 = pow(Lnew_t, wln);
    T t3 = pow(Wnew, wwn);
    T dw = wint + wl / t2 + ww / t3 + wwl / (t2 * t3);
    T tmp2 = wlc / t2 + wwc / t3 + wwlc / (t2 * t3);
    T dwc_eff = dwc + tmp2;
    T dwj_eff = dwj + tmp2;
    leff = Lnew_t - 2.0 * dl;
    weff = Wnew - 2.0 * dw;
    leff_cv = Lnew_t - 2.0 * dlc_eff;
    weff_cv = Wnew - 2.0 * dwc_eff;
    weff_cj = Wnew - 2.0 * dwj_eff;
  }
  if (!(value_of(leff) > 0.0)) throw std::invalid_argument("bsim4: effective channel length <= 0");
  if (!(value_of(weff) > 0.0)) throw std::invalid_argument("bsim4: effective channel width <= 0");
  if (!(value_of(leff_cv) > 0.0)) throw std::invalid_argument("bsim4: effective channel length for C-V <= 0");
  if (!(value_of(weff_cv) > 0.0)) throw std::invalid_argument("bsim4: effective channel width for C-V <= 0");
  if (!(value_of(weff_cj) > 0.0)) throw std::invalid_argument("bsim4: effective width for junctions <= 0");
  d.leff = leff;
  d.weff = weff;
  d.leff_cv = leff_cv;
  d.weff_cv = weff_cv;
  d.weff_cj = weff_cj;
  // binunit scales only the binned (l, w, p) parameters, of which the table has none

  // Size-dependent parameters; with no binning each equals its model value
  const T clc = num(P::clc, 0.1e-6), cle = num(P::cle, 0.6);
  d.abulk_cv_factor = 1.0 + pow(clc / leff_cv, cle);

  const T T0r = TRatio - 1.0;
  const T wr = num(P::wr, 1.0);
  const T PowWeffWr = pow(weff_cj * 1.0e6, wr) * nf;
  d.ua = num(P::ua, 1.0e-9) + num(P::ua1, 1.0e-9) * T0r;
  d.ub = num(P::ub, 1.0e-19) + num(P::ub1, -1.0e-18) * T0r;
  d.uc = num(P::uc, -0.0465e-9) + num(P::uc1, -0.056e-9) * T0r;
  d.ud = num(P::ud, 1.0e14) + num(P::ud1, 0.0) * T0r;
  const T vsat = num(P::vsat, 8.0e4);
  d.vsattemp = vsat - num(P::at, 3.3e4) * T0r;
  const T t10 = num(P::prt, 0.0) * T0r;
  T rdsw = num(P::rdsw, 200.0);
  T rds0 = (rdsw + t10) * nf / PowWeffWr;
  T rdswmin = (num(P::rdswmin, 0.0) + t10) * nf / PowWeffWr;

  T u0 = num(P::u0, kind == Kind::nfet ? 0.067 : 0.025);
  if (value_of(u0) > 1.0) u0 = u0 / 1.0e4;
  const T up = num(P::up, 0.0), lp = num(P::lp, 1.0e-8);
  d.u0temp = u0 * (1.0 - up * exp(-leff / lp)) * pow(TRatio, num(P::ute, -1.5));

  const T voff = num(P::voff, -0.08) * (1.0 + num(P::tvoff, 0.0) * delTemp);

  d.vtl_on = has(P::vtl) && value_of(values[P::vtl]) > 0.0;
  d.vtl = d.vtl_on ? values[P::vtl] : constant<T>(2.0e5);
  if (d.vtl_on) {
    T lc = num(P::lc, 5.0e-9);
    if (value_of(lc) < 0.0) lc = constant<T>(0.0);
    T xn = num(P::xn, 3.0);
    T t0 = leff / (xn * leff + lc);
    d.tfactor = (1.0 - t0) / (1.0 + t0);
  }
  d.lambda_on = has(P::lambda) && value_of(values[P::lambda]) > 0.0;
  d.lambda = d.lambda_on ? values[P::lambda] : constant<T>(0.0);

  d.cgdo = (cgdo_m + cf) * weff_cv;
  d.cgso = (cgso_m + cf) * weff_cv;
  d.cgbo = cgbo_m * leff_cv * nf;

  T ndep = num(P::ndep, 1.7e17);
  if (!has(P::ndep) && has(P::gamma1)) {
    T t0 = values[P::gamma1] * coxe;
    ndep = 3.01248e22 * t0 * t0;
  }
  const T nsub = num(P::nsub, 6.0e16);
  const T nsd = num(P::nsd, 1.0e20);
  const T phin = num(P::phin, 0.0);
  const T phi = vtm0 * log(ndep / ni) + phin + 0.4;
  const T sqrt_phi = sqrt(phi);
  const T xdep0 = sqrt(2.0 * kEpsSi / (kCharge * ndep * 1.0e6)) * sqrt_phi;
  d.phi = phi;
  d.sqrt_phi = sqrt_phi;
  d.xdep0 = xdep0;
  d.litl = sqrt(3.0 * xj * toxe);
  d.vbi = vtm0 * log(nsd * ndep / (ni * ni));
  d.cdep0 = sqrt(kCharge * kEpsSi * ndep * 1.0e6 / 2.0 / phi);
  d.mstar = 0.5 + atan(num(P::minv, 0.0)) / kPi;
  d.voffcbn = voff + num(P::voffl, 0.0) / leff;
  d.ldeb = sqrt(kEpsSi * vtm0 / (kCharge * ndep * 1.0e6)) / 3.0;
  d.acde = num(P::acde, 1.0) * pow(ndep / 2.0e16, -0.25);

  // k1 and k2, given or from the doping profile
  T k1, k2;
  T vbm = num(P::vbm, -3.0);
  if (has(P::k1) || has(P::k2)) {
    k1 = num(P::k1, 0.53);
    k2 = num(P::k2, -0.0186);
  } else {
    const T xt = num(P::xt, 1.55e-7);
    T vbx = get(P::vbx, T(phi - 7.7348e-4 * ndep * xt * xt));
    if (value_of(vbx) > 0.0) vbx = -vbx;
    if (value_of(vbm) > 0.0) vbm = -vbm;
    T gamma1 = get(P::gamma1, T(5.753e-12 * sqrt(ndep) / coxe));
    T gamma2 = get(P::gamma2, T(5.753e-12 * sqrt(nsub) / coxe));
    T t0 = gamma1 - gamma2;
    T t1 = sqrt(phi - vbx) - sqrt_phi;
    T t2 = sqrt(phi * (phi - vbm)) - phi;
    k2 = t0 * t1 / (2.0 * t2 + vbm);
    k1 = gamma2 - 2.0 * k2 * sqrt(phi - vbm);
  }

  T vfb, vth0;
  if (has(P::vfb)) {
    vfb = values[P::vfb];
  } else if (has(P::vth0)) {
    vfb = type * values[P::vth0] - phi - k1 * sqrt_phi;
  } else {
    vfb = constant<T>(-1.0);
  }
  if (has(P::vth0)) {
    vth0 = values[P::vth0];
  } else {
    vth0 = type * (vfb + phi + k1 * sqrt_phi);
  }

  const T k1ox = k1 * toxe / toxm;
  d.k1 = k1;
  d.k1ox = k1ox;

  const T dsub = get(P::dsub, num(P::drout, 0.56));
  const T drout = num(P::drout, 0.56);
  {
    T tmp = sqrt(kEpsSi / (epsrox * kEps0) * toxe * xdep0);
    d.theta0vb0 = theta_shape(T(dsub * leff / tmp));
    T t5 = theta_shape(T(drout * leff / tmp));
    d.theta_rout = num(P::pdiblc1, 0.39) * t5 + num(P::pdiblc2, 0.0086);
  }

  d.dvt0 = num(P::dvt0, 2.2);
  d.dvt1 = num(P::dvt1, 0.53);
  d.dvt2 = num(P::dvt2, -0.032);
  d.dvt0w = num(P::dvt0w, 0.0);
  d.dvt1w = num(P::dvt1w, 5.3e6);
  d.dvt2w = num(P::dvt2w, -0.032);
  d.k3 = num(P::k3, 80.0);
  d.k3b = num(P::k3b, 0.0);
  d.w0 = num(P::w0, 2.5e-6);
  d.lpe0 = num(P::lpe0, 1.74e-7);
  d.lpeb = num(P::lpeb, 0.0);
  d.kt1 = num(P::kt1, -0.11);
  d.kt1l = num(P::kt1l, 0.0);
  d.kt2 = num(P::kt2, 0.022);
  d.factor1 = factor1;
  d.toxe = toxe;
  d.toxp = toxp;
  d.coxe = coxe;
  d.coxp = coxp;
  d.temp_ratio = temp / tnom - 1.0;

  T vfbzbfactor;
  {
    T tmp = sqrt(xdep0);
    T tmp1 = d.vbi - phi;
    T tmp2 = factor1 * tmp;
    T t8 = d.dvt0w * theta_shape(T(d.dvt1w * weff * leff / tmp2)) * tmp1;
    T t9 = d.dvt0 * theta_shape(T(d.dvt1 * leff / tmp2)) * tmp1;
    T t4 = toxe * phi / (weff + d.w0);
    T t0 = sqrt(1.0 + d.lpe0 / leff);
    T t3 = (d.kt1 + d.kt1l / leff) * (TRatio - 1.0);
    T t5 = k1ox * (t0 - 1.0) * sqrt_phi + t3;
    vfbzbfactor = -t8 - t9 + d.k3 * t4 + t5 - phi - k1 * sqrt_phi;
  }

  // Instance values: delvto moves vth0 and vfb
  vth0 = vth0 + instance.delvto;
  const T vfb_here = vfb + type * instance.delvto;
  d.vth0 = type * vth0;
  d.vfb = vfb_here;
  {
    T t3 = type * vth0 - vfb_here - phi;
    T t4 = 4.0 * t3;
    d.vtfbphi2 = value_of(t4) < 0.0 ? constant<T>(0.0) : t4;
  }
  T vbsc;
  if (value_of(k2) < 0.0) {
    T t0 = 0.5 * k1 / k2;
    vbsc = 0.9 * (phi - t0 * t0);
    if (value_of(vbsc) > -3.0) {
      vbsc = constant<T>(-3.0);
    } else if (value_of(vbsc) < -30.0) {
      vbsc = constant<T>(-30.0);
    }
  } else {
    vbsc = constant<T>(-30.0);
  }
  if (value_of(vbsc) > value_of(vbm)) vbsc = vbm;
  d.vbsc = vbsc;
  d.k2ox = k2 * toxe / toxm;
  d.vfbzb = vfbzbfactor + type * vth0;

  d.eta0 = num(P::eta0, 0.08);
  d.etab = num(P::etab, -0.07);
  d.nfactor = num(P::nfactor, 1.0);
  d.cdsc = num(P::cdsc, 2.4e-4);
  d.cdscb = num(P::cdscb, 0.0);
  d.cdscd = num(P::cdscd, 0.0);
  d.cit = num(P::cit, 0.0);
  d.dvtp0 = num(P::dvtp0, 0.0);
  d.dvtp1 = num(P::dvtp1, 0.0);
  d.ngate = num(P::ngate, 0.0);
  d.dwg = num(P::dwg, 0.0);
  d.dwb = num(P::dwb, 0.0);
  d.prwb = num(P::prwb, 0.0);
  d.xj = xj;
  d.a0 = num(P::a0, 1.0);
  d.ags = num(P::ags, 0.0);
  d.b0 = num(P::b0, 0.0);
  d.b1 = num(P::b1, 0.0);
  d.keta = num(P::keta, -0.047);
  d.delta = num(P::delta, 0.01);
  d.fprout = num(P::fprout, 0.0);
  d.pvag = num(P::pvag, 0.0);
  d.pclm = num(P::pclm, 1.3);
  d.pdiblb = num(P::pdiblcb, 0.0);
  d.pdits = num(P::pdits, 0.0);
  d.pditsd = num(P::pditsd, 0.0);
  d.pditsl = num(P::pditsl, 0.0);
  d.pscbe1 = num(P::pscbe1, 4.24e8);
  d.pscbe2 = num(P::pscbe2, 1.0e-5);
  d.alpha0 = num(P::alpha0, 0.0);
  d.alpha1 = num(P::alpha1, 0.0);
  d.beta0 = num(P::beta0, 0.0);
  d.agidl = num(P::agidl, 0.0);
  d.bgidl = num(P::bgidl, 2.3e9);
  d.cgidl = num(P::cgidl, 0.5);
  d.egidl = num(P::egidl, 0.8);
  d.noff = num(P::noff, 1.0);
  d.voffcv = num(P::voffcv, 0.0);
  d.moin = num(P::moin, 15.0);
  {
    double xpart = value_of(num(P::xpart, 0.0));
    if (xpart < 0.0) throw std::invalid_argument("bsim4: xpart < 0 turns the charges off, which luprox does not model");
    d.xpart_mode = xpart > 0.5 ? 0 : (xpart < 0.5 ? 1 : 2);
  }

  // Parameter check clamps (paramchk 1)
  T a1 = num(P::a1, 0.0), a2 = num(P::a2, 1.0);
  if (value_of(a2) < 0.01) {
    a2 = constant<T>(0.01);
  } else if (value_of(a2) > 1.0) {
    a2 = constant<T>(1.0);
    a1 = constant<T>(0.0);
  }
  d.a1 = a1;
  d.a2 = a2;
  T prwg = num(P::prwg, 1.0);
  if (value_of(prwg) < 0.0) prwg = constant<T>(0.0);
  d.prwg = prwg;
  if (value_of(rdsw) < 0.0) {
    rdsw = constant<T>(0.0);
    rds0 = constant<T>(0.0);
  }
  if (value_of(rds0) < 0.0) rds0 = constant<T>(0.0);
  if (value_of(rdswmin) < 0.0) rdswmin = constant<T>(0.0);
  d.rds0 = rds0;
  d.rdswmin = rdswmin;
  T ckappas = num(P::ckappas, 0.6);
  T ckappad = get(P::ckappad, ckappas);
  if (value_of(ckappas) < 0.02) ckappas = constant<T>(0.02);
  if (value_of(ckappad) < 0.02) ckappad = constant<T>(0.02);
  d.ckappas = ckappas;
  d.ckappad = ckappad;
  d.cgdl_w = weff_cv * cgdl;
  d.cgsl_w = weff_cv * cgsl;

  // Junction areas and perimeters (permod 1: the gate edge is not part of the perimeter)
  const T Aseff = constant<T>(instance.as);
  const T Adeff = constant<T>(instance.ad);
  const T Pseff = instance.ps - weff_cj * nf;
  const T Pdeff = instance.pd - weff_cj * nf;

  // Outer diffusion resistors (rdsmod 0): an inner node only with rsh > 0 and nrd or nrs > 0
  const T rsh = num(P::rsh, 0.0);
  d.drain_resistance = (value_of(rsh) > 0.0 && instance.nrd > 0.0) ? T(rsh * instance.nrd) : constant<T>(0.0);
  d.source_resistance = (value_of(rsh) > 0.0 && instance.nrs > 0.0) ? T(rsh * instance.nrs) : constant<T>(0.0);

  // Diode saturation currents and the forward limiting point (diomod 1)
  d.nvtms = vtm * njs;
  d.nvtmd = vtm * njd;
  auto sat_current = [&](const T& area, const T& perim, const T& ja, const T& jsw, const T& jswg) -> T {
    if (value_of(area) <= 0.0 && value_of(perim) <= 0.0) return constant<T>(1.0e-14);
    return area * ja + perim * jsw + weff_cj * nf * jswg;
  };
  d.source_sat = sat_current(Aseff, Pseff, js_t, jsws_t, jswgs_t);
  d.drain_sat = sat_current(Adeff, Pdeff, jd_t, jswd_t, jswgd_t);
  if (value_of(d.source_sat) > 0.0) {
    T tb = 1.0 + ijthsfwd / d.source_sat;
    T e = 0.5 * (tb + sqrt(tb * tb));
    d.vjsm_fwd = d.nvtms * log(e);
    d.ivjsm_fwd = d.source_sat * exp(d.vjsm_fwd / d.nvtms);
  }
  if (value_of(d.drain_sat) > 0.0) {
    T tb = 1.0 + ijthdfwd / d.drain_sat;
    T e = 0.5 * (tb + sqrt(tb * tb));
    d.vjdm_fwd = d.nvtmd * log(e);
    d.ivjdm_fwd = d.drain_sat * exp(d.vjdm_fwd / d.nvtmd);
  }

  // Trap-assisted tunnelling
  {
    const T jtss = num(P::jtss, 0.0), jtsd = get(P::jtsd, jtss);
    const T jtssws = num(P::jtssws, 0.0), jtsswd = get(P::jtsswd, jtssws);
    const T jtsswgs = num(P::jtsswgs, 0.0), jtsswgd = get(P::jtsswgd, jtsswgs);
    const T njts = num(P::njts, 20.0), njtssw = num(P::njtssw, 20.0), njtsswg = num(P::njtsswg, 20.0);
    const T xtss = num(P::xtss, 0.02), xtsd = get(P::xtsd, xtss);
    const T xtssws = num(P::xtssws, 0.02), xtsswd = get(P::xtsswd, xtssws);
    const T xtsswgs = num(P::xtsswgs, 0.02), xtsswgd = get(P::xtsswgd, xtsswgs);
    d.vtss = num(P::vtss, 10.0);
    d.vtsd = get(P::vtsd, d.vtss);
    d.vtssws = num(P::vtssws, 10.0);
    d.vtsswd = get(P::vtsswd, d.vtssws);
    d.vtsswgs = num(P::vtsswgs, 10.0);
    d.vtsswgd = get(P::vtsswgd, d.vtsswgs);
    T njtstemp = njts * (1.0 + num(P::tnjts, 0.0) * T0r);
    T njtsswtemp = njtssw * (1.0 + num(P::tnjtssw, 0.0) * T0r);
    T njtsswgtemp = njtsswg * (1.0 + num(P::tnjtsswg, 0.0) * T0r);
    d.nvtmrs = vtm0 * njtstemp;
    d.nvtmrssw = vtm0 * njtsswtemp;
    d.nvtmrsswg = vtm0 * njtsswgtemp;
    T t7 = Eg0 / vtm * T0r;
    T w = weff_cj * nf;
    d.s_rev_area = dexp(T(xtss * t7)) * Aseff * jtss;
    d.d_rev_area = dexp(T(xtsd * t7)) * Adeff * jtsd;
    d.s_rev_sw = dexp(T(xtssws * t7)) * Pseff * jtssws;
    d.d_rev_sw = dexp(T(xtsswd * t7)) * Pdeff * jtsswd;
    d.s_rev_swg = dexp(T(xtsswgs * t7)) * w * jtsswgs;
    d.d_rev_swg = dexp(T(xtsswgd * t7)) * w * jtsswgd;
  }

  // Junction capacitance
  d.czbd = cjd_t * Adeff;
  d.czbs = cjs_t * Aseff;
  d.czbdsw = cjswd_t * Pdeff;
  d.czbdswg = cjswgd_t * weff_cj * nf;
  d.czbssw = cjsws_t * Pseff;
  d.czbsswg = cjswgs_t * weff_cj * nf;
  d.mjs = mjs;
  d.mjsws = mjsws;
  d.mjswgs = mjswgs;
  d.mjd = mjd;
  d.mjswd = mjswd;
  d.mjswgd = mjswgd;
  d.phibs = phibs;
  d.phibsws = phibsws;
  d.phibswgs = phibswgs;
  d.phibd = phibd;
  d.phibswd = phibswd;
  d.phibswgd = phibswgd;

  return d;
}

template <typename T, typename V>
Result<V> evaluate(const Device<T>& device, const Bias<V>& bias) {
  return detail::assemble(detail::evaluate_parts(device, bias), device.type);
}

}  // namespace luprox::bsim4
