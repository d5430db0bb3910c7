// Terminal values of the BSIM4 model against the training deck run in ngspice on a card
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <fmt/core.h>
#include <gtest/gtest.h>

#include "card_data.hpp"
#include "extract/bsim4_terminal.hpp"
#include "extract/data.hpp"
#include "model/bsim4_parameters.hpp"
#include "model/card.hpp"
#include "spice/cache.hpp"
#include "spice/kit.hpp"
#include "spice/ngspice.hpp"
#include "spice/sweep.hpp"

namespace {

using namespace luprox;

const std::string kSource = LUPROX_SOURCE_DIR;

using test::point_data;
using test::read_text;

// The hand card with rsh set on both types (nrd = nrs = 1), written into the run folder: at the kit's order
// (125 and 260 ohm a square) the inner nodes move by tens of millivolts, and at zero ngspice has no inner node
std::string card_with_rsh(const std::string& folder, double nfet_rsh, double pfet_rsh) {
  bsim4::Card card = bsim4::read_card(kSource + "/tests/cases/cards/good_hand.spice");
  for (auto& model : card.models) model.values[bsim4::P::rsh] = model.kind == bsim4::Kind::nfet ? nfet_rsh : pfet_rsh;
  card.name = fmt::format("luprox_hand_rsh_{:.0f}_{:.0f}", nfet_rsh, pfet_rsh);
  const std::string path = folder + "/" + card.name + ".spice";
  bsim4::write_card(card, path, "bsim4_terminal_test (tests/extract/bsim4_terminal_test.cpp), the hand card with rsh set");
  return path;
}

bsim4::Instance instance_of(bsim4::Kind kind, double l_um) {
  const auto& spec = spice::device_spec(kind == bsim4::Kind::nfet ? spice::Device::nfet_01v8 : spice::Device::pfet_01v8);
  bsim4::Instance instance;
  instance.l = l_um * 1e-6;
  instance.w = bsim4::device_width_um(kind) * 1e-6;
  instance.ad = instance.as = spec.area_um2 * 1e-12;
  instance.pd = instance.ps = spec.perimeter_um * 1e-6;
  return instance;
}

struct Worst {
  double error = 0.0;
  std::string where;
};

}  // namespace

// Id, gm, gds, Cg and Cd at every bias of the training deck, at 25 and 125 C, on both types, with the outer
// resistance at the kit's order and at zero. The bound is the 0.1% for the recovered drain current of the
// extraction test, since these values are what the extraction compares with its data.
class Bsim4Terminal : public ::testing::TestWithParam<std::array<double, 2>> {};

