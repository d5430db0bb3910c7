// Playback of the cells on a card in the solver and in ngspice
#include <cmath>
#include <cstdio>
#include <limits>
#include <string>

#include <fmt/core.h>
#include <gtest/gtest.h>

#include "characterise/playback.hpp"
#include "spice/deck_template.hpp"
#include "spice/ngspice.hpp"

using namespace luprox;
using namespace luprox::characterise;

namespace {

void step(const std::string& text) {
  fmt::print("  step: {}\n", text);
  std::fflush(stdout);
}

std::string source_path(const std::string& relative) { return std::string(LUPROX_SOURCE_DIR) + "/" + relative; }

std::vector<solver::CellNetlist> cells() { return solver::read_cell_netlists(source_path("cells")); }

}  // namespace

TEST(SolverShare, RelativeBoundJustPast) {
  step("against 1000 ps, where 0.5% is 5 ps, from below and from above");
  EXPECT_LT(solver_share(1e-9 - 4.99e-12, 1e-9), 1.0);
  EXPECT_GT(solver_share(1e-9 - 5.01e-12, 1e-9), 1.0);
  EXPECT_LT(solver_share(1e-9 + 4.99e-12, 1e-9), 1.0);
  EXPECT_GT(solver_share(1e-9 + 5.01e-12, 1e-9), 1.0);
}

TEST(SolverShare, FloorJustPast) {
  step("10 ps entries, where 0.2 ps is larger than 0.5%");
  EXPECT_LT(solver_share(10.19e-12, 10e-12), 1.0);
  EXPECT_GT(solver_share(10.21e-12, 10e-12), 1.0);
  EXPECT_GT(solver_share(9.79e-12, 10e-12), 1.0);
  step("a negative delay near zero");
  EXPECT_LT(solver_share(-0.1e-12, 0.05e-12), 1.0);
}

TEST(SolverShare, NotANumberFails) {
  EXPECT_THROW(solver_share(std::numeric_limits<double>::quiet_NaN(), 1e-12), std::runtime_error);
  EXPECT_THROW(solver_share(1e-12, std::numeric_limits<double>::infinity()), std::runtime_error);
}

TEST(Playback, CasesCoverEveryArcEdgeEntryAndTemperature) {
  const auto all = cells();
  const auto cases = playback_cases(all, {{10e-12, 0.5e-15}, {150e-12, 8e-15}, {1.5e-9, 85e-15}}, {25.0, 125.0});
  std::size_t inverter = 0, rises = 0;
  for (const auto& playback : cases) {
    if (all[playback.cell].name == "luprox_inv_1") ++inverter;
    if (playback.edge.output_rises) ++rises;
  }
  step(fmt::format("{} cases, {} of the inverter, {} rising outputs", cases.size(), inverter, rises));
  EXPECT_EQ(inverter, 1u * 2 * 3 * 2);
  EXPECT_EQ(rises * 2, cases.size());
}

TEST(Playback, DeckCarriesTheCardTemperatureAndStep) {
  const auto all = cells();
  PlaybackSetup setup;
  setup.card_path = source_path("tests/cases/cards/good_hand.spice");
  const auto cases = playback_cases({all.front()}, {{100e-12, 2e-15}}, {125.0});
  const std::string deck = playback_deck(spice::read_template(source_path("decks/cell_playback.sp")), all.front(),
                                         cases.front(), setup, 1e-9, 3e-12, "luprox_good_hand");
  EXPECT_NE(deck.find(".include \"" + setup.card_path + "\""), std::string::npos);
  EXPECT_NE(deck.find(".temp 125"), std::string::npos);
  EXPECT_NE(deck.find("tran 1e-13 1e-09 0 3e-12"), std::string::npos);
  EXPECT_EQ(deck.find("sky130.lib"), std::string::npos);
}

TEST(Playback, InverterAgainstAFinerNgspiceRun) {
  spice::set_work_root(source_path("build/test_playback"));
  const auto all = cells();
  std::vector<solver::CellNetlist> inverter;
  for (const auto& cell : all)
    if (cell.name == "luprox_inv_1") inverter.push_back(cell);
  ASSERT_EQ(inverter.size(), 1u);

  PlaybackSetup setup;
  setup.card_path = source_path("tests/cases/cards/good_hand.spice");
  setup.deck_template = source_path("decks/cell_playback.sp");
  setup.limits.supply = kSupply;
  setup.fine_max_step = 1e-12;
  setup.workers = 2;
  const auto cases = playback_cases(inverter, {{10e-12, 0.5e-15}, {1.5e-9, 85e-15}}, {25.0});
  step(fmt::format("{} inverter edges, solver at {:g} ps against ngspice at {:g} ps", cases.size(),
                   setup.tolerances.max_step * 1e12, setup.fine_max_step * 1e12));
  const auto results = run_playback(inverter, cases, setup);
  for (const auto& result : results) {
    ASSERT_TRUE(result.fine.has_value());
    const double delay = solver_share(result.solver.delay, result.fine->delay);
    const double slew = solver_share(result.solver.transition, result.fine->transition);
    step(fmt::format("output {} at {:g} ps: delay {:.3f} against {:.3f} ps ({:.2f}), slew {:.3f} against {:.3f} ps "
                     "({:.2f})",
                     result.playback.edge.output_rises ? "rise" : "fall", result.playback.edge.slew * 1e12,
                     result.solver.delay * 1e12, result.fine->delay * 1e12, delay, result.solver.transition * 1e12,
                     result.fine->transition * 1e12, slew));
    EXPECT_LE(delay, 1.0);
    EXPECT_LE(slew, 1.0);
  }

  // The other output edge at the same entry is far outside the bound, so a swapped edge would fail
  for (const auto& result : results)
    for (const auto& other : results)
      if (other.playback.edge.slew == result.playback.edge.slew &&
          other.playback.edge.output_rises != result.playback.edge.output_rises)
        EXPECT_GT(solver_share(result.solver.delay, other.fine->delay), 1.0);
}
