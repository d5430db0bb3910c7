// BSIM4 v4.5 model: table and equation checks that need no ngspice
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <map>
#include <set>
#include <string>
#include <vector>

#include <ceres/jet.h>
#include <gtest/gtest.h>

#include "model/bsim4.hpp"
#include "model/bsim4_process.hpp"
#include "ngspice_reference.hpp"

namespace {

using namespace luprox;
using bsim4::Kind;

std::string card_path(const std::string& name) {
  return std::string(LUPROX_SOURCE_DIR) + "/tests/cases/cards/" + name + ".spice";
}

std::vector<double> card_values(const std::string& card, const std::string& model, Kind& kind) {
  return test::read_card_model(card_path(card), model, kind);
}

// A hand card's model at 0.15 um and 25 C, with the sign of its type
struct HandDevice {
  Kind kind;
  double sign;
  bsim4::Device<double> device;
};

HandDevice hand_device(const std::string& model) {
  HandDevice hand{};
  auto values = card_values(model.substr(0, 6), model, hand.kind);
  hand.sign = hand.kind == Kind::nfet ? 1.0 : -1.0;
  hand.device = bsim4::prepare(hand.kind, values.data(), test::cell_instance(hand.kind, 0.15e-6), 25.0);
  return hand;
}

// Writes a small file for the reader tests into a run folder of its own
std::string scratch_file(const std::string& name, const std::string& text) {
  std::string path = spice::prepare_run_folder("bsim4_unit") + "/" + name;
  std::ofstream out(path);
  out << text;
  return path;
}

TEST(Bsim4Reference, RelativeErrorAtTheLimit) {
  const double tolerance = 1e-6;
  EXPECT_LE(test::relative_error(1.0 + 0.99e-6, 1.0, 1e-15), tolerance);
  EXPECT_GT(test::relative_error(1.0 + 1.01e-6, 1.0, 1e-15), tolerance);
  EXPECT_GT(test::relative_error(1.0 - 1.01e-6, 1.0, 1e-15), tolerance);
  // Below the floor the floor sets the scale
  EXPECT_LE(test::relative_error(1e-18 + 0.99e-21, 1e-18, 1e-15), tolerance);
  EXPECT_GT(test::relative_error(1e-18 + 1.01e-21, 1e-18, 1e-15), tolerance);
  EXPECT_TRUE(std::isinf(test::relative_error(std::nan(""), 1.0, 1e-15)));
  EXPECT_TRUE(std::isinf(test::relative_error(1.0, INFINITY, 1e-15)));
}

TEST(Bsim4Reference, WorstErrorInEitherOrder) {
  test::WorstError a, b;
  a.take(1e-7, "small");
  a.take(3e-7, "large");
  b.take(3e-7, "large");
  b.take(1e-7, "small");
  EXPECT_EQ(a.error, 3e-7);
  EXPECT_EQ(a.where, "large");
  EXPECT_EQ(b.error, 3e-7);
  EXPECT_EQ(b.where, "large");
  test::WorstError zero;
  zero.take(0.0, "exact");
  EXPECT_EQ(zero.where, "exact");
}

TEST(Bsim4Reference, MissListAndJudgement) {
  auto listed = test::read_miss_list(scratch_file("good.txt", "# comment\n\nm l=0.15u vdseff | 1.5e-05\nm l=0.18u id | 2e-6\n"));
  ASSERT_EQ(listed.size(), 2u);
  EXPECT_EQ(listed.at("m l=0.15u vdseff"), 1.5e-05);

  auto judgement = test::judge_misses({{"m l=0.15u vdseff", 1.4e-5}, {"m l=0.21u qg", 3e-6}}, listed);
  ASSERT_EQ(judgement.unlisted.size(), 1u);
  EXPECT_EQ(judgement.unlisted[0].first, "m l=0.21u qg");
  ASSERT_EQ(judgement.no_longer_missing.size(), 1u);
  EXPECT_EQ(judgement.no_longer_missing[0], "m l=0.18u id");
  ASSERT_EQ(judgement.listed.size(), 1u);

  EXPECT_THROW(test::read_miss_list(scratch_file("no_bar.txt", "m l=0.15u vdseff 1.5e-05\n")), std::runtime_error);
  EXPECT_THROW(test::read_miss_list(scratch_file("no_number.txt", "m l=0.15u vdseff | big\n")), std::runtime_error);
  EXPECT_THROW(test::read_miss_list(scratch_file("trailing.txt", "m vdseff | 1e-5 x\n")), std::runtime_error);
  EXPECT_THROW(test::read_miss_list(scratch_file("no_key.txt", " | 1e-5\n")), std::runtime_error);
  EXPECT_THROW(test::read_miss_list(scratch_file("twice.txt", "m id | 1e-5\nm id | 2e-5\n")), std::runtime_error);
  EXPECT_THROW(test::read_miss_list("/nonexistent/bsim4_misses.txt"), std::runtime_error);
}

TEST(Bsim4Reference, CardReaderRefusesWhatTheModelDoesNotRead) {
  Kind kind;
  const std::string head = ".model m nmos level=54 version=4.5\n+ toxe=4e-9 vth0=0.4\n";
  auto values = test::read_card_model(scratch_file("good.spice", "* title\n" + head + "+ mobmod=0\n"), "M", kind);
  EXPECT_EQ(kind, Kind::nfet);
  EXPECT_EQ(values[bsim4::P::toxe], 4e-9);
  EXPECT_TRUE(std::isnan(values[bsim4::P::u0]));

  EXPECT_THROW(test::read_card_model(scratch_file("unknown.spice", head + "+ lvth0=0.1\n"), "m", kind), std::runtime_error);
  EXPECT_THROW(test::read_card_model(scratch_file("selector.spice", head + "+ capmod=1\n"), "m", kind), std::runtime_error);
  EXPECT_THROW(test::read_card_model(scratch_file("level.spice", ".model m nmos level=14 version=4.5\n"), "m", kind),
               std::runtime_error);
  EXPECT_THROW(test::read_card_model(scratch_file("version.spice", ".model m nmos level=54 version=4.7\n"), "m", kind),
               std::runtime_error);
  EXPECT_THROW(test::read_card_model(scratch_file("garbled.spice", head + "+ u0=fast\n"), "m", kind), std::runtime_error);
  EXPECT_THROW(test::read_card_model(scratch_file("other.spice", head), "n", kind), std::runtime_error);
  EXPECT_THROW(test::read_card_model(scratch_file("orphan.spice", "+ u0=0.03\n" + head), "m", kind), std::runtime_error);
  EXPECT_THROW(test::read_card_model("/nonexistent/card.spice", "m", kind), std::runtime_error);
}

TEST(Bsim4Table, NamesUniqueDefaultsInsideBounds) {
  const auto& table = bsim4::parameter_table();
  EXPECT_EQ(static_cast<int>(table.size()), bsim4::parameter_count());
  EXPECT_EQ(bsim4::parameter_count(), static_cast<int>(bsim4::P::count));
  std::set<std::string> names;
  for (const auto& info : table) {
    EXPECT_TRUE(names.insert(info.name).second) << "twice: " << info.name;
    EXPECT_FALSE(std::string(info.unit).empty()) << info.name;
    for (Kind kind : {Kind::nfet, Kind::pfet}) {
      const auto& b = bsim4::bound(info, kind);
      EXPECT_LT(b.low, b.high) << info.name;
      double value = bsim4::default_value(info, kind);
      if (!std::isnan(value)) {
        EXPECT_GE(value, b.low) << info.name;
        EXPECT_LE(value, b.high) << info.name;
      }
    }
  }
  // A pfet's vth0 is negative, an nfet's positive
  const auto& vth0 = table[bsim4::P::vth0];
  EXPECT_LE(vth0.pmos_bound.high, 0.0);
  EXPECT_GE(vth0.nmos_bound.low, 0.0);
  // Values bsim4v5 derives when not given are NaN
  for (auto p : {bsim4::P::vth0, bsim4::P::k1, bsim4::P::k2, bsim4::P::vfb, bsim4::P::toxp, bsim4::P::toxm,
                 bsim4::P::dlc, bsim4::P::cgso, bsim4::P::cgdo, bsim4::P::cgbo, bsim4::P::cf, bsim4::P::dsub,
                 bsim4::P::cjd, bsim4::P::cjswgs, bsim4::P::ckappad}) {
    EXPECT_TRUE(std::isnan(table[p].nmos_default)) << table[p].name;
  }
  EXPECT_EQ(table[bsim4::P::tnom].nmos_default, 27.0);
  EXPECT_EQ(std::string(table[bsim4::P::tnom].unit), "degC");
}

TEST(Bsim4Table, Lookup) {
  EXPECT_EQ(bsim4::find_parameter("no_such_parameter"), -1);
  EXPECT_EQ(bsim4::find_parameter(""), -1);
  EXPECT_EQ(bsim4::find_parameter("level"), -1);  // a card key, not a model parameter
  EXPECT_EQ(bsim4::find_parameter("VTH0"), bsim4::P::vth0);
  EXPECT_EQ(bsim4::find_parameter("pdiblc2"), bsim4::P::pdiblc2);
  EXPECT_THROW(bsim4::parameter_index("no_such_parameter", "card x"), std::invalid_argument);
  EXPECT_EQ(bsim4::parameter_index("u0"), bsim4::P::u0);
  auto n = bsim4::default_values(Kind::nfet);
  auto p = bsim4::default_values(Kind::pfet);
  EXPECT_EQ(n.size(), bsim4::parameter_table().size());
  EXPECT_EQ(n[bsim4::P::u0], 0.067);
  EXPECT_EQ(p[bsim4::P::u0], 0.025);
}

TEST(Bsim4Model, DefaultsAloneGiveAWorkingDevice) {
  for (Kind kind : {Kind::nfet, Kind::pfet}) {
    std::vector<double> values(bsim4::parameter_count(), std::nan(""));
    auto d = bsim4::prepare(kind, values.data(), test::cell_instance(kind, 0.18e-6), 27.0);
    const double s = kind == Kind::nfet ? 1.0 : -1.0;
    auto r = bsim4::evaluate(d, bsim4::Bias<double>{s * 1.8, s * 1.8, 0.0, 0.0});
    EXPECT_GT(s * r.id, 1e-5);
    EXPECT_EQ(d.drain_resistance, 0.0);
  }
}

TEST(Bsim4Model, ChargesSumToZero) {
  for (const std::string model : {"hand_a_n", "hand_a_p", "hand_b_n", "hand_b_p"}) {
    Kind kind;
    auto values = card_values(model.substr(0, 6), model, kind);
    const double s = kind == Kind::nfet ? 1.0 : -1.0;
    for (double temp : {-40.0, 125.0}) {
      auto d = bsim4::prepare(kind, values.data(), test::cell_instance(kind, 0.15e-6), temp);
      for (double vd : {-0.3, 0.0, 0.05, 1.8}) {
        for (double vg : {-0.6, 0.4, 1.8}) {
          for (double vb : {-0.9, 0.0, 0.3}) {
            auto r = bsim4::evaluate(d, bsim4::Bias<double>{s * vd, s * vg, 0.0, s * vb});
            double scale = std::abs(r.qg) + std::abs(r.qd) + std::abs(r.qs) + std::abs(r.qb);
            EXPECT_LE(std::abs(r.qg + r.qd + r.qs + r.qb), 1e-12 * scale) << model << " " << vd << " " << vg;
            EXPECT_GT(scale, 0.0);
            // No gate current, so the currents sum to zero as well
            EXPECT_EQ(r.ig, 0.0);
            double iscale = std::abs(r.id) + std::abs(r.is) + std::abs(r.ib);
            EXPECT_LE(std::abs(r.id + r.is + r.ib), 1e-12 * iscale + 1e-30) << model;
          }
        }
      }
    }
  }
}

// At Vds = 0 bsim4v5 zeroes Vdseff and its derivatives by Vgs and Vbs but keeps the one by Vds, so a device at
// rest conducts: dId/dVd and dQd/dVd equal the one-sided difference into Vds > 0, and dId/dVg is zero
TEST(Bsim4Model, ConductanceAtZeroVdsIsTheForwardSlope) {
  using J = ceres::Jet<double, 4>;
  for (const std::string model : {"hand_a_n", "hand_b_p"}) {
    const HandDevice hand = hand_device(model);
    const double s = hand.sign;
    const auto& d = hand.device;
    for (double vg : {0.9, 1.8}) {
      auto r = bsim4::evaluate(d, bsim4::Bias<J>{J(0.0, 0), J(s * vg, 1), J(0.0, 2), J(0.0, 3)});
      const double h = 1e-7;
      auto at = [&](double vd) { return bsim4::evaluate(d, bsim4::Bias<double>{s * vd, s * vg, 0.0, 0.0}); };
      const double gds = (at(h).id - at(0.0).id) / (s * h);
      const double cdd = (at(h).qd - at(0.0).qd) / (s * h);
      std::printf("%s vgs %g: gds %.9g against %.9g by difference, dqd/dvd %.9g against %.9g, gm %g\n", model.c_str(), vg,
                  r.id.v[0], gds, r.qd.v[0], cdd, r.id.v[1]);
      EXPECT_GT(r.id.v[0], 0.0);
      EXPECT_NEAR(r.id.v[0] / gds, 1.0, 1e-4);
      EXPECT_NEAR(r.qd.v[0] / cdd, 1.0, 1e-4);
      EXPECT_EQ(r.id.a, 0.0);
      EXPECT_LE(std::abs(r.id.v[1]), 1e-12 * std::abs(r.id.v[0]));
    }
  }
}

TEST(Bsim4Model, SwappingSourceAndDrainFlipsTheChannelCurrent) {
  // Card B has GIDL and GISL; its source and drain junctions differ, so use card A's nfet
  // and pfet, whose drain junction takes the source's values.
  for (const std::string model : {"hand_a_n", "hand_a_p"}) {
    Kind kind;
    auto values = card_values("hand_a", model, kind);
    values[bsim4::P::agidl] = 3e-9;  // GIDL and GISL on, the same on both sides in bsim4v5
    const double s = kind == Kind::nfet ? 1.0 : -1.0;
    auto d = bsim4::prepare(kind, values.data(), test::cell_instance(kind, 0.18e-6), 25.0);
    for (double v : {0.05, 0.6, 1.8}) {
      for (double vg : {-0.5, 0.5, 1.2, 1.8}) {
        // Vds < 0 on the first, the same device with the terminals exchanged on the second
        auto a = bsim4::evaluate(d, bsim4::Bias<double>{0.0, s * vg, s * v, 0.0});
        auto b = bsim4::evaluate(d, bsim4::Bias<double>{s * v, s * vg, 0.0, 0.0});
        auto near = [](double x, double y) { return std::abs(x - y) <= 1e-12 * std::max(std::abs(x), std::abs(y)) + 1e-30; };
        EXPECT_TRUE(near(a.id, b.is)) << model << " v=" << v << " vg=" << vg << ": " << a.id << " " << b.is;
        EXPECT_TRUE(near(a.is, b.id)) << model << " v=" << v << " vg=" << vg;
        EXPECT_TRUE(near(a.ib, b.ib)) << model;
        EXPECT_TRUE(near(a.qd, b.qs)) << model;
        EXPECT_TRUE(near(a.qs, b.qd)) << model;
        EXPECT_TRUE(near(a.qg, b.qg)) << model;
        EXPECT_TRUE(near(a.qb, b.qb)) << model;
        if (vg >= 1.2) {
          EXPECT_LT(s * a.id, 0.0) << model;  // channel current out of the drain at Vds < 0
          EXPECT_GT(s * b.id, 0.0) << model;
        }
      }
    }
  }
}

TEST(Bsim4Model, JetsAgreeWithDoublesAndAreFiniteAtZeroVds) {
  using J = ceres::Jet<double, 4>;
  for (const std::string model : {"hand_a_n", "hand_b_p"}) {
    const HandDevice hand = hand_device(model);
    const double s = hand.sign;
    const auto& d = hand.device;
    for (double vg : {-0.6, 0.3, 1.8}) {
      for (double vd : {0.0, 0.9}) {
        bsim4::Bias<J> bj{J(s * vd, 0), J(s * vg, 1), J(0.0, 2), J(0.0, 3)};
        auto rj = bsim4::evaluate(d, bj);
        auto rd = bsim4::evaluate(d, bsim4::Bias<double>{s * vd, s * vg, 0.0, 0.0});
        EXPECT_NEAR(rj.id.a, rd.id, 1e-13 * std::abs(rd.id) + 1e-30);
        EXPECT_NEAR(rj.qg.a, rd.qg, 1e-13 * std::abs(rd.qg));
        for (const J* x : {&rj.id, &rj.is, &rj.ib, &rj.qg, &rj.qd, &rj.qs, &rj.qb}) {
          for (int k = 0; k < 4; ++k) EXPECT_TRUE(std::isfinite(x->v[k])) << model << " vd=" << vd << " vg=" << vg;
          // Derivatives of a terminal quantity over the four terminals sum to zero
          double sum = x->v[0] + x->v[1] + x->v[2] + x->v[3];
          double scale = std::abs(x->v[0]) + std::abs(x->v[1]) + std::abs(x->v[2]) + std::abs(x->v[3]);
          EXPECT_LE(std::abs(sum), 1e-9 * scale + 1e-25) << model << " vd=" << vd << " vg=" << vg;
        }
        if (vg == 1.8) {
          // On, at Vds = 0: a conducting channel, gds = d id / d vd > 0 for either type
          if (vd == 0.0) {
            EXPECT_GT(rj.id.v[0], 0.0) << model;
          }
          // Gate charge rises with the gate voltage
          EXPECT_GT(rj.qg.v[1], 0.0) << model;
        }
        // gm against a central difference away from the branch points
        if (vd == 0.9) {
          const double h = 1e-6;
          auto up = bsim4::evaluate(d, bsim4::Bias<double>{s * vd, s * vg + h, 0.0, 0.0});
          auto down = bsim4::evaluate(d, bsim4::Bias<double>{s * vd, s * vg - h, 0.0, 0.0});
          double fd = (up.id - down.id) / (2 * h);
          EXPECT_NEAR(rj.id.v[1], fd, 1e-4 * std::abs(fd) + 1e-15) << model << " vg=" << vg;
        }
      }
    }
  }
}

TEST(Bsim4Model, ParameterJetsAgreeWithDoubles) {
  using J = ceres::Jet<double, 2>;
  Kind kind;
  auto values = card_values("hand_b", "hand_b_n", kind);
  std::vector<J> jv(values.size());
  for (std::size_t i = 0; i < values.size(); ++i) jv[i] = J(values[i]);
  jv[bsim4::P::vth0] = J(values[bsim4::P::vth0], 0);
  jv[bsim4::P::u0] = J(values[bsim4::P::u0], 1);
  auto dj = bsim4::prepare(kind, jv.data(), test::cell_instance(kind, 0.18e-6), 85.0);
  auto dd = bsim4::prepare(kind, values.data(), test::cell_instance(kind, 0.18e-6), 85.0);
  bsim4::Bias<J> bias{J(1.2), J(1.0), J(0.0), J(0.0)};
  auto rj = bsim4::evaluate(dj, bias);
  auto rd = bsim4::evaluate(dd, bsim4::Bias<double>{1.2, 1.0, 0.0, 0.0});
  EXPECT_NEAR(rj.id.a, rd.id, 1e-13 * std::abs(rd.id));
  EXPECT_LT(rj.id.v[0], 0.0);  // a higher threshold lowers the current
  EXPECT_GT(rj.id.v[1], 0.0);  // a higher mobility raises it
  // against a central difference in vth0
  auto shifted = values;
  const double h = 1e-6;
  shifted[bsim4::P::vth0] += h;
  auto up = bsim4::evaluate(bsim4::prepare(kind, shifted.data(), test::cell_instance(kind, 0.18e-6), 85.0),
                            bsim4::Bias<double>{1.2, 1.0, 0.0, 0.0});
  shifted[bsim4::P::vth0] -= 2 * h;
  auto down = bsim4::evaluate(bsim4::prepare(kind, shifted.data(), test::cell_instance(kind, 0.18e-6), 85.0),
                              bsim4::Bias<double>{1.2, 1.0, 0.0, 0.0});
  EXPECT_NEAR(rj.id.v[0], (up.id - down.id) / (2 * h), 1e-4 * std::abs(rj.id.v[0]));
}

TEST(Bsim4Model, OuterResistorsAndDelvto) {
  Kind kind;
  auto values = card_values("hand_b", "hand_b_n", kind);
  auto in = test::cell_instance(kind, 0.18e-6);
  in.nrd = 0.5;
  in.nrs = 2.0;
  auto d = bsim4::prepare(kind, values.data(), in, 25.0);
  EXPECT_DOUBLE_EQ(d.drain_resistance, 6.0 * 0.5);
  EXPECT_DOUBLE_EQ(d.source_resistance, 6.0 * 2.0);
  in.nrd = 0.0;
  EXPECT_EQ(bsim4::prepare(kind, values.data(), in, 25.0).drain_resistance, 0.0);
  values[bsim4::P::rsh] = 0.0;
  EXPECT_EQ(bsim4::prepare(kind, values.data(), in, 25.0).source_resistance, 0.0);

  // delvto moves vth0 and vfb alike: the threshold moves by delvto at any bias
  for (Kind k : {Kind::nfet, Kind::pfet}) {
    auto v = card_values("hand_a", k == Kind::nfet ? "hand_a_n" : "hand_a_p", kind);
    auto b = test::cell_instance(k, 0.18e-6);
    auto sh = b;
    sh.delvto = 0.05;
    const double s = k == Kind::nfet ? 1.0 : -1.0;
    auto r0 = bsim4::evaluate(bsim4::prepare(k, v.data(), b, 25.0), bsim4::Bias<double>{s * 1.0, s * 1.0, 0.0, 0.0});
    auto r1 = bsim4::evaluate(bsim4::prepare(k, v.data(), sh, 25.0), bsim4::Bias<double>{s * 1.0, s * 1.0, 0.0, 0.0});
    // bsim4v5 adds delvto to the type-signed vth0, so a pfet's threshold magnitude falls
    EXPECT_NEAR(r1.vth - r0.vth, s * 0.05, 1e-12);
  }
}

}  // namespace

