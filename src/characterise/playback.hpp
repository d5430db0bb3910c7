// Playback of the cells on a BSIM4 card in the luprox solver and in ngspice
#pragma once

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

// True when a run at half the step moved delay and slew by less than a tenth of the solver bound
bool step_converged(const EdgeRun& coarse, const EdgeRun& fine);

struct PlaybackCase {
  std::size_t cell = 0;  // index into the cell list
  EdgeCase edge;
  double temp = 25.0;
};

struct PlaybackResult {
  PlaybackCase playback;
  EdgeRun solver;
  EdgeRun equal;      // ngspice at the solver's maximum step
  EdgeRun reference;  // ngspice at the step where halving no longer moves it
  double reference_step = 0.0;                       // s
  double solver_seconds = 0.0, ngspice_seconds = 0.0;  // wall time at equal steps, ngspice with its start-up
};

// Every arc, side state and input edge of each cell at each (slew s, load F) entry and temperature
std::vector<PlaybackCase> playback_cases(const std::vector<solver::CellNetlist>& cells,
                                         const std::vector<std::pair<double, double>>& entries,
                                         const std::vector<double>& temps);

struct PlaybackSetup {
  std::string card_path;      // the card both simulators run, at its own channel length
  std::string deck_template = "decks/cell_playback.sp";
  solver::Limits limits;
  solver::Tolerances tolerances;
  // ngspice's reference halves its maximum step from reference_start_step until a halving moves
  // delay and slew by less than a tenth of the solver bound, at most reference_halvings times
  double reference_start_step = 1e-12;  // s
  int reference_halvings = 4;
  int workers = 1;
};

// Runs each case in the solver and in ngspice; throws on any failed run and on a
// reference that has not converged after the last halving
std::vector<PlaybackResult> run_playback(const std::vector<solver::CellNetlist>& cells,
                                         const std::vector<PlaybackCase>& cases, const PlaybackSetup& setup);

// decks/cell_playback.sp filled for one case at an ngspice maximum step of max_step
std::string playback_deck(const std::string& template_text, const solver::CellNetlist& cell,
                          const PlaybackCase& playback, const PlaybackSetup& setup, double stop, double max_step,
                          const bsim4::Card& card);

// Markdown table of every case with the solver error in shares of its bound against the
// converged reference, the same against ngspice at equal steps, and the time per transient
// of both simulators at equal steps; startup is ngspice's time for a deck without a transient
std::string playback_report(const std::vector<solver::CellNetlist>& cells, const std::vector<PlaybackResult>& results,
                            const PlaybackSetup& setup, double startup, const std::string& generator);

// Median wall time of three ngspice runs that load the card and solve one operating point
double ngspice_startup(const PlaybackSetup& setup);

}  // namespace luprox::characterise
