// Characterisation, lookup, logic and index selection tests
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <string>

#include <fmt/core.h>
#include <gtest/gtest.h>

#include "characterise/characterise.hpp"
#include "characterise/index.hpp"
#include "characterise/logic.hpp"
#include "characterise/table.hpp"

using namespace luprox;
using namespace luprox::characterise;

namespace {

void step(const std::string& text) {
  fmt::print("  step: {}\n", text);
  std::fflush(stdout);
}

std::string source_path(const std::string& relative) { return std::string(LUPROX_SOURCE_DIR) + "/" + relative; }

// Committed models of tests/cases/models
characterise::Setup fitted_setup(const Point& point, int workers = 1) {
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const auto nfet = bsim4::load_process_model(source_path("tests/cases/models/nfet_01v8.json"));
  const auto pfet = bsim4::load_process_model(source_path("tests/cases/models/pfet_01v8.json"));
  characterise::Setup setup;
  setup.point = point;
  setup.label = "test point";
  setup.devices = devices_at(nfet, pfet, space, point);
  setup.workers = workers;
  return setup;
}

solver::CellNetlist cell(const std::string& name) {
  return solver::read_cell_netlist(source_path("cells/" + name + ".spice"));
}

// A 3 x 3 table whose values follow no plane, so that every corner differs
Table sample_table() {
  Table table = make_table({1.0, 2.0, 4.0}, {10.0, 20.0, 40.0});
  const double values[3][3] = {{1.0, 2.0, 5.0}, {3.0, 7.0, 11.0}, {13.0, 17.0, 29.0}};
  for (int i = 0; i < 3; ++i)
    for (int j = 0; j < 3; ++j) table.at(i, j) = values[i][j];
  return table;
}

double bilinear(double v00, double v01, double v10, double v11, double f1, double f2) {
  return (1 - f1) * (1 - f2) * v00 + (1 - f1) * f2 * v01 + f1 * (1 - f2) * v10 + f1 * f2 * v11;
}

}  // namespace

TEST(Lookup, OffGridInBothAxes) {
  const Table table = sample_table();
  step("first cell, x1 = 1.25, x2 = 17.5");
  EXPECT_NEAR(lookup(table, 1.25, 17.5), bilinear(1.0, 2.0, 3.0, 7.0, 0.25, 0.75), 1e-12);
  step("last interval of both axes, x1 = 3.5, x2 = 25");
  EXPECT_NEAR(lookup(table, 3.5, 25.0), bilinear(7.0, 11.0, 17.0, 29.0, 0.75, 0.25), 1e-12);
  step("last interval of the first axis only, x1 = 3, x2 = 12");
  EXPECT_NEAR(lookup(table, 3.0, 12.0), bilinear(3.0, 7.0, 13.0, 17.0, 0.5, 0.2), 1e-12);
  step("on the grid");
  EXPECT_DOUBLE_EQ(lookup(table, 2.0, 40.0), 11.0);
  EXPECT_DOUBLE_EQ(lookup(table, 4.0, 40.0), 29.0);
  step("beyond both ends, extrapolated from the end intervals");
  EXPECT_NEAR(lookup(table, 5.0, 50.0), bilinear(7.0, 11.0, 17.0, 29.0, 1.5, 1.5), 1e-12);
  EXPECT_NEAR(lookup(table, 0.5, 5.0), bilinear(1.0, 2.0, 3.0, 7.0, -0.5, -0.5), 1e-12);
}

TEST(Lookup, MalformedTableFails) {
  Table table = sample_table();
  step("axis that does not rise");
  table.index1 = {1.0, 4.0, 2.0};
  EXPECT_THROW(lookup(table, 1.5, 15.0), std::runtime_error);
  step("values short of the grid");
  table = sample_table();
  table.values.pop_back();
  EXPECT_THROW(lookup(table, 1.5, 15.0), std::runtime_error);
  step("value not a number");
  table = sample_table();
  table.at(1, 1) = std::nan("");
  EXPECT_THROW(check_table(table, "nan table"), std::runtime_error);
}

TEST(Slowest, KeepsLargerEntryInEitherOrder) {
  Table a = make_table({1.0, 2.0}, {1.0, 2.0});
  Table b = a;
  a.values = {1.0, 5.0, 3.0, 2.0};
  b.values = {2.0, 4.0, 3.5, 1.0};
  const std::vector<double> expected{2.0, 5.0, 3.5, 2.0};
  step("a then b");
  EXPECT_EQ(slowest({a, b}).values, expected);
  step("b then a");
  EXPECT_EQ(slowest({b, a}).values, expected);
  step("tables on different grids fail");
  Table c = make_table({1.0, 3.0}, {1.0, 2.0});
  EXPECT_THROW(slowest({a, c}), std::runtime_error);
  EXPECT_THROW(slowest({}), std::runtime_error);
}

