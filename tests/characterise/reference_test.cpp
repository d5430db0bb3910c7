// luprox solver against ngspice on the kit's BSIM4 models
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>

#include <fmt/core.h>
#include <gtest/gtest.h>

#include "pending_list.hpp"

#include "characterise/characterise.hpp"
#include "characterise/reference.hpp"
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

// Corner netlist of one cell at a point, as luprox netlist writes it
std::string write_netlist(const spice::Kit& kit, const solver::CellNetlist& cell, const Point& point,
                          const std::string& folder) {
  std::filesystem::create_directories(folder);
  const std::string path = folder + "/" + cell.name + ".sp";
  std::ofstream(path) << solver::write_cell_netlist(cell, point.l_um) << spice::threshold_lines(kit, point);
  return path;
}

EdgeCase inverter_edge(bool input_rises) {
  EdgeCase edge;
  edge.pin = "A";
  edge.input_rises = input_rises;
  edge.output_rises = !input_rises;
  edge.slew = 0.1e-9;
  edge.load = 0.01e-12;
  return edge;
}

using test::pending_lists;

}  // namespace

TEST(Reference, DeckCarriesStepLimitAndRamp) {
  const spice::Kit kit = spice::load_kit();
  const auto cell = solver::read_cell_netlist(source_path("cells/luprox_nand2_1.spice"));
  EdgeCase edge = inverter_edge(true);
  edge.others = {{"B", true}};
  const std::string deck = cell_transient_deck(spice::read_template(source_path("decks/cell_transient.sp")), kit, cell,
                                               Point{}, "nominal", "netlist.sp", edge, 2e-9);
  for (const char* part : {"tran 1p 2e-09 0 2p", "reltol=1e-4", "vin_a in_a 0 pwl(0 0 1.66666667e-10 1.8)",
                           "vin_b in_b 0 1.8", "xdut in_a in_b 0 0 vpwr vpwr out luprox_nand2_1", "cload out 0 1e-14"}) {
    step(fmt::format("deck has {}", part));
    EXPECT_NE(deck.find(part), std::string::npos) << part;
  }
  step("side input without a level fails");
  edge.others.clear();
  EXPECT_THROW(cell_transient_deck(spice::read_template(source_path("decks/cell_transient.sp")), kit, cell, Point{},
                                   "nominal", "netlist.sp", edge, 2e-9),
               std::runtime_error);
}

TEST(Reference, GarbledOutputFails) {
  step("a line with a word");
  EXPECT_THROW(measure_transient("0 0 1.8 0 0\n1e-12 0.1 1.7 oops 0\n", inverter_edge(true), "garbled"),
               std::runtime_error);
  step("an output that never crosses");
  EXPECT_THROW(measure_transient("0 0 1.8 0 0\n1e-10 1.8 1.7 0 0\n2e-10 1.8 1.6 0 0\n", inverter_edge(true), "flat"),
               std::runtime_error);
}

TEST(Reference, KitInverterRunsInNgspice) {
  const spice::Kit kit = spice::load_kit();
  const auto cell = solver::read_cell_netlist(source_path("cells/luprox_inv_1.spice"));
  const Point point;
  const std::string netlist = write_netlist(kit, cell, point, source_path("build/tests/characterise/reference/kit"));
  for (bool rises : {true, false}) {
    const EdgeCase edge = inverter_edge(rises);
    const auto run = run_reference(source_path("decks/cell_transient.sp"), kit, cell, point, "nominal", netlist, edge,
                                   3e-9, spice::prepare_run_folder(fmt::format("reference_test_kit_{}", rises)));
    step(fmt::format("input {}: delay {:.3f} ps, transition {:.3f} ps, {} points", rises ? "rise" : "fall",
                     run.delay * 1e12, run.transition * 1e12, run.steps));
    EXPECT_GT(run.delay, 5e-12);
    EXPECT_LT(run.delay, 300e-12);
    EXPECT_GT(run.transition, 0.0);
  }
}

// Needs the fitted models committed to tests/cases/fitted; an edge that misses must stand in signoff/pending under
// its own key
TEST(Reference, InverterDelayMatchesNgspice) {
  const std::string nfet_path = source_path("tests/cases/fitted/nfet_01v8.json");
  const std::string pfet_path = source_path("tests/cases/fitted/pfet_01v8.json");
  ASSERT_TRUE(std::filesystem::exists(nfet_path)) << "no fitted model at " << nfet_path;
  ASSERT_TRUE(std::filesystem::exists(pfet_path)) << "no fitted model at " << pfet_path;

  const spice::Kit kit = spice::load_kit();
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const auto cell = solver::read_cell_netlist(source_path("cells/luprox_inv_1.spice"));
  const Point point;
  characterise::Setup setup;
  setup.point = point;
  setup.label = "nominal";
  setup.devices =
      devices_at(bsim4::load_process_model(nfet_path), bsim4::load_process_model(pfet_path), space, point);
  const std::string netlist = write_netlist(kit, cell, point, source_path("build/tests/characterise/reference/fit"));

  for (bool rises : {true, false}) {
    const EdgeCase edge = inverter_edge(rises);
    const EdgeRun own = run_edge(cell, setup, edge, 0.0, 0.0);
    const EdgeRun kit_run = run_reference(source_path("decks/cell_transient.sp"), kit, cell, point, "nominal", netlist,
                                          edge, 3e-9, spice::prepare_run_folder(fmt::format("reference_test_fit_{}", rises)));
    const double bound = std::max(0.05 * std::abs(kit_run.delay), 2e-12);
    const double error = own.delay - kit_run.delay;
    const std::string key = fmt::format("luprox-own:reference_delay:luprox_inv_1_{}", rises ? "rise" : "fall");
    const bool within = std::abs(error) <= bound;
    step(fmt::format("input {}: luprox {:.3f} ps, ngspice {:.3f} ps, difference {:.3f} ps ({:+.2f}%), bound {:.3f} ps, "
                     "{}; transition {:.3f} against {:.3f} ps",
                     rises ? "rise" : "fall", own.delay * 1e12, kit_run.delay * 1e12, error * 1e12,
                     100.0 * error / kit_run.delay, bound * 1e12,
                     within ? "within" : (pending_lists(key) ? "listed miss" : "MISS NOT LISTED"),
                     own.transition * 1e12, kit_run.transition * 1e12));
    EXPECT_TRUE(within || pending_lists(key)) << key << " misses by " << error * 1e12 << " ps and is not listed";
  }
}
