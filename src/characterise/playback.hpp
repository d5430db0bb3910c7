// Playback of the cells on a BSIM4 card in the luprox solver and in ngspice
#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "characterise/characterise.hpp"

namespace luprox::characterise {

// The solver's share of the accuracy budget: 0.5% or 0.2 ps, whichever is larger
inline constexpr double kSolverRelative = 0.005;
inline constexpr double kSolverFloor = 0.2e-12;  // s

// Error of a solver figure against ngspice in shares of that bound
double solver_share(double solver, double reference);

struct PlaybackCase {
  std::size_t cell = 0;  // index into the cell list
  EdgeCase edge;
  double temp = 25.0;
};

struct PlaybackResult {
  PlaybackCase playback;
  EdgeRun solver;
  EdgeRun ngspice;                  // at the solver's maximum step
  std::optional<EdgeRun> fine;      // at the finer reference step, when one is asked for
  double solver_seconds = 0.0, ngspice_seconds = 0.0;  // wall time of the transient, ngspice with its start-up
};

// Every arc, side state and input edge of each cell at each (slew s, load F) entry and temperature
std::vector<PlaybackCase> playback_cases(const std::vector<solver::CellNetlist>& cells,
                                         const std::vector<std::pair<double, double>>& entries,
                                         const std::vector<double>& temps);

struct PlaybackSetup {
  std::string card_path;      // the card both simulators run
  std::string deck_template = "decks/cell_playback.sp";
  double l_um = 0.18;
  solver::Limits limits;
  solver::Tolerances tolerances;
  double fine_max_step = 0.0;  // s; nonzero adds an ngspice run at this maximum step
  int workers = 1;
};

// Runs each case in the solver and in ngspice; throws on any failed run
std::vector<PlaybackResult> run_playback(const std::vector<solver::CellNetlist>& cells,
                                         const std::vector<PlaybackCase>& cases, const PlaybackSetup& setup);

// decks/cell_playback.sp filled for one case at an ngspice maximum step of max_step
std::string playback_deck(const std::string& template_text, const solver::CellNetlist& cell,
                          const PlaybackCase& playback, const PlaybackSetup& setup, double stop, double max_step,
                          const std::string& card_name);

// Markdown table of every case with the solver error in shares of its bound, and the
// time per transient of both simulators at equal step limits
std::string playback_report(const std::vector<solver::CellNetlist>& cells, const std::vector<PlaybackResult>& results,
                            const PlaybackSetup& setup, const std::string& generator);

}  // namespace luprox::characterise
