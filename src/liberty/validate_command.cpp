// validate subcommand
#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include <fmt/core.h>

#include "characterise/index.hpp"
#include "characterise/playback.hpp"
#include "characterise/table.hpp"
#include "characterise/validate.hpp"
#include "commands.hpp"
#include "liberty/flow.hpp"
#include "liberty/liberty.hpp"
#include "spice/deck_template.hpp"
#include "spice/kit.hpp"
#include "spice/ngspice.hpp"
#include "spice/pool.hpp"

namespace luprox {

namespace {

// Ten minutes of ngspice on two cores
constexpr double kBudget = 2.0 * 600.0;  // core-seconds

// Transients of one deck, so that the workers share the runs of a large cell evenly
constexpr std::size_t kDeckTransients = 64;

struct ValidateOptions {
  std::string models = "build/model", report, step_study = "reports/step_study.md", pending = "signoff/pending";
  std::string corner;
  bool every_cell = false, corners_only = false, plots = false, every_entry = false;
  int workers = spice::default_workers();
};

// One deck: a cell at a point, with edges of several table entries
struct Deck {
  std::size_t point = 0;
  std::string cell;
  std::vector<characterise::EdgeCase> edges;
  std::vector<double> stops;
  std::vector<std::pair<std::size_t, std::size_t>> owners;  // (table plan, entry) of each edge
};

bool pending_lists(const std::string& path, const std::string& key) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error(fmt::format("cannot open the pending list {}", path));
  for (std::string line; std::getline(file, line);)
    if (line.rfind(key + " ", 0) == 0) return true;
  return false;
}

void validate(const ValidateOptions& options) {
  const auto start = std::chrono::steady_clock::now();
  const auto step = characterise::read_step_study(options.step_study);

  liberty::FlowPaths paths;
  paths.nfet_model = options.models + "/nfet_01v8.json";
  paths.pfet_model = options.models + "/pfet_01v8.json";
  paths.libraries = options.every_cell ? "build/validation/every_cell" : "build/validation/lib";
  if (options.every_cell) paths.exclusions.clear();
  liberty::LibraryFlow flow(paths, options.workers);

  // The index of the corner libraries, so that both judge the same tables
  const std::string index_path = liberty::FlowPaths{}.libraries + "/index.json";
  if (!std::filesystem::exists(index_path))
    throw std::runtime_error(fmt::format("validate: no {}; run luprox liberty first", index_path));
  const auto index = characterise::load_index(index_path);
  const auto cells = solver::read_cell_netlists(paths.cells);
  const auto netlist = [&](const std::string& name) -> const solver::CellNetlist& {
    for (const auto& cell : cells)
      if (cell.name == name) return cell;
    throw std::runtime_error("validate: no netlist of " + name);
  };

  // The unseen points, named after the corner each equals
  const auto corners = flow.corners();
  if (!options.corner.empty()) flow.corner(options.corner);
  std::vector<Point> points;
  std::vector<bool> whole_grid;
  for (Point point : unseen_points(flow.space())) {
    const Point* corner = liberty::matching_corner(point, corners, flow.space());
    if ((options.corners_only || !options.corner.empty()) && !corner) continue;
    if (!options.corner.empty() && corner->name != options.corner) continue;
    if (corner) point = *corner;
    points.push_back(point);
    whole_grid.push_back(corner != nullptr || options.every_entry);
  }

  // Libraries, and the tables each holds
  const auto library_start = std::chrono::steady_clock::now();
  std::vector<std::vector<characterise::CellResult>> written(points.size());
  std::vector<std::string> notes(points.size());
  for (std::size_t p = 0; p < points.size(); ++p) {
    const std::string path = flow.write(points[p], index);
    const std::string name = liberty::point_folder(points[p]);
    if (path.empty()) {
      notes[p] = fmt::format("{}: no library, because every cell is left out", name);
      continue;
    }
    written[p] = flow.last_cells();
    notes[p] = fmt::format("{}: {} with {} cells, judged {}", name, path, written[p].size(),
                           whole_grid[p] ? "on the whole grid" : "at seven entries of each table");
  }
  const double library_seconds =
      std::chrono::duration<double>(std::chrono::steady_clock::now() - library_start).count();
  std::vector<characterise::TableJob> plans;
  std::vector<std::size_t> plan_point;
  for (std::size_t p = 0; p < points.size(); ++p)
    for (auto& job : characterise::table_jobs(liberty::point_folder(points[p]), written[p],
                                              characterise::table_entries(index, whole_grid[p]))) {
      plans.push_back(std::move(job));
      plan_point.push_back(p);
    }

  // Thin the whole-grid entries on a lattice until the estimated ngspice time fits the budget; the start-up
  // counts once a deck
  const auto cost = [&](std::size_t stride) {
    std::map<std::pair<std::size_t, std::string>, double> transients;
    double seconds = 0.0;
    for (std::size_t t = 0; t < plans.size(); ++t) {
      const auto& plan = plans[t];
      const auto found = step.seconds.find(plan.cell);
      if (found == step.seconds.end())
        throw std::runtime_error(fmt::format("validate: {} gives no time per transient of {}", options.step_study,
                                             plan.cell));
      const std::size_t entries = whole_grid[plan_point[t]]
                                      ? characterise::thinned(plan.entries, index, stride).size()
                                      : plan.entries.size();
      const double count =
          static_cast<double>(entries) *
          static_cast<double>(
              characterise::entry_edges(netlist(plan.cell), plan.pin, plan.output_rises, plan.entries.front()).size());
      seconds += count * found->second;
      transients[{plan_point[t], plan.cell}] += count;
    }
    for (const auto& [key, count] : transients) seconds += std::ceil(count / kDeckTransients) * step.startup;
    return seconds;
  };
  // Every entry of every table, whatever the time, when asked for; otherwise the budget's thinning
  const std::size_t stride =
      options.every_entry ? 1 : characterise::budget_stride(cost, characterise::largest_stride(index), kBudget);
  const double estimate = cost(stride);
  for (std::size_t t = 0; t < plans.size(); ++t)
    if (whole_grid[plan_point[t]]) plans[t].entries = characterise::thinned(plans[t].entries, index, stride);
  fmt::print("validate: {} tables at {} points, whole-grid entries kept one in {}, an estimated {:.0f} core-s of "
             "ngspice at {:g} ps\n",
             plans.size(), points.size(), stride, estimate, step.max_step * 1e12);
  std::fflush(stdout);

  // Decks of each point and cell, the run of an edge ending a quarter past the table's own delay and slew
  std::vector<Deck> decks;
  std::map<std::pair<std::size_t, std::string>, std::size_t> open_deck;
  for (std::size_t t = 0; t < plans.size(); ++t) {
    const auto& plan = plans[t];
    for (std::size_t e = 0; e < plan.entries.size(); ++e) {
      const auto& entry = plan.entries[e];
      const double delay = characterise::lookup(*plan.delay, entry.slew_ns, entry.load_pf) * 1e-9;
      const double slew = characterise::lookup(*plan.slew, entry.slew_ns, entry.load_pf) * 1e-9;
      for (const auto& edge :
           characterise::entry_edges(netlist(plan.cell), plan.pin, plan.output_rises, entry)) {
        const auto key = std::pair{plan_point[t], plan.cell};
        auto found = open_deck.find(key);
        if (found == open_deck.end() || decks[found->second].edges.size() >= kDeckTransients) {
          decks.push_back({plan_point[t], plan.cell, {}, {}, {}});
          found = open_deck.insert_or_assign(key, decks.size() - 1).first;
        }
        Deck& deck = decks[found->second];
        deck.edges.push_back(edge);
        deck.stops.push_back(0.5 * edge.slew / 0.6 + 1.25 * (std::max(delay, 0.0) + std::max(slew, 0.0)));
        deck.owners.emplace_back(t, e);
      }
    }
  }

  // ngspice on the kit, at the points that have a deck
  std::vector<std::string> headers(points.size());
  if (!decks.empty()) {
    const spice::Kit kit = spice::load_kit();
    std::vector<double> lengths;
    for (const auto& deck : decks) lengths.push_back(points[deck.point].l_um);
    spice::prefetch_delvto_factors(kit, lengths, options.workers);
    for (const auto& deck : decks)
      if (headers[deck.point].empty()) headers[deck.point] = spice::deck_header(kit, points[deck.point]);
  }
  characterise::BatchDeck base;
  base.template_name = "decks/cell_playback_kit.sp";
  base.template_text = spice::read_template(base.template_name);
  base.max_step = step.max_step;
  std::vector<std::vector<characterise::EdgeRun>> runs(decks.size());
  std::stable_sort(decks.begin(), decks.end(),
                   [](const Deck& a, const Deck& b) { return a.edges.size() > b.edges.size(); });
  std::atomic<std::size_t> done{0};
  spice::run_pool_each(decks.size(), options.workers, [&](int worker, std::size_t d) {
    Deck& deck = decks[d];
    characterise::BatchDeck batch = base;
    batch.fields = {{"label", liberty::point_folder(points[deck.point])}, {"header", headers[deck.point]}};
    batch.l_um = points[deck.point].l_um;
    const std::string folder = spice::prepare_run_folder(fmt::format("validate_{}", worker));
    runs[d] = characterise::run_batch(batch, netlist(deck.cell), deck.edges, deck.stops, folder);
    const std::size_t count = ++done;
    if (count % std::max<std::size_t>(1, decks.size() / 10) == 0 || count == decks.size()) {
      fmt::print("validate: {} of {} decks ({:.0f} s)\n", count, decks.size(),
                 std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
      std::fflush(stdout);
    }
  });

  // Each table entry against the slowest of its runs
  std::vector<std::vector<std::vector<characterise::EdgeRun>>> entry_runs(plans.size());
  for (std::size_t t = 0; t < plans.size(); ++t) entry_runs[t].resize(plans[t].entries.size());
  for (std::size_t d = 0; d < decks.size(); ++d)
    for (std::size_t k = 0; k < decks[d].owners.size(); ++k) {
      const auto [t, e] = decks[d].owners[k];
      entry_runs[t][e].push_back(runs[d][k]);
    }
  std::vector<characterise::Judged> judged;
  for (std::size_t t = 0; t < plans.size(); ++t)
    for (auto& item : characterise::judge_table(plans[t], entry_runs[t])) judged.push_back(std::move(item));

  // Report, histograms and the gate
  characterise::ValidationRun run;
  run.generator = fmt::format("luprox validate{}{}{} --models {} --workers {}",
                              options.every_cell ? " --every-cell" : "", options.corners_only ? " --corners-only" : "",
                              options.corner.empty() ? "" : " --corner " + options.corner, options.models,
                              options.workers);
  run.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  run.workers = options.workers;
  run.max_step = step.max_step;
  run.notes = notes;
  const double measured = run.seconds - library_seconds;
  if (stride > 1)
    run.notes.push_back(fmt::format("Whole-grid entries are kept one in {} on a lattice that keeps every slew row, "
                                    "load column and index corner, so that the estimated {:.0f} core-s of ngspice "
                                    "fit the budget of {:.0f} core-s.",
                                    stride, estimate, kBudget));
  run.notes.push_back(fmt::format("The libraries took {:.1f} s and ngspice with the judging {:.1f} s on {} workers, "
                                  "against an estimate of {:.0f} core-s of ngspice.",
                                  library_seconds, measured, options.workers, estimate));
  const std::string report = "# Validation at the unseen points\n\n" + characterise::validation_report(judged, run);
  if (!options.report.empty()) {
    write_report(options.report, report);
    fmt::print("validate: report written to {}\n", options.report);
  }
  if (options.plots) {
    const std::string folder = "build/validation/plots";
    std::filesystem::create_directories(folder);
    for (const auto& table : characterise::summarise_tables(judged)) {
      const std::string name = fmt::format("{}/{}_{}_{}_{}", folder, table.cell, table.pin,
                                           table.output_rises ? "rise" : "fall",
                                           characterise::quantity_name(table.quantity));
      std::ofstream(name + ".gp") << characterise::histogram_script(table, name + ".png");
      if (std::system(fmt::format("gnuplot '{}.gp'", name).c_str()) != 0)
        throw std::runtime_error(fmt::format("validate: gnuplot failed on {}.gp", name));
    }
    fmt::print("validate: histograms written under {}\n", folder);
  }
  fmt::print("validate: {} entries judged at {} points in {:.1f} s on {} workers\n", judged.size(), points.size(),
             run.seconds, options.workers);
  std::fflush(stdout);

  // Gate: nothing judged stands only as a listed miss; any entry past the bound fails
  if (judged.empty() && !options.every_cell) {
    if (!pending_lists(options.pending, "luprox-own:libraries:none"))
      throw std::runtime_error("validate: no library is written at any unseen point, and " + options.pending +
                               " does not list luprox-own:libraries:none");
    fmt::print("validate: no table to judge, a listed miss (luprox-own:libraries:none)\n");
  }
  const auto misses = characterise::gate_misses(judged);
  for (const auto& miss : misses) fmt::print(stderr, "validate: miss: {}\n", miss);
  if (!misses.empty() && !options.every_cell)
    throw std::runtime_error(fmt::format("validate: {} entries past the 5% or 2 ps bound", misses.size()));
}

}  // namespace

void add_validate_command(CLI::App& app) {
  auto options = std::make_shared<ValidateOptions>();
  auto* command = app.add_subcommand(
      "validate", "Write the library of every unseen point and judge its tables against ngspice on the kit");
  command->add_flag("--every-cell", options->every_cell,
                    "keep every cell, under build/validation/every_cell, to measure; misses do not fail");
  command->add_flag("--corners-only", options->corners_only, "only the unseen points that equal signoff corners");
  command->add_flag("--every-entry", options->every_entry,
                    "judge every index entry and the middle of each interval at every point, without thinning");
  command->add_option("--corner", options->corner, "only the unseen point that equals this signoff corner");
  command->add_option("--models", options->models, "folder of nfet_01v8.json and pfet_01v8.json");
  command->add_option("--step-study", options->step_study, "step study report with the decks' step and costs")
      ->capture_default_str();
  command->add_option("--pending", options->pending, "pending list")->capture_default_str();
  command->add_option("--report", options->report, "Markdown report to write");
  command->add_flag("--plots", options->plots, "histograms as PNG under build/validation/plots, with gnuplot");
  command->add_option("--workers", options->workers, "parallel transients and ngspice runs")
      ->check(CLI::PositiveNumber);
  command->callback([options]() { validate(*options); });
}

}  // namespace luprox
