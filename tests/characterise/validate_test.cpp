// Validation of written tables against ngspice on the kit
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include <fmt/core.h>
#include <gtest/gtest.h>

#include "test_steps.hpp"

#include "characterise/playback.hpp"
#include "characterise/reference.hpp"
#include "characterise/validate.hpp"
#include "spice/deck_template.hpp"
#include "spice/kit.hpp"
#include "spice/ngspice.hpp"

using namespace luprox;
using namespace luprox::characterise;
using luprox::test::source_path;
using luprox::test::step;

namespace {

Judged judged(const std::string& cell, double share) {
  Judged item;
  item.point = "nominal";
  item.cell = cell;
  item.pin = "A";
  item.output_rises = true;
  item.entry = {0.1, 0.01, true};
  item.ngspice = 100e-12;
  item.table = 100e-12 + share * 5e-12;
  item.share = share;
  return item;
}

// The inverter on the kit at kit_point, as the validation decks run it
BatchDeck kit_deck(const Point& point, const std::string& template_path) {
  const spice::Kit kit = spice::load_kit();
  BatchDeck deck;
  deck.template_name = source_path(template_path);
  deck.template_text = spice::read_template(deck.template_name);
  deck.fields = {{"label", point.name}, {"header", spice::deck_header(kit, point)}};
  deck.max_step = 1e-12;
  deck.l_um = point.l_um;
  return deck;
}

}  // namespace

TEST(Validate, LibraryShareJustPast) {
  step("100 ps: 5% is 5 ps");
  EXPECT_LE(std::abs(library_share(104.99e-12, 100e-12)), 1.0);
  EXPECT_GT(std::abs(library_share(105.01e-12, 100e-12)), 1.0);
  EXPECT_LT(library_share(94.99e-12, 100e-12), -1.0);
  step("10 ps: the 2 ps floor is larger than 5%");
  EXPECT_LE(std::abs(library_share(11.99e-12, 10e-12)), 1.0);
  EXPECT_GT(std::abs(library_share(12.01e-12, 10e-12)), 1.0);
  EXPECT_THROW(library_share(std::nan(""), 10e-12), std::runtime_error);
}

TEST(Validate, GateFailsJustPastTheBound) {
  step("shares of 0.9999 and -0.9999 pass, 1.0001 and -1.0001 fail");
  EXPECT_TRUE(gate_misses({judged("luprox_inv_1", 0.9999), judged("luprox_inv_1", -0.9999)}).empty());
  EXPECT_EQ(gate_misses({judged("luprox_inv_1", 1.0001)}).size(), 1u);
  EXPECT_EQ(gate_misses({judged("luprox_inv_1", -1.0001)}).size(), 1u);
  step(gate_misses({judged("luprox_inv_1", 1.0001)}).front());
}

TEST(Validate, WorstOfTwoUnequalErrorsInEitherOrder) {
  step("-0.8 then 0.5, and 0.5 then -0.8");
  for (const auto& order : {std::vector<double>{-0.8, 0.5}, std::vector<double>{0.5, -0.8}}) {
    const auto tables = summarise_tables({judged("luprox_inv_1", order[0]), judged("luprox_inv_1", order[1])});
    ASSERT_EQ(tables.size(), 1u);
    EXPECT_EQ(tables[0].worst.share, -0.8);
    EXPECT_EQ(tables[0].count, 2u);
    EXPECT_NEAR(tables[0].median, 0.65, 1e-12);
  }
  step("a tie keeps the first");
  const auto tie = summarise_tables({judged("luprox_inv_1", 0.5), judged("luprox_inv_1", -0.5)});
  EXPECT_EQ(tie[0].worst.share, 0.5);
  step("two cells make two tables");
  EXPECT_EQ(summarise_tables({judged("luprox_inv_1", 0.1), judged("luprox_nand2_1", 0.1)}).size(), 2u);
}

TEST(Validate, HistogramBinsAtTheirEdges) {
  EXPECT_EQ(share_bin(-1.0001), 0);
  EXPECT_EQ(share_bin(-1.0), 1);
  EXPECT_EQ(share_bin(-0.2501), 2);
  EXPECT_EQ(share_bin(-0.25), 3);
  EXPECT_EQ(share_bin(-0.0001), 3);
  EXPECT_EQ(share_bin(0.0), 4);
  EXPECT_EQ(share_bin(0.4999), 5);
  EXPECT_EQ(share_bin(1.0), 6);
  EXPECT_EQ(share_bin(1.0001), 7);
  EXPECT_THROW(share_bin(std::nan("")), std::runtime_error);
}

