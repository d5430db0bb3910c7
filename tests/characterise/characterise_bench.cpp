// Time of one corner's characterisation
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <string>

#include <fmt/core.h>

#include "characterise/characterise.hpp"
#include "characterise/index.hpp"

using namespace luprox;

// Usage: characterise_bench [WORKERS]. Runs the dense grid at the nominal corner with the fitted
// models of build/model when they exist, else with the committed fitted models.
int main(int argc, char** argv) {
  try {
    const std::string root = LUPROX_SOURCE_DIR;
    const int workers = argc > 1 ? std::atoi(argv[1]) : 2;
    std::string nfet = root + "/build/model/nfet_01v8.json", pfet = root + "/build/model/pfet_01v8.json";
    if (!std::filesystem::exists(nfet) || !std::filesystem::exists(pfet)) {
      nfet = root + "/tests/cases/models/nfet_01v8.json";
      pfet = root + "/tests/cases/models/pfet_01v8.json";
    }
    fmt::print("models: {}, {}\n", nfet, pfet);

    const ProcessSpace space = load_process_space(root + "/config/process.toml");
    const Point nominal = find_corner(root + "/signoff/luprox.limits.toml", space, "nominal");
    characterise::Setup setup;
    setup.point = nominal;
    setup.label = "nominal";
    setup.devices = characterise::devices_at(bsim4::load_process_model(nfet), bsim4::load_process_model(pfet), space,
                                             nominal);
    setup.workers = workers;
    const auto cells = solver::read_cell_netlists(root + "/cells");
    const auto grid = characterise::dense_index(space);

    const auto start = std::chrono::steady_clock::now();
    const auto results = characterise::characterise_cells(cells, setup, grid);
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    int transients = 0;
    for (const auto& cell : results) transients += cell.transients;
    fmt::print("dense grid {} x {} at nominal: {} transients in {:.2f} s on {} workers, {:.2f} ms each\n",
               grid.slew_ns.size(), grid.load_pf.size(), transients, seconds, workers,
               1e3 * seconds * workers / transients);
    return 0;
  } catch (const std::exception& error) {
    fmt::print(stderr, "characterise_bench: {}\n", error.what());
    return 1;
  }
}
