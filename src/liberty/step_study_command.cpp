// step-study subcommand
#include <cstdio>
#include <memory>
#include <string>
#include <vector>

#include <fmt/core.h>

#include "characterise/index.hpp"
#include "characterise/step_study.hpp"
#include "commands.hpp"
#include "liberty/flow.hpp"
#include "spice/kit.hpp"
#include "spice/pool.hpp"

namespace luprox {

namespace {

// Transients of each cell's benchmark deck, so that the start-up is a small part of its time
constexpr int kBenchmarkTransients = 40;

std::vector<std::size_t> every_case(const std::vector<characterise::StepCase>& cases) {
  std::vector<std::size_t> all(cases.size());
  for (std::size_t k = 0; k < cases.size(); ++k) all[k] = k;
  return all;
}

}  // namespace

void add_step_study_command(CLI::App& app) {
  struct Options {
    std::string corner = "fast_cold", report;
    std::vector<double> steps_ps{8.0, 4.0, 2.0, 1.0, 0.5, 0.25, 0.125};
    int workers = spice::default_workers();
  };
  auto options = std::make_shared<Options>();
  auto* command = app.add_subcommand(
      "step-study", "Halve ngspice's maximum step on the kit at the grid's fastest and slowest entries of each cell");
  command->add_option("--corner", options->corner, "signoff corner, as in signoff/luprox.limits.toml")
      ->capture_default_str();
  command->add_option("--steps", options->steps_ps, "maximum steps in ps, widest first")
      ->delimiter(',')
      ->capture_default_str();
  command->add_option("--report", options->report, "Markdown report to write");
  command->add_option("--workers", options->workers, "parallel ngspice runs")->check(CLI::PositiveNumber);

  command->callback([options]() {
    const liberty::FlowPaths paths;
    const ProcessSpace space = load_process_space(paths.process);
    const Point point = find_corner(paths.limits, space, options->corner);
    const auto cells = solver::read_cell_netlists(paths.cells);
    const spice::Kit kit = spice::load_kit();
    spice::prefetch_delvto_factors(kit, {point.l_um}, options->workers);

    characterise::StepStudySetup setup;
    setup.label = point.name;
    setup.kit_header = spice::deck_header(kit, point);
    setup.l_um = point.l_um;
    setup.workers = options->workers;
    std::vector<double> steps;
    for (double step : options->steps_ps) steps.push_back(step * 1e-12);
    const auto cases = characterise::step_cases(cells, characterise::dense_index(space));
    fmt::print("step study: {} cases of {} cells at {}, {} steps, {} workers\n", cases.size(), cells.size(),
               point.name, steps.size(), options->workers);
    std::fflush(stdout);
    const auto study = characterise::run_step_study(cells, cases, steps, setup);
    const double chosen = characterise::chosen_step(steps, characterise::step_shares(study, every_case(cases)));
    const auto seconds = characterise::benchmark_step(cells, cases, study, chosen, setup, kBenchmarkTransients);

    std::string steps_text;
    for (double step : options->steps_ps) steps_text += fmt::format("{}{:g}", steps_text.empty() ? "" : ",", step);
    const std::string generator = fmt::format("luprox step-study --corner {} --steps {} --workers {}",
                                              options->corner, steps_text, options->workers);
    const std::string report =
        "# Maximum step of the validation decks\n\n" +
        characterise::step_study_report(cells, cases, study, seconds, setup, generator);
    fmt::print("{}", report);
    if (!options->report.empty()) {
      write_report(options->report, report);
      fmt::print("step study: report written to {}\n", options->report);
    }
    std::fflush(stdout);
  });
}

}  // namespace luprox
