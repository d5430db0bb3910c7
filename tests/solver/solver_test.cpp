// Transient solver and cell netlist tests
#include <cmath>
#include <cstdio>
#include <string>

#include <fmt/core.h>
#include <gtest/gtest.h>

#include "model/bsim4_process.hpp"
#include "solver/circuit.hpp"
#include "solver/measure.hpp"
#include "solver/netlist.hpp"

using namespace luprox;
using namespace luprox::solver;

namespace {

void step(const std::string& text) {
  fmt::print("  step: {}\n", text);
  std::fflush(stdout);
}

std::string source_path(const std::string& relative) { return std::string(LUPROX_SOURCE_DIR) + "/" + relative; }

// Source, series resistor and grounded capacitor; the source ramps 0 to 1.8 V in `ramp` seconds
Circuit rc_circuit(double ohms, double farads, double ramp) {
  Circuit circuit;
  const int in = circuit.node("in");
  const int out = circuit.node("out");
  circuit.add_source(in, kGround, {{0.0, 0.0}, {ramp, 1.8}});
  circuit.add_resistor(in, out, ohms);
  circuit.add_capacitor(out, kGround, farads);
  return circuit;
}

RunOptions rc_options(double stop) {
  RunOptions options;
  options.context = "rc test";
  options.stop_time = stop;
  return options;
}

double rc_delay(const Trace& trace, int out, double ramp) {
  const auto t50 = find_crossing(trace.time, node_wave(trace, out), 0.9, Edge::rising);
  EXPECT_TRUE(t50.has_value());
  return t50.value_or(0.0) - 0.5 * ramp;
}

// Committed model of one type at the nominal process, on the cells' fixed geometry at 0.18 um and 25 C
bsim4::Device<double> nominal_device(model::Kind kind) {
  const auto model = bsim4::load_process_model(
      source_path(kind == model::Kind::nfet ? "tests/cases/models/nfet_01v8.json" : "tests/cases/models/pfet_01v8.json"));
  bsim4::Instance instance;
  instance.l = 0.18e-6;
  instance.w = model.geometry.w;
  instance.ad = model.geometry.ad;
  instance.as = model.geometry.as;
  instance.pd = model.geometry.pd;
  instance.ps = model.geometry.ps;
  const auto values = bsim4::parameters_at(model, 0.0, 0.0);
  return bsim4::prepare<double>(kind, values.data(), instance, 25.0);
}

// Inverter driven by a ramp on A, loaded by `load` farads
Circuit inverter(double load, double ramp) {
  Circuit circuit;
  const int vdd = circuit.node("vpwr");
  const int a = circuit.node("a");
  const int y = circuit.node("y");
  circuit.add_source(vdd, kGround, {{0.0, 1.8}});
  circuit.add_source(a, kGround, {{0.0, 0.0}, {ramp, 1.8}});
  circuit.add_bsim4("xn", nominal_device(model::Kind::nfet), y, a, kGround, kGround);
  circuit.add_bsim4("xp", nominal_device(model::Kind::pfet), y, a, vdd, vdd);
  circuit.add_capacitor(y, kGround, load);
  return circuit;
}

}  // namespace

TEST(Solver, RcStepDelayIsLn2RC) {
  const double ohms = 1e3, farads = 1e-12, ramp = 1e-12;
  step("RC of 1 ns driven by a 1 ps ramp");
  const Circuit circuit = rc_circuit(ohms, farads, ramp);
  const Trace trace = transient(circuit, rc_options(5e-9));
  const double delay = rc_delay(trace, circuit.find_node("out"), ramp);
  const double expected = std::log(2.0) * ohms * farads;
  step(fmt::format("delay {:.6g} ps against {:.6g} ps, {} steps", delay * 1e12, expected * 1e12, trace.steps()));
  EXPECT_NEAR(delay, expected, 0.005 * expected);
}

TEST(Solver, RcDelayHoldsAcrossTolerances) {
  const double ramp = 20e-12;
  step("RC of 50 ps, tight and default truncation tolerances");
  const Circuit circuit = rc_circuit(1e3, 50e-15, ramp);
  RunOptions tight = rc_options(1e-9);
  tight.tolerances.lte_absolute = 1e-6;
  tight.tolerances.lte_relative = 1e-5;
  const double fine = rc_delay(transient(circuit, tight), circuit.find_node("out"), ramp);
  const double coarse = rc_delay(transient(circuit, rc_options(1e-9)), circuit.find_node("out"), ramp);
  step(fmt::format("delay {:.5f} ps tight, {:.5f} ps default", fine * 1e12, coarse * 1e12));
  EXPECT_NEAR(coarse, fine, 0.05e-12);
}

