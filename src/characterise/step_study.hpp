// Step-halving study of ngspice on the kit
#pragma once

#include <string>
#include <vector>

#include "characterise/characterise.hpp"
#include "characterise/index.hpp"

namespace luprox::characterise {

// The reference's share of the accuracy budget: 0.5% or 0.1 ps, whichever is larger
inline constexpr double kReferenceRelative = 0.005;
inline constexpr double kReferenceFloor = 0.1e-12;  // s

// Error of an ngspice figure against a finer-step run in shares of that bound
double reference_share(double value, double reference);

struct StepCase {
  std::size_t cell = 0;  // index into the cell list
  EdgeCase edge;
  bool slowest = false;  // the dense grid's largest input transition and load, else its smallest
};

// Every arc, side state and input edge of each cell at the fastest and the slowest entry of the grid
std::vector<StepCase> step_cases(const std::vector<solver::CellNetlist>& cells, const Index& dense);

struct StepStudy {
  std::vector<double> steps;               // s, widest first
  std::vector<std::vector<EdgeRun>> runs;  // [step][case]
  std::vector<double> ends;                // s, end of each case's run after the widest step
  double startup = 0.0;                    // s, ngspice loading the kit and solving one point, median of three
};

struct StepStudySetup {
  std::string kit_template = "decks/cell_playback_kit.sp";
  std::string label;       // corner name
  std::string kit_header;  // spice::deck_header of the corner
  double l_um = 0.18;
  double first_step = 1e-13;  // s
  int workers = 1;
};

// Runs every case on the kit at each maximum step, one deck per cell and step; the end of each run comes from
// the widest step's run of the same edge
StepStudy run_step_study(const std::vector<solver::CellNetlist>& cells, const std::vector<StepCase>& cases,
                         const std::vector<double>& steps, const StepStudySetup& setup);

// Largest share of delay and slew over the given cases at each step against the finest step, which reads 0
std::vector<double> step_shares(const StepStudy& study, const std::vector<std::size_t>& members);

// Widest step whose share, and the share of every finer step but the finest, is at most 1; throws when the
// second finest step misses, because the finest step's own error is then unknown
double chosen_step(const std::vector<double>& steps, const std::vector<double>& shares);

// ngspice's wall time per transient of each cell at one step, less the start-up, from one deck per cell that
// repeats the cell's cases up to at least min_transients, run one at a time
std::vector<double> benchmark_step(const std::vector<solver::CellNetlist>& cells, const std::vector<StepCase>& cases,
                                   const StepStudy& study, double step, const StepStudySetup& setup,
                                   int min_transients);

// Shares of each cell and step, the chosen step, and the time per transient of each cell there
std::string step_study_report(const std::vector<solver::CellNetlist>& cells, const std::vector<StepCase>& cases,
                              const StepStudy& study, const std::vector<double>& seconds,
                              const StepStudySetup& setup, const std::string& generator);

}  // namespace luprox::characterise
