// BSIM4 model benchmark
#include <chrono>
#include <cstdio>
#include <string>
#include <vector>

#include <ceres/jet.h>

#include "model/bsim4.hpp"
#include "ngspice_reference.hpp"

using namespace luprox;
using bsim4::Kind;

namespace {

using Clock = std::chrono::steady_clock;

double microseconds_since(Clock::time_point start, int count) {
  return std::chrono::duration<double, std::micro>(Clock::now() - start).count() / count;
}

}  // namespace

int main() {
  Kind kind;
  const std::string card = std::string(LUPROX_SOURCE_DIR) + "/tests/cases/cards/hand_b.spice";
  const std::vector<double> values = test::read_card_model(card, "hand_b_n", kind);
  bsim4::Instance in;
  in.l = 0.18e-6;
  in.w = 0.65e-6;
  in.ad = in.as = 0.1885e-12;
  in.pd = in.ps = 1.88e-6;

  double sink = 0.0;
  std::printf("BSIM4 v4.5 (hand card B nfet, L 0.18 um), microseconds per call\n");

  // Time prepare in double
  {
    const int count = 20000;
    auto start = Clock::now();
    for (int i = 0; i < count; ++i) {
      auto d = bsim4::prepare(kind, values.data(), in, 25.0 + (i % 7));
      sink += d.vth0;
    }
    std::printf("  prepare   double                          %9.3f us  (%d calls)\n", microseconds_since(start, count), count);
  }

  const auto device = bsim4::prepare(kind, values.data(), in, 25.0);

  // Time evaluate in double over a spread of biases
  {
    const int count = 200000;
    auto start = Clock::now();
    for (int i = 0; i < count; ++i) {
      double vg = -0.3 + 2.1 * (i % 97) / 96.0;
      double vd = -0.2 + 2.0 * (i % 89) / 88.0;
      auto r = bsim4::evaluate(device, bsim4::Bias<double>{vd, vg, 0.0, -0.3 * (i % 3)});
      sink += r.id + r.qg;
    }
    std::printf("  evaluate  double                          %9.3f us  (%d calls)\n", microseconds_since(start, count), count);
  }

  // Time evaluate with the solver's Jet over the four terminal voltages
  {
    using J = ceres::Jet<double, 4>;
    const int count = 100000;
    auto start = Clock::now();
    for (int i = 0; i < count; ++i) {
      double vg = -0.3 + 2.1 * (i % 97) / 96.0;
      double vd = -0.2 + 2.0 * (i % 89) / 88.0;
      bsim4::Bias<J> b{J(vd, 0), J(vg, 1), J(0.0, 2), J(-0.3 * (i % 3), 3)};
      auto r = bsim4::evaluate(device, b);
      sink += r.id.v[1] + r.qg.v[0];
    }
    std::printf("  evaluate  Jet<double,4> voltages          %9.3f us  (%d calls)\n", microseconds_since(start, count), count);
  }

  // Time the fit's form: T = Jet<double, 128> seeded on the nfet's free parameters, and
  // V = Jet<T, 2> seeded on vg and vd. One evaluate gives id, qg and qd with their derivatives
  // in vg and vd (gm, gds, Cgg, Cgd, Cdg, Cdd), each carrying its parameter derivatives.
  {
    using Wide = ceres::Jet<double, 128>;
    using V2 = ceres::Jet<Wide, 2>;
    const auto& free = bsim4::free_parameters(bsim4::Kind::nfet);
    std::vector<Wide> jv(values.size());
    for (std::size_t i = 0; i < values.size(); ++i) jv[i] = Wide(values[i]);
    for (std::size_t k = 0; k < free.size(); ++k) {
      double x = values[free[k]];
      jv[free[k]] = std::isnan(x) ? Wide(x) : Wide(x, static_cast<int>(k));
    }

    const int prepares = 2000;
    auto start = Clock::now();
    for (int i = 0; i < prepares; ++i) {
      auto d = bsim4::prepare(kind, jv.data(), in, 25.0 + (i % 7));
      sink += d.vth0.a;
    }
    std::printf("  prepare   Jet<double,57> parameters       %9.3f us  (%d calls)\n",
                microseconds_since(start, prepares), prepares);

    const auto fit_device = bsim4::prepare(kind, jv.data(), in, 25.0);
    const int count = 5000;
    start = Clock::now();
    for (int i = 0; i < count; ++i) {
      double vg = -0.3 + 2.1 * (i % 97) / 96.0;
      double vd = -0.2 + 2.0 * (i % 89) / 88.0;
      bsim4::Bias<V2> b{V2(Wide(vd), 1), V2(Wide(vg), 0), V2(Wide(0.0)), V2(Wide(0.0))};
      auto r = bsim4::evaluate(fit_device, b);
      sink += r.id.v[0].a + r.id.v[1].v[0] + r.qg.v[0].v[3];
    }
    std::printf("  evaluate  Jet<Jet<double,57>,2> fit       %9.3f us  (%d calls)\n", microseconds_since(start, count), count);
  }

  std::printf("  (checksum %g)\n", sink);
  return 0;
}