TEST(Solver, CrossingInterpolatedBetweenPoints) {
  const std::vector<double> times{0.0, 1.0, 2.0, 3.0, 4.0};
  const std::vector<double> values{0.0, 0.2, 1.0, 1.2, 0.2};
  step("rising through 0.6 between 1 and 2");
  EXPECT_DOUBLE_EQ(*find_crossing(times, values, 0.6, Edge::rising), 1.5);
  step("falling through 0.7 between 3 and 4");
  EXPECT_DOUBLE_EQ(*find_crossing(times, values, 0.7, Edge::falling), 3.5);
  step("rising through 0.1, first after 0.75 finds none");
  EXPECT_FALSE(find_crossing(times, values, 0.1, Edge::rising, 0.75).has_value());
  step("level never reached");
  EXPECT_FALSE(find_crossing(times, values, 1.5, Edge::rising).has_value());
  step("unequal lengths fail");
  EXPECT_THROW(find_crossing(times, {0.0, 1.0}, 0.5, Edge::rising), std::runtime_error);
}

TEST(Solver, StepLimitJustPastFails) {
  const Circuit circuit = rc_circuit(1e3, 50e-15, 20e-12);
  RunOptions options = rc_options(0.5e-9);
  const int used = transient(circuit, options).steps();
  step(fmt::format("run takes {} steps", used));

  step("limit equal to the steps taken passes");
  options.limits.max_steps = used;
  EXPECT_NO_THROW(transient(circuit, options));

  step("limit one below fails and names the limit");
  options.limits.max_steps = used - 1;
  try {
    transient(circuit, options);
    ADD_FAILURE() << "no failure at " << used - 1 << " steps";
  } catch (const std::runtime_error& error) {
    step(error.what());
    EXPECT_NE(std::string(error.what()).find(fmt::format("limit of {} steps", used - 1)), std::string::npos);
    EXPECT_NE(std::string(error.what()).find("rc test"), std::string::npos);
  }
}

TEST(Solver, MinimumStepJustPastFails) {
  const Circuit circuit = rc_circuit(1e3, 50e-15, 20e-12);
  RunOptions options = rc_options(0.5e-9);
  const Trace trace = transient(circuit, options);
  double smallest = 1.0;
  for (int i = 1; i < static_cast<int>(trace.time.size()); ++i)
    smallest = std::min(smallest, trace.time[i] - trace.time[i - 1]);
  step(fmt::format("smallest step {:.4g} s", smallest));

  step("limit just under the smallest step passes");
  options.limits.min_step = 0.99 * smallest;
  EXPECT_NO_THROW(transient(circuit, options));

  step("limit just over it fails and names the limit");
  options.limits.min_step = 1.01 * smallest;
  try {
    transient(circuit, options);
    ADD_FAILURE() << "no failure with the minimum step above the smallest step";
  } catch (const std::runtime_error& error) {
    step(error.what());
    EXPECT_NE(std::string(error.what()).find("below the limit"), std::string::npos);
  }
}

TEST(Solver, NodeMoveStaysWithinTwoPercent) {
  step("steep 1 ps ramp into a light load");
  const Circuit circuit = rc_circuit(100.0, 1e-15, 1e-12);
  const Trace trace = transient(circuit, rc_options(50e-12));
  double largest = 0.0;
  for (int i = 1; i < static_cast<int>(trace.time.size()); ++i)
    for (int node = 0; node < circuit.nodes(); ++node)
      largest = std::max(largest, std::abs(trace.voltage(i, node) - trace.voltage(i - 1, node)));
  step(fmt::format("largest move {:.4g} V in {} steps", largest, trace.steps()));
  EXPECT_LE(largest, 0.02 * 1.8 + 1e-12);
}

TEST(Solver, PwlOffItsPoints) {
  const Pwl wave{{0.0, 0.2}, {1.0, 1.0}, {3.0, 0.0}};
  step("inside the first segment");
  EXPECT_DOUBLE_EQ(pwl_value(wave, 0.25), 0.4);
  step("inside the last segment");
  EXPECT_DOUBLE_EQ(pwl_value(wave, 2.5), 0.25);
  step("before the first point and after the last");
  EXPECT_DOUBLE_EQ(pwl_value(wave, -1.0), 0.2);
  EXPECT_DOUBLE_EQ(pwl_value(wave, 9.0), 0.0);
  step("empty wave and falling times fail");
  EXPECT_THROW(pwl_value({}, 0.0), std::runtime_error);
  Circuit circuit;
  EXPECT_THROW(circuit.add_source(circuit.node("a"), kGround, {{0.0, 0.0}, {0.0, 1.0}}), std::runtime_error);
}

