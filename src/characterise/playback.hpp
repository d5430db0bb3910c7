// Playback of the cells on a BSIM4 card in the luprox solver and in ngspice
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "characterise/characterise.hpp"
#include "spice/kit.hpp"
#include "spice/ngspice.hpp"

namespace luprox::characterise {

// The solver's share of the accuracy budget: 0.5% or 0.2 ps, whichever is larger
inline constexpr double kSolverRelative = 0.005;
inline constexpr double kSolverFloor = 0.2e-12;  // s

// Error of a solver figure against ngspice in shares of that bound
double solver_share(double solver, double reference);

// The compact model's share: 3% or 1.2 ps, whichever is larger
inline constexpr double kModelRelative = 0.03;
inline constexpr double kModelFloor = 1.2e-12;  // s

// Error of ngspice on the card against ngspice on the kit in shares of that bound
double model_share(double card, double kit);

// Most that an entry's first ngspice step is scaled from the base step
inline constexpr int kMaxStartScale = 4;

// Scale of an entry's first ngspice step: its solver bound over the floor, for the tighter of delay and slew,
// rounded down to a power of two of at most kMaxStartScale
int start_scale(const EdgeRun& solver);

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

// decks/cell_playback.sp filled for one case at an ngspice maximum step of max_step, writing transient.txt
std::string playback_deck(const std::string& template_text, const solver::CellNetlist& cell,
                          const PlaybackCase& playback, const PlaybackSetup& setup, double stop, double max_step,
                          const bsim4::Card& card);

// Markdown table of every case with the solver error in shares of its bound against the
// converged reference, the same against ngspice at equal steps, and the time per transient
// of both simulators at equal steps; startup is ngspice's time for a deck without a transient
std::string playback_report(const std::vector<solver::CellNetlist>& cells, const std::vector<PlaybackResult>& results,
                            const PlaybackSetup& setup, double startup, const std::string& generator);

// Median wall time of three ngspice runs that load `models` (deck lines) and solve one operating point
double startup_seconds(const std::string& title, const std::string& models, const std::string& folder_name);

// The same for the card of a playback
double ngspice_startup(const PlaybackSetup& setup);

// Entries of the corner playback as (slew s, load F): the four corners of the dense grid, then
// 0.15 ns by 0.008 pF and 0.05 ns by 0.03 pF
std::vector<std::pair<double, double>> corner_entries(const ProcessSpace& space);

// One signoff corner as the three simulations see it
struct CornerSetup {
  Point point;             // carries the corner's name and temperature
  std::string card_path;   // the corner's card, as luprox card writes it
  Devices devices;         // the BSIM4 model at the corner, for the solver
  std::string kit_header;  // spice::deck_header of the corner
};

// Loads the BSIM4 model files of `models` for the solver; the card must already exist
CornerSetup corner_setup(const ProcessSpace& space, const Point& corner, const std::string& models,
                         const std::string& card_path, const spice::Kit& kit);

struct CornerPlayback {
  std::string card_template = "decks/cell_playback.sp";
  std::string kit_template = "decks/cell_playback_kit.sp";
  solver::Limits limits;
  solver::Tolerances tolerances;
  // ngspice's first maximum step for an entry at the 0.2 ps floor, halved per case as in PlaybackSetup. An
  // entry whose bound is 2 or 4 times the floor starts at 2 or 4 times this step and may halve 1 or 2 times more.
  double reference_start_step = 1e-12;  // s
  int reference_halvings = 4;
  int workers = 1;
};

struct CornerResult {
  std::size_t corner = 0;  // index into the corner list
  PlaybackCase playback;
  EdgeRun solver;
  EdgeRun card;  // ngspice on the corner's card
  EdgeRun kit;   // ngspice on the kit at the corner
  double card_step = 0.0, kit_step = 0.0;  // s, where a halving no longer moved each
};

// Every arc, side state and input edge of each cell at each entry and corner, in the solver, in ngspice on the
// card and in ngspice on the kit. ngspice runs the cases of one cell, corner and simulation in one deck, and each
// halving round reruns only the cases that still moved. Throws on any failed run and on a reference that has not
// settled after the last halving.
std::vector<CornerResult> run_corner_playback(const std::vector<solver::CellNetlist>& cells,
                                              const std::vector<CornerSetup>& corners,
                                              const std::vector<std::pair<double, double>>& entries,
                                              const CornerPlayback& settings);

// Deck of several edges of one cell, each a transient of its own that writes case_K.txt. The template's
// header fields come from `fields` (card, card_name and temp, or label and header).
std::string batch_deck(const std::string& template_text, const std::string& template_name,
                       const solver::CellNetlist& cell, const std::vector<EdgeCase>& edges,
                       const std::vector<double>& stops, double first_step, double max_step,
                       std::map<std::string, std::string> fields, double l_um);

// True when the last point of a case_K.txt lies past the output's 80% level, so that the run was long enough
bool output_arrived(const std::string& wrdata_text, const EdgeCase& edge);

// Delay and slew of each case_K.txt of a batch; throws naming the file on a missing or unreadable output
std::vector<EdgeRun> measure_batch(const spice::Files& files, const std::vector<EdgeCase>& edges,
                                   const std::string& folder);

// Deck of one cell's edges on a template at a fixed maximum step, run in `folder` and measured. Edges whose
// output has not passed 80% by their stop are run again with twice the time, at most four times; `stops`
// holds the ends that were used.
struct BatchDeck {
  std::string template_text, template_name;
  std::map<std::string, std::string> fields;  // header fields of the template
  double first_step = 1e-13, max_step = 1e-12;  // s
  double l_um = 0.18;
};
std::vector<EdgeRun> run_batch(const BatchDeck& deck, const solver::CellNetlist& cell,
                               const std::vector<EdgeCase>& edges, std::vector<double>& stops,
                               const std::string& folder);

// Largest share of a group of entries and the entry where it lies
struct Worst {
  double share = 0.0;
  std::string entry;
};

// Keeps the larger share, the first one on a tie
void keep_worst(Worst& worst, double share, const std::string& entry);

// One arc (input pin and output edge) of one cell at one corner
struct ArcSummary {
  std::string corner, cell, arc;
  Worst solver_delay, solver_slew, model_delay, model_slew;
  std::string left_out;  // the exclusion's reason; such an arc is reported and never fails the run
  bool solver_miss() const { return solver_delay.share > 1.0 || solver_slew.share > 1.0; }
  bool model_miss() const { return model_delay.share > 1.0 || model_slew.share > 1.0; }
};

// Arcs in the order of the results; left_out holds reasons by (cell, corner)
std::vector<ArcSummary> summarise_arcs(const std::vector<solver::CellNetlist>& cells,
                                       const std::vector<CornerSetup>& corners,
                                       const std::vector<CornerResult>& results,
                                       const std::map<std::pair<std::string, std::string>, std::string>& left_out);

// One line per judged arc past its bound
std::vector<std::string> playback_misses(const std::vector<ArcSummary>& arcs);

// Markdown report: the arcs, then every entry
std::string corner_playback_report(const std::vector<solver::CellNetlist>& cells,
                                   const std::vector<CornerSetup>& corners, const std::vector<CornerResult>& results,
                                   const std::vector<ArcSummary>& arcs, const CornerPlayback& settings,
                                   const std::string& generator, double seconds,
                                   const std::string& models_generator = "");

}  // namespace luprox::characterise