TEST(Logic, ArcsOfTheCells) {
  step("inverter: one arc, no side input");
  auto arcs = arc_cases(Function("!A"), {"A"});
  ASSERT_EQ(arcs.size(), 1u);
  EXPECT_EQ(arcs[0].sense, Sense::negative_unate);
  ASSERT_EQ(arcs[0].states.size(), 1u);
  EXPECT_TRUE(arcs[0].states[0].inverting);

  step("nand2: A moves Y only with B high");
  arcs = arc_cases(Function("!(A & B)"), {"A", "B"});
  ASSERT_EQ(arcs.size(), 2u);
  ASSERT_EQ(arcs[0].states.size(), 1u);
  EXPECT_TRUE(arcs[0].states[0].others.at("B"));
  EXPECT_EQ(arcs[1].pin, "B");

  step("nor2: B moves Y only with A low");
  arcs = arc_cases(Function("!(A | B)"), {"A", "B"});
  ASSERT_EQ(arcs[1].states.size(), 1u);
  EXPECT_FALSE(arcs[1].states[0].others.at("A"));
  EXPECT_EQ(arcs[1].sense, Sense::negative_unate);

  step("mux: A0 has two side states, S is non-unate");
  arcs = arc_cases(Function("(A0&!S) | (A1&S)"), {"A0", "A1", "S"});
  ASSERT_EQ(arcs.size(), 3u);
  EXPECT_EQ(arcs[0].states.size(), 2u);
  EXPECT_EQ(arcs[0].sense, Sense::positive_unate);
  EXPECT_EQ(arcs[2].sense, Sense::non_unate);

  step("when strings");
  EXPECT_EQ(when_string({"A", "B"}, {{"A", false}, {"B", true}}), "!A&B");
  EXPECT_EQ(input_states({"A", "B"}).size(), 4u);
}

TEST(Logic, GarbledFunctionFails) {
  for (const char* text : {"A &", "!(A | B", "A $ B", ""}) {
    step(fmt::format("'{}' fails", text));
    EXPECT_THROW(Function{text}, std::runtime_error);
  }
  step("function naming a pin that is not an input fails");
  EXPECT_THROW(arc_cases(Function("!(A & C)"), {"A", "B"}), std::runtime_error);
}

TEST(Index, PlaneNeedsOnlyTheEnds) {
  Table table = make_table(geometric(0.005, 1.5, 24), geometric(0.0005, 0.085, 24));
  for (std::size_t i = 0; i < 24; ++i)
    for (std::size_t j = 0; j < 24; ++j) table.at(i, j) = 0.02 + 0.3 * table.index1[i] + 4.0 * table.index2[j];
  const auto selection = select_index({table});
  step(fmt::format("{} x {} values", selection.index.slew_ns.size(), selection.index.load_pf.size()));
  EXPECT_EQ(selection.index.slew_ns.size(), 2u);
  EXPECT_EQ(selection.index.load_pf.size(), 2u);
}

TEST(Index, RelativeBoundJustPast) {
  const auto table_with = [](double middle) {
    Table table = make_table({1.0, 2.0, 3.0}, {1.0, 2.0});
    table.values = {1.0, 1.0, middle, middle, 3.0, 3.0};
    return table;
  };
  step("middle off the line by 0.99% of its value: two slews");
  auto selection = select_index({table_with(2.0 / (1.0 - 0.0099))});
  EXPECT_EQ(selection.index.slew_ns.size(), 2u);
  step("middle off by 1.01% of its value: three slews");
  selection = select_index({table_with(2.0 / (1.0 - 0.0101))});
  EXPECT_EQ(selection.index.slew_ns.size(), 3u);
  EXPECT_EQ(selection.index.load_pf.size(), 2u);
}

TEST(Index, AbsoluteBoundJustPast) {
  const auto table_with = [](double middle) {
    Table table = make_table({1.0, 2.0}, {1.0, 2.0, 3.0});
    table.values = {0.0, middle, 0.0, 0.0, middle, 0.0};
    return table;
  };
  step("0.49 ps off the line: two loads");
  EXPECT_EQ(select_index({table_with(0.49e-3)}).index.load_pf.size(), 2u);
  step("0.51 ps off the line: three loads");
  EXPECT_EQ(select_index({table_with(0.51e-3)}).index.load_pf.size(), 3u);
}

