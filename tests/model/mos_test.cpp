// Compact model tests
#include <array>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <stdexcept>

#include <ceres/jet.h>
#include <gtest/gtest.h>

#include "model/mos.hpp"

namespace {

using namespace luprox::model;

// A plausible parameter set of each kind, not a fitted one
std::array<double, kParameterCount> sample_parameters(Kind kind) {
  std::array<double, kParameterCount> p{};
  p[vth0] = 0.65;
  p[luprox::model::gamma] = 0.5;
  p[phi] = 0.8;
  p[eta0] = 0.05;
  p[nfactor] = 1.2;
  p[u0] = kind == Kind::nfet ? 0.03 : 0.008;
  p[theta] = 0.3;
  p[vsat] = 1e5;
  p[pclm] = 0.2;
  p[dlen] = 2.4e-8;
  p[dwid] = 4.4e-8;
  p[rsw] = 8e-5;
  p[kt1] = -0.25;
  p[ute] = -1.5;
  p[at] = 2e4;
  p[toxe] = 4.5e-9;
  p[cgo] = 2.5e-10;
  p[cj] = 1e-3;
  p[cjsw] = 1e-10;
  p[mj] = 0.35;
  p[pb] = 0.7;
  p[gjmin] = 1e-12;
  p[voff] = -0.05;
  p[etab] = 0.01;
  p[etad] = 0.1;
  p[theta2] = 0.3;
  p[voffcv] = -0.05;
  p[noff] = 3.5;
  p[k2] = -0.1;
  p[nds] = 0.01;
  p[kt2] = -0.05;
  p[js] = 1e-16;
  p[ej] = 1.1;
  p[agidl] = 1e-2;
  p[bgidl] = 18.0;
  p[mstar] = 0.45;
  p[delta] = 0.01;
  p[prwg] = 0.5;
  p[thetab] = 0.05;
  p[abulk] = 0.6;
  return p;
}

Geometry sample_geometry(Kind kind) {
  if (kind == Kind::nfet) return {0.65e-6, 0.18e-6, 0.1885e-12, 0.1885e-12, 1.88e-6, 1.88e-6};
  return {1.0e-6, 0.18e-6, 0.29e-12, 0.29e-12, 2.58e-6, 2.58e-6};
}

Response<double> at(Kind kind, double vd, double vg, double vs, double vb, double temp = 25.0) {
  const auto p = sample_parameters(kind);
  return evaluate<double>(kind, p.data(), sample_geometry(kind), temp, {vd, vg, vs, vb});
}

std::string temporary_path(const std::string& name) {
  const std::filesystem::path folder = std::filesystem::path(LUPROX_SOURCE_DIR) / "build" / "test_model";
  std::filesystem::create_directories(folder);
  return (folder / name).string();
}

TEST(ProcessPolynomial, OnePointByHand) {
  ProcessModel model;
  model.nominal = sample_parameters(Kind::nfet);
  model.terms.push_back({vth0, 1, 0.02, -0.004, 0.001});
  model.terms.push_back({u0, 0, -0.003, 0.0005, 0.0});
  model.terms.push_back({vth0, 0, 0.01, 0.0, 0.002});

  // vth0 = 0.65 + (0.02 * 0.5 - 0.004 * 0.25 + 0.001 * 0.125) + (0.01 * -0.4 + 0.002 * -0.064)
  const auto p = parameters_at(model, -0.4, 0.5);
  const double vth_written_out = 0.65 + (0.01 - 0.001 + 0.000125) + (-0.004 - 0.000128);
  const double u0_written_out = 0.03 + (0.0012 + 0.00008);
  std::printf("vth0 %.9f written out %.9f, u0 %.9f written out %.9f\n", p[vth0], vth_written_out, p[u0], u0_written_out);
  EXPECT_NEAR(p[vth0], vth_written_out, 1e-15);
  EXPECT_NEAR(p[u0], u0_written_out, 1e-15);
  EXPECT_EQ(p[luprox::model::gamma], 0.5);
}

TEST(CompactModel, SourceDrainSwap) {
  for (Kind kind : {Kind::nfet, Kind::pfet}) {
    const double s = kind == Kind::nfet ? 1.0 : -1.0;
    for (double vg : {0.0, 0.4, 0.9, 1.8})
      for (double vd : {0.0, 0.05, 0.9, 1.8})
        for (double vs : {0.0, 0.3, 1.2}) {
          const Response<double> forward = at(kind, s * vd, s * vg, s * vs, 0.0);
          const Response<double> swapped = at(kind, s * vs, s * vg, s * vd, 0.0);
          const double scale = std::abs(forward.id) + 1e-18;
          std::printf("kind %d vg %.2f vd %.2f vs %.2f id %.6e swapped is %.6e\n", static_cast<int>(kind), vg, vd, vs,
                      forward.id, swapped.is);
          EXPECT_NEAR(forward.id, swapped.is, 1e-12 * scale);
          EXPECT_NEAR(forward.is, swapped.id, 1e-12 * scale);
          EXPECT_NEAR(forward.qd, swapped.qs, 1e-12 * (std::abs(forward.qd) + 1e-30));
          EXPECT_NEAR(forward.qg, swapped.qg, 1e-12 * (std::abs(forward.qg) + 1e-30));
        }
  }
}

TEST(CompactModel, ChargesSumToZeroAndCurrentsBalance) {
  for (Kind kind : {Kind::nfet, Kind::pfet})
    for (double vg : {-1.0, 0.0, 0.9, 1.8})
      for (double vd : {-0.3, 0.9, 1.8})
        for (double vb : {-1.8, 0.0, 0.4}) {
          const Response<double> r = at(kind, vd, vg, 0.0, vb, 85.0);
          const double charge = std::abs(r.qd) + std::abs(r.qg) + std::abs(r.qs) + std::abs(r.qb);
          const double current = std::abs(r.id) + std::abs(r.is) + std::abs(r.ib);
          std::printf("kind %d vg %.1f vd %.1f vb %.1f charge sum %.3e current sum %.3e\n", static_cast<int>(kind), vg,
                      vd, vb, r.qd + r.qg + r.qs + r.qb, r.id + r.ig + r.is + r.ib);
          EXPECT_LE(std::abs(r.qd + r.qg + r.qs + r.qb), 1e-14 * charge);
          EXPECT_LE(std::abs(r.id + r.ig + r.is + r.ib), 1e-14 * current);
        }
}

TEST(CompactModel, PfetMirrorsAnNfetWithTheSameParameters) {
  const auto p = sample_parameters(Kind::nfet);
  const Geometry g = sample_geometry(Kind::nfet);
  const Response<double> n = evaluate<double>(Kind::nfet, p.data(), g, 25.0, {0.9, 1.2, 0.0, -0.5});
  const Response<double> m = evaluate<double>(Kind::pfet, p.data(), g, 25.0, {-0.9, -1.2, 0.0, 0.5});
  std::printf("nfet id %.6e, mirrored pfet id %.6e\n", n.id, m.id);
  EXPECT_GT(n.id, 0.0);
  EXPECT_DOUBLE_EQ(n.id, -m.id);
  EXPECT_DOUBLE_EQ(n.qg, -m.qg);
}

TEST(CompactModel, JetDerivativeMatchesFiniteDifference) {
  using Jet = ceres::Jet<double, kParameterCount>;
  for (Kind kind : {Kind::nfet, Kind::pfet}) {
    const auto p = sample_parameters(kind);
    const Geometry g = sample_geometry(kind);
    const double s = kind == Kind::nfet ? 1.0 : -1.0;
    for (double vg : {0.3, 0.9, 1.8})
      for (double vd : {0.05, 0.9, 1.8}) {
        std::array<Jet, kParameterCount> jets;
        for (int i = 0; i < kParameterCount; ++i) jets[i] = Jet(p[i], i);
        const Bias<Jet> bias{Jet(s * vd), Jet(s * vg), Jet(0.0), Jet(0.0)};
        const Response<Jet> r = evaluate(kind, jets.data(), g, 60.0, bias);
        for (int i = 0; i < kParameterCount; ++i) {
          const double h = 1e-5 * kParameterScales[i];
          auto up = p, down = p;
          up[i] += h;
          down[i] -= h;
          const Bias<double> plain{s * vd, s * vg, 0.0, 0.0};
          const double fd = (evaluate<double>(kind, up.data(), g, 60.0, plain).id -
                             evaluate<double>(kind, down.data(), g, 60.0, plain).id) / (2.0 * h);
          const double tolerance = 1e-5 * std::abs(r.id.v[i]) + 1e-9 * std::abs(r.id.a) / kParameterScales[i];
          if (std::abs(fd - r.id.v[i]) > tolerance)
            std::printf("kind %d vg %.2f vd %.2f %s jet %.6e fd %.6e\n", static_cast<int>(kind), vg, vd,
                        kParameterNames[i], r.id.v[i], fd);
          EXPECT_NEAR(fd, r.id.v[i], tolerance) << kParameterNames[i];
        }
        std::printf("kind %d vg %.2f vd %.2f: %d derivatives of id checked\n", static_cast<int>(kind), vg, vd,
                    kParameterCount);
      }
  }
}

TEST(CompactModel, FiniteOverBiasAndTemperature) {
  using Jet = ceres::Jet<double, 4>;
  int checked = 0;
  for (Kind kind : {Kind::nfet, Kind::pfet}) {
    const auto p = sample_parameters(kind);
    const Geometry g = sample_geometry(kind);
    for (double temp : {-40.0, 25.0, 125.0})
      for (double vd = -2.0; vd <= 2.0; vd += 0.5)
        for (double vg = -2.0; vg <= 2.0; vg += 0.5)
          for (double vs = -2.0; vs <= 2.0; vs += 1.0)
            for (double vb = -2.0; vb <= 2.0; vb += 1.0) {
              std::array<Jet, kParameterCount> q;
              for (int i = 0; i < kParameterCount; ++i) q[i] = Jet(p[i]);
              const Bias<Jet> bias{Jet(vd, 0), Jet(vg, 1), Jet(vs, 2), Jet(vb, 3)};
              const Response<Jet> r = evaluate(kind, q.data(), g, temp, bias);
              for (const Jet* value : {&r.id, &r.ig, &r.is, &r.ib, &r.qd, &r.qg, &r.qs, &r.qb}) {
                ASSERT_TRUE(std::isfinite(value->a)) << "temp " << temp << " vd " << vd << " vg " << vg;
                for (int k = 0; k < 4; ++k) ASSERT_TRUE(std::isfinite(value->v[k]));
              }
              ++checked;
            }
    std::printf("kind %d: finite values and voltage derivatives at every bias so far (%d)\n", static_cast<int>(kind),
                checked);
  }
}

TEST(ModelFile, RoundTrip) {
  ProcessModel model;
  model.device = "sky130_fd_pr__nfet_01v8";
  model.kind = Kind::nfet;
  model.geometry = sample_geometry(Kind::nfet);
  model.nominal = sample_parameters(Kind::nfet);
  model.terms.push_back({vth0, 1, 0.07512345678901234, -1e-3, 3.3e-4});
  model.objective_history = {0.5, 0.25};
  model.generator = "luprox fit --device nfet_01v8 --workers 1";
  const std::string path = temporary_path("round_trip.json");
  save_process_model(model, path);
  const ProcessModel back = load_process_model(path);
  std::printf("wrote and read %s\n", path.c_str());
  EXPECT_EQ(back.device, model.device);
  EXPECT_EQ(back.nominal, model.nominal);
  ASSERT_EQ(back.terms.size(), 1u);
  EXPECT_EQ(back.terms[0].a1, model.terms[0].a1);
  EXPECT_EQ(back.terms[0].deviation, 1);
  EXPECT_EQ(back.objective_history, model.objective_history);
  EXPECT_EQ(back.generator, model.generator);
  EXPECT_EQ(back.geometry.pd, model.geometry.pd);
}

TEST(ModelFile, GarbledOrIncompleteFilesFail) {
  const std::string garbled = temporary_path("garbled.json");
  std::ofstream(garbled) << "{\"device\": \"sky130_fd_pr__nfet_01v8\", \"kind\": ";
  std::printf("reading a truncated model file\n");
  EXPECT_THROW(load_process_model(garbled), std::runtime_error);

  ProcessModel model;
  model.device = "sky130_fd_pr__nfet_01v8";
  model.geometry = sample_geometry(Kind::nfet);
  model.nominal = sample_parameters(Kind::nfet);
  const std::string path = temporary_path("incomplete.json");
  save_process_model(model, path);
  std::ifstream in(path);
  std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  const std::size_t at_name = text.find("\"gjmin\"");
  ASSERT_NE(at_name, std::string::npos);
  text.replace(at_name, 7, "\"gjmax\"");
  std::ofstream(path) << text;
  std::printf("reading a model file with an unknown parameter name\n");
  EXPECT_THROW(load_process_model(path), std::runtime_error);

  std::printf("reading a missing model file\n");
  EXPECT_THROW(load_process_model(temporary_path("absent.json")), std::runtime_error);
}

TEST(ModelFile, NamesAndBoundsAreConsistent) {
  for (int i = 0; i < kParameterCount; ++i) {
    EXPECT_EQ(parameter_index(kParameterNames[i]), i);
    EXPECT_LT(kParameterBounds[i].low, kParameterBounds[i].high);
    EXPECT_GT(kParameterScales[i], 0.0);
  }
  std::printf("%d names, bounds and scales consistent\n", kParameterCount);
  EXPECT_THROW(parameter_index("nokit"), std::runtime_error);
  EXPECT_THROW(deviation_index("temperature"), std::runtime_error);
}

}  // namespace
