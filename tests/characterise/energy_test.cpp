// Supply and input energy of the cells against the simulated currents
#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>

#include <fmt/core.h>
#include <gtest/gtest.h>

#include "pending_list.hpp"

#include "characterise/characterise.hpp"
#include "solver/measure.hpp"

using namespace luprox;
using namespace luprox::characterise;

namespace {

void step(const std::string& text) {
  fmt::print("  step: {}\n", text);
  std::fflush(stdout);
}

std::string source_path(const std::string& relative) { return std::string(LUPROX_SOURCE_DIR) + "/" + relative; }

using test::pending_lists;

Setup nominal_setup() {
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const auto nfet = bsim4::load_process_model(source_path("tests/cases/models/nfet_01v8.json"));
  const auto pfet = bsim4::load_process_model(source_path("tests/cases/models/pfet_01v8.json"));
  Setup setup;
  setup.label = "energy test";
  setup.devices = devices_at(nfet, pfet, space, setup.point);
  setup.workers = 2;
  return setup;
}

// Inverter bench of the test's own on the devices of the setup; the output may be held by a source
struct InverterBench {
  solver::Circuit circuit;
  int supply = -1, input = -1, output = -1;
};

InverterBench inverter(const Setup& setup, const solver::Pwl& wave, double load, bool hold_output_high) {
  InverterBench bench;
  auto& circuit = bench.circuit;
  const int vpwr = circuit.node("VPWR"), a = circuit.node("A");
  bench.output = circuit.node("Y");
  bench.supply = circuit.add_source(vpwr, solver::kGround, {{0.0, kSupply}});
  bench.input = circuit.add_source(a, solver::kGround, wave);
  if (hold_output_high) circuit.add_source(bench.output, solver::kGround, {{0.0, kSupply}});
  const auto cell = solver::read_cell_netlist(source_path("cells/luprox_inv_1.spice"));
  for (const auto& device : cell.transistors) {
    const bool n = device.device == setup.devices.nfet.device;
    circuit.add_bsim4("x." + device.name, prepare_transistor(setup.devices, device, setup.point, cell.name),
                      bench.output, a, n ? solver::kGround : vpwr, n ? solver::kGround : vpwr);
  }
  if (load > 0.0) circuit.add_capacitor(bench.output, solver::kGround, load);
  return bench;
}

// Charge out of a source's plus terminal, trapezoidal over the accepted points
double charge_of(const solver::Trace& trace, int source) {
  double total = 0.0;
  for (int k = 1; k <= trace.steps(); ++k) {
    const double before = -trace.state[k - 1][trace.node_count + source];
    const double after = -trace.state[k][trace.node_count + source];
    total += 0.5 * (before + after) * (trace.time[k] - trace.time[k - 1]);
  }
  return total;
}

// DC power of the inverter with A at `level`, from the supply and the input source
double leakage(const Setup& setup, double level) {
  const InverterBench bench = inverter(setup, {{0.0, level}}, 0.0, false);
  const Eigen::VectorXd x = solver::operating_point(bench.circuit, 0.0, setup.limits, setup.tolerances, "leakage");
  const int n = bench.circuit.nodes();
  return kSupply * -x[n + bench.supply] + level * -x[n + bench.input];
}

struct HandEdge {
  double edge = 0.0;          // J, supply energy less leakage and the load's CV^2 where the supply charges it
  double input_charge = 0.0;  // C, from the input source
};

// One edge with the characterisation's ramp and end of run, integrated here
HandEdge hand_edge(const Setup& setup, bool input_rises, double slew, double load) {
  const double ramp = slew / 0.6, from = input_rises ? 0.0 : kSupply;
  const InverterBench bench = inverter(setup, {{0.0, from}, {ramp, kSupply - from}}, load, false);
  const double final_level = input_rises ? 0.0 : kSupply;
  solver::RunOptions options;
  options.stop_time = ramp + 50e-9;
  options.stop_when = [&](const solver::Trace& trace) {
    const int last = trace.steps();
    return trace.time[last] >= ramp && std::abs(trace.voltage(last, bench.output) - final_level) <= 1e-3 * kSupply;
  };
  const solver::Trace trace = solver::transient(bench.circuit, options);
  const double end = trace.time.back();
  HandEdge out;
  out.edge = kSupply * charge_of(trace, bench.supply) - 0.5 * (leakage(setup, 0.0) + leakage(setup, kSupply)) * end;
  if (!input_rises) out.edge -= load * kSupply * kSupply;
  out.input_charge = charge_of(trace, bench.input);
  return out;
}

// Supply energy of the input's ramp with the output held at the supply, where the pfet carries no current,
// so that only the input's own charge reaches the supply
double held_output_energy(const Setup& setup, bool input_rises, double slew) {
  const double ramp = slew / 0.6, from = input_rises ? 0.0 : kSupply;
  const InverterBench bench = inverter(setup, {{0.0, from}, {ramp, kSupply - from}}, 0.0, true);
  solver::RunOptions options;
  options.stop_time = 2.0 * ramp;
  const solver::Trace trace = solver::transient(bench.circuit, options);
  return kSupply * charge_of(trace, bench.supply);
}

bool within(double booked, double expected, double relative) {
  return std::abs(booked - expected) <= relative * std::abs(expected);
}

}  // namespace