TEST(Index, WorstOfSeveralTablesInEitherOrder) {
  Table flat = make_table({1.0, 2.0, 3.0}, {1.0, 2.0});
  flat.values = {1.0, 1.0, 2.0, 2.0, 3.0, 3.0};
  Table bent = flat;
  bent.values = {1.0, 1.0, 2.5, 2.5, 3.0, 3.0};
  step("flat then bent");
  EXPECT_EQ(select_index({flat, bent}).index.slew_ns.size(), 3u);
  step("bent then flat");
  EXPECT_EQ(select_index({bent, flat}).index.slew_ns.size(), 3u);
}

TEST(Index, BadInputsFail) {
  step("no tables");
  EXPECT_THROW(select_index({}), std::runtime_error);
  step("tables on different grids");
  EXPECT_THROW(select_index({make_table({1.0, 2.0}, {1.0, 2.0}), make_table({1.0, 3.0}, {1.0, 2.0})}),
               std::runtime_error);
  step("one value on an axis");
  EXPECT_THROW(select_index({make_table({1.0}, {1.0, 2.0})}), std::runtime_error);
  for (const char* name : {"index_one_load", "index_falling", "index_garbled", "index_absent"}) {
    step(fmt::format("index file {} fails", name));
    EXPECT_THROW(load_index(source_path(fmt::format("tests/cases/characterise/{}.json", name))), std::runtime_error);
  }
}

TEST(Index, SavedIndexReadsBack) {
  Selection selection;
  selection.index = {{0.005, 0.05, 1.5}, {0.0005, 0.085}};
  step("write and read back three slews and two loads");
  const std::string path = source_path("build/tests/characterise/index.json");
  save_index(path, selection, "test");
  const Index index = load_index(path);
  EXPECT_EQ(index.slew_ns, selection.index.slew_ns);
  EXPECT_EQ(index.load_pf, selection.index.load_pf);
}

TEST(Characterise, InverterTablesAndWorkerCount) {
  Point point;
  const Index index{{0.01, 0.2}, {0.001, 0.02}};
  step("one worker");
  const auto one = characterise_cells({cell("luprox_inv_1")}, fitted_setup(point, 1), index);
  step("three workers");
  const auto three = characterise_cells({cell("luprox_inv_1")}, fitted_setup(point, 3), index);
  ASSERT_EQ(one.size(), 1u);
  const auto& arc = one[0].arcs.at(0);
  EXPECT_EQ(arc.sense, Sense::negative_unate);
  EXPECT_EQ(arc.cell_rise.values, three[0].arcs.at(0).cell_rise.values);
  EXPECT_EQ(arc.fall_power.values, three[0].arcs.at(0).fall_power.values);
  step(fmt::format("cell_rise {:.4f} {:.4f} / {:.4f} {:.4f} ns", arc.cell_rise.at(0, 0), arc.cell_rise.at(0, 1),
                   arc.cell_rise.at(1, 0), arc.cell_rise.at(1, 1)));
  EXPECT_GT(arc.cell_rise.at(0, 1), arc.cell_rise.at(0, 0));
  EXPECT_GT(arc.cell_fall.at(1, 1), arc.cell_fall.at(1, 0));
  for (double value : arc.rise_transition.values) EXPECT_GT(value, 0.0);
  EXPECT_EQ(one[0].leakage.size(), 2u);
  EXPECT_DOUBLE_EQ(one[0].area, 1.0);

  // The load's own energy is taken out, so internal energy moves far less than the added CV^2
  const double added = (0.02 - 0.001) * 1.8 * 1.8;
  const double moved = arc.rise_power.at(0, 1) - arc.rise_power.at(0, 0);
  step(fmt::format("rise energy grows {:.4g} pJ for {:.4g} pJ of added CV^2", moved, added));
  EXPECT_LT(std::abs(moved), 0.1 * added);
}