TEST(Validate, EntriesOfTheWholeGridAndOfTheFixedSet) {
  const Index index{{0.01, 0.1, 1.0}, {0.001, 0.01, 0.1, 1.0}};
  const auto whole = table_entries(index, true);
  step(fmt::format("{} entries on the whole 3 x 4 grid", whole.size()));
  EXPECT_EQ(whole.size(), 12u + 6u);
  EXPECT_FALSE(whole.back().on_grid);
  EXPECT_DOUBLE_EQ(whole.back().slew_ns, 0.55);
  EXPECT_DOUBLE_EQ(whole.back().load_pf, 0.55);
  const auto fixed = table_entries(index, false);
  EXPECT_EQ(fixed.size(), 7u);
  EXPECT_EQ(thinned(whole, index, 1).size(), whole.size());
  EXPECT_EQ(largest_stride(index), 2u);
  EXPECT_THROW(thinned(whole, index, 0), std::runtime_error);
  EXPECT_THROW(thinned(whole, index, 3), std::runtime_error);
  EXPECT_THROW(table_entries(Index{{0.1}, {0.01, 0.1}}, true), std::runtime_error);
}

TEST(Validate, ThinningKeepsEveryRowColumnAndCorner) {
  Index index;
  for (int i = 0; i < 18; ++i) index.slew_ns.push_back(0.005 * std::pow(1.4, i));
  for (int j = 0; j < 20; ++j) index.load_pf.push_back(0.0005 * std::pow(1.3, j));
  const auto whole = table_entries(index, true);
  for (std::size_t stride : {std::size_t{2}, std::size_t{10}, largest_stride(index)}) {
    const auto kept = thinned(whole, index, stride);
    step(fmt::format("one in {}: {} of {} entries", stride, kept.size(), whole.size()));
    for (bool on_grid : {true, false}) {
      const std::size_t rows = index.slew_ns.size() - (on_grid ? 0 : 1);
      const std::size_t columns = index.load_pf.size() - (on_grid ? 0 : 1);
      for (std::size_t i = 0; i < rows; ++i)
        EXPECT_TRUE(std::any_of(kept.begin(), kept.end(), [&](const TableEntry& e) {
          return e.on_grid == on_grid && e.row == i;
        })) << "row " << i << (on_grid ? " on the grid" : " between");
      for (std::size_t j = 0; j < columns; ++j)
        EXPECT_TRUE(std::any_of(kept.begin(), kept.end(), [&](const TableEntry& e) {
          return e.on_grid == on_grid && e.column == j;
        })) << "column " << j << (on_grid ? " on the grid" : " between");
    }
    for (std::size_t i : {std::size_t{0}, std::size_t{17}})
      for (std::size_t j : {std::size_t{0}, std::size_t{19}})
        EXPECT_TRUE(std::any_of(kept.begin(), kept.end(), [&](const TableEntry& e) {
          return e.on_grid && e.row == i && e.column == j;
        })) << "corner " << i << ", " << j;
  }
}

TEST(Validate, BudgetStrideJustInsideAndJustPast) {
  // A cost of 1000 core-s over the stride, plus 100 core-s of the fixed entries
  const auto cost = [](std::size_t stride) { return 100.0 + 1000.0 / static_cast<double>(stride); };
  step("a budget of 1100 core-s takes every entry, 1099.9 takes one in two");
  EXPECT_EQ(budget_stride(cost, 17, 1100.0), 1u);
  EXPECT_EQ(budget_stride(cost, 17, 1099.9), 2u);
  step("just inside and just past the largest stride's cost");
  EXPECT_EQ(budget_stride(cost, 10, 200.0), 10u);
  EXPECT_THROW(budget_stride(cost, 10, 199.9), std::runtime_error);
  EXPECT_THROW(budget_stride(cost, 0, 1e9), std::runtime_error);
}

