// Two-input mux: logic, select arc against ngspice, pin capacitance and solver limits
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include <fmt/core.h>
#include <gtest/gtest.h>

#include "pending_list.hpp"
#include "test_steps.hpp"

#include "characterise/characterise.hpp"
#include "characterise/index.hpp"
#include "characterise/logic.hpp"
#include "characterise/playback.hpp"
#include "commands.hpp"
#include "model/bsim4_parameters.hpp"
#include "model/card.hpp"
#include "spice/ngspice.hpp"

using namespace luprox;
using namespace luprox::characterise;
using luprox::test::source_path;
using luprox::test::step;

namespace {

solver::CellNetlist mux() { return solver::read_cell_netlist(source_path("cells/luprox_mux2_1.spice")); }

const char* const kHandCard = "tests/cases/cards/good_hand.spice";

// The solver on the hand card at its own length and 25 C
Setup card_setup(const bsim4::Card& card, int workers) {
  Setup setup;
  setup.point.l_um = card.l_um;
  setup.label = "card " + card.name;
  setup.devices = devices_from_card(card);
  setup.workers = workers;
  setup.limits.supply = kSupply;
  return setup;
}

// The solver on the fitted models of tests/cases/fitted at a signoff corner
Setup fitted_setup(const std::string& name) {
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  Setup setup;
  setup.point = find_corner(source_path("signoff/luprox.limits.toml"), space, name);
  setup.label = name;
  setup.devices = devices_at(bsim4::load_process_model(source_path("tests/cases/fitted/nfet_01v8.json")),
                             bsim4::load_process_model(source_path("tests/cases/fitted/pfet_01v8.json")), space,
                             setup.point);
  setup.limits.supply = kSupply;
  return setup;
}

// Gate capacitance of one device of the cells from its card values: the oxide over the channel less the
// length offsets, and the overlap and fringe on both sides
double gate_capacitance(const bsim4::Card& card, model::Kind kind, double w_um) {
  const auto& values = bsim4::find_model(card, kind).values;
  const auto value = [&](const char* name) {
    const double found = values.at(bsim4::parameter_index(name));
    if (std::isnan(found)) throw std::runtime_error(fmt::format("{} card gives no {}", card.name, name));
    return found;
  };
  const double epsrox = std::isnan(values.at(bsim4::parameter_index("epsrox"))) ? 3.9 : value("epsrox");
  const double oxide = epsrox * 8.8541878128e-12 / value("toxe");
  const double w = w_um * 1e-6, l = card.l_um * 1e-6 - 2.0 * value("dlc");
  return oxide * w * l + (value("cgso") + value("cgdo") + 2.0 * value("cf")) * w;
}

// The playback result of one output edge and side state
const PlaybackResult& find_result(const std::vector<PlaybackResult>& results, bool output_rises,
                                  const std::map<std::string, bool>& others) {
  for (const auto& result : results)
    if (result.playback.edge.output_rises == output_rises && result.playback.edge.others == others) return result;
  throw std::runtime_error("no playback result of that output edge and side state");
}


// The select arc's tables from the solver against ngspice on the same card at one entry, both side states and
// both S edges; returns the side state of the slowest Y rise and Y fall
std::pair<std::map<std::string, bool>, std::map<std::string, bool>> check_select_arc(const std::string& card_path,
                                                                                    double temp, double slew,
                                                                                    double load) {
  const bsim4::Card card = bsim4::read_card(card_path);
  const std::vector<solver::CellNetlist> cells{mux()};
  characterise::Setup setup = card_setup(card, 2);
  setup.point.temp = temp;

  step(fmt::format("solver tables of the mux on {} at {:g} C, {:g} ps and {:g} fF", card.name, temp, slew * 1e12,
                   load * 1e15));
  const auto tables = characterise_cells(cells, setup, Index{{slew * 1e9}, {load * 1e12}});
  const auto& arc = tables.at(0).arcs.at(2);
  if (arc.pin != "S" || !arc.has_rise || !arc.has_fall) throw std::runtime_error("no S arc with both output edges");

  step("ngspice on the same card, both side states and both S edges");
  std::vector<PlaybackCase> cases;
  for (const auto& item : playback_cases(cells, {{slew, load}}, {temp}))
    if (item.edge.pin == "S") cases.push_back(item);
  EXPECT_EQ(cases.size(), 4u);
  PlaybackSetup playback;
  playback.card_path = card_path;
  playback.deck_template = source_path("decks/cell_playback.sp");
  playback.limits.supply = kSupply;
  playback.workers = 2;
  const auto results = run_playback(cells, cases, playback);

  // Each S edge gives one output edge per side state, so a swapped sense fails the output's crossing
  const std::map<std::string, bool> follows{{"A0", false}, {"A1", true}}, opposes{{"A0", true}, {"A1", false}};
  for (const auto& result : results) {
    const auto& edge = result.playback.edge;
    step(fmt::format("S {} with A0={} A1={}: Y {} in ngspice after {:.3f} ps, slew {:.3f} ps",
                     edge.input_rises ? "rise" : "fall", edge.others.at("A0"), edge.others.at("A1"),
                     edge.output_rises ? "rises" : "falls", result.reference.delay * 1e12,
                     result.reference.transition * 1e12));
    EXPECT_EQ(edge.output_rises, edge.input_rises == (edge.others == follows));
  }

  std::map<std::string, bool> slowest_state[2];
  for (bool rises : {true, false}) {
    const auto& a = find_result(results, rises, follows).reference;
    const auto& b = find_result(results, rises, opposes).reference;
    slowest_state[rises] = a.delay > b.delay ? follows : opposes;
    const double slowest_delay = std::max(a.delay, b.delay);
    const double slowest_slew = std::max(a.transition, b.transition);
    const double table_delay = (rises ? arc.cell_rise : arc.cell_fall).at(0, 0) * 1e-9;
    const double table_slew = (rises ? arc.rise_transition : arc.fall_transition).at(0, 0) * 1e-9;
    step(fmt::format("Y {}: table {:.3f} ps against the slowest state {:.3f} ps ({:.2f} of the solver bound), slew "
                     "{:.3f} against {:.3f} ps ({:.2f})",
                     rises ? "rise" : "fall", table_delay * 1e12, slowest_delay * 1e12,
                     solver_share(table_delay, slowest_delay), table_slew * 1e12, slowest_slew * 1e12,
                     solver_share(table_slew, slowest_slew)));
    EXPECT_LE(solver_share(table_delay, slowest_delay), 1.0);
    EXPECT_LE(solver_share(table_slew, slowest_slew), 1.0);

    // The faster state and the other output edge lie outside the bound, so a wrong pick would fail
    const double fastest_delay = std::min(a.delay, b.delay);
    step(fmt::format("  faster state {:.3f} ps at {:.2f} of the bound", fastest_delay * 1e12,
                     solver_share(table_delay, fastest_delay)));
    EXPECT_GT(solver_share(table_delay, fastest_delay), 1.0);
    const double other_edge = std::max(find_result(results, !rises, follows).reference.delay,
                                       find_result(results, !rises, opposes).reference.delay);
    // Where the model makes both output edges equally fast the pick of the edge goes unseen; such a case stays
    // in, as a listed miss
    const bool apart = solver_share(table_delay, other_edge) > 1.0;
    const std::string key = fmt::format("luprox-own:mux_select:{}_y_{}", card.name, rises ? "rise" : "fall");
    step(fmt::format("  other output edge {:.3f} ps at {:.2f} of the bound, {}", other_edge * 1e12,
                     solver_share(table_delay, other_edge),
                     apart ? "apart" : (test::pending_lists(key) ? "listed miss" : "MISS NOT LISTED")));
    EXPECT_TRUE(apart || test::pending_lists(key)) << key << ": the other output edge lies within the bound";
  }
  return {slowest_state[1], slowest_state[0]};
}

}  // namespace

