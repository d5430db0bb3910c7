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

inline constexpr int kParameterCount = 22;

enum Parameter : int {
  vth0, gamma, phi, eta0, nfactor,
  u0, theta, vsat, pclm,
  dlen, dwid, rsw,
  kt1, ute, at,
  toxe, cgo,
  cj, cjsw, mj, pb, gjmin
};

extern const std::array<const char*, kParameterCount> kParameterNames;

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
  std::vector<Term> terms;
};

// Equation 6 at one pair of normalised deviations
std::array<double, kParameterCount> parameters_at(const ProcessModel& model, double length_deviation,
                                                  double threshold_deviation);

ProcessModel load_process_model(const std::string& json_path);
void save_process_model(const ProcessModel& model, const std::string& json_path);

}  // namespace luprox::model
