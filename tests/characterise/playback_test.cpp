// Playback of the cells in the solver, on a card and on the kit
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>

#include <fmt/core.h>
#include <gtest/gtest.h>

#include "characterise/playback.hpp"
#include "commands.hpp"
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

std::vector<solver::CellNetlist> inverter_only() {
  std::vector<solver::CellNetlist> inverter;
  for (const auto& cell : cells())
    if (cell.name == "luprox_inv_1") inverter.push_back(cell);
  if (inverter.size() != 1) throw std::runtime_error("no luprox_inv_1 in cells/");
  return inverter;
}

std::string slurp(const std::string& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string hand_models() { return source_path("tests/cases/playback"); }

// Card of the hand models at a signoff corner, as luprox card writes it
CornerSetup hand_corner(const std::string& name, const spice::Kit& kit) {
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const Point point = find_corner(source_path("signoff/luprox.limits.toml"), space, name);
  const std::string card = write_point_card(space, point, hand_models(), source_path("build/test_playback/cards"),
                                            "luprox card --corner " + name + " --models tests/cases/playback");
  return corner_setup(space, point, hand_models(), card, kit);
}

CornerPlayback hand_settings() {
  CornerPlayback settings;
  settings.card_template = source_path("decks/cell_playback.sp");
  settings.kit_template = source_path("decks/cell_playback_kit.sp");
  settings.limits.supply = kSupply;
  settings.workers = 2;
  return settings;
}

// Result of one inverter edge with the given delays and slews in ps: solver, card, kit
CornerResult fabricated(bool output_rises, double slew_ps, double load_ff, const double (&delays)[3],
                        const double (&slews)[3]) {
  CornerResult result;
  result.playback.edge.pin = "A";
  result.playback.edge.input_rises = !output_rises;
  result.playback.edge.output_rises = output_rises;
  result.playback.edge.slew = slew_ps * 1e-12;
  result.playback.edge.load = load_ff * 1e-15;
  EdgeRun* runs[] = {&result.solver, &result.card, &result.kit};
  for (int way = 0; way < 3; ++way) {
    runs[way]->delay = delays[way] * 1e-12;
    runs[way]->transition = slews[way] * 1e-12;
  }
  return result;
}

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

TEST(ModelShare, RelativeBoundJustPast) {
  step("against 100 ps on the kit, where 3% is 3 ps, from below and from above");
  EXPECT_LT(model_share(100e-12 + 2.99e-12, 100e-12), 1.0);
  EXPECT_GT(model_share(100e-12 + 3.01e-12, 100e-12), 1.0);
  EXPECT_LT(model_share(100e-12 - 2.99e-12, 100e-12), 1.0);
  EXPECT_GT(model_share(100e-12 - 3.01e-12, 100e-12), 1.0);
}

TEST(ModelShare, FloorJustPast) {
  step("against 30 ps on the kit, where 3% is 0.9 ps and the 1.2 ps floor holds");
  EXPECT_LT(model_share(30e-12 + 1.19e-12, 30e-12), 1.0);
  EXPECT_GT(model_share(30e-12 + 1.21e-12, 30e-12), 1.0);
  EXPECT_GT(model_share(30e-12 - 1.21e-12, 30e-12), 1.0);
  step("the solver's bound on the same 30 ps is 0.2 ps");
  EXPECT_GT(solver_share(30e-12 + 0.21e-12, 30e-12), 1.0);
  EXPECT_LT(solver_share(30e-12 + 0.19e-12, 30e-12), 1.0);
  step("a figure that is not a number fails");
  EXPECT_THROW(model_share(std::numeric_limits<double>::quiet_NaN(), 30e-12), std::runtime_error);
}

TEST(CornerPlayback, EntriesAreTheDenseCornersAndTwoInner) {
  const auto entries = corner_entries(load_process_space(source_path("config/process.toml")));
  std::string text;
  for (const auto& [slew, load] : entries) text += fmt::format(" {:g}:{:g}", slew * 1e9, load * 1e12);
  step("entries in ns and pF:" + text);
  EXPECT_EQ(text, " 0.005:0.0005 0.005:0.085 1.5:0.0005 1.5:0.085 0.15:0.008 0.05:0.03");
}

TEST(CornerPlayback, WorstOfTwoUnequalErrorsInEitherOrder) {
  const auto inverter = inverter_only();
  std::vector<CornerSetup> corners(1);
  corners[0].point.name = "nominal";
  // 0.3 ps off 20 ps is 1.5 shares; 0.1 ps off 20 ps is 0.5
  const CornerResult small = fabricated(false, 5, 0.5, {20.1, 20.0, 20.0}, {15.0, 15.0, 15.0});
  const CornerResult large = fabricated(false, 150, 8, {20.3, 20.0, 20.0}, {15.0, 15.0, 16.5});
  for (const auto& order : {std::vector<CornerResult>{small, large}, std::vector<CornerResult>{large, small}}) {
    const auto arcs = summarise_arcs(inverter, corners, order, {});
    ASSERT_EQ(arcs.size(), 1u);
    const ArcSummary& arc = arcs[0];
    step(fmt::format("{} first: solver delay {:.2f} at {}, model slew {:.2f} at {}",
                     order[0].playback.edge.slew < 10e-12 ? "small" : "large", arc.solver_delay.share,
                     arc.solver_delay.entry, arc.model_slew.share, arc.model_slew.entry));
    EXPECT_NEAR(arc.solver_delay.share, 1.5, 1e-6);
    EXPECT_EQ(arc.solver_delay.entry, "delay at 150 ps, 8 fF");
    EXPECT_NEAR(arc.model_slew.share, 1.25, 1e-6);
    EXPECT_EQ(arc.model_slew.entry, "slew at 150 ps, 8 fF");
    EXPECT_EQ(arc.arc, "A->Y fall");
    EXPECT_EQ(playback_misses(arcs).size(), 2u);
  }
}

TEST(CornerPlayback, LeftOutCellIsReportedAndDoesNotFail) {
  const auto inverter = inverter_only();
  std::vector<CornerSetup> corners(1);
  corners[0].point.name = "slow_hot";
  const std::vector<CornerResult> results{fabricated(true, 5, 0.5, {20.0, 20.0, 25.0}, {15.0, 15.0, 15.0})};
  step("a model error of 5 ps on 25 ps, judged and then left out");
  const auto judged = summarise_arcs(inverter, corners, results, {});
  ASSERT_EQ(playback_misses(judged).size(), 1u);
  step("miss: " + playback_misses(judged)[0]);
  const auto excused = summarise_arcs(inverter, corners, results, {{{"luprox_inv_1", "slow_hot"}, "hand reason"}});
  EXPECT_TRUE(playback_misses(excused).empty());
  EXPECT_EQ(excused[0].left_out, "hand reason");
  const std::string report = corner_playback_report(inverter, corners, results, excused, hand_settings(), "test", 1.0);
  EXPECT_NE(report.find("| model miss, left out |"), std::string::npos);
  EXPECT_NE(report.find("luprox_inv_1 at slow_hot: hand reason"), std::string::npos);
  step("the report begins with its title and the command");
  EXPECT_EQ(report.rfind("# Playback at the signoff corners\n\nWritten by `test`.", 0), 0u);
}

TEST(CornerPlayback, MissingOrGarbledOutputFails) {
  EdgeCase edge;
  edge.pin = "A";
  edge.input_rises = true;
  edge.slew = 5e-12;
  const std::string good = "0 0 1.8 0 0\n1e-11 0.9 0.9 0 0\n2e-11 1.8 0 0 0\n";
  step("case_0.txt alone measures");
  EXPECT_NEAR(measure_batch({{"case_0.txt", good}}, {edge}, "runs/playback_0")[0].delay, 0.0, 1e-18);
  step("case_1.txt missing from a batch of two");
  try {
    measure_batch({{"case_0.txt", good}}, {edge, edge}, "runs/playback_0");
    ADD_FAILURE() << "no error";
  } catch (const std::runtime_error& error) {
    step(std::string("message: ") + error.what());
    EXPECT_NE(std::string(error.what()).find("ngspice wrote no case_1.txt"), std::string::npos);
  }
  step("a garbled line in case_0.txt");
  try {
    measure_batch({{"case_0.txt", "0 0 1.8 0 0\n1e-12 0.1 1.7 oops 0\n"}}, {edge}, "runs/playback_0");
    ADD_FAILURE() << "no error";
  } catch (const std::runtime_error& error) {
    step(std::string("message: ") + error.what());
    EXPECT_NE(std::string(error.what()).find("runs/playback_0/case_0.txt"), std::string::npos);
  }
}

TEST(CornerPlayback, MissingModelFileFails) {
  spice::set_work_root(source_path("build/test_playback/missing"));
  const std::string folder = source_path("build/test_playback/missing/models");
  std::filesystem::create_directories(folder);
  std::filesystem::copy_file(hand_models() + "/nfet_01v8.json", folder + "/nfet_01v8.json",
                             std::filesystem::copy_options::overwrite_existing);
  std::filesystem::remove(folder + "/pfet_01v8.json");
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const Point point = find_corner(source_path("signoff/luprox.limits.toml"), space, "nominal");
  for (const std::string& what : {std::string("card"), std::string("solver model")}) {
    step("no pfet_01v8.json for the " + what);
    try {
      if (what == "card")
        write_point_card(space, point, folder, source_path("build/test_playback/missing/cards"), "test");
      else
        corner_setup(space, point, folder, source_path("tests/cases/cards/good_hand.spice"), spice::Kit{});
      ADD_FAILURE() << "no error";
    } catch (const std::runtime_error& error) {
      step(std::string("message: ") + error.what());
      EXPECT_NE(std::string(error.what()).find(folder + "/pfet_01v8.json"), std::string::npos);
    }
  }
}

TEST(CornerPlayback, HandModelsMatchTheirGenerator) {
  const std::string folder = source_path("build/test_playback/hand_models");
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  const std::string command = fmt::format("\"{}\" \"{}\"", LUPROX_PLAYBACK_HAND_MODELS, folder);
  step("run " + command);
  ASSERT_EQ(std::system(command.c_str()), 0) << command;
  for (const char* name : {"nfet_01v8.json", "pfet_01v8.json"}) {
    const std::string text = slurp(folder + "/" + name);
    EXPECT_FALSE(text.empty()) << name;
    EXPECT_EQ(text, slurp(hand_models() + "/" + name)) << name << " differs from what playback_hand_models writes";
  }
}

TEST(CornerPlayback, EdgeInABatchMatchesTheEdgeAlone) {
  spice::set_work_root(source_path("build/test_playback/batch"));
  const auto inverter = inverter_only();
  const std::string card = source_path("tests/cases/cards/good_hand.spice");
  const auto cases = playback_cases(inverter, {{5e-12, 0.5e-15}, {150e-12, 8e-15}}, {25.0});
  ASSERT_EQ(cases.size(), 4u);
  std::vector<EdgeCase> edges;
  for (const auto& playback : cases) edges.push_back(playback.edge);
  const std::map<std::string, std::string> fields{{"card", card}, {"card_name", "luprox_good_hand"}, {"temp", "25"}};
  const std::string deck_template = source_path("decks/cell_playback.sp");
  const std::string text = spice::read_template(deck_template);
  const std::vector<double> stops(edges.size(), 1e-9);
  const std::string folder = spice::prepare_run_folder("playback_batch_test");

  const std::string batch = batch_deck(text, deck_template, inverter[0], edges, stops, 1e-13, 1e-12, fields, 0.18);
  step("the batch deck alters load and input before each of its four transients");
  EXPECT_NE(batch.find("alter cload = 8e-15\nalter @vin_a[pwl] = [ 0 1.8 2.5e-10 0 ]\ntran 1e-13 1e-09 0 1e-12\n"
                       "wrdata case_3.txt v(in_a) v(out) i(vpwr) i(vin_a)"),
            std::string::npos)
      << batch;
  const auto together = measure_batch(
      spice::run_deck(folder, batch, {"case_0.txt", "case_1.txt", "case_2.txt", "case_3.txt"}), edges, folder);
  for (std::size_t k = 0; k < edges.size(); ++k) {
    const std::string alone_deck = batch_deck(text, deck_template, inverter[0], {edges[k]}, {1e-9}, 1e-13, 1e-12,
                                              fields, 0.18);
    const EdgeRun alone = measure_batch(spice::run_deck(folder, alone_deck, {"case_0.txt"}), {edges[k]}, folder)[0];
    step(fmt::format("edge {}: delay {:.6f} ps in the batch, {:.6f} ps alone; slew {:.6f} and {:.6f} ps", k,
                     together[k].delay * 1e12, alone.delay * 1e12, together[k].transition * 1e12,
                     alone.transition * 1e12));
    EXPECT_NEAR(together[k].delay, alone.delay, 1e-18);
    EXPECT_NEAR(together[k].transition, alone.transition, 1e-18);
  }
}

TEST(CornerPlayback, InverterAgainstHalfTheSteps) {
  spice::set_work_root(source_path("build/test_playback/corner"));
  const auto inverter = inverter_only();
  const spice::Kit kit = spice::load_kit();
  const std::vector<CornerSetup> corners{hand_corner("slow_hot", kit)};
  const std::vector<std::pair<double, double>> entries{{5e-12, 0.5e-15}, {150e-12, 8e-15}};

  CornerPlayback settings = hand_settings();
  step(fmt::format("hand models at slow_hot, solver at {:g} ps, ngspice halved from {:g} ps",
                   settings.tolerances.max_step * 1e12, settings.reference_start_step * 1e12));
  const auto full = run_corner_playback(inverter, corners, entries, settings);
  settings.tolerances.max_step *= 0.5;
  settings.reference_start_step *= 0.5;
  step(fmt::format("again with the solver at {:g} ps and ngspice halved from {:g} ps",
                   settings.tolerances.max_step * 1e12, settings.reference_start_step * 1e12));
  const auto half = run_corner_playback(inverter, corners, entries, settings);
  ASSERT_EQ(full.size(), 4u);
  ASSERT_EQ(half.size(), full.size());

  for (std::size_t k = 0; k < full.size(); ++k) {
    const auto& edge = full[k].playback.edge;
    const EdgeRun* runs[] = {&full[k].solver, &full[k].card, &full[k].kit};
    const EdgeRun* halves[] = {&half[k].solver, &half[k].card, &half[k].kit};
    const char* names[] = {"solver", "card", "kit"};
    for (int way = 0; way < 3; ++way) {
      const double delay = solver_share(runs[way]->delay, halves[way]->delay);
      const double slew = solver_share(runs[way]->transition, halves[way]->transition);
      step(fmt::format("output {} at {:g} ps, {}: delay {:.3f} against {:.3f} ps ({:.2f}), slew {:.3f} against "
                       "{:.3f} ps ({:.2f})",
                       edge.output_rises ? "rise" : "fall", edge.slew * 1e12, names[way], runs[way]->delay * 1e12,
                       halves[way]->delay * 1e12, delay, runs[way]->transition * 1e12,
                       halves[way]->transition * 1e12, slew));
      EXPECT_LE(delay, 1.0);
      EXPECT_LE(slew, 1.0);
    }
    step(fmt::format("  solver against card: delay {:.2f}, slew {:.2f} of the solver's bound",
                     solver_share(full[k].solver.delay, full[k].card.delay),
                     solver_share(full[k].solver.transition, full[k].card.transition)));
    EXPECT_LE(solver_share(full[k].solver.delay, full[k].card.delay), 1.0);
    EXPECT_LE(solver_share(full[k].solver.transition, full[k].card.transition), 1.0);
  }

  // The other output edge at the same entry lies far outside the bound, so a swapped edge would fail
  for (const auto& result : full)
    for (const auto& other : half)
      if (other.playback.edge.slew == result.playback.edge.slew &&
          other.playback.edge.output_rises != result.playback.edge.output_rises) {
        EXPECT_GT(solver_share(result.solver.delay, other.solver.delay), 1.0);
        EXPECT_GT(solver_share(result.kit.delay, other.kit.delay), 1.0);
      }
}

TEST(CornerPlayback, StartScaleFollowsTheTighterBound) {
  const auto scale = [](double delay_ps, double slew_ps) {
    EdgeRun run;
    run.delay = delay_ps * 1e-12;
    run.transition = slew_ps * 1e-12;
    return start_scale(run);
  };
  step("bounds just under and just over 0.4 and 0.8 ps, 5 ps, and a negative delay at the floor");
  EXPECT_EQ(scale(40, 90), 1);
  EXPECT_EQ(scale(79.9, 90), 1);
  EXPECT_EQ(scale(80.1, 90), 2);
  EXPECT_EQ(scale(159.9, 300), 2);
  EXPECT_EQ(scale(160.1, 300), 4);
  EXPECT_EQ(scale(1000, 1200), 4);
  EXPECT_EQ(scale(-20, 160), 1);
  step("the slew sets the scale when it is the smaller");
  EXPECT_EQ(scale(1000, 79), 1);
}

TEST(CornerPlayback, LateOutputIsSeen) {
  EdgeCase edge;
  edge.output_rises = true;
  step("a rising output that ends at 1.0 V and at 1.5 V, the 80% level being 1.44 V");
  EXPECT_FALSE(output_arrived("0 0 0 0 0\n1e-11 1.8 1.0 0 0\n", edge));
  EXPECT_TRUE(output_arrived("0 0 0 0 0\n1e-11 1.8 1.5 0 0\n\n", edge));
  step("a falling output that ends at 0.5 V and at 0.3 V, the 20% level being 0.36 V");
  edge.output_rises = false;
  EXPECT_FALSE(output_arrived("0 1.8 1.8 0 0\n1e-11 0 0.5 0 0\n", edge));
  EXPECT_TRUE(output_arrived("0 1.8 1.8 0 0\n1e-11 0 0.3 0 0\n", edge));
}
