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
                          const std::string& card_name) {
  auto values = bench_fields(cell, playback.edge);
  values["card"] = std::filesystem::absolute(setup.card_path).string();
  values["card_name"] = card_name;
  values["temp"] = fmt::format("{:g}", playback.temp);
  values["netlist"] = solver::write_cell_netlist(cell, setup.l_um);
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
    solver_setup.point.l_um = setup.l_um;
    solver_setup.point.temp = playback.temp;
    solver_setup.label = fmt::format("card {} at {:g} C", card.name, playback.temp);
    solver_setup.devices = devices_from_card(card);
    solver_setup.limits = setup.limits;
    solver_setup.tolerances = setup.tolerances;
    auto start = std::chrono::steady_clock::now();
    result.solver = run_edge(cell, solver_setup, playback.edge, 0.0, 0.0);
    result.solver_seconds = seconds_since(start);

    // ngspice to the end of the solver's edge, with margin, at the solver's step and at the finer one
    const double ramp = playback.edge.slew / 0.6;
    const double stop = 1.5 * std::max(ramp + result.solver.delay + 2.0 * result.solver.transition, ramp);
    const std::string folder = spice::prepare_run_folder(fmt::format("playback_{}", worker));
    const auto ngspice = [&](double max_step) {
      const std::string deck = playback_deck(template_text, cell, playback, setup, stop, max_step, card.name);
      const auto files = spice::run_deck(folder, deck, {"transient.txt"});
      return measure_transient(files.at("transient.txt"), playback.edge, folder + "/transient.txt");
    };
    start = std::chrono::steady_clock::now();
    result.ngspice = ngspice(setup.tolerances.max_step);
    result.ngspice_seconds = seconds_since(start);
    if (setup.fine_max_step > 0.0) result.fine = ngspice(setup.fine_max_step);
  });
  return results;
}

std::string playback_report(const std::vector<solver::CellNetlist>& cells, const std::vector<PlaybackResult>& results,
                            const PlaybackSetup& setup, const std::string& generator) {
  const bool fine = setup.fine_max_step > 0.0;
  std::string text = fmt::format("<!-- Written by {} -->\n\n", generator);
  text += fmt::format(
      "Card `{}`, L {:g} um. The solver and the first ngspice run share a maximum step of {:g} ps{}. Each share "
      "is the solver's error in units of 0.5% or 0.2 ps, whichever is larger.\n\n",
      setup.card_path, setup.l_um, setup.tolerances.max_step * 1e12,
      fine ? fmt::format(", and the second ngspice run takes at most {:g} ps", setup.fine_max_step * 1e12) : "");
  text += "| cell | arc | side | temp (C) | slew (ps) | load (fF) | delay solver (ps) | delay ngspice (ps) | share |";
  if (fine) text += " delay fine (ps) | share |";
  text += " slew solver (ps) | slew ngspice (ps) | share |";
  if (fine) text += " slew fine (ps) | share |";
  text += fine ? "\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
               : "\n|---|---|---|---|---|---|---|---|---|---|---|---|\n";

  double worst = 0.0, worst_fine = 0.0, solver_time = 0.0, ngspice_time = 0.0;
  for (const auto& result : results) {
    const auto& edge = result.playback.edge;
    const auto& cell = cells.at(result.playback.cell);
    const double delay_share = solver_share(result.solver.delay, result.ngspice.delay);
    const double slew_share = solver_share(result.solver.transition, result.ngspice.transition);
    worst = std::max({worst, delay_share, slew_share});
    solver_time += result.solver_seconds;
    ngspice_time += result.ngspice_seconds;
    text += fmt::format("| {} | {}->{} {} | {} | {:g} | {:.1f} | {:.2f} | {:.3f} | {:.3f} | {:.2f} |", cell.name,
                        edge.pin, cell.output, edge.output_rises ? "rise" : "fall", state_text(edge.others),
                        result.playback.temp, edge.slew * 1e12, edge.load * 1e15, result.solver.delay * 1e12,
                        result.ngspice.delay * 1e12, delay_share);
    double fine_delay_share = 0.0, fine_slew_share = 0.0;
    if (fine) {
      if (!result.fine) throw std::runtime_error("playback report: a case has no run at the finer step");
      fine_delay_share = solver_share(result.solver.delay, result.fine->delay);
      fine_slew_share = solver_share(result.solver.transition, result.fine->transition);
      worst_fine = std::max({worst_fine, fine_delay_share, fine_slew_share});
      text += fmt::format(" {:.3f} | {:.2f} |", result.fine->delay * 1e12, fine_delay_share);
    }
    text += fmt::format(" {:.3f} | {:.3f} | {:.2f} |", result.solver.transition * 1e12,
                        result.ngspice.transition * 1e12, slew_share);
    if (fine) text += fmt::format(" {:.3f} | {:.2f} |", result.fine->transition * 1e12, fine_slew_share);
    text += "\n";
  }

  const double count = static_cast<double>(std::max<std::size_t>(results.size(), 1));
  text += fmt::format("\n{} transients in each simulator. Worst share against ngspice at equal step limits: {:.2f}.",
                      results.size(), worst);
  if (fine) text += fmt::format(" Worst share against ngspice at the finer step: {:.2f}.", worst_fine);
  text += fmt::format(
      " Time per transient at equal step limits: solver {:.2f} ms, ngspice {:.2f} ms with its start-up, ratio "
      "ngspice/solver {:.2f}.\n",
      1e3 * solver_time / count, 1e3 * ngspice_time / count, solver_time > 0.0 ? ngspice_time / solver_time : 0.0);
  return text;
}

}  // namespace luprox::characterise
