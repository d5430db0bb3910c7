// Solver against ngspice on one card
#include "characterise/playback.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include <fmt/core.h>

#include "characterise/index.hpp"
#include "characterise/reference.hpp"
#include "model/bsim4_process.hpp"
#include "model/card.hpp"
#include "spice/deck_template.hpp"
#include "spice/ngspice.hpp"
#include "spice/pool.hpp"

namespace luprox::characterise {

namespace {

double seconds_since(std::chrono::steady_clock::time_point start) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

std::string state_text(const std::map<std::string, bool>& others) {
  std::string text;
  for (const auto& [pin, level] : others) text += fmt::format("{}{}={}", text.empty() ? "" : " ", pin, level ? 1 : 0);
  return text.empty() ? "-" : text;
}

// Source node of one input pin, as the bench names it
std::string input_node(const solver::CellNetlist& cell, const std::string& pin) {
  EdgeCase probe;
  probe.pin = pin;
  for (const auto& other : solver::input_pins(cell))
    if (other != pin) probe.others[other] = false;
  return bench_fields(cell, probe).at("input");
}

std::string entry_text(const EdgeCase& edge) {
  const std::string side = state_text(edge.others);
  return fmt::format("{:g} ps, {:g} fF{}", edge.slew * 1e12, edge.load * 1e15, side == "-" ? "" : " (" + side + ")");
}

std::string arc_text(const solver::CellNetlist& cell, const EdgeCase& edge) {
  return fmt::format("{}->{} {}", edge.pin, cell.output, edge.output_rises ? "rise" : "fall");
}

// End of an ngspice run: the input's midpoint, then a quarter more than the delay and slew of an earlier run of
// the same edge. Results before the end do not depend on it, and a run whose output has not passed 80% yet is
// extended.
double stop_time(const EdgeCase& edge, const EdgeRun& earlier) {
  return 0.5 * edge.slew / 0.6 + 1.25 * (std::max(earlier.delay, 0.0) + earlier.transition);
}

// Most doublings of a run's end before a late output is taken as a failed run
constexpr int kMaxExtensions = 4;

EdgeRun measure_case(const spice::Files& files, std::size_t k, const EdgeCase& edge, const std::string& folder) {
  const std::string name = fmt::format("case_{}.txt", k);
  const auto file = files.find(name);
  if (file == files.end()) throw std::runtime_error(fmt::format("{}/deck.sp: ngspice wrote no {}", folder, name));
  return measure_transient(file->second, edge, folder + "/" + name);
}

}  // namespace

double solver_share(double solver, double reference) {
  if (!std::isfinite(solver) || !std::isfinite(reference))
    throw std::runtime_error(fmt::format("solver share of {} against {}", solver, reference));
  return std::abs(solver - reference) / std::max(kSolverRelative * std::abs(reference), kSolverFloor);
}

double model_share(double card, double kit) {
  if (!std::isfinite(card) || !std::isfinite(kit))
    throw std::runtime_error(fmt::format("model share of {} against {}", card, kit));
  return std::abs(card - kit) / std::max(kModelRelative * std::abs(kit), kModelFloor);
}

int start_scale(const EdgeRun& solver) {
  const double bound =
      std::max(kSolverRelative * std::min(std::abs(solver.delay), std::abs(solver.transition)), kSolverFloor);
  int scale = 1;
  while (scale < kMaxStartScale && 2.0 * scale * kSolverFloor <= bound) scale *= 2;
  return scale;
}

bool step_converged(const EdgeRun& coarse, const EdgeRun& fine) {
  return solver_share(coarse.delay, fine.delay) < 0.1 && solver_share(coarse.transition, fine.transition) < 0.1;
}

std::vector<PlaybackCase> playback_cases(const std::vector<solver::CellNetlist>& cells,
                                         const std::vector<std::pair<double, double>>& entries,
                                         const std::vector<double>& temps) {
  std::vector<PlaybackCase> cases;
  for (double temp : temps)
    for (std::size_t c = 0; c < cells.size(); ++c) {
      const auto inputs = solver::input_pins(cells[c]);
      for (const auto& arc : arc_cases(Function(cells[c].function), inputs))
        for (const auto& side : arc.states)
          for (bool rises : {true, false})
            for (const auto& [slew, load] : entries) {
              PlaybackCase playback;
              playback.cell = c;
              playback.temp = temp;
              playback.edge.pin = arc.pin;
              playback.edge.others = side.others;
              playback.edge.input_rises = rises;
              playback.edge.output_rises = rises != side.inverting;
              playback.edge.slew = slew;
              playback.edge.load = load;
              cases.push_back(playback);
            }
    }
  return cases;
}

std::string playback_deck(const std::string& template_text, const solver::CellNetlist& cell,
                          const PlaybackCase& playback, const PlaybackSetup& setup, double stop, double max_step,
                          const bsim4::Card& card) {
  auto values = bench_fields(cell, playback.edge);
  values["card"] = std::filesystem::absolute(setup.card_path).string();
  values["card_name"] = card.name;
  values["temp"] = fmt::format("{:g}", playback.temp);
  values["netlist"] = solver::write_cell_netlist(cell, card.l_um);
  values["runs"] = fmt::format("tran {:.9g} {:.9g} 0 {:.9g}\nwrdata transient.txt v({}) v({}) i(vpwr) i({})",
                               setup.tolerances.first_step, stop, max_step, values.at("input"), values.at("output"),
                               values.at("input_source"));
  values.erase("input");
  values.erase("input_source");
  return spice::render_template(template_text, values, setup.deck_template);
}

std::vector<PlaybackResult> run_playback(const std::vector<solver::CellNetlist>& cells,
                                         const std::vector<PlaybackCase>& cases, const PlaybackSetup& setup) {
  const bsim4::Card card = bsim4::read_card(setup.card_path);
  const std::string template_text = spice::read_template(setup.deck_template);

  std::vector<PlaybackResult> results(cases.size());
  spice::run_pool_each(cases.size(), setup.workers, [&](int worker, std::size_t k) {
    const PlaybackCase& playback = cases[k];
    const auto& cell = cells.at(playback.cell);
    PlaybackResult& result = results[k];
    result.playback = playback;

    // Solver, with leakage left out of the energy
    Setup solver_setup;
    solver_setup.point.l_um = card.l_um;
    solver_setup.point.temp = playback.temp;
    solver_setup.label = fmt::format("card {} at {:g} C", card.name, playback.temp);
    solver_setup.devices = devices_from_card(card);
    solver_setup.limits = setup.limits;
    solver_setup.tolerances = setup.tolerances;
    auto start = std::chrono::steady_clock::now();
    result.solver = run_edge(cell, solver_setup, playback.edge, 0.0, 0.0);
    result.solver_seconds = seconds_since(start);

    // ngspice to the end of the solver's edge, with margin: at the solver's step, then halving to convergence
    const double ramp = playback.edge.slew / 0.6;
    const double stop = 1.5 * std::max(ramp + result.solver.delay + 2.0 * result.solver.transition, ramp);
    const std::string folder = spice::prepare_run_folder(fmt::format("playback_{}", worker));
    const auto ngspice = [&](double max_step) {
      const std::string deck = playback_deck(template_text, cell, playback, setup, stop, max_step, card);
      const auto files = spice::run_deck(folder, deck, {"transient.txt"});
      return measure_transient(files.at("transient.txt"), playback.edge, folder + "/transient.txt");
    };
    start = std::chrono::steady_clock::now();
    result.equal = ngspice(setup.tolerances.max_step);
    result.ngspice_seconds = seconds_since(start);

    double step = setup.reference_start_step;
    EdgeRun coarse = ngspice(step);
    for (int halving = 1;; ++halving) {
      if (halving > setup.reference_halvings)
        throw std::runtime_error(fmt::format(
            "playback {} {}->{} at {:g} ps, {:g} fF, {:g} C: ngspice still moves after {} halvings of its step "
            "(last {:g} ps)",
            cell.name, playback.edge.pin, cell.output, playback.edge.slew * 1e12, playback.edge.load * 1e15,
            playback.temp, setup.reference_halvings, step * 1e12));
      step *= 0.5;
      const EdgeRun fine = ngspice(step);
      if (step_converged(coarse, fine)) {
        result.reference = fine;
        result.reference_step = step;
        break;
      }
      coarse = fine;
    }
  });
  return results;
}

double startup_seconds(const std::string& title, const std::string& models, const std::string& folder_name) {
  const std::string deck =
      fmt::format("* {}\n{}\nvdd a 0 1.8\nrload a 0 1k\n.control\nop\nwrdata startup.txt v(a)\n.endc\n.end\n", title,
                  models);
  const std::string folder = spice::prepare_run_folder(folder_name);
  std::vector<double> times;
  for (int run = 0; run < 3; ++run) {
    const auto start = std::chrono::steady_clock::now();
    spice::run_deck(folder, deck, {"startup.txt"});
    times.push_back(seconds_since(start));
  }
  std::sort(times.begin(), times.end());
  return times[1];
}

double ngspice_startup(const PlaybackSetup& setup) {
  return startup_seconds("luprox playback start-up on " + setup.card_path,
                         fmt::format(".include \"{}\"", std::filesystem::absolute(setup.card_path).string()),
                         "playback_startup");
}

std::string playback_report(const std::vector<solver::CellNetlist>& cells, const std::vector<PlaybackResult>& results,
                            const PlaybackSetup& setup, double startup, const std::string& generator) {
  std::string text = fmt::format("<!-- Written by {} -->\n\n", generator);
  text += fmt::format(
      "Card `{}`, L {:g} um. The solver runs at its own maximum step of {:g} ps. Its error is taken against "
      "ngspice at a reference step, halved from {:g} ps until a halving moves delay and slew by less than a tenth "
      "of the solver's bound, and given as a share of that bound (0.5% or 0.2 ps, whichever is larger). The "
      "share against ngspice at the solver's own step is given too, because that is where ngspice's step error "
      "shows.\n\n",
      setup.card_path, bsim4::read_card(setup.card_path).l_um, setup.tolerances.max_step * 1e12, setup.reference_start_step * 1e12);
  text += "| cell | arc | side | temp (C) | slew (ps) | load (fF) | ref. step (ps) | delay solver (ps) | delay ngspice "
          "(ps) | share | share at equal steps | slew solver (ps) | slew ngspice (ps) | share | share at equal steps "
          "|\n";
  text += "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";

  double worst = 0.0, worst_equal = 0.0;
  std::string worst_case;
  std::vector<double> solver_times, ngspice_times;
  std::vector<std::vector<double>> cell_solver_times(cells.size()), cell_ngspice_times(cells.size());
  for (const auto& result : results) {
    const auto& edge = result.playback.edge;
    const auto& cell = cells.at(result.playback.cell);
    cell_solver_times[result.playback.cell].push_back(result.solver_seconds);
    cell_ngspice_times[result.playback.cell].push_back(result.ngspice_seconds);
    const double delay_share = solver_share(result.solver.delay, result.reference.delay);
    const double slew_share = solver_share(result.solver.transition, result.reference.transition);
    const double delay_equal = solver_share(result.solver.delay, result.equal.delay);
    const double slew_equal = solver_share(result.solver.transition, result.equal.transition);
    const std::string arc = fmt::format("{}->{} {}", edge.pin, cell.output, edge.output_rises ? "rise" : "fall");
    if (std::max(delay_share, slew_share) > worst)
      worst_case = fmt::format("{} {} at {:g} ps, {:g} fF, {:g} C", cell.name, arc, edge.slew * 1e12,
                               edge.load * 1e15, result.playback.temp);
    worst = std::max({worst, delay_share, slew_share});
    worst_equal = std::max({worst_equal, delay_equal, slew_equal});
    solver_times.push_back(result.solver_seconds);
    ngspice_times.push_back(result.ngspice_seconds);
    text += fmt::format(
        "| {} | {} | {} | {:g} | {:.1f} | {:.2f} | {:g} | {:.3f} | {:.3f} | {:.2f} | {:.2f} | {:.3f} | {:.3f} | {:.2f} "
        "| {:.2f} |\n",
        cell.name, arc, state_text(edge.others), result.playback.temp, edge.slew * 1e12, edge.load * 1e15,
        result.reference_step * 1e12, result.solver.delay * 1e12, result.reference.delay * 1e12, delay_share,
        delay_equal, result.solver.transition * 1e12, result.reference.transition * 1e12, slew_share, slew_equal);
  }

  const auto median = [](std::vector<double> values) {
    if (values.empty()) return 0.0;
    std::sort(values.begin(), values.end());
    const std::size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
  };
  const double solver_median = median(solver_times), ngspice_median = median(ngspice_times);
  text += fmt::format("\n{} transients in each simulator. Worst share against the reference: {:.2f} ({}). Worst "
                      "share against ngspice at equal steps: {:.2f}.\n",
                      results.size(), worst, worst_case, worst_equal);
  text += fmt::format(
      "Median time per transient at equal steps, on {} workers: solver {:.2f} ms, ngspice {:.2f} ms, of which "
      "{:.2f} ms is ngspice's start-up with the card (median of three runs without a transient). Ratio "
      "ngspice/solver {:.2f} with the start-up, {:.2f} without it.\n",
      setup.workers, 1e3 * solver_median, 1e3 * ngspice_median, 1e3 * startup,
      solver_median > 0.0 ? ngspice_median / solver_median : 0.0,
      solver_median > 0.0 ? (ngspice_median - startup) / solver_median : 0.0);

  // Medians of each cell
  text += "\n| cell | transients | solver (ms) | ngspice (ms) | ngspice less start-up (ms) |\n|---|---|---|---|---|\n";
  for (std::size_t c = 0; c < cells.size(); ++c) {
    if (cell_solver_times[c].empty()) continue;
    const double solver_cell = median(cell_solver_times[c]), ngspice_cell = median(cell_ngspice_times[c]);
    text += fmt::format("| {} | {} | {:.2f} | {:.2f} | {:.2f} |\n", cells[c].name, cell_solver_times[c].size(),
                        1e3 * solver_cell, 1e3 * ngspice_cell, 1e3 * (ngspice_cell - startup));
  }
  return text;
}

std::vector<std::pair<double, double>> corner_entries(const ProcessSpace& space) {
  const Index dense = dense_index(space);
  const double slews[] = {dense.slew_ns.front(), dense.slew_ns.back()};
  const double loads[] = {dense.load_pf.front(), dense.load_pf.back()};
  std::vector<std::pair<double, double>> entries;
  for (double slew : slews)
    for (double load : loads) entries.emplace_back(slew * 1e-9, load * 1e-12);
  entries.emplace_back(0.15e-9, 0.008e-12);
  entries.emplace_back(0.05e-9, 0.03e-12);
  return entries;
}

CornerSetup corner_setup(const ProcessSpace& space, const Point& corner, const std::string& models,
                         const std::string& card_path, const spice::Kit& kit) {
  const std::string nfet_path = models + "/nfet_01v8.json", pfet_path = models + "/pfet_01v8.json";
  for (const auto& path : {nfet_path, pfet_path}) {
    if (!std::filesystem::exists(path)) throw std::runtime_error(fmt::format("playback: no model file {}", path));
    if (!bsim4::is_bsim4_file(path))
      throw std::runtime_error(fmt::format("playback: {} holds the first model, not BSIM4", path));
  }
  CornerSetup setup;
  setup.point = corner;
  setup.card_path = card_path;
  setup.devices = devices_at(bsim4::load_process_model(nfet_path), bsim4::load_process_model(pfet_path), space, corner);
  setup.kit_header = spice::deck_header(kit, corner);
  return setup;
}

std::string batch_deck(const std::string& template_text, const std::string& template_name,
                       const solver::CellNetlist& cell, const std::vector<EdgeCase>& edges,
                       const std::vector<double>& stops, double first_step, double max_step,
                       std::map<std::string, std::string> fields, double l_um) {
  if (edges.empty() || edges.size() != stops.size())
    throw std::runtime_error(fmt::format("{}: {} edges with {} stop times", cell.name, edges.size(), stops.size()));

  // Every input is a two-point ramp, so that alter can make it a ramp or a level
  const auto wave = [&](const EdgeCase& edge, const std::string& pin) {
    const double ramp = edge.slew / 0.6;
    if (pin == edge.pin) {
      const double from = edge.input_rises ? 0.0 : kSupply;
      return fmt::format("0 {:g} {:.9g} {:g}", from, ramp, kSupply - from);
    }
    const auto level = edge.others.find(pin);
    if (level == edge.others.end()) throw std::runtime_error(fmt::format("{}: no level for input {}", cell.name, pin));
    const double volts = level->second ? kSupply : 0.0;
    return fmt::format("0 {:g} {:.9g} {:g}", volts, ramp, volts);
  };
  const auto pins = solver::input_pins(cell);
  std::string sources;
  for (const auto& pin : pins) {
    const std::string node = input_node(cell, pin);
    sources += fmt::format("v{} {} 0 pwl({})\n", node, node, wave(edges.front(), pin));
  }

  // Each edge: levels, load, transient, output
  std::string runs;
  std::string arcs;
  for (std::size_t k = 0; k < edges.size(); ++k) {
    const EdgeCase& edge = edges[k];
    const auto bench = bench_fields(cell, edge);
    if (arcs.find(edge.pin + "->") == std::string::npos)
      arcs += fmt::format("{}{}->{}", arcs.empty() ? "" : ", ", edge.pin, cell.output);
    runs += fmt::format("* case {}: {}\n", k, bench.at("arc"));
    runs += fmt::format("alter cload = {:.9g}\n", edge.load);
    for (const auto& pin : pins)
      runs += fmt::format("alter @v{}[pwl] = [ {} ]\n", input_node(cell, pin), wave(edge, pin));
    runs += fmt::format("tran {:.9g} {:.9g} 0 {:.9g}\n", first_step, stops[k], max_step);
    runs += fmt::format("wrdata case_{}.txt v({}) v({}) i(vpwr) i({})\n", k, bench.at("input"), bench.at("output"),
                        bench.at("input_source"));
    runs += "destroy all\n";
  }

  const auto first = bench_fields(cell, edges.front());
  fields["cell"] = cell.name;
  fields["arc"] = fmt::format("{}, {} edges", arcs, edges.size());
  fields["netlist"] = solver::write_cell_netlist(cell, l_um);
  fields["sources"] = sources;
  fields["nodes"] = first.at("nodes");
  fields["output"] = first.at("output");
  fields["load"] = first.at("load");
  fields["runs"] = runs;
  return spice::render_template(template_text, fields, template_name);
}

bool output_arrived(const std::string& wrdata_text, const EdgeCase& edge) {
  const std::size_t end = wrdata_text.find_last_not_of(" \t\r\n");
  if (end == std::string::npos) return true;
  const std::size_t start = wrdata_text.rfind('\n', end);
  std::istringstream line(wrdata_text.substr(start == std::string::npos ? 0 : start + 1, end + 1));
  double time = 0.0, input = 0.0, output = 0.0;

  // A line that does not read is left to the reader, which names the fault
  if (!(line >> time >> input >> output)) return true;
  return edge.output_rises ? output > 0.8 * kSupply : output < 0.2 * kSupply;
}

std::vector<EdgeRun> measure_batch(const spice::Files& files, const std::vector<EdgeCase>& edges,
                                   const std::string& folder) {
  std::vector<EdgeRun> runs;
  for (std::size_t k = 0; k < edges.size(); ++k) runs.push_back(measure_case(files, k, edges[k], folder));
  return runs;
}

std::vector<EdgeRun> run_batch(const BatchDeck& deck, const solver::CellNetlist& cell,
                               const std::vector<EdgeCase>& edges, std::vector<double>& stops,
                               const std::string& folder) {
  if (edges.size() != stops.size())
    throw std::runtime_error(fmt::format("{}: {} edges with {} stop times", cell.name, edges.size(), stops.size()));
  std::vector<EdgeRun> runs(edges.size());
  std::vector<std::size_t> remaining(edges.size());
  for (std::size_t k = 0; k < remaining.size(); ++k) remaining[k] = k;
  for (int extension = 0; !remaining.empty(); ++extension) {
    std::vector<EdgeCase> batch;
    std::vector<double> ends;
    std::vector<std::string> outputs;
    for (std::size_t k : remaining) {
      outputs.push_back(fmt::format("case_{}.txt", batch.size()));
      batch.push_back(edges[k]);
      ends.push_back(stops[k]);
    }
    const std::string text = batch_deck(deck.template_text, deck.template_name, cell, batch, ends, deck.first_step,
                                        deck.max_step, deck.fields, deck.l_um);
    const auto files = spice::run_deck(folder, text, outputs);
    std::vector<std::size_t> late;
    for (std::size_t i = 0; i < remaining.size(); ++i) {
      const auto output = files.find(outputs[i]);
      if (extension < kMaxExtensions && output != files.end() && !output_arrived(output->second, batch[i])) {
        late.push_back(remaining[i]);
        stops[remaining[i]] *= 2.0;
        continue;
      }
      runs[remaining[i]] = measure_case(files, i, batch[i], folder);
    }
    remaining = late;
  }
  return runs;
}

std::vector<CornerResult> run_corner_playback(const std::vector<solver::CellNetlist>& cells,
                                              const std::vector<CornerSetup>& corners,
                                              const std::vector<std::pair<double, double>>& entries,
                                              const CornerPlayback& settings) {
  const std::string card_template = spice::read_template(settings.card_template);
  const std::string kit_template = spice::read_template(settings.kit_template);
  std::vector<bsim4::Card> cards;
  for (const auto& corner : corners) {
    cards.push_back(bsim4::read_card(corner.card_path));
    if (std::abs(cards.back().l_um - corner.point.l_um) > 1e-9)
      throw std::runtime_error(fmt::format("playback {}: card {} is for L {:g} um, the corner's L is {:g} um",
                                           corner.point.name, corner.card_path, cards.back().l_um,
                                           corner.point.l_um));
  }

  // Cases of each corner at its own temperature
  std::vector<CornerResult> results;
  for (std::size_t c = 0; c < corners.size(); ++c)
    for (const auto& playback : playback_cases(cells, entries, {corners[c].point.temp})) {
      CornerResult result;
      result.corner = c;
      result.playback = playback;
      results.push_back(result);
    }

  // Solver at its own step
  auto start = std::chrono::steady_clock::now();
  spice::run_pool_each(results.size(), settings.workers, [&](int, std::size_t k) {
    CornerResult& result = results[k];
    const CornerSetup& corner = corners[result.corner];
    Setup setup;
    setup.point = corner.point;
    setup.label = corner.point.name;
    setup.devices = corner.devices;
    setup.limits = settings.limits;
    setup.tolerances = settings.tolerances;
    result.solver = run_edge(cells.at(result.playback.cell), setup, result.playback.edge, 0.0, 0.0);
  });
  fmt::print("playback: {} transients in the solver at {} corners, max step {:g} ps ({:.1f} s)\n", results.size(),
             corners.size(), settings.tolerances.max_step * 1e12, seconds_since(start));
  std::fflush(stdout);

  // ngspice on the card (way 0) and on the kit (way 1), halving the step of the cases that still move
  struct Batch {
    int way;
    std::size_t corner, cell;
    std::vector<std::size_t> members;
    double work = 0.0;  // transistor-seconds of simulated time
  };
  std::vector<std::size_t> moving[2];
  std::vector<EdgeRun> previous[2];
  for (int way : {0, 1}) {
    previous[way].resize(results.size());
    for (std::size_t k = 0; k < results.size(); ++k) {
      moving[way].push_back(k);
      previous[way][k] = results[k].solver;
    }
  }

  // Rounds run from the coarsest first step down; an entry joins at its own first step
  std::vector<int> first_round(results.size());
  int scale_rounds = 0;
  for (int scale = kMaxStartScale; scale > 1; scale /= 2) ++scale_rounds;
  for (std::size_t k = 0; k < results.size(); ++k) {
    first_round[k] = scale_rounds;
    for (int scale = start_scale(results[k].solver); scale > 1; scale /= 2) --first_round[k];
  }
  double step = settings.reference_start_step * kMaxStartScale;
  for (int round = 0; round <= settings.reference_halvings + scale_rounds; ++round, step *= 0.5) {
    start = std::chrono::steady_clock::now();
    std::vector<Batch> batches;
    std::map<std::tuple<int, std::size_t, std::size_t>, std::size_t> slot;
    for (int way : {1, 0})
      for (std::size_t k : moving[way]) {
        if (round < first_round[k]) continue;
        const auto key = std::tuple{way, results[k].corner, results[k].playback.cell};
        if (!slot.count(key)) {
          slot[key] = batches.size();
          batches.push_back({way, results[k].corner, results[k].playback.cell, {}, 0.0});
        }
        Batch& batch = batches[slot[key]];
        batch.members.push_back(k);
        batch.work += stop_time(results[k].playback.edge, previous[way][k]) *
                      static_cast<double>(cells.at(batch.cell).transistors.size());
      }

    // Longest decks first, so that no worker is left with a long one at the end
    std::stable_sort(batches.begin(), batches.end(), [](const Batch& a, const Batch& b) { return a.work > b.work; });

    std::vector<std::vector<EdgeRun>> measured(batches.size());
    std::vector<int> extended(batches.size(), 0);
    spice::run_pool_each(batches.size(), settings.workers, [&](int worker, std::size_t b) {
      const Batch& batch = batches[b];
      const CornerSetup& corner = corners[batch.corner];
      BatchDeck deck;
      deck.template_text = batch.way == 1 ? kit_template : card_template;
      deck.template_name = batch.way == 1 ? settings.kit_template : settings.card_template;
      if (batch.way == 1) {
        deck.fields["label"] = corner.point.name;
        deck.fields["header"] = corner.kit_header;
      } else {
        deck.fields["card"] = std::filesystem::absolute(corner.card_path).string();
        deck.fields["card_name"] = cards[batch.corner].name;
        deck.fields["temp"] = fmt::format("{:g}", corner.point.temp);
      }
      deck.first_step = settings.tolerances.first_step;
      deck.max_step = step;
      deck.l_um = corner.point.l_um;
      const std::string folder = spice::prepare_run_folder(fmt::format("playback_{}", worker));

      // Count each doubling of a case's end as one run again for longer
      std::vector<EdgeCase> edges;
      std::vector<double> stops;
      for (std::size_t k : batch.members) {
        edges.push_back(results[k].playback.edge);
        stops.push_back(stop_time(results[k].playback.edge, previous[batch.way][k]));
      }
      const std::vector<double> first_stops = stops;
      measured[b] = run_batch(deck, cells.at(batch.cell), edges, stops, folder);
      for (std::size_t m = 0; m < stops.size(); ++m)
        extended[b] += static_cast<int>(std::lround(std::log2(stops[m] / first_stops[m])));
    });

    // Keep the cases that a halving no longer moves
    std::size_t transients = 0, settled = 0;
    for (std::size_t b = 0; b < batches.size(); ++b) {
      const Batch& batch = batches[b];
      for (std::size_t m = 0; m < batch.members.size(); ++m) {
        const std::size_t k = batch.members[m];
        const EdgeRun& run = measured[b][m];
        ++transients;
        if (round > first_round[k] && step_converged(previous[batch.way][k], run)) {
          (batch.way == 1 ? results[k].kit : results[k].card) = run;
          (batch.way == 1 ? results[k].kit_step : results[k].card_step) = step;
          auto& list = moving[batch.way];
          list.erase(std::find(list.begin(), list.end(), k));
          ++settled;
        }
        previous[batch.way][k] = run;
      }
    }
    int late = 0;
    for (int count : extended) late += count;
    fmt::print("playback: ngspice at {:g} ps, {} decks with {} transients, {} run again for longer, {} settled, {} "
               "to go ({:.1f} s)\n",
               step * 1e12, batches.size(), transients, late, settled, moving[0].size() + moving[1].size(),
               seconds_since(start));
    std::fflush(stdout);
    if (moving[0].empty() && moving[1].empty()) return results;
  }

  // Name every case that still moves
  std::string cases;
  std::size_t count = 0;
  for (int way : {0, 1})
    for (std::size_t k : moving[way]) {
      const auto& result = results[k];
      const auto& cell = cells.at(result.playback.cell);
      cases += fmt::format("\n  {} {} {} at {}, on the {}", corners[result.corner].point.name, cell.name,
                           arc_text(cell, result.playback.edge), entry_text(result.playback.edge),
                           way == 1 ? "kit" : "card");
      ++count;
    }
  throw std::runtime_error(fmt::format("playback: ngspice still moves at a step of {:g} ps in {} cases:{}",
                                       2.0 * step * 1e12, count, cases));
}

void keep_worst(Worst& worst, double share, const std::string& entry) {
  if (worst.entry.empty() || share > worst.share) {
    worst.share = share;
    worst.entry = entry;
  }
}

std::vector<ArcSummary> summarise_arcs(const std::vector<solver::CellNetlist>& cells,
                                       const std::vector<CornerSetup>& corners,
                                       const std::vector<CornerResult>& results,
                                       const std::map<std::pair<std::string, std::string>, std::string>& left_out) {
  std::vector<ArcSummary> arcs;
  std::map<std::tuple<std::size_t, std::size_t, std::string, bool>, std::size_t> slot;
  for (const auto& result : results) {
    const auto& edge = result.playback.edge;
    const auto& cell = cells.at(result.playback.cell);
    const std::string& corner = corners.at(result.corner).point.name;
    const auto key = std::tuple{result.corner, result.playback.cell, edge.pin, edge.output_rises};
    if (!slot.count(key)) {
      slot[key] = arcs.size();
      ArcSummary arc;
      arc.corner = corner;
      arc.cell = cell.name;
      arc.arc = arc_text(cell, edge);
      const auto reason = left_out.find({cell.name, corner});
      if (reason != left_out.end()) arc.left_out = reason->second;
      arcs.push_back(arc);
    }
    ArcSummary& arc = arcs[slot[key]];
    const std::string entry = entry_text(edge);
    keep_worst(arc.solver_delay, solver_share(result.solver.delay, result.card.delay), "delay at " + entry);
    keep_worst(arc.solver_slew, solver_share(result.solver.transition, result.card.transition), "slew at " + entry);
    keep_worst(arc.model_delay, model_share(result.card.delay, result.kit.delay), "delay at " + entry);
    keep_worst(arc.model_slew, model_share(result.card.transition, result.kit.transition), "slew at " + entry);
  }
  return arcs;
}

std::vector<std::string> playback_misses(const std::vector<ArcSummary>& arcs) {
  std::vector<std::string> misses;
  for (const auto& arc : arcs) {
    if (!arc.left_out.empty()) continue;
    for (const auto* worst : {&arc.solver_delay, &arc.solver_slew})
      if (worst->share > 1.0)
        misses.push_back(fmt::format("{} {} {}: solver error {:.2f} of 0.5% or 0.2 ps, {}", arc.corner, arc.cell,
                                     arc.arc, worst->share, worst->entry));
    for (const auto* worst : {&arc.model_delay, &arc.model_slew})
      if (worst->share > 1.0)
        misses.push_back(fmt::format("{} {} {}: model error {:.2f} of 3% or 1.2 ps, {}", arc.corner, arc.cell,
                                     arc.arc, worst->share, worst->entry));
  }
  return misses;
}

std::string corner_playback_report(const std::vector<solver::CellNetlist>& cells,
                                   const std::vector<CornerSetup>& corners, const std::vector<CornerResult>& results,
                                   const std::vector<ArcSummary>& arcs, const CornerPlayback& settings,
                                   const std::string& generator, double seconds,
                                   const std::string& models_generator) {
  std::string text = fmt::format("# Playback at the signoff corners\n\nWritten by `{}`.\n\n", generator);
  if (!models_generator.empty()) text += fmt::format("The model files were written by `{}`.\n\n", models_generator);

  // Steps where the references settled
  std::map<double, std::size_t> card_steps, kit_steps;
  for (const auto& result : results) {
    ++card_steps[result.card_step];
    ++kit_steps[result.kit_step];
  }
  const auto steps_text = [](const std::map<double, std::size_t>& steps) {
    std::string out;
    for (const auto& [step, count] : steps) out += fmt::format("{}{} at {:g} ps", out.empty() ? "" : ", ", count, step * 1e12);
    return out;
  };

  text += fmt::format(
      "Every arc, side state and input edge of the cells runs at each corner's temperature in the luprox solver on "
      "the BSIM4 model, in ngspice on the corner's luprox card, and in ngspice on the kit with the corner's "
      "threshold lines. The input is a straight ramp whose 20% to 80% time is the entry's transition. Delay is "
      "taken at 50% of the supply and slew from 20% to 80%. The solver runs at its own maximum step of {:g} ps.\n\n"
      "Both ngspice runs halve their maximum step case by case until a halving moves delay and slew by less than "
      "a tenth of the solver's bound. The first step is {:g} ps for an entry whose bound is the 0.2 ps floor. An "
      "entry whose solver bound is 2 or 4 times the floor starts at 2 or 4 times that step, because ngspice's "
      "step error grows with the step. The card references settled with {}, and the kit references with {}.\n\n",
      settings.tolerances.max_step * 1e12, settings.reference_start_step * 1e12, steps_text(card_steps),
      steps_text(kit_steps));
  // Where the model files came from
  std::string sources;
  for (const auto& corner : corners)
    for (const auto* device : {&corner.devices.nfet, &corner.devices.pfet}) {
      const std::string line = fmt::format("- {}: {}\n", device->device,
                                           device->generator.empty() ? "no generator given" : device->generator);
      if (sources.find(line) == std::string::npos) sources += line;
    }
  text += "The model files were written by:\n\n" + sources + "\n";
  text += "The solver error is the solver against ngspice on the card, in shares of 0.5% or 0.2 ps, whichever is "
          "larger. The model error is ngspice on the card against ngspice on the kit, in shares of 3% or 1.2 ps, "
          "whichever is larger. A share above 1 is a miss. A cell that the exclusions leave out at a corner is run "
          "and reported, and its misses do not fail the run.\n\n";

  // Arcs
  text += "| corner | cell | arc | solver delay | solver slew | worst solver entry | model delay | model slew | worst "
          "model entry | result |\n";
  text += "|---|---|---|---|---|---|---|---|---|---|\n";
  std::size_t misses = 0, left = 0;
  std::map<std::string, std::string> reasons;
  for (const auto& arc : arcs) {
    const Worst& solver = arc.solver_slew.share > arc.solver_delay.share ? arc.solver_slew : arc.solver_delay;
    const Worst& model = arc.model_slew.share > arc.model_delay.share ? arc.model_slew : arc.model_delay;
    const bool miss = arc.solver_miss() || arc.model_miss();
    std::string result = arc.solver_miss() && arc.model_miss() ? "solver and model miss"
                         : arc.solver_miss()                  ? "solver miss"
                         : arc.model_miss()                   ? "model miss"
                                                              : "pass";
    if (!arc.left_out.empty()) {
      result = miss ? result + ", left out" : "left out";
      reasons[arc.cell + " at " + arc.corner] = arc.left_out;
      ++left;
    } else if (miss) {
      ++misses;
    }
    text += fmt::format("| {} | {} | {} | {:.2f} | {:.2f} | {} | {:.2f} | {:.2f} | {} | {} |\n", arc.corner, arc.cell,
                        arc.arc, arc.solver_delay.share, arc.solver_slew.share, solver.entry, arc.model_delay.share,
                        arc.model_slew.share, model.entry, result);
  }
  Worst solver, model;
  for (const auto& arc : arcs) {
    const std::string where = fmt::format("{} {} {}, ", arc.corner, arc.cell, arc.arc);
    keep_worst(solver, arc.solver_delay.share, where + arc.solver_delay.entry);
    keep_worst(solver, arc.solver_slew.share, where + arc.solver_slew.entry);
    keep_worst(model, arc.model_delay.share, where + arc.model_delay.entry);
    keep_worst(model, arc.model_slew.share, where + arc.model_slew.entry);
  }
  text += fmt::format("\n{} arcs at {} corners from {} entries in each simulation. {} judged arcs miss a bound, and "
                      "{} arcs are left out. The largest solver error is {:.2f} ({}), and the largest model error is "
                      "{:.2f} ({}). The run took {:.1f} s on {} workers.\n",
                      arcs.size(), corners.size(), results.size(), misses, left, solver.share, solver.entry,
                      model.share, model.entry, seconds, settings.workers);
  if (!reasons.empty()) {
    text += "\nCells left out by the exclusions:\n\n";
    for (const auto& [where, reason] : reasons) text += fmt::format("- {}: {}\n", where, reason);
  }

  // Entries
  text += "\n## Entries\n\nTimes in ps. Each share is the error of the entry against its bound.\n\n";
  text += "| corner | cell | arc | side | input | load (fF) | delay solver | delay card | delay kit | slew solver | slew "
          "card | slew kit | solver delay | solver slew | model delay | model slew |\n";
  text += "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& result : results) {
    const auto& edge = result.playback.edge;
    const auto& cell = cells.at(result.playback.cell);
    text += fmt::format(
        "| {} | {} | {} | {} | {:g} | {:g} | {:.3f} | {:.3f} | {:.3f} | {:.3f} | {:.3f} | {:.3f} | {:.2f} | {:.2f} | "
        "{:.2f} | {:.2f} |\n",
        corners.at(result.corner).point.name, cell.name, arc_text(cell, edge), state_text(edge.others),
        edge.slew * 1e12, edge.load * 1e15, result.solver.delay * 1e12, result.card.delay * 1e12,
        result.kit.delay * 1e12, result.solver.transition * 1e12, result.card.transition * 1e12,
        result.kit.transition * 1e12, solver_share(result.solver.delay, result.card.delay),
        solver_share(result.solver.transition, result.card.transition), model_share(result.card.delay, result.kit.delay),
        model_share(result.card.transition, result.kit.transition));
  }
  return text;
}

}  // namespace luprox::characterise
