// Inverter switching level against ngspice
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>

#include <fmt/core.h>
#include <gtest/gtest.h>

#include "pending_list.hpp"

#include "characterise/characterise.hpp"
#include "solver/circuit.hpp"
#include "spice/kit.hpp"
#include "spice/ngspice.hpp"
#include "spice/wrdata.hpp"

using namespace luprox;

namespace {

// The model's share of the delay budget is 1.2 ps. The slowest ramp of the
// index (1.5 ns from 20% to 80%) moves 0.72 mV/ps, so 1.2 ps is 0.864 mV.
constexpr double kLevelBound = 1.2e-12 * (0.6 * 1.8 / 1.5e-9);

void step(const std::string& text) {
  fmt::print("  step: {}\n", text);
  std::fflush(stdout);
}

std::string source_path(const std::string& relative) { return std::string(LUPROX_SOURCE_DIR) + "/" + relative; }

// Input level where the output equals the input, by bisection on operating points
double luprox_level(const characterise::Devices& devices, const Point& point) {
  solver::Circuit circuit;
  const int supply = circuit.node("vdd"), input = circuit.node("a"), output = circuit.node("y");
  circuit.add_source(supply, solver::kGround, {{0.0, 1.8}});
  const int source = circuit.add_source(input, solver::kGround, {{0.0, 0.9}});
  const auto cell = solver::read_cell_netlist(source_path("cells/luprox_inv_1.spice"));
  for (const auto& device : cell.transistors) {
    const bool n = device.device == devices.nfet.device;
    circuit.add_bsim4("x." + device.name, characterise::prepare_transistor(devices, device, point, cell.name), output,
                      input, n ? solver::kGround : supply, n ? solver::kGround : supply);
  }

  double low = 0.2, high = 1.6;
  for (int iteration = 0; iteration < 40; ++iteration) {
    const double middle = 0.5 * (low + high);
    circuit.set_wave(source, {{0.0, middle}});
    const Eigen::VectorXd x =
        solver::operating_point(circuit, 0.0, solver::Limits{}, solver::Tolerances{}, "switching level");
    (x[output] > middle ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

// The same level from a DC sweep of the kit's devices, interpolated between sweep points
double ngspice_level(const spice::Kit& kit, const Point& point, const std::string& folder) {
  std::ostringstream deck;
  deck << "* luprox inverter switching level\n"
       << spice::deck_header(kit, point)
       << spice::instance_line("XN", spice::Device::nfet_01v8, point.l_um, "y a 0 0") << "\n"
       << spice::instance_line("XP", spice::Device::pfet_01v8, point.l_um, "y a vdd vdd") << "\n"
       << "Vdd vdd 0 1.8\nVa a 0 0.9\n.options reltol=1e-6 vntol=1e-9\n"
       << ".control\ndc Va 0.2 1.6 0.0005\nwrdata level.txt v(y)\n.endc\n.end\n";
  const spice::Files files = spice::run_deck(folder, deck.str(), {"level.txt"});
  const auto rows = spice::read_wrdata(files.at("level.txt"), 2, "level.txt");
  for (std::size_t k = 1; k < rows.size(); ++k) {
    const double before = rows[k - 1][1] - rows[k - 1][0], after = rows[k][1] - rows[k][0];
    if (before > 0.0 && after <= 0.0)
      return rows[k - 1][0] + (rows[k][0] - rows[k - 1][0]) * before / (before - after);
  }
  throw std::runtime_error("ngspice sweep never crosses the switching level");
}

using test::pending_lists;

}  // namespace

// A corner that misses must stand in signoff/pending under its own key
TEST(SwitchingLevel, InverterAgainstNgspiceAtEachCorner) {
  const spice::Kit kit = spice::load_kit();
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const auto nfet = bsim4::load_process_model(source_path("tests/cases/fitted/nfet_01v8.json"));
  const auto pfet = bsim4::load_process_model(source_path("tests/cases/fitted/pfet_01v8.json"));

  for (const Point& point : read_corners(source_path("signoff/luprox.limits.toml"), space)) {
    const characterise::Devices devices = characterise::devices_at(nfet, pfet, space, point);
    const double own = luprox_level(devices, point);
    const double reference = ngspice_level(kit, point, spice::prepare_run_folder("switching_level_" + point.name));
    const double error = own - reference;
    const std::string key = "luprox-own:switching_level:" + point.name;
    const bool within = std::abs(error) <= kLevelBound;
    step(fmt::format("{}: luprox {:.2f} mV, ngspice {:.2f} mV, error {:+.2f} mV, bound {:.3f} mV, {}", point.name,
                     own * 1e3, reference * 1e3, error * 1e3, kLevelBound * 1e3,
                     within ? "within" : (pending_lists(key) ? "listed miss" : "MISS NOT LISTED")));
    EXPECT_TRUE(within || pending_lists(key)) << key << " misses by " << error * 1e3 << " mV and is not listed";
    EXPECT_GT(reference, 0.5);
    EXPECT_LT(reference, 1.3);
  }
}

// The bound check must see a level just past it
TEST(SwitchingLevel, BoundIsTheModelShareAtTheSlowestRamp) {
  step(fmt::format("bound {:.4f} mV", kLevelBound * 1e3));
  EXPECT_NEAR(kLevelBound, 0.864e-3, 1e-9);
  EXPECT_FALSE(std::abs(kLevelBound * 1.001) <= kLevelBound);
  EXPECT_TRUE(pending_lists("luprox-todo:kit_median"));
  EXPECT_FALSE(pending_lists("luprox-own:switching_level:nokit"));
}
