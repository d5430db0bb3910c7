// Solver against ngspice on one card
#include "characterise/playback.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <map>
#include <stdexcept>

#include <fmt/core.h>

#include "characterise/reference.hpp"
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

}  // namespace

double solver_share(double solver, double reference) {
  if (!std::isfinite(solver) || !std::isfinite(reference))
    throw std::runtime_error(fmt::format("solver share of {} against {}", solver, reference));
  return std::abs(solver - reference) / std::max(kSolverRelative * std::abs(reference), kSolverFloor);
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
  values["stop"] = fmt::format("{:.9g}", stop);
  values["first_step"] = fmt::format("{:.9g}", setup.tolerances.first_step);
  values["max_step"] = fmt::format("{:.9g}", max_step);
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

double ngspice_startup(const PlaybackSetup& setup) {
  const std::string deck = fmt::format(
      "* luprox playback start-up on {}\n.include \"{}\"\nvdd a 0 1.8\nrload a 0 1k\n.control\nop\nwrdata startup.txt "
      "v(a)\n.endc\n.end\n",
      setup.card_path, std::filesystem::absolute(setup.card_path).string());
  const std::string folder = spice::prepare_run_folder("playback_startup");
  std::vector<double> times;
  for (int run = 0; run < 3; ++run) {
    const auto start = std::chrono::steady_clock::now();
    spice::run_deck(folder, deck, {"startup.txt"});
    times.push_back(seconds_since(start));
  }
  std::sort(times.begin(), times.end());
  return times[1];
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
  for (const auto& result : results) {
    const auto& edge = result.playback.edge;
    const auto& cell = cells.at(result.playback.cell);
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
  return text;
}

}  // namespace luprox::characterise
