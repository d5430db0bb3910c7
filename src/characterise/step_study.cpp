// Step-halving study of ngspice on the kit
#include "characterise/step_study.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>

#include <fmt/core.h>

#include "characterise/logic.hpp"
#include "characterise/playback.hpp"
#include "characterise/reference.hpp"
#include "spice/deck_template.hpp"
#include "spice/ngspice.hpp"
#include "spice/pool.hpp"

namespace luprox::characterise {

namespace {

double seconds_since(std::chrono::steady_clock::time_point start) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

// End of the widest step's run, long enough for the slowest edge of the dense grid
constexpr double kFirstRunAfterRamp = 5e-9;  // s

std::string side_text(const std::map<std::string, bool>& others) {
  std::string text;
  for (const auto& [pin, level] : others) text += fmt::format("{}{}={}", text.empty() ? "" : " ", pin, level ? 1 : 0);
  return text.empty() ? "-" : text;
}

}  // namespace

double reference_share(double value, double reference) {
  if (!std::isfinite(value) || !std::isfinite(reference))
    throw std::runtime_error(fmt::format("reference share of {} against {}", value, reference));
  return std::abs(value - reference) / std::max(kReferenceRelative * std::abs(reference), kReferenceFloor);
}

std::vector<StepCase> step_cases(const std::vector<solver::CellNetlist>& cells, const Index& dense) {
  if (dense.slew_ns.empty() || dense.load_pf.empty()) throw std::runtime_error("step study on an empty grid");
  const double slowest_slew = dense.slew_ns.back() * 1e-9;
  std::vector<StepCase> cases;
  for (const auto& item : playback_cases(cells,
                                         {{dense.slew_ns.front() * 1e-9, dense.load_pf.front() * 1e-12},
                                          {slowest_slew, dense.load_pf.back() * 1e-12}},
                                         {25.0}))
    cases.push_back({item.cell, item.edge, item.edge.slew == slowest_slew});
  return cases;
}

StepStudy run_step_study(const std::vector<solver::CellNetlist>& cells, const std::vector<StepCase>& cases,
                         const std::vector<double>& steps, const StepStudySetup& setup) {
  if (steps.size() < 2) throw std::runtime_error("step study needs at least two steps");
  for (std::size_t s = 1; s < steps.size(); ++s)
    if (!(steps[s] < steps[s - 1])) throw std::runtime_error("step study steps must fall");
  BatchDeck deck;
  deck.template_text = spice::read_template(setup.kit_template);
  deck.template_name = setup.kit_template;
  deck.fields = {{"label", setup.label}, {"header", setup.kit_header}};
  deck.first_step = setup.first_step;
  deck.l_um = setup.l_um;

  // Start-up: ngspice loading the kit and solving one operating point
  StepStudy study;
  study.startup = startup_seconds("luprox step study start-up at " + setup.label, setup.kit_header,
                                  "step_study_startup");

  study.steps = steps;
  study.runs.assign(steps.size(), std::vector<EdgeRun>(cases.size()));
  auto& ends = study.ends;
  ends.resize(cases.size());
  for (std::size_t k = 0; k < cases.size(); ++k) ends[k] = cases[k].edge.slew / 0.6 + kFirstRunAfterRamp;

  for (std::size_t s = 0; s < steps.size(); ++s) {
    const auto start = std::chrono::steady_clock::now();
    deck.max_step = steps[s];
    spice::run_pool_each(cells.size(), setup.workers, [&](int worker, std::size_t c) {
      std::vector<std::size_t> members;
      for (std::size_t k = 0; k < cases.size(); ++k)
        if (cases[k].cell == c) members.push_back(k);
      if (members.empty()) return;
      const std::string folder = spice::prepare_run_folder(fmt::format("step_study_{}", worker));

      std::vector<EdgeCase> edges;
      std::vector<double> stops;
      for (std::size_t k : members) {
        edges.push_back(cases[k].edge);
        stops.push_back(ends[k]);
      }
      const auto runs = run_batch(deck, cells[c], edges, stops, folder);
      for (std::size_t m = 0; m < members.size(); ++m) {
        study.runs[s][members[m]] = runs[m];
        ends[members[m]] = stops[m];
      }
    });

    // Later steps end a quarter past the delay and slew of the widest step's run
    if (s == 0)
      for (std::size_t k = 0; k < cases.size(); ++k)
        ends[k] = 0.5 * cases[k].edge.slew / 0.6 +
                  1.25 * (std::max(study.runs[0][k].delay, 0.0) + study.runs[0][k].transition);
    fmt::print("step study: {} transients at a maximum step of {:g} ps ({:.1f} s)\n", cases.size(), steps[s] * 1e12,
               seconds_since(start));
    std::fflush(stdout);
  }
  return study;
}

std::vector<double> benchmark_step(const std::vector<solver::CellNetlist>& cells, const std::vector<StepCase>& cases,
                                   const StepStudy& study, double step, const StepStudySetup& setup,
                                   int min_transients) {
  if (study.ends.size() != cases.size()) throw std::runtime_error("step benchmark without the run ends of the study");
  const std::string template_text = spice::read_template(setup.kit_template);
  const std::map<std::string, std::string> fields{{"label", setup.label}, {"header", setup.kit_header}};
  const std::string folder = spice::prepare_run_folder("step_study_benchmark");
  std::vector<double> seconds(cells.size(), 0.0);
  for (std::size_t c = 0; c < cells.size(); ++c) {
    std::vector<EdgeCase> edges;
    std::vector<double> stops;
    while (edges.empty() || static_cast<int>(edges.size()) < min_transients)
      for (std::size_t k = 0; k < cases.size(); ++k)
        if (cases[k].cell == c) {
          edges.push_back(cases[k].edge);
          stops.push_back(study.ends[k]);
        }
    std::vector<std::string> outputs;
    for (std::size_t k = 0; k < edges.size(); ++k) outputs.push_back(fmt::format("case_{}.txt", k));
    const std::string deck = batch_deck(template_text, setup.kit_template, cells[c], edges, stops, setup.first_step,
                                        step, fields, setup.l_um);
    const auto start = std::chrono::steady_clock::now();
    spice::run_deck(folder, deck, outputs);
    seconds[c] = (seconds_since(start) - study.startup) / static_cast<double>(edges.size());
    fmt::print("step study: {} transients of {} at {:g} ps, {:.1f} ms each\n", edges.size(), cells[c].name,
               step * 1e12, seconds[c] * 1e3);
    std::fflush(stdout);
  }
  return seconds;
}

std::vector<double> step_shares(const StepStudy& study, const std::vector<std::size_t>& members) {
  if (study.runs.size() != study.steps.size() || study.steps.empty())
    throw std::runtime_error("step study without runs");
  const auto& finest = study.runs.back();
  std::vector<double> shares(study.steps.size(), 0.0);
  for (std::size_t s = 0; s + 1 < study.steps.size(); ++s)
    for (std::size_t k : members) {
      const EdgeRun& run = study.runs[s].at(k);
      shares[s] = std::max({shares[s], reference_share(run.delay, finest.at(k).delay),
                            reference_share(run.transition, finest.at(k).transition)});
    }
  return shares;
}

double chosen_step(const std::vector<double>& steps, const std::vector<double>& shares) {
  if (steps.size() < 2 || shares.size() != steps.size())
    throw std::runtime_error(fmt::format("step choice of {} steps with {} shares", steps.size(), shares.size()));
  for (double share : shares)
    if (!std::isfinite(share) || share < 0.0) throw std::runtime_error("step choice with a share that is no number");
  const std::size_t second_finest = steps.size() - 2;
  if (shares[second_finest] > 1.0)
    throw std::runtime_error(fmt::format("the step of {:g} ps misses the finest step by {:.2f} of the reference "
                                         "share, so the finest step's own error is unknown; halve further",
                                         steps[second_finest] * 1e12, shares[second_finest]));
  std::size_t widest = second_finest;
  while (widest > 0 && shares[widest - 1] <= 1.0) --widest;
  return steps[widest];
}

std::string step_study_report(const std::vector<solver::CellNetlist>& cells, const std::vector<StepCase>& cases,
                              const StepStudy& study, const std::vector<double>& seconds,
                              const StepStudySetup& setup, const std::string& generator) {
  if (seconds.size() != cells.size()) throw std::runtime_error("step study report without a time for each cell");
  const auto fastest = std::find_if(cases.begin(), cases.end(), [](const StepCase& item) { return !item.slowest; });
  const auto slowest = std::find_if(cases.begin(), cases.end(), [](const StepCase& item) { return item.slowest; });
  if (fastest == cases.end() || slowest == cases.end()) throw std::runtime_error("step study without both entries");

  std::string text = fmt::format("<!-- Written by {} -->\n\n", generator);
  text += fmt::format(
      "ngspice runs the kit at {} (L {:g} um) with `reltol=1e-4`, on every arc, side state and input edge of each "
      "cell at the dense grid's fastest entry ({:g} ps into {:g} fF) and its slowest ({:g} ps into {:g} fF), at a "
      "maximum step halved from {:g} ps to {:g} ps. Each step's error is taken against the finest step, as a share "
      "of the reference bound of 0.5% or 0.1 ps, whichever is larger, and is the worst of delay and slew over the "
      "cell's cases. The chosen step is the widest whose share, and that of every finer step, is at most 1.\n\n",
      setup.label, setup.l_um, fastest->edge.slew * 1e12, fastest->edge.load * 1e15, slowest->edge.slew * 1e12,
      slowest->edge.load * 1e15, study.steps.front() * 1e12, study.steps.back() * 1e12);

  // Shares of each cell and of all cells
  std::vector<std::vector<double>> shares;
  std::vector<std::size_t> all(cases.size());
  for (std::size_t k = 0; k < cases.size(); ++k) all[k] = k;
  for (std::size_t c = 0; c < cells.size(); ++c) {
    std::vector<std::size_t> members;
    for (std::size_t k = 0; k < cases.size(); ++k)
      if (cases[k].cell == c) members.push_back(k);
    shares.push_back(step_shares(study, members));
  }
  const auto overall = step_shares(study, all);

  text += "| maximum step (ps) |";
  for (const auto& cell : cells) text += fmt::format(" {} |", cell.name);
  text += " worst |\n|---|";
  for (std::size_t c = 0; c < cells.size(); ++c) text += "---|";
  text += "---|\n";
  for (std::size_t s = 0; s < study.steps.size(); ++s) {
    const bool reference = s + 1 == study.steps.size();
    text += fmt::format("| {:g} |", study.steps[s] * 1e12);
    for (std::size_t c = 0; c < cells.size(); ++c)
      text += reference ? std::string(" reference |") : fmt::format(" {:.2f} |", shares[c][s]);
    text += reference ? std::string(" reference |\n") : fmt::format(" {:.2f} |\n", overall[s]);
  }

  // The choice, and the cost per transient there
  const double step = chosen_step(study.steps, overall);
  const std::size_t at = static_cast<std::size_t>(std::find(study.steps.begin(), study.steps.end(), step) -
                                                  study.steps.begin());
  text += fmt::format("\nChosen maximum step: {:g} ps, where the worst share is {:.2f}. ", step * 1e12, overall[at]);
  std::string costs;
  for (std::size_t c = 0; c < cells.size(); ++c)
    costs += fmt::format("{}{} {:.1f} ms", c == 0 ? "" : ", ", cells[c].name, 1e3 * seconds[c]);
  text += fmt::format("At that step ngspice takes per transient, less its start-up of {:.2f} s: {}.\n",
                      study.startup, costs);

  // The worst case of the chosen step
  double worst = -1.0;
  std::string where;
  for (std::size_t k = 0; k < cases.size(); ++k) {
    const EdgeRun& run = study.runs[at][k];
    const EdgeRun& finest = study.runs.back()[k];
    for (const auto& [what, share] : {std::pair{"delay", reference_share(run.delay, finest.delay)},
                                      std::pair{"slew", reference_share(run.transition, finest.transition)}}) {
      if (share <= worst) continue;
      worst = share;
      const auto& edge = cases[k].edge;
      where = fmt::format("{} {}->{} {} {} at {:g} ps into {:g} fF ({}): {:.4g} ps against {:.4g} ps",
                          cells[cases[k].cell].name, edge.pin, cells[cases[k].cell].output,
                          edge.output_rises ? "rise" : "fall", what, edge.slew * 1e12, edge.load * 1e15,
                          side_text(edge.others),
                          (std::string(what) == "delay" ? run.delay : run.transition) * 1e12,
                          (std::string(what) == "delay" ? finest.delay : finest.transition) * 1e12);
    }
  }
  text += fmt::format("The worst case there is {}.\n", where);
  return text;
}

}  // namespace luprox::characterise
