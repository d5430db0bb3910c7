// playback subcommand
#include <filesystem>
#include <fstream>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/core.h>

#include "characterise/playback.hpp"
#include "commands.hpp"
#include "liberty/flow.hpp"
#include "spice/pool.hpp"

namespace luprox {

namespace {

std::vector<std::string> split(const std::string& text, char separator) {
  std::vector<std::string> items;
  std::stringstream stream(text);
  for (std::string item; std::getline(stream, item, separator);) items.push_back(item);
  return items;
}

}  // namespace

// "0.01:0.0005,0.15:0.008" as (slew s, load F) pairs from ns and pF
std::vector<std::pair<double, double>> parse_entries(const std::string& text) {
  std::vector<std::pair<double, double>> entries;
  for (const auto& item : split(text, ',')) {
    const auto parts = split(item, ':');
    if (parts.size() != 2) throw std::runtime_error(fmt::format("entries '{}': '{}' is not SLEW_NS:LOAD_PF", text, item));
    const double slew = parse_number(parts[0], fmt::format("entries '{}'", text));
    const double load = parse_number(parts[1], fmt::format("entries '{}'", text));
    if (!(slew > 0.0) || !(load >= 0.0))
      throw std::runtime_error(fmt::format("entries '{}': '{}' needs a positive slew and a load of at least 0", text, item));
    entries.emplace_back(slew * 1e-9, load * 1e-12);
  }
  if (entries.empty()) throw std::runtime_error("entries: none given");
  return entries;
}

void add_playback_command(CLI::App& app) {
  struct Options {
    std::string card, temps = "25,125", entries = "0.005:0.0005,0.15:0.008,1.5:0.085", report;
    double max_step_ps = 0.0, reference_step_ps = 1.0;
    int workers = spice::default_workers();
  };
  auto options = std::make_shared<Options>();
  auto* command = app.add_subcommand(
      "playback", "Run the cells on a BSIM4 card in the luprox solver and in ngspice, and compare delay and slew");
  command->add_option("--card", options->card, "card file, as luprox card writes it")->required();
  command->add_option("--temps", options->temps, "temperatures in C")->capture_default_str();
  command->add_option("--entries", options->entries, "input transition in ns and load in pF")->capture_default_str();
  command->add_option("--max-step", options->max_step_ps,
                      "maximum time step of both simulators in ps (default: the solver's own)");
  command->add_option("--reference-step", options->reference_step_ps,
                      "first maximum step of ngspice's reference in ps, halved until the reference holds still")
      ->capture_default_str();
  command->add_option("--report", options->report, "Markdown report to write");
  command->add_option("--workers", options->workers, "parallel transients")->check(CLI::PositiveNumber);

  command->callback([options]() {
    std::vector<double> temps;
    for (const auto& item : split(options->temps, ','))
      temps.push_back(parse_number(item, fmt::format("temps '{}'", options->temps)));
    const liberty::FlowPaths paths;
    const auto cells = solver::read_cell_netlists(paths.cells);

    characterise::PlaybackSetup setup;
    setup.card_path = options->card;
    setup.limits.supply = characterise::kSupply;
    setup.workers = options->workers;
    if (options->max_step_ps > 0.0) setup.tolerances.max_step = options->max_step_ps * 1e-12;
    if (!(options->reference_step_ps > 0.0)) throw std::runtime_error("playback: --reference-step must be positive");
    setup.reference_start_step = options->reference_step_ps * 1e-12;
    const auto cases = characterise::playback_cases(cells, parse_entries(options->entries), temps);
    fmt::print("playback: {} cases on {} in the solver and in ngspice, {} workers\n", cases.size(), options->card,
               options->workers);
    std::fflush(stdout);
    const auto results = characterise::run_playback(cells, cases, setup);

    std::string generator = fmt::format("luprox playback --card {} --temps {} --entries {}", options->card,
                                        options->temps, options->entries);
    if (options->max_step_ps > 0.0) generator += fmt::format(" --max-step {:g}", options->max_step_ps);
    generator += fmt::format(" --reference-step {:g}", options->reference_step_ps);
    generator += fmt::format(" --workers {}", options->workers);
    const std::string report = characterise::playback_report(cells, results, setup, characterise::ngspice_startup(setup), generator);
    fmt::print("{}", report);
    if (!options->report.empty()) {
      const std::filesystem::path path(options->report);
      if (path.has_parent_path()) std::filesystem::create_directories(path.parent_path());
      std::ofstream out(path);
      out << "# Playback on a card\n\n" << report;
      if (!out) throw std::runtime_error("cannot write " + options->report);
    }
  });
}

}  // namespace luprox