TEST(Solver, DeliveredChargeOffTheSteps) {
  // Source current out of the plus terminal is minus the unknown: 0, 2, 2, 6 A at 0, 1, 2, 4 s
  Trace trace;
  trace.node_count = 0;
  for (const auto& [time, current] : std::vector<std::pair<double, double>>{{0, 0}, {1, 2}, {2, 2}, {4, 6}}) {
    trace.time.push_back(time);
    Eigen::VectorXd state(1);
    state << -current;
    trace.state.push_back(state);
  }
  step("window 0.5 to 3 s, both ends between points");
  EXPECT_NEAR(delivered_charge(trace, 0, 0.5, 3.0), 0.75 + 2.0 + 3.0, 1e-12);
  step("window inside the last interval");
  EXPECT_NEAR(delivered_charge(trace, 0, 2.5, 3.5), 4.0, 1e-12);
  step("window outside the run fails");
  EXPECT_THROW(delivered_charge(trace, 0, 0.0, 5.0), std::runtime_error);
}

TEST(Solver, FortyUnknownsPass) {
  step("40 unknowns");
  Circuit circuit;
  int previous = circuit.node("n0");
  circuit.add_source(previous, kGround, {{0.0, 1.0}});
  for (int i = 1; i < 39; ++i) {
    const int next = circuit.node(fmt::format("n{}", i));
    circuit.add_resistor(previous, next, 1e3);
    previous = next;
  }
  circuit.add_resistor(previous, kGround, 1e3);
  EXPECT_EQ(circuit.unknowns(), 40);
  const auto x = operating_point(circuit, 0.0, Limits{}, Tolerances{}, "chain");
  EXPECT_NEAR(x[38], 1.0 / 39.0, 1e-9);
}

TEST(Solver, TooManyUnknownsFails) {
  // A resistor chain of n nodes and one source has n + 1 unknowns
  const auto chain = [](int nodes) {
    Circuit circuit;
    int previous = circuit.node("n0");
    circuit.add_source(previous, kGround, {{0.0, 1.0}});
    for (int i = 1; i < nodes; ++i) {
      const int next = circuit.node(fmt::format("n{}", i));
      circuit.add_resistor(previous, next, 1e3);
      previous = next;
    }
    return circuit;
  };
  step(fmt::format("{} unknowns, the limit", kMaxUnknowns));
  const Circuit at_limit = chain(kMaxUnknowns - 1);
  EXPECT_EQ(at_limit.unknowns(), kMaxUnknowns);
  EXPECT_NO_THROW(operating_point(at_limit, 0.0, Limits{}, Tolerances{}, "chain"));
  step(fmt::format("{} unknowns, one past it", kMaxUnknowns + 1));
  const Circuit past = chain(kMaxUnknowns);
  EXPECT_EQ(past.unknowns(), kMaxUnknowns + 1);
  EXPECT_THROW(operating_point(past, 0.0, Limits{}, Tolerances{}, "chain"), std::runtime_error);
}

TEST(Solver, RunWithoutStopTimeFails) {
  step("stop time of zero");
  const Circuit circuit = rc_circuit(1e3, 1e-15, 1e-12);
  EXPECT_THROW(transient(circuit, rc_options(0.0)), std::runtime_error);
}

TEST(Solver, NewtonLimitJustPastFailsOperatingPoint) {
  Circuit circuit = inverter(1e-15, 10e-12);
  circuit.set_wave(1, {{0.0, 0.75}});
  Limits limits;
  limits.gmin_stepping = false;
  int used = 0;
  operating_point(circuit, 0.0, limits, Tolerances{}, "inverter at 0.75 V", &used);
  step(fmt::format("plain Newton takes {} iterations", used));
  ASSERT_GT(used, 2);

  step("limit equal to that passes");
  limits.max_newton = used;
  EXPECT_NO_THROW(operating_point(circuit, 0.0, limits, Tolerances{}, "inverter at 0.75 V"));

  step("limit one below fails and names the limit");
  limits.max_newton = used - 1;
  try {
    operating_point(circuit, 0.0, limits, Tolerances{}, "inverter at 0.75 V");
    ADD_FAILURE() << "no failure at " << used - 1 << " iterations";
  } catch (const std::runtime_error& error) {
    step(error.what());
    EXPECT_NE(std::string(error.what()).find(fmt::format("limit of {} iterations", used - 1)), std::string::npos);
  }
}