TEST(Energy, InverterEdgeAgainstItsCurrents) {
  const characterise::Setup setup = nominal_setup();
  const Index index{{0.05}, {0.001, 0.01}};
  step("characterise luprox_inv_1 at one input transition and two loads");
  const auto results = characterise_cells({solver::read_cell_netlist(source_path("cells/luprox_inv_1.spice"))}, setup,
                                          index);
  const auto& arc = results.at(0).arcs.at(0);
  const auto& pin = results.at(0).inputs.at(0);
  ASSERT_EQ(pin.rise_power.size(), 1u);
  ASSERT_EQ(pin.fall_power.size(), 1u);
  const double slew = index.slew_ns[0] * 1e-9;

  // Arc and pin together hold the whole edge
  const double bound = 0.001;
  double edge_energy[2][2];  // [input rises][load]
  for (bool input_rises : {true, false})
    for (std::size_t j = 0; j < index.load_pf.size(); ++j) {
      const double load = index.load_pf[j] * 1e-12;
      const HandEdge hand = hand_edge(setup, input_rises, slew, load);
      edge_energy[input_rises][j] = hand.edge;
      const double booked = (input_rises ? arc.fall_power.at(0, j) + pin.rise_power[0]
                                         : arc.rise_power.at(0, j) + pin.fall_power[0]) * 1e-12;
      step(fmt::format("input {}, load {} pF: arc and pin {:.5f} fJ, supply currents {:.5f} fJ",
                       input_rises ? "rise" : "fall", index.load_pf[j], booked * 1e15, hand.edge * 1e15));
      EXPECT_TRUE(within(booked, hand.edge, bound));
      step(fmt::format("twice the booked energy, {:.5f} fJ, misses", 2.0 * booked * 1e15));
      EXPECT_FALSE(within(2.0 * booked, hand.edge, bound));

      // The first load's run gives the pin capacitance as charge over swing
      if (j == 0) {
        const double stated = (input_rises ? pin.rise_capacitance : pin.fall_capacitance) * 1e-12;
        step(fmt::format("input charge {:.5f} fC over the swing is {:.5f} fF, stated {:.5f} fF", hand.input_charge * 1e15,
                         std::abs(hand.input_charge) / kSupply * 1e15, stated * 1e15));
        EXPECT_TRUE(within(stated, std::abs(hand.input_charge) / kSupply, bound));
      }
    }

  // A table of the other output edge misses
  for (std::size_t j = 0; j < index.load_pf.size(); ++j) {
    const double swapped = (arc.rise_power.at(0, j) + pin.rise_power[0]) * 1e-12;
    step(fmt::format("load {} pF: the rise_power table with the rising pin, {:.5f} fJ, misses {:.5f} fJ",
                     index.load_pf[j], swapped * 1e15, edge_energy[1][j] * 1e15));
    EXPECT_FALSE(within(swapped, edge_energy[1][j], bound));
  }

  // The pin's own share against the supply energy of its ramp with the output held high
  const double pin_bound = 0.05;
  for (bool input_rises : {true, false}) {
    const double booked = (input_rises ? pin.rise_power[0] : pin.fall_power[0]) * 1e-12;
    const double held = held_output_energy(setup, input_rises, slew);
    const double other = (input_rises ? pin.fall_power[0] : pin.rise_power[0]) * 1e-12;
    // A miss must stand in signoff/pending under its own key
    const std::string key = fmt::format("luprox-own:energy:pin_{}", input_rises ? "rise" : "fall");
    const bool met = within(booked, held, pin_bound);
    step(fmt::format("pin {}: booked {:.5f} fJ, with the output held {:.5f} fJ ({:+.2f}%), the other edge's {:.5f} fJ, "
                     "{}",
                     input_rises ? "rise" : "fall", booked * 1e15, held * 1e15, (booked / held - 1.0) * 100.0,
                     other * 1e15, met ? "within" : (pending_lists(key) ? "listed miss" : "MISS NOT LISTED")));
    EXPECT_TRUE(met || pending_lists(key)) << key << " misses and is not listed";
    EXPECT_FALSE(within(other, held, pin_bound));
    EXPECT_FALSE(within(2.0 * booked, held, pin_bound));
  }
}

