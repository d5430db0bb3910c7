// playback subcommand
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/core.h>

#include "characterise/playback.hpp"
#include "commands.hpp"
#include "liberty/flow.hpp"
#include "liberty/liberty.hpp"
#include "spice/kit.hpp"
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

namespace {

struct PlaybackOptions {
  std::string card, temps = "25,125", entries = "0.005:0.0005,0.15:0.008,1.5:0.085", report;
  std::string corner, models = "build/model", cards = "build/cards";
  bool all = false;
  double max_step_ps = 0.0, reference_step_ps = 1.0;
  int workers = spice::default_workers();
};

void play_card(const PlaybackOptions& options) {
  std::vector<double> temps;
  for (const auto& item : split(options.temps, ','))
    temps.push_back(parse_number(item, fmt::format("temps '{}'", options.temps)));
  const liberty::FlowPaths paths;
  const auto cells = solver::read_cell_netlists(paths.cells);

  characterise::PlaybackSetup setup;
  setup.card_path = options.card;
  setup.limits.supply = characterise::kSupply;
  setup.workers = options.workers;
  if (options.max_step_ps > 0.0) setup.tolerances.max_step = options.max_step_ps * 1e-12;
  setup.reference_start_step = options.reference_step_ps * 1e-12;
  const auto cases = characterise::playback_cases(cells, parse_entries(options.entries), temps);
  fmt::print("playback: {} cases on {} in the solver and in ngspice, {} workers\n", cases.size(), options.card,
             options.workers);
  std::fflush(stdout);
  const auto results = characterise::run_playback(cells, cases, setup);

  std::string generator = fmt::format("luprox playback --card {} --temps {} --entries {}", options.card,
                                      options.temps, options.entries);
  if (options.max_step_ps > 0.0) generator += fmt::format(" --max-step {:g}", options.max_step_ps);
  generator += fmt::format(" --reference-step {:g}", setup.reference_start_step * 1e12);
  generator += fmt::format(" --workers {}", options.workers);
  const std::string report =
      characterise::playback_report(cells, results, setup, characterise::ngspice_startup(setup), generator);
  fmt::print("{}", report);
  if (!options.report.empty()) write_report(options.report, "# Playback on a card\n\n" + report);
}

void play_corners(const PlaybackOptions& options) {
  const auto start = std::chrono::steady_clock::now();
  const liberty::FlowPaths paths;
  const ProcessSpace space = load_process_space(paths.process);
  const std::vector<Point> points = options.all ? read_corners(paths.limits, space)
                                                : std::vector<Point>{find_corner(paths.limits, space, options.corner)};
  const auto cells = solver::read_cell_netlists(paths.cells);

  // Exclusions count only where they were measured on the BSIM4 model
  const auto exclusions = liberty::read_exclusions(paths.exclusions);
  const std::string measured_on = liberty::exclusions_model(paths.exclusions);
  std::map<std::pair<std::string, std::string>, std::string> left_out;
  if (measured_on == "bsim4") {
    for (const auto& point : points)
      for (const auto& cell : cells)
        if (const auto* exclusion = liberty::find_exclusion(exclusions, cell.name, point.name)) {
          left_out[{cell.name, point.name}] = exclusion->reason;
          fmt::print("playback: {} at {} is left out, and is still run: {}\n", cell.name, point.name,
                     exclusion->reason);
        }
  } else {
    fmt::print("playback: {} holds entries measured on the {} model, so none applies to BSIM4 model files\n",
               paths.exclusions, measured_on);
  }
  std::fflush(stdout);

  // Cards as luprox card writes them, and the model at each corner for the solver
  const spice::Kit kit = spice::load_kit();
  std::vector<double> lengths;
  for (const auto& point : points) lengths.push_back(point.l_um);
  spice::prefetch_delvto_factors(kit, lengths, options.workers);
  std::vector<characterise::CornerSetup> corners;
  for (const auto& point : points) {
    const std::string card = write_point_card(space, point, options.models, options.cards,
                                              fmt::format("luprox card --corner {} --models {}", point.name,
                                                          options.models));
    fmt::print("playback: card of {} written to {}\n", point.name, card);
    corners.push_back(characterise::corner_setup(space, point, options.models, card, kit));
  }

  characterise::CornerPlayback settings;
  settings.limits.supply = characterise::kSupply;
  settings.workers = options.workers;
  if (options.max_step_ps > 0.0) settings.tolerances.max_step = options.max_step_ps * 1e-12;
  settings.reference_start_step = options.reference_step_ps * 1e-12;
  const auto entries = characterise::corner_entries(space);
  fmt::print("playback: {} corners, {} cells, {} entries per edge, {} workers\n", corners.size(), cells.size(),
             entries.size(), options.workers);
  std::fflush(stdout);
  const auto results = characterise::run_corner_playback(cells, corners, entries, settings);
  const auto arcs = characterise::summarise_arcs(cells, corners, results, left_out);

  std::string generator = "luprox playback";
  generator += options.all ? " --all-corners" : " --corner " + options.corner;
  generator += " --models " + options.models;
  if (options.cards != "build/cards") generator += " --cards " + options.cards;
  if (options.max_step_ps > 0.0) generator += fmt::format(" --max-step {:g}", options.max_step_ps);
  generator += fmt::format(" --reference-step {:g} --workers {}", settings.reference_start_step * 1e12, options.workers);
  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  const std::string report =
      characterise::corner_playback_report(cells, corners, results, arcs, settings, generator, seconds,
                                           bsim4::load_process_model(options.models + "/nfet_01v8.json").generator);
  fmt::print("{}", report.substr(0, report.find("\n## Entries")));
  if (!options.report.empty()) {
    write_report(options.report, report);
    fmt::print("playback: report written to {}\n", options.report);
  }
  fmt::print("playback: done in {:.1f} s\n", seconds);
  std::fflush(stdout);

  // Misses of judged arcs fail the run
  const auto misses = characterise::playback_misses(arcs);
  for (const auto& miss : misses) fmt::print(stderr, "playback: miss: {}\n", miss);
  if (!misses.empty())
    throw std::runtime_error(fmt::format("playback: {} errors past their bound", misses.size()));
}

}  // namespace