TEST_P(Bsim4Terminal, TrainingDeckOnTheCardAgreesWithNgspice) {
  spice::set_work_root(kSource + "/build");
  const auto [nfet_rsh, pfet_rsh] = GetParam();
  const std::string folder = spice::prepare_run_folder(fmt::format("bsim4_terminal_{:.0f}", nfet_rsh));
  const std::string card_path = card_with_rsh(folder, nfet_rsh, pfet_rsh);
  const bsim4::Card card = bsim4::read_card(card_path);
  const std::string deck_template = read_text(kSource + "/decks/device_sweep.sp");

  const double bound = 1e-3;
  std::array<Worst, extract::kQuantityCount> worst{};
  int compared = 0, misses = 0;
  for (const bsim4::Kind kind : {bsim4::Kind::nfet, bsim4::Kind::pfet}) {
    const auto& model = bsim4::find_model(card, kind);
    const spice::Device device = kind == bsim4::Kind::nfet ? spice::Device::nfet_01v8 : spice::Device::pfet_01v8;
    for (const double temp : {25.0, 125.0}) {
      Point point;
      point.l_um = card.l_um;
      point.temp = temp;
      const std::string deck = spice::render_sweep_deck_on_card(deck_template, card_path, device, point);
      std::vector<spice::Sample> samples;
      spice::run_cached(folder, deck, spice::sweep_outputs(),
                        [&](const spice::Files& files) { samples = spice::read_sweep_outputs(files, device); });
      const extract::PointData data = point_data(samples);
      const auto plain = bsim4::prepare<double>(kind, model.values.data(), instance_of(kind, card.l_um), temp);
      EXPECT_EQ(plain.drain_resistance, kind == bsim4::Kind::nfet ? nfet_rsh : pfet_rsh);

      for (const auto& group : data.groups) {
        std::array<double, extract::kQuantityCount> values{};
        ASSERT_TRUE(extract::bsim4_terminal::values(plain, plain, group, spice::sweep_grid().frequency, values))
            << fmt::format("no solution at vgs {} vds {} vbs {}", group.vgs, group.vds, group.vbs);
        for (int q = 0; q < extract::kQuantityCount; ++q) {
          if (!group.used[q]) continue;
          const double error = std::abs(values[q] / group.reference[q] - 1.0);
          ++compared;
          if (error > bound) {
            ++misses;
            std::printf("miss %s %s %g C vgs %g vds %g vbs %g: %.10g against %.10g (%.3g)\n", extract::kQuantityNames[q],
                        bsim4::device_name(kind), temp, group.vgs, group.vds, group.vbs, values[q], group.reference[q],
                        error);
          }
          if (error > worst[q].error)
            worst[q] = {error, fmt::format("{} {} C vgs {} vds {} vbs {}: {} against {}", bsim4::device_name(kind), temp,
                                           group.vgs, group.vds, group.vbs, values[q], group.reference[q])};
        }
      }
    }
  }
  std::printf("rsh %g and %g ohm: %d values compared, %d past %g relative\n", nfet_rsh, pfet_rsh, compared, misses,
              bound);
  for (int q = 0; q < extract::kQuantityCount; ++q)
    std::printf("  %-3s worst %.3g at %s\n", extract::kQuantityNames[q], worst[q].error, worst[q].where.c_str());
  EXPECT_EQ(misses, 0);
}

INSTANTIATE_TEST_SUITE_P(OuterResistance, Bsim4Terminal,
                         ::testing::Values(std::array<double, 2>{125.0, 260.0}, std::array<double, 2>{0.0, 0.0}));

// One side shorted: the values approach those of a resistance that falls to zero, on either side. At 1 mohm the
// resistance moves the values by about R gm, 1e-7; a smaller one loses digits in the current through it
TEST(Bsim4TerminalShort, EitherSideShortIsTheLimitOfASmallResistance) {
  bsim4::Card card = bsim4::read_card(kSource + "/tests/cases/cards/good_hand.spice");
  const auto& model = bsim4::find_model(card, bsim4::Kind::nfet);
  auto device = bsim4::prepare<double>(bsim4::Kind::nfet, model.values.data(), instance_of(bsim4::Kind::nfet, card.l_um), 25.0);
  extract::Group group;
  group.vgs = 1.2;
  group.vds = 0.3;
  group.vbs = 0.9;
  group.used.fill(true);
  for (const int side : {0, 1}) {
    std::array<double, extract::kQuantityCount> shorted{}, small{};
    device.drain_resistance = side == 0 ? 0.0 : 200.0;
    device.source_resistance = side == 0 ? 200.0 : 0.0;
    ASSERT_TRUE(extract::bsim4_terminal::values(device, device, group, 1e6, shorted));
    (side == 0 ? device.drain_resistance : device.source_resistance) = 1e-3;
    ASSERT_TRUE(extract::bsim4_terminal::values(device, device, group, 1e6, small));
    for (int q = 0; q < extract::kQuantityCount; ++q) {
      std::printf("%s short, %s: %.12g with 1 mohm, %.12g shorted\n", side == 0 ? "drain" : "source",
                  extract::kQuantityNames[q], small[q], shorted[q]);
      EXPECT_NEAR(shorted[q] / small[q], 1.0, 1e-6) << extract::kQuantityNames[q];
    }
  }
}
