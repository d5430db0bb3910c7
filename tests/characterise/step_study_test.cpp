// Step-halving study of ngspice on the kit
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include <fmt/core.h>
#include <gtest/gtest.h>

#include "test_steps.hpp"

#include "characterise/step_study.hpp"
#include "spice/kit.hpp"
#include "spice/ngspice.hpp"

using namespace luprox;
using namespace luprox::characterise;
using luprox::test::source_path;
using luprox::test::step;

namespace {

// A study of two cases at three steps with the given delays in ps; slews equal the finest step's
StepStudy fabricated(const std::vector<std::vector<double>>& delays_ps) {
  StepStudy study;
  study.steps = {4e-12, 2e-12, 1e-12};
  for (const auto& row : delays_ps) {
    std::vector<EdgeRun> runs;
    for (double delay : row) {
      EdgeRun run;
      run.delay = delay * 1e-12;
      run.transition = 50e-12;
      runs.push_back(run);
    }
    study.runs.push_back(runs);
  }
  return study;
}

// The inverter at fast_cold on the kit
StepStudySetup inverter_setup(const std::string& kit_template) {
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const Point corner = find_corner(source_path("signoff/luprox.limits.toml"), space, "fast_cold");
  const spice::Kit kit = spice::load_kit();
  StepStudySetup setup;
  setup.kit_template = source_path(kit_template);
  setup.label = corner.name;
  setup.kit_header = spice::deck_header(kit, corner);
  setup.l_um = corner.l_um;
  setup.workers = 1;
  return setup;
}

}  // namespace

TEST(StepStudy, ReferenceShareJustPast) {
  step("100 ps: 0.5% is 0.5 ps");
  EXPECT_LE(reference_share(100.499e-12, 100e-12), 1.0);
  EXPECT_GT(reference_share(100.501e-12, 100e-12), 1.0);
  step("10 ps: the 0.1 ps floor is larger");
  EXPECT_LE(reference_share(10.0999e-12, 10e-12), 1.0);
  EXPECT_GT(reference_share(10.1001e-12, 10e-12), 1.0);
  EXPECT_THROW(reference_share(std::nan(""), 10e-12), std::runtime_error);
}

TEST(StepStudy, WorstCaseOfEachStepInEitherOrder) {
  step("case 0 moves 0.3 ps at 4 ps, case 1 moves 0.6 ps");
  auto study = fabricated({{100.3, 50.6}, {100.1, 50.0}, {100.0, 50.0}});
  auto shares = step_shares(study, {0, 1});
  EXPECT_NEAR(shares[0], 0.6 / 0.25, 1e-9);
  EXPECT_NEAR(shares[1], 0.1 / 0.5, 1e-9);
  EXPECT_EQ(shares[2], 0.0);
  step("the same with the cases swapped");
  study = fabricated({{50.6, 100.3}, {50.0, 100.1}, {50.0, 100.0}});
  shares = step_shares(study, {0, 1});
  EXPECT_NEAR(shares[0], 0.6 / 0.25, 1e-9);
  EXPECT_NEAR(shares[1], 0.1 / 0.5, 1e-9);
}

TEST(StepStudy, ChosenStepIsTheWidestThatHoldsWithEveryFinerOne) {
  const std::vector<double> steps{8e-12, 4e-12, 2e-12, 1e-12, 0.5e-12};
  step("shares fall with the step");
  EXPECT_EQ(chosen_step(steps, {3.0, 1.2, 0.9, 0.4, 0.0}), 2e-12);
  step("a wide step that holds by chance above one that misses is not taken");
  EXPECT_EQ(chosen_step(steps, {0.5, 1.2, 0.9, 0.4, 0.0}), 2e-12);
  step("just inside and just past 1 at the widest step");
  EXPECT_EQ(chosen_step(steps, {0.9999, 0.9, 0.5, 0.1, 0.0}), 8e-12);
  EXPECT_EQ(chosen_step(steps, {1.0001, 0.9, 0.5, 0.1, 0.0}), 4e-12);
  step("the second finest step past 1 leaves the finest step's error unknown");
  EXPECT_THROW(chosen_step(steps, {3.0, 2.0, 1.5, 1.0001, 0.0}), std::runtime_error);
  EXPECT_EQ(chosen_step(steps, {3.0, 2.0, 1.5, 0.9999, 0.0}), 1e-12);
  step("a share that is no number, or shares that do not match the steps");
  EXPECT_THROW(chosen_step(steps, {3.0, std::nan(""), 0.5, 0.1, 0.0}), std::runtime_error);
  EXPECT_THROW(chosen_step(steps, {0.5, 0.1, 0.0}), std::runtime_error);
}

TEST(StepStudy, InverterOnTheKit) {
  spice::set_work_root(source_path("build/test_step_study/inverter"));
  const auto cells = std::vector<solver::CellNetlist>{
      solver::read_cell_netlist(source_path("cells/luprox_inv_1.spice"))};
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const auto cases = step_cases(cells, dense_index(space));
  ASSERT_EQ(cases.size(), 4u);
  const StepStudySetup setup = inverter_setup("decks/cell_playback_kit.sp");
  const std::vector<double> steps{2e-12, 1e-12, 0.5e-12};
  step("four inverter edges at 2, 1 and 0.5 ps on the kit at fast_cold");
  const auto study = run_step_study(cells, cases, steps, setup);
  std::vector<std::size_t> all{0, 1, 2, 3};
  const auto shares = step_shares(study, all);
  for (std::size_t s = 0; s < steps.size(); ++s) step(fmt::format("{:g} ps: share {:.3f}", steps[s] * 1e12, shares[s]));
  for (const auto& runs : study.runs)
    for (const auto& run : runs) EXPECT_GT(run.transition, 0.0);
  const auto seconds = benchmark_step(cells, cases, study, 1e-12, setup, 8);
  step(fmt::format("{:.1f} ms a transient at 1 ps", seconds.at(0) * 1e3));
  const std::string report = step_study_report(cells, cases, study, seconds, setup, "test");
  EXPECT_NE(report.find("Chosen maximum step"), std::string::npos);
  EXPECT_NE(report.find("luprox_inv_1"), std::string::npos);
}

TEST(StepStudy, DeckThatWritesNoOutputFails) {
  spice::set_work_root(source_path("build/test_step_study/no_output"));
  const auto cells = std::vector<solver::CellNetlist>{
      solver::read_cell_netlist(source_path("cells/luprox_inv_1.spice"))};
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const auto cases = step_cases(cells, dense_index(space));
  const StepStudySetup setup = inverter_setup("tests/cases/characterise/kit_quits_early.sp");
  try {
    run_step_study(cells, cases, {4e-12, 2e-12}, setup);
    ADD_FAILURE() << "no failure for a deck that quits before its transients";
  } catch (const std::runtime_error& error) {
    step(error.what());
    EXPECT_NE(std::string(error.what()).find("case_0.txt"), std::string::npos);
  }
}