TEST(CoupledCharge, LinearCapacitorsGiveCapacitanceTimesSwing) {
  for (bool rises : {true, false}) {
    solver::Circuit circuit;
    const int a = circuit.node("a"), s = circuit.node("s");
    const double from = rises ? 0.0 : 1.8;
    circuit.add_source(a, solver::kGround, {{0.0, from}, {1e-9, 1.8 - from}});
    circuit.add_source(s, solver::kGround, {{0.0, 1.8}});
    circuit.add_capacitor(a, s, 2e-15);
    circuit.add_capacitor(a, solver::kGround, 1e-15);
    solver::RunOptions options;
    options.stop_time = 2e-9;
    const solver::Trace trace = solver::transient(circuit, options);
    const double swing = rises ? 1.8 : -1.8;
    const double into_s = solver::coupled_charge(circuit, trace, {s}, a);
    const double into_both = solver::coupled_charge(circuit, trace, {s, a}, a);
    step(fmt::format("input {}: {:.6f} fC into s, {:.6f} fC into s and a", rises ? "rise" : "fall", into_s * 1e15,
                     into_both * 1e15));
    EXPECT_NEAR(into_s, -2e-15 * swing, 1e-21);
    EXPECT_NEAR(into_both, 1e-15 * swing, 1e-21);
  }
}

TEST(CoupledCharge, BadInputsFail) {
  solver::Circuit circuit;
  const int a = circuit.node("a"), s = circuit.node("s");
  circuit.add_source(a, solver::kGround, {{0.0, 0.0}, {1e-9, 1.8}});
  circuit.add_source(s, solver::kGround, {{0.0, 1.8}});
  circuit.add_capacitor(a, s, 2e-15);
  solver::RunOptions options;
  options.stop_time = 2e-9;
  const solver::Trace trace = solver::transient(circuit, options);
  step("ground, a node past the last, or no node at all fails");
  EXPECT_THROW(solver::coupled_charge(circuit, trace, {s}, solver::kGround), std::runtime_error);
  EXPECT_THROW(solver::coupled_charge(circuit, trace, {2}, a), std::runtime_error);
  EXPECT_THROW(solver::coupled_charge(circuit, trace, {}, a), std::runtime_error);
  step("a trace of another circuit fails");
  solver::Circuit other = circuit;
  other.node("extra");
  EXPECT_THROW(solver::coupled_charge(other, trace, {s}, a), std::runtime_error);
  step("a trace of one point fails");
  solver::Trace single = trace;
  single.time.resize(1);
  single.state.resize(1);
  EXPECT_THROW(solver::coupled_charge(circuit, single, {s}, a), std::runtime_error);
}

TEST(HeldNodes, ToleranceJustInsideAndJustPast) {
  // Node 0 at the level throughout, 1 just inside at the start, 2 just past at the start, 3 just past at the end
  solver::Trace trace;
  trace.node_count = 4;
  trace.time = {0.0, 1e-9, 2e-9};
  Eigen::VectorXd first(4), middle(4), last(4);
  first << 1.8, 1.8 * (1.0 - 0.0099), 1.8 * (1.0 - 0.0101), 1.8;
  middle << 1.8, 0.0, 0.0, 0.0;
  last << 1.8, 1.8, 1.8, 1.8 * (1.0 + 0.0101);
  trace.state = {first, middle, last};
  step("1% of 1.8 V");
  EXPECT_EQ(solver::nodes_held_at(trace, 1.8, 0.01, {}), (std::vector<int>{0, 1}));
  step("node 0 left out by request");
  EXPECT_EQ(solver::nodes_held_at(trace, 1.8, 0.01, {0}), (std::vector<int>{1}));
  step("an empty trace or a negative tolerance fails");
  EXPECT_THROW(solver::nodes_held_at(trace, 1.8, -0.01, {}), std::runtime_error);
  solver::Trace empty;
  EXPECT_THROW(solver::nodes_held_at(empty, 1.8, 0.01, {}), std::runtime_error);
}
