// Written tables against ngspice on the kit
#pragma once

#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "characterise/characterise.hpp"

namespace luprox::characterise {

// A library table's bound: 5% or 2 ps, whichever is larger
inline constexpr double kLibraryRelative = 0.05;
inline constexpr double kLibraryFloor = 2e-12;  // s

// Signed error of a table value against ngspice in shares of that bound, positive where the table is larger
double library_share(double table, double ngspice);

// Where a table is judged, in library units: slew ns, load pF
struct TableEntry {
  double slew_ns = 0.0, load_pf = 0.0;
  bool on_grid = false;
  std::size_t row = 0, column = 0;  // the index entry, or the interval it lies in
};

// On the whole grid, every index entry and the middle of each interval of both axes; else the four index
// corners, the entry nearest the middle and the middles of the intervals a third and two thirds along
std::vector<TableEntry> table_entries(const Index& index, bool whole_grid);

// Whole-grid entries on a lattice of one in `stride` along each diagonal, and the four index corners, so that
// every slew row and load column keeps entries; a stride of 1 keeps them all
std::vector<TableEntry> thinned(const std::vector<TableEntry>& entries, const Index& index, std::size_t stride);

// Largest stride that still keeps an entry in every row and column, on the grid and between it
std::size_t largest_stride(const Index& index);

// Smallest stride up to `largest` whose estimated cost lies within the budget; throws with the estimate when
// even the largest does not fit
std::size_t budget_stride(const std::function<double(std::size_t)>& cost, std::size_t largest, double budget);

enum class Quantity { delay, slew };
const char* quantity_name(Quantity quantity);

// One table entry against ngspice, which gives the slowest of the arc's side states and input edges
struct Judged {
  std::string point, cell, pin;
  bool output_rises = false;
  Quantity quantity = Quantity::delay;
  TableEntry entry;
  double table = 0.0, ngspice = 0.0;  // s
  double share = 0.0;                 // signed
};

// One table pair (delay and slew of one arc and output edge) of a cell at a point, and where it is judged
struct TableJob {
  std::string point, cell, pin;
  bool output_rises = false;
  const Table* delay = nullptr;
  const Table* slew = nullptr;
  std::vector<TableEntry> entries;
};

// Every table pair of the cells of a library, each judged at the given entries; the jobs point into `cells`
std::vector<TableJob> table_jobs(const std::string& point, const std::vector<CellResult>& cells,
                                 const std::vector<TableEntry>& entries);

// Each entry's delay and slew read from its tables against the slowest of that entry's ngspice runs
std::vector<Judged> judge_table(const TableJob& job, const std::vector<std::vector<EdgeRun>>& runs);

// Edges to run for one arc of a cell at one entry: each side state and input edge that gives the output edge
std::vector<EdgeCase> entry_edges(const solver::CellNetlist& cell, const std::string& pin, bool output_rises,
                                  const TableEntry& entry);

// Delay and slew of an output edge from the runs of its edges: the slowest of each
std::pair<double, double> slowest_of(const std::vector<EdgeRun>& runs);

// Entries past the bound, one line each
std::vector<std::string> gate_misses(const std::vector<Judged>& judged);

// Bins of the signed share: below -1, -1 to -0.5, -0.5 to -0.25, -0.25 to 0, 0 to 0.25, 0.25 to 0.5, 0.5 to 1,
// above 1
inline constexpr int kBins = 8;
int share_bin(double share);

// One table over every point where it was judged
struct TableSummary {
  std::string cell, pin;
  bool output_rises = false;
  Quantity quantity = Quantity::delay;
  std::size_t count = 0;
  Judged worst;               // largest share by magnitude, the first on a tie
  double median = 0.0;        // of the share's magnitude
  std::vector<int> bins;      // kBins counts
};

// Tables in the order they first appear
std::vector<TableSummary> summarise_tables(const std::vector<Judged>& judged);

// Entries past the bound that the report lists, the largest first
inline constexpr std::size_t kListedMisses = 40;

// Markdown report: the points and what was judged there, a row and a text histogram per table, the largest misses
struct ValidationRun {
  std::string generator;
  double seconds = 0.0;
  int workers = 1;
  double max_step = 1e-12;  // s, of the decks
  std::vector<std::string> notes;  // what each point wrote and judged
};
std::string validation_report(const std::vector<Judged>& judged, const ValidationRun& run);

// gnuplot script of one table's histogram, writing PNG to `png`
std::string histogram_script(const TableSummary& table, const std::string& png);

// The chosen maximum step and each cell's time per transient from reports/step_study.md; throws naming the
// missing or unreadable line
struct StepChoice {
  double max_step = 0.0;                  // s
  double startup = 0.0;                   // s, of each deck
  std::map<std::string, double> seconds;  // per transient, by cell
};
StepChoice read_step_study(const std::string& path);

}  // namespace luprox::characterise
