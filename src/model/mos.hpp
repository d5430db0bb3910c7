// luprox compact MOS model
#pragma once

#include <array>
#include <string>
#include <vector>

namespace luprox::model {

enum class Kind { nfet, pfet };

// Drawn geometry in metres and square metres
struct Geometry {
  double w = 0.0, l = 0.0;
  double ad = 0.0, as = 0.0;
  double pd = 0.0, ps = 0.0;
};

inline constexpr int kParameterCount = 40;

// The first 22 are the starting list. The others were added where the fit residuals
// showed a systematic error that none of the 22 could carry; the fit report gives
// the residual each one removes.
enum Parameter : int {
  vth0, gamma, phi, eta0, nfactor,
  u0, theta, vsat, pclm,
  dlen, dwid, rsw,
  kt1, ute, at,
  toxe, cgo,
  cj, cjsw, mj, pb, gjmin,
  voff, etab, etad, theta2, voffcv, noff, k2, nds,
  kt2, js, ej, agidl, bgidl, mstar, delta, prwg, thetab, abulk
};

extern const std::array<const char*, kParameterCount> kParameterNames;

// SI unit of each parameter, as written in the model file and the report
extern const std::array<const char*, kParameterCount> kParameterUnits;

// Physical bounds of each parameter, used by the extraction's penalty
struct Bound {
  double low = 0.0, high = 0.0;
};
extern const std::array<Bound, kParameterCount> kParameterBounds;

// Typical magnitude of each parameter, for scaling in the fit
extern const std::array<double, kParameterCount> kParameterScales;

// Parameter index by name; throws for an unknown name
int parameter_index(const std::string& name);

inline constexpr int kDeviationCount = 2;
extern const std::array<const char*, kDeviationCount> kDeviationNames;  // length, threshold
int deviation_index(const std::string& name);

// Terminal voltages with their true signs, for either kind
template <typename T>
struct Bias {
  T vd, vg, vs, vb;
};

// Currents flow into the named terminal; charges are terminal charges and sum to zero
template <typename T>
struct Response {
  T id, ig, is, ib;
  T qd, qg, qs, qb;
};

// Evaluate the model with parameter values p[kParameterCount] at temperature temp_c
template <typename T>
Response<T> evaluate(Kind kind, const T* p, const Geometry& geometry, double temp_c, const Bias<T>& bias);

// One term of equation 6: parameter, deviation (0 length, 1 threshold), three coefficients
struct Term {
  int parameter = 0;
  int deviation = 0;
  double a1 = 0.0, a2 = 0.0, a3 = 0.0;
};

// A fitted process-aware model of one device
struct ProcessModel {
  std::string device;  // sky130_fd_pr__nfet_01v8
  Kind kind = Kind::nfet;
  Geometry geometry;   // W and diffusion of the fixed geometry; l comes from the point
  std::array<double, kParameterCount> nominal{};
  std::vector<Term> terms;  // in the order the greedy search chose them

  // Objective after each step of the search: the nominal fit first, then one per chosen term
  std::vector<double> objective_history;
  std::string generator;  // the command that wrote the file
};

// Equation 6 at one pair of normalised deviations
std::array<double, kParameterCount> parameters_at(const ProcessModel& model, double length_deviation,
                                                  double threshold_deviation);

ProcessModel load_process_model(const std::string& json_path);
void save_process_model(const ProcessModel& model, const std::string& json_path);

}  // namespace luprox::model

#include "model/mos_eval.hpp"
