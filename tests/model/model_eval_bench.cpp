// Time of one model evaluation
#include <array>
#include <chrono>
#include <cstdio>

#include <ceres/jet.h>

#include "model/mos.hpp"

using namespace luprox::model;

int main() {
  // A plausible nfet parameter set, not a fitted one
  std::array<double, kParameterCount> p{};
  p[vth0] = 0.75;
  p[luprox::model::gamma] = 0.6;
  p[phi] = 1.0;
  p[eta0] = 0.04;
  p[nfactor] = 1.15;
  p[u0] = 0.035;
  p[theta] = 0.1;
  p[vsat] = 9e4;
  p[pclm] = 0.08;
  p[dlen] = 4e-8;
  p[dwid] = 4e-8;
  p[rsw] = 1e-4;
  p[kt1] = -0.3;
  p[ute] = -1.5;
  p[at] = 2e4;
  p[toxe] = 4e-9;
  p[cgo] = 3e-10;
  p[cj] = 1.2e-3;
  p[cjsw] = 1.2e-10;
  p[mj] = 0.33;
  p[pb] = 0.5;
  p[gjmin] = 1e-12;
  p[voff] = -0.06;
  p[etab] = 0.01;
  p[etad] = 0.1;
  p[theta2] = 0.3;
  p[voffcv] = -0.08;
  p[noff] = 3.9;
  p[k2] = -0.1;
  p[nds] = 0.01;
  p[kt2] = -0.05;
  p[js] = 1e-16;
  p[ej] = 1.1;
  p[agidl] = 0.0;
  p[bgidl] = 15.0;
  p[mstar] = 0.47;
  p[delta] = 0.01;
  p[prwg] = 0.5;
  p[thetab] = 0.05;
  p[abulk] = 0.6;
  const Geometry geometry{0.65e-6, 0.18e-6, 0.1885e-12, 0.1885e-12, 1.88e-6, 1.88e-6};
  const int count = 200000;

  // Plain doubles over a spread of biases
  double sink = 0.0;
  auto start = std::chrono::steady_clock::now();
  for (int n = 0; n < count; ++n) {
    const double vg = 1.8 * (n % 13) / 12.0, vd = 0.05 + 1.75 * (n % 7) / 6.0;
    sink += evaluate<double>(Kind::nfet, p.data(), geometry, 25.0, {vd, vg, 0.0, 0.0}).id;
  }
  const double plain = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count() / count;
  std::printf("double: %.3f us per evaluation\n", plain * 1e6);

  // Jets carrying the derivatives by every parameter
  using Jet = ceres::Jet<double, kParameterCount>;
  std::array<Jet, kParameterCount> jets;
  for (int i = 0; i < kParameterCount; ++i) jets[i] = Jet(p[i], i);
  const int jet_count = count / 10;
  start = std::chrono::steady_clock::now();
  for (int n = 0; n < jet_count; ++n) {
    const double vg = 1.8 * (n % 13) / 12.0, vd = 0.05 + 1.75 * (n % 7) / 6.0;
    const Bias<Jet> bias{Jet(vd), Jet(vg), Jet(0.0), Jet(0.0)};
    sink += evaluate(Kind::nfet, jets.data(), geometry, 25.0, bias).id.v[0];
  }
  const double jet = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count() / jet_count;
  std::printf("jet of %d: %.3f us per evaluation\n", kParameterCount, jet * 1e6);
  std::printf("checksum %.6e\n", sink);
  return 0;
}
