// BSIM4 v4.5 MOS model
#pragma once

#include <stdexcept>
#include <vector>

#include "model/bsim4_parameters.hpp"

namespace luprox::bsim4 {

// What an instance line gives, in metres, square metres and squares
struct Instance {
  double l = 0.0, w = 0.0;
  double ad = 0.0, as = 0.0;
  double pd = 0.0, ps = 0.0;
  double nrd = 1.0, nrs = 1.0;
  double delvto = 0.0;  // V
};

// Voltages of the inner drain, gate, inner source and body, with their true signs
template <typename V>
struct Bias {
  V vd, vg, vs, vb;
};

// Currents into each terminal and terminal charges, both types with true signs.
// vth, vdsat, vgsteff and vdseff are the values of ngspice's bsim4v5 at the bias, in its own
// frame: the type-signed voltages, and source and drain exchanged when the type-signed Vds < 0.
template <typename V>
struct Result {
  V id, ig, is, ib;
  V qd, qg, qs, qb;
  V vth, vdsat, vgsteff, vdseff;
};

// Size- and temperature-dependent values of one instance at one temperature
template <typename T>
struct Device {
  Kind kind = Kind::nfet;
  T drain_resistance{}, source_resistance{};  // ohm, rsh times nrd and nrs; zero means no inner node

  // Everything below is bsim4v5's per-instance state after setup and temperature processing
  double type = 1.0;    // +1 nfet, -1 pfet
  double temp = 0.0;    // K
  double vtm = 0.0;     // kT/q at temp
  bool lambda_on = false, vtl_on = false;
  int xpart_mode = 0;   // 0: 0/100, 1: 40/60, 2: 50/50

  T leff{}, weff{}, leff_cv{}, weff_cv{}, weff_cj{};
  T vtm0{}, temp_ratio{};  // kT/q at tnom; temp/tnom - 1

  // junction diode currents (diomod 1) and trap-assisted tunnelling
  T source_sat{}, drain_sat{}, nvtms{}, nvtmd{};
  T vjsm_fwd{}, ivjsm_fwd{}, vjdm_fwd{}, ivjdm_fwd{};
  T nvtmrs{}, nvtmrssw{}, nvtmrsswg{};
  T vtss{}, vtsd{}, vtssws{}, vtsswd{}, vtsswgs{}, vtsswgd{};
  T s_rev_area{}, d_rev_area{}, s_rev_sw{}, d_rev_sw{}, s_rev_swg{}, d_rev_swg{};

  // threshold
  T phi{}, sqrt_phi{}, xdep0{}, vbi{}, factor1{}, vbsc{};
  T dvt0{}, dvt1{}, dvt2{}, dvt0w{}, dvt1w{}, dvt2w{};
  T k1{}, k1ox{}, k2ox{}, k3{}, k3b{}, w0{}, lpe0{}, lpeb{};
  T kt1{}, kt1l{}, kt2{};
  T toxe{}, toxp{}, coxe{}, coxp{};
  T eta0{}, etab{}, theta0vb0{};
  T vth0{};  // type * vth0, with delvto
  T vfb{};   // with type * delvto
  T nfactor{}, cdsc{}, cdscb{}, cdscd{}, cit{}, dvtp0{}, dvtp1{}, ngate{};
  T mstar{}, voffcbn{}, cdep0{};

  // current
  T dwg{}, dwb{}, prwg{}, prwb{}, rds0{}, rdswmin{};
  T xj{}, a0{}, ags{}, b0{}, b1{}, keta{};
  T ua{}, ub{}, uc{}, ud{}, u0temp{}, vsattemp{}, a1{}, a2{}, delta{};
  T lambda{}, litl{}, vtl{}, tfactor{};
  T vtfbphi2{};
  T fprout{}, pvag{}, pclm{}, theta_rout{}, pdiblb{}, pdits{}, pditsd{}, pditsl{}, pscbe1{}, pscbe2{};
  T alpha0{}, alpha1{}, beta0{};
  T agidl{}, bgidl{}, cgidl{}, egidl{};

  // charges
  T abulk_cv_factor{}, noff{}, voffcv{}, vfbzb{}, acde{}, ldeb{}, moin{};
  T czbd{}, czbs{}, czbdsw{}, czbssw{}, czbdswg{}, czbsswg{};
  T mjs{}, mjsws{}, mjswgs{}, mjd{}, mjswd{}, mjswgd{};
  T phibs{}, phibsws{}, phibswgs{}, phibd{}, phibswd{}, phibswgd{};
  T cgdo{}, cgso{}, cgbo{};         // F, (cgdo + cf) * weffCV and cgbo * leffCV
  T cgdl_w{}, cgsl_w{};             // F, cgdl * weffCV and cgsl * weffCV
  T ckappas{}, ckappad{};
};

// values: one per parameter_table() entry, NaN where not given.
// The equations are those of ngspice's bsim4v5 (level 54, version 4.5) at the selectors luprox
// fixes (mobmod 0, capmod 2, rdsmod 0, diomod 1, tempmod 0, no gate current, no body resistance,
// no gate resistance, quasi-static charges, no stress, no well proximity), with its constants,
// clamps and defaults. Every branch compares value parts, so Ceres Jets pass through.
template <typename T>
Device<T> prepare(Kind kind, const T* values, const Instance& instance, double temp_c);

template <typename T, typename V>
Result<V> evaluate(const Device<T>& device, const Bias<V>& bias);

}  // namespace luprox::bsim4

#include "model/bsim4_eval.hpp"