TEST(Characterise, PinCapacitanceIsChargeOverSwing) {
  Point point;
  const characterise::Setup setup = fitted_setup(point);
  const auto results = characterise_cells({cell("luprox_inv_1")}, setup, Index{{0.01, 0.2}, {0.001, 0.02}});
  const double stated = results[0].inputs.at(0).rise_capacitance * 1e-12;

  // Gate charge of both devices at the two DC states of the inverter, where no current flows through the
  // diffusion resistors, so the inner nodes sit at the outer ones
  const auto inverter = cell("luprox_inv_1");
  const auto& nfet = inverter.transistors.at(0);
  const auto& pfet = inverter.transistors.at(1);
  ASSERT_EQ(nfet.device, setup.devices.nfet.device);
  ASSERT_EQ(pfet.device, setup.devices.pfet.device);
  const auto n = prepare_transistor(setup.devices, nfet, point, inverter.name);
  const auto p = prepare_transistor(setup.devices, pfet, point, inverter.name);
  const auto gate_charge = [&](double a) {
    const double y = a > 0.9 ? 0.0 : 1.8;
    const auto qn = bsim4::evaluate<double, double>(n, {y, a, 0.0, 0.0});
    const auto qp = bsim4::evaluate<double, double>(p, {y, a, 1.8, 1.8});
    return qn.qg + qp.qg;
  };
  const double expected = (gate_charge(1.8) - gate_charge(0.0)) / 1.8;
  step(fmt::format("{:.5g} fF stated, {:.5g} fF from the DC gate charges", stated * 1e15, expected * 1e15));
  EXPECT_NEAR(stated, expected, 0.01 * expected);
}

TEST(Characterise, LimitNamesCellArcAndPoint) {
  Point point;
  characterise::Setup setup = fitted_setup(point);
  setup.limits.max_steps = 5;
  EdgeCase edge;
  edge.pin = "A";
  edge.others = {{"B", true}};
  edge.input_rises = true;
  edge.output_rises = false;
  edge.slew = 0.1e-9;
  edge.load = 0.01e-12;
  try {
    run_edge(cell("luprox_nand2_1"), setup, edge, 0.0, 0.0);
    ADD_FAILURE() << "no failure at 5 steps";
  } catch (const std::runtime_error& error) {
    const std::string text = error.what();
    step(text);
    for (const char* part : {"luprox_nand2_1 A->Y (B=1)", "slew 0.1 ns", "load 0.01 pF", "test point", "limit of 5 steps"})
      EXPECT_NE(text.find(part), std::string::npos) << part;
  }
}

TEST(Characterise, UnmodelledOrResizedDeviceFails) {
  Point point;
  const characterise::Setup setup = fitted_setup(point);
  const Index index{{0.01, 0.2}, {0.001, 0.02}};
  for (const char* name : {"odd_device", "wide_device"}) {
    step(fmt::format("{} fails", name));
    const auto netlist = solver::read_cell_netlist(source_path(fmt::format("tests/cases/characterise/{}.spice", name)));
    EXPECT_THROW(characterise_cells({netlist}, setup, index), std::runtime_error);
  }
  step("point outside the process space fails");
  Point outside;
  outside.l_um = 0.14;
  EXPECT_THROW(fitted_setup(outside), std::runtime_error);
}

TEST(Characterise, ArcWithSeveralSideStatesKeepsSlowest) {
  Point point;
  const characterise::Setup setup = fitted_setup(point, 3);
  const auto oai = solver::read_cell_netlist(source_path("tests/cases/characterise/luprox_oai21_test.spice"));
  const Index index{{0.01, 0.2}, {0.001, 0.02}};
  const auto results = characterise_cells({oai}, setup, index);
  const auto& arc = results[0].arcs.at(0);
  ASSERT_EQ(arc.pin, "A");

  // A falls the output through the nfet of B, of C, or of both in parallel
  const auto states = arc_cases(Function(oai.function), solver::input_pins(oai)).at(0).states;
  ASSERT_EQ(states.size(), 3u);
  for (std::size_t i = 0; i < 2; ++i)
    for (std::size_t j = 0; j < 2; ++j) {
      double slowest_fall = -1.0, fastest_fall = 1.0;
      for (const auto& state : states) {
        EdgeCase edge;
        edge.pin = "A";
        edge.others = state.others;
        edge.input_rises = true;
        edge.output_rises = false;
        edge.slew = index.slew_ns[i] * 1e-9;
        edge.load = index.load_pf[j] * 1e-12;
        const double delay = run_edge(oai, setup, edge, 0.0, 0.0).delay * 1e9;
        slowest_fall = std::max(slowest_fall, delay);
        fastest_fall = std::min(fastest_fall, delay);
      }
      step(fmt::format("slew {} ns, load {} pF: states from {:.5f} to {:.5f} ns, table {:.5f} ns", index.slew_ns[i],
                       index.load_pf[j], fastest_fall, slowest_fall, arc.cell_fall.at(i, j)));
      EXPECT_LT(fastest_fall, slowest_fall);
      EXPECT_DOUBLE_EQ(arc.cell_fall.at(i, j), slowest_fall);
    }
}