TEST(Mux, TruthTableOfAllEightStates) {
  const auto cell = mux();
  const Function function(cell.function);
  const auto inputs = solver::input_pins(cell);
  ASSERT_EQ(inputs, (std::vector<std::string>{"A0", "A1", "S"}));
  const auto states = input_states(inputs);
  ASSERT_EQ(states.size(), 8u);
  for (const auto& state : states) {
    const bool expected = state.at("S") ? state.at("A1") : state.at("A0");
    step(fmt::format("A0={} A1={} S={}: Y={}", state.at("A0"), state.at("A1"), state.at("S"), expected));
    EXPECT_EQ(function(state), expected);
  }
}

TEST(Mux, ArcsSensesAndSelectCondition) {
  const auto cell = mux();
  const auto inputs = solver::input_pins(cell);
  const auto arcs = arc_cases(Function(cell.function), inputs);
  ASSERT_EQ(arcs.size(), 3u);

  step("A0 and A1: positive unate, either level of the other data input");
  for (std::size_t k = 0; k < 2; ++k) {
    EXPECT_EQ(arcs[k].pin, inputs[k]);
    EXPECT_EQ(arcs[k].sense, Sense::positive_unate);
    ASSERT_EQ(arcs[k].states.size(), 2u);
    for (const auto& state : arcs[k].states) {
      EXPECT_FALSE(state.inverting);
      EXPECT_EQ(state.others.at("S"), k == 1);
    }
  }

  step("S: non-unate, Y follows S with A0 low and A1 high and opposes it with A0 high and A1 low");
  const auto& select = arcs[2];
  EXPECT_EQ(select.pin, "S");
  EXPECT_EQ(select.sense, Sense::non_unate);
  ASSERT_EQ(select.states.size(), 2u);
  for (const auto& state : select.states) {
    EXPECT_NE(state.others.at("A0"), state.others.at("A1"));
    EXPECT_EQ(state.inverting, state.others.at("A0"));
  }
  const std::string when = when_condition(inputs, select);
  step(fmt::format("when \"{}\"", when));
  EXPECT_EQ(when, "!A0&A1 | A0&!A1");

  step("a condition without side states or without side inputs fails");
  ArcCase bare;
  bare.pin = "S";
  EXPECT_THROW(when_condition(inputs, bare), std::runtime_error);
  EXPECT_THROW(when_condition({"A"}, arc_cases(Function("!A"), {"A"}).at(0)), std::runtime_error);
}