// Equation 6 stops at a parameter's physical bounds: eta0 of an nfet with a length term that crosses zero at the
// short end and five at the long end
TEST(Bsim4Process, PolynomialStopsAtTheBounds) {
  bsim4::ProcessModel model;
  model.device = "sky130_fd_pr__nfet_01v8";
  model.kind = Kind::nfet;
  model.nominal = bsim4::default_values(Kind::nfet);
  model.nominal[bsim4::P::eta0] = 1e-4;
  model.terms.push_back({bsim4::P::eta0, 0, 1e-3, 0.0, 0.0});
  model.terms.push_back({bsim4::P::u0, 1, 0.0, 0.0, -10.0});
  EXPECT_DOUBLE_EQ(bsim4::parameters_at(model, -1.0, 0.0)[bsim4::P::eta0], 0.0);
  EXPECT_NEAR(bsim4::parameters_at(model, -0.05, 0.0)[bsim4::P::eta0], 5e-5, 1e-15);
  EXPECT_NEAR(bsim4::parameters_at(model, 1.0, 0.0)[bsim4::P::eta0], 1.1e-3, 1e-15);
  // u0 falls below its low bound at a threshold deviation of 1 and stays there
  const auto& u0 = bsim4::bound(bsim4::parameter_table()[bsim4::P::u0], Kind::nfet);
  EXPECT_DOUBLE_EQ(bsim4::parameters_at(model, 0.0, 1.0)[bsim4::P::u0], u0.low);
  model.terms[0].a1 = 10.0;
  EXPECT_DOUBLE_EQ(bsim4::parameters_at(model, 1.0, 0.0)[bsim4::P::eta0],
                   bsim4::bound(bsim4::parameter_table()[bsim4::P::eta0], Kind::nfet).high);
}