void add_playback_command(CLI::App& app) {
  auto options = std::make_shared<PlaybackOptions>();
  auto* command = app.add_subcommand(
      "playback",
      "Run the cells in the luprox solver and in ngspice on a BSIM4 card, or at signoff corners also on the kit, "
      "and compare delay and slew");
  auto* card = command->add_option("--card", options->card, "card file, as luprox card writes it");
  auto* corner = command->add_option("--corner", options->corner, "signoff corner, as in signoff/luprox.limits.toml");
  auto* all = command->add_flag("--all-corners", options->all, "every signoff corner");
  auto* models = command->add_option("--models", options->models,
                                     "folder of the BSIM4 model files nfet_01v8.json and pfet_01v8.json, at corners")
                     ->capture_default_str();
  auto* cards = command->add_option("--cards", options->cards, "folder of the corner cards, at corners")
                    ->capture_default_str();
  auto* temps = command->add_option("--temps", options->temps, "temperatures in C, with --card")->capture_default_str();
  auto* entries = command->add_option("--entries", options->entries, "input transition in ns and load in pF, with --card")
                      ->capture_default_str();
  command->add_option("--max-step", options->max_step_ps, "maximum time step of the solver in ps (default: its own)");
  command->add_option("--reference-step", options->reference_step_ps,
                      "first maximum step of ngspice's reference in ps, halved until the reference holds still; at "
                      "corners, entries with a wider bound start up to 4 times higher")
      ->capture_default_str();
  command->add_option("--report", options->report, "Markdown report to write");
  command->add_option("--workers", options->workers, "parallel transients and ngspice runs")->check(CLI::PositiveNumber);
  card->excludes(corner)->excludes(all)->excludes(models)->excludes(cards);
  corner->excludes(all)->excludes(temps)->excludes(entries);
  all->excludes(temps)->excludes(entries);

  command->callback([options]() {
    if (!(options->reference_step_ps > 0.0))
      throw std::runtime_error("playback: --reference-step must be positive");
    if (!options->card.empty())
      play_card(*options);
    else if (options->all || !options->corner.empty())
      play_corners(*options);
    else
      throw std::runtime_error("playback: give --card FILE, --corner NAME or --all-corners");
  });
}

}  // namespace luprox