TEST(Mux, SelectArcAgainstNgspice) {
  spice::set_work_root(source_path("build/test_mux/select"));

  step("hand card, where A0 high is the slower state of both output edges");
  const auto hand = check_select_arc(source_path(kHandCard), 25.0, 0.1e-9, 10e-15);

  step("fitted models at fast_cold, where earlier fitted models made A1 high the slower state of the falling "
       "output");
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const Point corner = find_corner(source_path("signoff/luprox.limits.toml"), space, "fast_cold");
  const std::string card = write_point_card(space, corner, source_path("tests/cases/fitted"),
                                            source_path("build/test_mux/cards"),
                                            "luprox card --corner fast_cold --models tests/cases/fitted");
  const auto fitted = check_select_arc(card, corner.temp, 5e-12, 0.5e-15);

  // The two entries pick the slower state in both orders; where the fitted models make the same state the slower,
  // the case stays in as a listed miss
  const bool both_orders = hand.second != fitted.second;
  const std::string key = "luprox-own:mux_select:both_orders";
  step(fmt::format("slower state of the falling output: A1={} on the hand card, A1={} on the fitted models, {}",
                   hand.second.at("A1"), fitted.second.at("A1"),
                   both_orders ? "both orders" : (test::pending_lists(key) ? "listed miss" : "MISS NOT LISTED")));
  EXPECT_TRUE(both_orders || test::pending_lists(key)) << key << ": both entries pick the same state";
}

TEST(Mux, SelectPinCapacitanceAgainstGateAreas) {
  const bsim4::Card card = bsim4::read_card(source_path(kHandCard));
  const auto cell = mux();
  const auto results = characterise_cells({cell}, card_setup(card, 2), Index{{0.1}, {0.01}});
  const auto& pins = results.at(0).inputs;
  const auto select = std::find_if(pins.begin(), pins.end(), [](const PinResult& pin) { return pin.name == "S"; });
  ASSERT_NE(select, pins.end());

  // S drives the gates of its own inverter and one gate of each transmission gate: two nfets and two pfets
  const double n = gate_capacitance(card, model::Kind::nfet, 0.65);
  const double p = gate_capacitance(card, model::Kind::pfet, 1.00);
  const double hand = 2.0 * n + 2.0 * p;
  step(fmt::format("hand: 2 x {:.4f} fF + 2 x {:.4f} fF = {:.4f} fF", n * 1e15, p * 1e15, hand * 1e15));

  // signoff compares pin capacitance within a factor of 1.35; without the S inverter the pin would carry
  // one nfet and one pfet gate, half of the hand value, outside that factor
  constexpr double kFactor = 1.35;
  for (const auto& [edge, farads] : {std::pair{"rise", select->rise_capacitance * 1e-12},
                                     std::pair{"fall", select->fall_capacitance * 1e-12}}) {
    step(fmt::format("S {}_capacitance {:.4f} fF, {:.3f} of the hand value", edge, farads * 1e15, farads / hand));
    EXPECT_LE(farads, kFactor * hand);
    EXPECT_GE(farads, hand / kFactor);
  }
  EXPECT_LT(0.5 * hand, hand / kFactor);
}