// The refit from a committed model goes on from the trust region that its fit ended at
TEST(Bsim4Process, TrustRegionIsKeptAndAGarbledOneFails) {
  const std::string committed = std::string(LUPROX_SOURCE_DIR) + "/tests/cases/fitted/pfet_01v8.json";
  bsim4::ProcessModel model = bsim4::load_process_model(committed);
  model.trust_region = 37.5;
  const std::string path = spice::prepare_run_folder("bsim4_unit") + "/with_radius.json";
  bsim4::save_process_model(model, path);
  EXPECT_DOUBLE_EQ(bsim4::load_process_model(path).trust_region, 37.5);

  // A model that records none reads as 0, and the refit takes its first radius
  model.trust_region = 0.0;
  bsim4::save_process_model(model, path);
  EXPECT_DOUBLE_EQ(bsim4::load_process_model(path).trust_region, 0.0);

  std::ifstream in(path);
  const std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  const std::string head = text.substr(0, text.rfind('}'));
  for (const std::string value : {"\"wide\"", "0", "-2.0"})
    EXPECT_THROW(bsim4::load_process_model(scratch_file("garbled_radius.json", head + ", \"trust_region\": " + value +
                                                                                   "}\n")),
                 std::runtime_error)
        << value;
}

// The committed models hold the radius that make check's refit starts from
TEST(Bsim4Process, CommittedModelsRecordTheirTrustRegion) {
  for (const std::string device : {"nfet_01v8", "pfet_01v8"})
    EXPECT_GT(bsim4::load_process_model(std::string(LUPROX_SOURCE_DIR) + "/tests/cases/fitted/" + device + ".json")
                  .trust_region,
              0.0)
        << device;
}
