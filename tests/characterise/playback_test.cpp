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
  auto card = bsim4::read_card(setup.card_path);
  card.l_um = 0.21;
  const std::string deck = playback_deck(spice::read_template(source_path("decks/cell_playback.sp")), all.front(),
                                         cases.front(), setup, 1e-9, 3e-12, card);
  step("the cell netlist takes the length of the card, set to 0.21 um");
  EXPECT_NE(deck.find(" l=0.21 "), std::string::npos);
  EXPECT_EQ(deck.find(" l=0.18 "), std::string::npos);
  EXPECT_NE(deck.find(".include \"" + setup.card_path + "\""), std::string::npos);
  EXPECT_NE(deck.find(".temp 125"), std::string::npos);
  EXPECT_NE(deck.find("tran 1e-13 1e-09 0 3e-12"), std::string::npos);
  EXPECT_EQ(deck.find("sky130.lib"), std::string::npos);
}

TEST(Playback, StepConvergedJustInsideAndJustPast) {
  EdgeRun coarse, fine;
  coarse.delay = fine.delay = 10e-12;
  coarse.transition = fine.transition = 12e-12;
  step("a delay of 10 ps moved by 0.019 ps and by 0.021 ps, a tenth of the 0.2 ps floor being 0.02 ps");
  coarse.delay = 10.019e-12;
  EXPECT_TRUE(step_converged(coarse, fine));
  coarse.delay = 10.021e-12;
  EXPECT_FALSE(step_converged(coarse, fine));
  step("a slew of 1000 ps moved by 0.49 ps and by 0.51 ps, a tenth of 0.5% being 0.5 ps, in both directions");
  coarse.delay = fine.delay;
  fine.transition = 1000e-12;
  coarse.transition = 1000.49e-12;
  EXPECT_TRUE(step_converged(coarse, fine));
  coarse.transition = 999.49e-12;
  EXPECT_FALSE(step_converged(coarse, fine));
  EXPECT_FALSE(step_converged(fine, coarse));
}

TEST(Playback, InverterAgainstTheConvergedReference) {
  spice::set_work_root(source_path("build/test_playback/converged"));
  const auto all = cells();
  std::vector<solver::CellNetlist> inverter;
  for (const auto& cell : all)
    if (cell.name == "luprox_inv_1") inverter.push_back(cell);
  ASSERT_EQ(inverter.size(), 1u);

  PlaybackSetup setup;
  setup.card_path = source_path("tests/cases/cards/good_hand.spice");
  setup.deck_template = source_path("decks/cell_playback.sp");
  setup.limits.supply = kSupply;
  setup.workers = 2;
  const auto cases = playback_cases(inverter, {{5e-12, 0.5e-15}, {1.5e-9, 85e-15}}, {25.0});
  step(fmt::format("{} inverter edges, solver at {:g} ps against ngspice halved from {:g} ps", cases.size(),
                   setup.tolerances.max_step * 1e12, setup.reference_start_step * 1e12));
  const auto results = run_playback(inverter, cases, setup);
  for (const auto& result : results) {
    const double delay = solver_share(result.solver.delay, result.reference.delay);
    const double slew = solver_share(result.solver.transition, result.reference.transition);
    step(fmt::format("output {} at {:g} ps: delay {:.3f} against {:.3f} ps ({:.2f}), slew {:.3f} against {:.3f} ps "
                     "({:.2f}), reference step {:g} ps",
                     result.playback.edge.output_rises ? "rise" : "fall", result.playback.edge.slew * 1e12,
                     result.solver.delay * 1e12, result.reference.delay * 1e12, delay, result.solver.transition * 1e12,
                     result.reference.transition * 1e12, slew, result.reference_step * 1e12));
    EXPECT_LE(delay, 1.0);
    EXPECT_LE(slew, 1.0);
    EXPECT_LE(result.reference_step, 0.5e-12);
  }

  // The other output edge at the same entry is far outside the bound, so a swapped edge would fail
  for (const auto& result : results)
    for (const auto& other : results)
      if (other.playback.edge.slew == result.playback.edge.slew &&
          other.playback.edge.output_rises != result.playback.edge.output_rises)
        EXPECT_GT(solver_share(result.solver.delay, other.reference.delay), 1.0);
}

TEST(Playback, ReferenceThatNeverSettlesFails) {
  spice::set_work_root(source_path("build/test_playback/unsettled"));
  const auto all = cells();
  PlaybackSetup setup;
  setup.card_path = source_path("tests/cases/cards/good_hand.spice");
  setup.deck_template = source_path("decks/cell_playback.sp");
  setup.limits.supply = kSupply;
  setup.reference_start_step = 20e-12;
  setup.reference_halvings = 1;
  step("a 5 ps edge whose reference starts at 20 ps and may halve once");
  const auto cases = playback_cases({all.front()}, {{5e-12, 0.5e-15}}, {25.0});
  EXPECT_THROW(run_playback({all.front()}, {cases.front()}, setup), std::runtime_error);
}