TEST(Mux, SolverWithinItsLimitsAtTheSlowestEntry) {
  // The fitted models at skew_pn, whose S fall with A0 high at the dense grid's largest input transition
  // and load is the slowest table entry of the six corners
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const characterise::Setup setup = fitted_setup("skew_pn");
  const auto cell = mux();
  const Index dense = dense_index(space);
  const double slew = dense.slew_ns.back() * 1e-9, load = dense.load_pf.back() * 1e-12;
  step(fmt::format("limits: {} steps, {} Newton iterations a step, {} unknowns; entry {:g} ns, {:g} pF at skew_pn",
                   setup.limits.max_steps, setup.limits.max_newton, solver::kMaxUnknowns, slew * 1e9, load * 1e12));

  for (const auto& arc : arc_cases(Function(cell.function), solver::input_pins(cell)))
    for (const auto& state : arc.states)
      for (bool rises : {true, false}) {
        EdgeCase edge;
        edge.pin = arc.pin;
        edge.others = state.others;
        edge.input_rises = rises;
        edge.output_rises = rises != state.inverting;
        edge.slew = slew;
        edge.load = load;
        const EdgeRun run = run_edge(cell, setup, edge, 0.0, 0.0);
        std::string side;
        for (const auto& [pin, level] : state.others) side += fmt::format(" {}={}", pin, level ? 1 : 0);
        step(fmt::format("{} {}{}: {} unknowns, {} steps, {} tried again, at most {} Newton iterations, delay {:.2f} ps",
                         arc.pin, rises ? "rise" : "fall", side, run.unknowns, run.steps, run.rejected,
                         run.newton_most, run.delay * 1e12));
        EXPECT_LE(run.unknowns, solver::kMaxUnknowns);
        EXPECT_LE(run.steps, setup.limits.max_steps);
        EXPECT_LE(run.newton_most, setup.limits.max_newton);
      }
}

TEST(Mux, QuietEdgeEnergyAgainstTheChargeOfItsNode) {
  const bsim4::Card card = bsim4::read_card(source_path(kHandCard));
  const auto cell = mux();
  const characterise::Setup setup = card_setup(card, 2);
  const auto results = characterise_cells({cell}, setup, Index{{0.005}, {0.0005}});
  const auto& pins = results.at(0).inputs;
  const auto a0 = std::find_if(pins.begin(), pins.end(), [](const PinResult& pin) { return pin.name == "A0"; });
  ASSERT_NE(a0, pins.end());
  step(fmt::format("A0 with no output edge: when \"{}\"", a0->quiet_when));
  EXPECT_EQ(a0->quiet_when, "!A1&S | A1&S");
  EXPECT_EQ(a0->when, "!A1&!S | A1&!S");
  ASSERT_EQ(a0->quiet_rise_power.size(), 1u);
  const double stated = (a0->quiet_rise_power[0] + a0->quiet_fall_power[0]) * 1e-12;

  // With S high, a rise and a fall of A0 move only the inverter's output a0_n, so the supply delivers the
  // node's charge at the high level less that at the low level, the gate overlaps to A0 included
  const auto device = [&](const std::string& name) {
    const auto found = std::find_if(cell.transistors.begin(), cell.transistors.end(),
                                    [&](const solver::Transistor& t) { return t.name == name; });
    if (found == cell.transistors.end()) throw std::runtime_error("no " + name + " in the mux");
    return prepare_transistor(setup.devices, *found, setup.point, cell.name);
  };
  const auto xn0 = device("XN0"), xp0 = device("XP0"), xn3 = device("XN3"), xp3 = device("XP3");
  const auto node_charge = [&](double a0) {
    const double a0_n = 1.8 - a0, s = 1.8, s_n = 0.0, mid = 1.8;
    return bsim4::evaluate<double, double>(xn0, {a0_n, a0, 0.0, 0.0}).qd +
           bsim4::evaluate<double, double>(xp0, {a0_n, a0, 1.8, 1.8}).qd +
           bsim4::evaluate<double, double>(xn3, {mid, s_n, a0_n, 0.0}).qs +
           bsim4::evaluate<double, double>(xp3, {mid, s, a0_n, 1.8}).qs;
  };
  const double hand = kSupply * (node_charge(0.0) - node_charge(1.8));
  step(fmt::format("rise plus fall {:.4f} fJ at 5 ps, hand {:.4f} fJ from the charge of a0_n ({:.3f})",
                   stated * 1e15, hand * 1e15, stated / hand));

  // signoff compares a pin's rise plus fall energy within a factor of 1.35, which a factor of 2 lies outside
  EXPECT_LE(stated, 1.35 * hand);
  EXPECT_GE(stated, hand / 1.35);
}