TEST(Validate, TablesOfEachOutputEdgeAreJudgedAgainstTheirRuns) {
  // A cell whose rise tables read 100 ps and fall tables 80 ps everywhere
  CellResult cell;
  cell.name = "luprox_inv_1";
  ArcResult arc;
  arc.pin = "A";
  arc.has_rise = arc.has_fall = true;
  const auto flat = [](double ps) {
    Table table = make_table({0.01, 1.0}, {0.001, 0.1});
    table.values.assign(4, ps * 1e-3);
    return table;
  };
  arc.cell_rise = flat(100.0);
  arc.rise_transition = flat(50.0);
  arc.cell_fall = flat(80.0);
  arc.fall_transition = flat(40.0);
  cell.arcs.push_back(arc);
  const std::vector<TableEntry> entries{{0.1, 0.01, false, 0, 0}};
  const std::vector<CellResult> cells{cell};
  const auto jobs = table_jobs("nominal", cells, entries);
  ASSERT_EQ(jobs.size(), 2u);

  const auto runs_of = [](double delay_ps, double slew_ps) {
    EdgeRun run;
    run.delay = delay_ps * 1e-12;
    run.transition = slew_ps * 1e-12;
    return run;
  };
  for (const auto& job : jobs) {
    const double delay = job.output_rises ? 100.0 : 80.0, slew = job.output_rises ? 50.0 : 40.0;
    step(fmt::format("output {}: runs of its own edge match, those of the other edge miss",
                     job.output_rises ? "rise" : "fall"));
    const auto own = judge_table(job, {{runs_of(delay, slew)}});
    ASSERT_EQ(own.size(), 2u);
    EXPECT_NEAR(own[0].share, 0.0, 1e-9);
    EXPECT_NEAR(own[1].share, 0.0, 1e-9);
    const auto other = judge_table(job, {{runs_of(180.0 - delay, 90.0 - slew)}});
    EXPECT_FALSE(gate_misses(other).empty());
  }
  step("the slowest of two runs in either order");
  EXPECT_NEAR(judge_table(jobs[0], {{runs_of(100.0, 50.0), runs_of(90.0, 45.0)}})[0].share, 0.0, 1e-9);
  EXPECT_NEAR(judge_table(jobs[0], {{runs_of(90.0, 45.0), runs_of(100.0, 50.0)}})[0].share, 0.0, 1e-9);
  EXPECT_THROW(judge_table(jobs[0], {}), std::runtime_error);
}

TEST(Validate, SelectArcEdgesOfEachOutputEdge) {
  const auto mux = solver::read_cell_netlist(source_path("cells/luprox_mux2_1.spice"));
  const auto rising = entry_edges(mux, "S", true, {0.1, 0.01, true});
  ASSERT_EQ(rising.size(), 2u);
  step("Y rises from a rising S with A1 high and from a falling S with A0 high");
  for (const auto& edge : rising) EXPECT_EQ(edge.input_rises, edge.others.at("A1"));
  EXPECT_THROW(entry_edges(mux, "B", true, {0.1, 0.01, true}), std::runtime_error);
  step("the slowest delay and slew are taken apart");
  EdgeRun a, b;
  a.delay = 2.0;
  a.transition = 5.0;
  b.delay = 3.0;
  b.transition = 4.0;
  EXPECT_EQ(slowest_of({a, b}), (std::pair<double, double>{3.0, 5.0}));
  EXPECT_EQ(slowest_of({b, a}), (std::pair<double, double>{3.0, 5.0}));
  EXPECT_THROW(slowest_of({}), std::runtime_error);
}

TEST(Validate, StepStudyReportIsRead) {
  const auto choice = read_step_study(source_path("tests/cases/characterise/step_study_good.md"));
  EXPECT_DOUBLE_EQ(choice.max_step, 1e-12);
  EXPECT_DOUBLE_EQ(choice.startup, 0.21);
  EXPECT_DOUBLE_EQ(choice.seconds.at("luprox_mux2_1"), 0.142);
  for (const char* name : {"step_study_no_step", "step_study_no_costs", "step_study_garbled", "step_study_absent"}) {
    step(fmt::format("{} fails", name));
    EXPECT_THROW(read_step_study(source_path(fmt::format("tests/cases/characterise/{}.md", name))), std::runtime_error);
  }
}

