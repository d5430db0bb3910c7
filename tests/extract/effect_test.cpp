// Measured effect of a parameter
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "extract/bsim4_effect.hpp"
#include "extract/bsim4_objective.hpp"
#include "model/bsim4_parameters.hpp"

namespace {

using namespace luprox;
using bsim4::Kind;

constexpr double kWidth = 0.65e-6;
constexpr double kReferenceCg = 1e-15;

// One nfet point at 27 C with Cg used at a single bias
extract::Dataset one_bias(double vgs, double vds, double vbs) {
  extract::Dataset data;
  data.device = "sky130_fd_pr__nfet_01v8";
  data.short_name = "nfet_01v8";
  data.kind = model::Kind::nfet;
  data.geometry.w = kWidth;
  data.geometry.ad = data.geometry.as = 0.1885e-12;
  data.geometry.pd = data.geometry.ps = 1.88e-6;
  extract::PointData point;
  point.point.l_um = 0.18;
  point.point.temp = 27.0;
  point.index = 7;
  extract::Group group;
  group.vgs = vgs;
  group.vds = vds;
  group.vbs = vbs;
  group.reference[extract::cg] = kReferenceCg;
  group.present[extract::cg] = group.used[extract::cg] = true;
  point.groups.push_back(group);
  point.rows = 1;
  data.points.push_back(point);
  return data;
}

// At Vgs = 0 with cgsl = 0 the source overlap charge is (cgso + cf) Weff_cv Vgs, so a step of cgso by its
// scale, a hundredth of its bound range of 1e-8 F/m, adds 1e-10 F/m times Weff_cv = W (dwc = wint = 0) to Cg
TEST(Effect, OverlapCapacitanceStepByHand) {
  const auto data = one_bias(0.0, 0.0, 0.0);
  const auto start = extract::b4::start_values(Kind::nfet);
  ASSERT_EQ(start[bsim4::P::cgso], 0.0);
  ASSERT_EQ(start[bsim4::P::cgsl], 0.0);
  const auto effects = extract::b4::measure_effects(data, start, {"cgso"}, 1);
  ASSERT_EQ(effects.size(), 1u);
  const auto& effect = effects[0];
  const double expected = 1e-10 * kWidth / kReferenceCg;
  EXPECT_NEAR(effect.step, 1e-10, 1e-22);
  EXPECT_NEAR(effect.effect, expected, 1e-4 * expected);
  EXPECT_EQ(effect.quantity, extract::cg);
  EXPECT_EQ(effect.point, 7);
  EXPECT_EQ(effect.vgs, 0.0);
  EXPECT_FALSE(effect.derived);
  EXPECT_TRUE(effect.through.empty());
}

TEST(Effect, NameOutsideTheTableFails) {
  const auto data = one_bias(0.0, 0.0, 0.0);
  const auto start = extract::b4::start_values(Kind::nfet);
  try {
    extract::b4::measure_effects(data, start, {"cgso", "nosuchname"}, 1);
    FAIL() << "a name outside the table was measured";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("'nosuchname' is not a parameter"), std::string::npos) << error.what();
  }
}

// llc's scale, a hundredth of the coefficient range, makes the C-V length negative: the failure names the
// parameter and the point
TEST(Effect, ModelThatCannotBeSetUpFailsWithItsName) {
  const auto data = one_bias(0.0, 0.0, 0.0);
  const auto start = extract::b4::start_values(Kind::nfet);
  try {
    extract::b4::measure_effects(data, start, {"llc"}, 1);
    FAIL() << "llc was measured";
  } catch (const std::runtime_error& error) {
    const std::string text = error.what();
    EXPECT_NE(text.find("llc"), std::string::npos) << text;
    EXPECT_NE(text.find("training point 7"), std::string::npos) << text;
  }
}

// bgidl acts only through agidl, whose default is zero; dwj steps from what bsim4v5 derives, dwc and so wint
TEST(Effect, ThroughAnotherAndFromADerivedStart) {
  EXPECT_EQ(extract::b4::enabling_parameters(bsim4::P::bgidl), std::vector<int>{bsim4::P::agidl});
  EXPECT_TRUE(extract::b4::enabling_parameters(bsim4::P::vth0).empty());
  auto start = extract::b4::start_values(Kind::nfet);
  start[bsim4::P::wint] = 1e-8;
  start[bsim4::P::dwc] = std::nan("");
  EXPECT_EQ(extract::b4::derived_value(bsim4::P::dwj, Kind::nfet, start), 1e-8);
  EXPECT_THROW(extract::b4::derived_value(bsim4::P::u0, Kind::nfet, start), std::invalid_argument);

  const auto data = one_bias(0.0, 0.9, 0.0);
  const auto effects = extract::b4::measure_effects(data, extract::b4::start_values(Kind::nfet), {"dwj", "bgidl"}, 1);
  EXPECT_TRUE(effects[0].derived);
  EXPECT_EQ(effects[0].start, 0.0);
  EXPECT_EQ(effects[1].through, std::vector<int>{bsim4::P::agidl});
}

}  // namespace