TEST(Mux, QuietEdgeThatMovesTheOutputFails) {
  const bsim4::Card card = bsim4::read_card(source_path(kHandCard));
  const characterise::Setup setup = card_setup(card, 1);
  EdgeCase edge;
  edge.pin = "A";
  edge.input_rises = false;
  edge.slew = 0.01e-9;
  edge.load = 0.001e-12;

  step("nand2 A falling with B low: the output stays high apart from a kick through the overlap");
  edge.others = {{"B", false}};
  const auto nand = solver::read_cell_netlist(source_path("cells/luprox_nand2_1.spice"));
  const double energy = run_quiet_edge(nand, setup, edge, 0.0, 0.0);
  step(fmt::format("{:.4f} fJ", energy * 1e15));
  EXPECT_TRUE(std::isfinite(energy));

  step("inverter A falling: the output rises, so the edge is no quiet one");
  edge.others.clear();
  const auto inverter = solver::read_cell_netlist(source_path("cells/luprox_inv_1.spice"));
  try {
    run_quiet_edge(inverter, setup, edge, 0.0, 0.0);
    ADD_FAILURE() << "no failure for an edge that moves the output";
  } catch (const std::runtime_error& error) {
    step(error.what());
    EXPECT_NE(std::string(error.what()).find("the output moved"), std::string::npos);
  }
}

TEST(Mux, QuietEdgeLimitsJustInsideAndJustPast) {
  step("output moved 0.8999 V and 0.9001 V against half the supply");
  EXPECT_FALSE(moves_output(0.8999));
  EXPECT_TRUE(moves_output(0.9001));

  step("supply current 0.99 and 1.01 thousandths of a 1 mA peak from its leakage");
  EXPECT_TRUE(supply_settled(0.99e-6, 1e-3));
  EXPECT_FALSE(supply_settled(1.01e-6, 1e-3));

  step("0.99 and 1.01 nA where a thousandth of the 0.1 uA peak is smaller");
  EXPECT_TRUE(supply_settled(0.99e-9, 1e-7));
  EXPECT_FALSE(supply_settled(1.01e-9, 1e-7));
}

TEST(QuietEdge, StackNodeOnLeakageStillEnds) {
  // With B high and A rising, the node between the nor2's two pfets is held by neither and drifts on leakage
  // faster than 0.1% of the supply a nanosecond at 125 C; a stop on node voltages never came
  const characterise::Setup setup = fitted_setup("skew_np");
  const auto nor = solver::read_cell_netlist(source_path("cells/luprox_nor2_1.spice"));
  EdgeCase edge;
  edge.pin = "A";
  edge.others = {{"B", true}};
  edge.input_rises = true;
  edge.load = 0.5e-15;
  const double before = leakage_power(nor, setup, {{"A", false}, {"B", true}});
  const double after = leakage_power(nor, setup, {{"A", true}, {"B", true}});
  step(fmt::format("leakage {:.4g} nW before and {:.4g} nW after", before * 1e9, after * 1e9));
  for (double slew : {5e-12, 1.5e-9}) {
    edge.slew = slew;
    const double energy = run_quiet_edge(nor, setup, edge, before, after);
    step(fmt::format("nor2 A rise with B high at skew_np, {:g} ps: {:.4f} fJ", slew * 1e12, energy * 1e15));
    EXPECT_TRUE(std::isfinite(energy));
  }
}