TEST(Validate, EntryAgainstTheTestsOwnDeck) {
  spice::set_work_root(source_path("build/test_validate/hand"));
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const Point point = find_corner(source_path("signoff/luprox.limits.toml"), space, "kit_point");
  const auto inverter = solver::read_cell_netlist(source_path("cells/luprox_inv_1.spice"));
  const auto edges = entry_edges(inverter, "A", true, {0.1, 0.01, true});
  ASSERT_EQ(edges.size(), 1u);
  std::vector<double> stops{1e-9};
  step("the validation deck at kit_point, 0.1 ns into 10 fF, output rise");
  const auto runs = run_batch(kit_deck(point, "decks/cell_playback_kit.sp"), inverter, edges, stops,
                              spice::prepare_run_folder("validate_hand_0"));

  // The test's own deck: the same kit header and netlist, a falling ramp on A, and .meas lines for the crossings
  const spice::Kit kit = spice::load_kit();
  const std::string deck = fmt::format(
      "* luprox inverter at kit_point, the validation test's own deck\n{}\n.options reltol=1e-4\n{}\nvpwr vpwr 0 1.8\n"
      "va a 0 pwl(0 1.8 {:.9g} 0)\nxinv a 0 0 vpwr vpwr y luprox_inv_1\ncy y 0 10f\n"
      ".control\ntran 0.1p 1n 0 1p\n"
      "meas tran tin when v(a)=0.9 fall=1\nmeas tran tout when v(y)=0.9 rise=1\n"
      "meas tran t20 when v(y)=0.36 rise=1\nmeas tran t80 when v(y)=1.44 rise=1\n"
      "let delay = tout - tin\nlet slew = t80 - t20\nwrdata hand.txt delay slew\n.endc\n.end\n",
      spice::deck_header(kit, point), solver::write_cell_netlist(inverter, point.l_um), 0.1e-9 / 0.6);
  const auto files = spice::run_deck(spice::prepare_run_folder("validate_hand_1"), deck, {"hand.txt"});
  std::istringstream line(files.at("hand.txt"));
  double index = 0.0, delay = 0.0, slew = 0.0;
  ASSERT_TRUE(line >> index >> delay);
  double index2 = 0.0;
  ASSERT_TRUE(line >> index2 >> slew);
  step(fmt::format("delay {:.4f} against {:.4f} ps from the test's deck, slew {:.4f} against {:.4f} ps", runs[0].delay * 1e12,
                   delay * 1e12, runs[0].transition * 1e12, slew * 1e12));
  EXPECT_LE(std::abs(runs[0].delay - delay), std::max(0.005 * delay, 0.1e-12));
  EXPECT_LE(std::abs(runs[0].transition - slew), std::max(0.005 * slew, 0.1e-12));

  step("the falling output at the same entry lies outside that bound");
  const auto falling = entry_edges(inverter, "A", false, {0.1, 0.01, true});
  std::vector<double> fall_stops{1e-9};
  const auto other = run_batch(kit_deck(point, "decks/cell_playback_kit.sp"), inverter, falling, fall_stops,
                               spice::prepare_run_folder("validate_hand_0"));
  step(fmt::format("falling output {:.4f} ps", other[0].delay * 1e12));
  EXPECT_GT(std::abs(other[0].delay - delay), std::max(0.005 * delay, 0.1e-12));
}

TEST(Validate, DeckThatWritesNoOutputFails) {
  spice::set_work_root(source_path("build/test_validate/no_output"));
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const Point point = find_corner(source_path("signoff/luprox.limits.toml"), space, "kit_point");
  const auto inverter = solver::read_cell_netlist(source_path("cells/luprox_inv_1.spice"));
  const auto edges = entry_edges(inverter, "A", true, {0.1, 0.01, true});
  std::vector<double> stops{1e-9};
  try {
    run_batch(kit_deck(point, "tests/cases/characterise/kit_quits_early.sp"), inverter, edges, stops,
              spice::prepare_run_folder("validate_quits_0"));
    ADD_FAILURE() << "no failure for a deck that quits before its transients";
  } catch (const std::runtime_error& error) {
    step(error.what());
    EXPECT_NE(std::string(error.what()).find("case_0.txt"), std::string::npos);
  }
}
