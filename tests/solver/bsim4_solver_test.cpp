// BSIM4 devices in the transient solver
#include <cmath>
#include <cstdio>
#include <string>

#include <ceres/jet.h>
#include <fmt/core.h>
#include <gtest/gtest.h>

#include "model/bsim4.hpp"
#include "solver/circuit.hpp"

using namespace luprox;
using namespace luprox::solver;

namespace {

void step(const std::string& text) {
  fmt::print("  step: {}\n", text);
  std::fflush(stdout);
}

bsim4::Instance cell_instance(model::Kind kind) {
  bsim4::Instance instance;
  const bool n = kind == model::Kind::nfet;
  instance.l = 0.18e-6;
  instance.w = n ? 0.65e-6 : 1.0e-6;
  instance.ad = instance.as = n ? 0.1885e-12 : 0.29e-12;
  instance.pd = instance.ps = n ? 1.88e-6 : 2.58e-6;
  return instance;
}

// BSIM4 defaults with the outer sheet resistance set to `rsh`
bsim4::Device<double> device(model::Kind kind, double rsh, double temp) {
  auto values = bsim4::default_values(kind);
  values.at(bsim4::parameter_index("rsh")) = rsh;
  return bsim4::prepare<double>(kind, values.data(), cell_instance(kind), temp);
}

struct Inverter {
  Circuit circuit;
  int y = kGround;
};

// Inverter with its input held at `input` volts
Inverter inverter(double rsh, double input) {
  Inverter out;
  auto& circuit = out.circuit;
  const int vdd = circuit.node("vpwr");
  const int a = circuit.node("a");
  out.y = circuit.node("y");
  circuit.add_source(vdd, kGround, {{0.0, 1.8}});
  circuit.add_source(a, kGround, {{0.0, input}});
  circuit.add_bsim4("mn", device(model::Kind::nfet, rsh, 25.0), out.y, a, kGround, kGround);
  circuit.add_bsim4("mp", device(model::Kind::pfet, rsh, 25.0), out.y, a, vdd, vdd);
  return out;
}

}  // namespace

TEST(Bsim4Solver, ZeroOuterResistanceIsAShort) {
  step("inverter on BSIM4 defaults with rsh = 0");
  const Inverter bench = inverter(0.0, 0.9);
  EXPECT_EQ(bench.circuit.nodes(), 3);
  EXPECT_EQ(bench.circuit.find_node("mn#drain"), kGround);
  const Eigen::VectorXd x = operating_point(bench.circuit, 0.0, Limits{}, Tolerances{}, "zero rsh");
  step(fmt::format("output {:.6f} V at an input of 0.9 V, {} unknowns", x[bench.y], bench.circuit.unknowns()));
  EXPECT_TRUE(x.allFinite());
  EXPECT_GT(x[bench.y], 0.0);
  EXPECT_LT(x[bench.y], 1.8);
}

TEST(Bsim4Solver, OuterResistanceAddsTwoInnerNodesThatCarryTheDrainCurrent) {
  const double rsh = 200.0;
  step("inverter with rsh = 200 ohm: two inner nodes a device");
  const Inverter bench = inverter(rsh, 0.9);
  EXPECT_EQ(bench.circuit.nodes(), 3 + 4);
  const int drain = bench.circuit.find_node("mn#drain"), source = bench.circuit.find_node("mn#source");
  ASSERT_NE(drain, kGround);
  ASSERT_NE(source, kGround);
  const Eigen::VectorXd x = operating_point(bench.circuit, 0.0, Limits{}, Tolerances{}, "rsh 200");

  // The current through the outer drain resistor is the model's drain current at the inner nodes
  const auto n = device(model::Kind::nfet, rsh, 25.0);
  EXPECT_DOUBLE_EQ(n.drain_resistance, rsh);
  const bsim4::Bias<double> bias{x[drain], 0.9, x[source], 0.0};
  const auto r = bsim4::evaluate<double, double>(n, bias);
  const double resistor = (x[bench.y] - x[drain]) / rsh;
  step(fmt::format("nfet drain current {:.6e} A, through the resistor {:.6e} A", r.id, resistor));
  EXPECT_NEAR(resistor, r.id, 1e-6 * std::abs(r.id) + 1e-15);
  EXPECT_GT(r.id, 0.0);
}

TEST(Bsim4Solver, ShortIsTheLimitOfASmallResistance) {
  step("rsh = 0 against rsh = 1e-6 ohm");
  const Inverter shorted = inverter(0.0, 0.9);
  const Inverter small = inverter(1e-6, 0.9);
  const Eigen::VectorXd a = operating_point(shorted.circuit, 0.0, Limits{}, Tolerances{}, "short");
  const Eigen::VectorXd b = operating_point(small.circuit, 0.0, Limits{}, Tolerances{}, "small");
  step(fmt::format("output {:.9f} V against {:.9f} V", a[shorted.y], b[small.y]));
  EXPECT_NEAR(a[shorted.y], b[small.y], 1e-6);
}

TEST(Bsim4Solver, NegativeResistanceIsRefused) {
  step("an outer resistance below zero");
  Circuit circuit;
  auto d = device(model::Kind::nfet, 0.0, 25.0);
  d.drain_resistance = -1.0;
  EXPECT_THROW(circuit.add_bsim4("mn", d, circuit.node("d"), circuit.node("g"), kGround, kGround), std::runtime_error);
}