TEST(Solver, NewtonLimitFailsTransient) {
  step("supply ramps from 0 V, so the operating point at 0 s converges at once");
  Circuit circuit = inverter(5e-15, 50e-12);
  circuit.set_wave(0, {{0.0, 0.0}, {20e-12, 1.8}});
  RunOptions options;
  options.context = "inverter";
  options.stop_time = 300e-12;
  Trace trace = transient(circuit, options);
  step(fmt::format("with the default limit: {} steps, at most {} iterations", trace.steps(), trace.newton_most));
  EXPECT_LE(trace.newton_most, 50);
  step("transient allowed one Newton iteration a step");
  options.limits.max_newton = 1;
  try {
    transient(circuit, options);
    ADD_FAILURE() << "no failure with one iteration";
  } catch (const std::runtime_error& error) {
    step(error.what());
    EXPECT_NE(std::string(error.what()).find("limit of 1 iterations"), std::string::npos);
  }
}

TEST(Solver, InverterOutputFalls) {
  const double load = 10e-15, ramp = 50e-12;
  const Circuit circuit = inverter(load, ramp);
  RunOptions options;
  options.context = "inverter";
  options.stop_time = 2e-9;
  const Trace trace = transient(circuit, options);
  const int y = circuit.find_node("y");
  step(fmt::format("{} steps, {} rejected", trace.steps(), trace.rejected));
  EXPECT_GT(trace.voltage(0, y), 1.79);
  EXPECT_LT(trace.voltage(trace.steps(), y), 0.01);
  const auto t50 = find_crossing(trace.time, node_wave(trace, y), 0.9, Edge::falling);
  ASSERT_TRUE(t50.has_value());
  step(fmt::format("output 50% at {:.4g} ps", *t50 * 1e12));
}

TEST(Netlist, ReadsEveryCell) {
  const auto cells = read_cell_netlists(source_path("cells"));
  step(fmt::format("{} cells", cells.size()));
  ASSERT_GE(cells.size(), 3u);
  for (const auto& cell : cells) {
    step(fmt::format("{}: {} = {}, {} transistors", cell.name, cell.output, cell.function, cell.transistors.size()));
    for (const auto& device : cell.transistors) {
      const bool n = device.device == "sky130_fd_pr__nfet_01v8";
      ASSERT_TRUE(n || device.device == "sky130_fd_pr__pfet_01v8") << device.device;
      EXPECT_DOUBLE_EQ(device.w_um, n ? 0.65 : 1.00);
      EXPECT_DOUBLE_EQ(device.ad_um2, n ? 0.1885 : 0.29);
      EXPECT_DOUBLE_EQ(device.as_um2, n ? 0.1885 : 0.29);
      EXPECT_DOUBLE_EQ(device.pd_um, n ? 1.88 : 2.58);
      EXPECT_DOUBLE_EQ(device.ps_um, n ? 1.88 : 2.58);
    }
  }
  const auto nand = read_cell_netlist(source_path("cells/luprox_nand2_1.spice"));
  const std::vector<std::string> pins{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
  EXPECT_EQ(nand.pins, pins);
  EXPECT_EQ(input_pins(nand), (std::vector<std::string>{"A", "B"}));
}

TEST(Netlist, WrittenLengthReadsBack) {
  const auto cell = read_cell_netlist(source_path("cells/luprox_nor2_1.spice"));
  step("write at l = 0.165 um");
  const std::string text = write_cell_netlist(cell, 0.165);
  EXPECT_NE(text.find("l=0.165 "), std::string::npos);
  EXPECT_EQ(text.find("l=0.18 "), std::string::npos);
  EXPECT_NE(text.find(".subckt luprox_nor2_1 A B VGND VNB VPB VPWR Y"), std::string::npos);
}

TEST(Netlist, GarbledOrMissingFails) {
  for (const char* name : {"missing_size", "no_title", "garbled_number", "unended"}) {
    step(fmt::format("{} fails", name));
    EXPECT_THROW(read_cell_netlist(source_path(fmt::format("tests/cases/solver/{}.spice", name))),
                 std::runtime_error);
  }
  step("missing file fails");
  EXPECT_THROW(read_cell_netlist(source_path("tests/cases/solver/absent.spice")), std::runtime_error);
}
