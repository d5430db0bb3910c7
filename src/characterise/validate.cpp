// Written tables against ngspice on the kit
#include "characterise/validate.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include <fmt/core.h>

#include "characterise/logic.hpp"

namespace luprox::characterise {

namespace {

const char* table_name(Quantity quantity, bool output_rises) {
  if (quantity == Quantity::delay) return output_rises ? "cell_rise" : "cell_fall";
  return output_rises ? "rise_transition" : "fall_transition";
}

std::string where_text(const Judged& item) {
  return fmt::format("{} at {:.4g} ns, {:.4g} pF{}", item.point, item.entry.slew_ns, item.entry.load_pf,
                     item.entry.on_grid ? "" : " (between index values)");
}

// In percent of the size of the ngspice value, so that its sign is that of the share
double relative_error(const Judged& item) { return (item.table - item.ngspice) / std::abs(item.ngspice) * 100.0; }

const char* const kBinNames[kBins] = {"below -1", "-1 to -0.5", "-0.5 to -0.25", "-0.25 to 0",
                                      "0 to 0.25", "0.25 to 0.5", "0.5 to 1",   "above 1"};

}  // namespace

double library_share(double table, double ngspice) {
  if (!std::isfinite(table) || !std::isfinite(ngspice))
    throw std::runtime_error(fmt::format("library share of {} against {}", table, ngspice));
  return (table - ngspice) / std::max(kLibraryRelative * std::abs(ngspice), kLibraryFloor);
}

std::vector<TableEntry> table_entries(const Index& index, bool whole_grid) {
  const auto& slews = index.slew_ns;
  const auto& loads = index.load_pf;
  if (slews.size() < 2 || loads.size() < 2) throw std::runtime_error("table entries of an index with one value");
  std::vector<TableEntry> entries;
  const auto middle = [](const std::vector<double>& axis, std::size_t i) { return 0.5 * (axis[i] + axis[i + 1]); };
  if (whole_grid) {
    for (std::size_t i = 0; i < slews.size(); ++i)
      for (std::size_t j = 0; j < loads.size(); ++j) entries.push_back({slews[i], loads[j], true, i, j});
    for (std::size_t i = 0; i + 1 < slews.size(); ++i)
      for (std::size_t j = 0; j + 1 < loads.size(); ++j)
        entries.push_back({middle(slews, i), middle(loads, j), false, i, j});
    return entries;
  }
  for (std::size_t i : {std::size_t{0}, slews.size() - 1})
    for (std::size_t j : {std::size_t{0}, loads.size() - 1}) entries.push_back({slews[i], loads[j], true, i, j});
  entries.push_back({slews[slews.size() / 2], loads[loads.size() / 2], true, slews.size() / 2, loads.size() / 2});
  for (std::size_t part : {1u, 2u}) {
    const std::size_t i = part * (slews.size() - 1) / 3, j = part * (loads.size() - 1) / 3;
    entries.push_back({middle(slews, i), middle(loads, j), false, i, j});
  }
  return entries;
}

std::size_t largest_stride(const Index& index) {
  if (index.slew_ns.size() < 2 || index.load_pf.size() < 2) throw std::runtime_error("stride of an index with one value");
  return std::min(index.slew_ns.size(), index.load_pf.size()) - 1;
}

std::vector<TableEntry> thinned(const std::vector<TableEntry>& entries, const Index& index, std::size_t stride) {
  if (stride == 0 || stride > largest_stride(index))
    throw std::runtime_error(fmt::format("thinning with a stride of {}, outside 1 to {}", stride, largest_stride(index)));
  const std::size_t last_row = index.slew_ns.size() - 1, last_column = index.load_pf.size() - 1;
  std::vector<TableEntry> kept;
  for (const auto& entry : entries) {
    const bool corner = entry.on_grid && (entry.row == 0 || entry.row == last_row) &&
                        (entry.column == 0 || entry.column == last_column);
    if (corner || (entry.row + entry.column) % stride == 0) kept.push_back(entry);
  }
  return kept;
}

std::size_t budget_stride(const std::function<double(std::size_t)>& cost, std::size_t largest, double budget) {
  if (largest == 0) throw std::runtime_error("budget stride without a stride to try");
  for (std::size_t stride = 1; stride <= largest; ++stride)
    if (cost(stride) <= budget) return stride;
  throw std::runtime_error(fmt::format("the estimated {:.0f} core-s of ngspice exceed the budget of {:.0f} core-s even "
                                       "at one entry in {} of the whole grid",
                                       cost(largest), budget, largest));
}

std::vector<TableJob> table_jobs(const std::string& point, const std::vector<CellResult>& cells,
                                 const std::vector<TableEntry>& entries) {
  std::vector<TableJob> jobs;
  for (const auto& cell : cells)
    for (const auto& arc : cell.arcs)
      for (bool rises : {true, false}) {
        if (rises ? !arc.has_rise : !arc.has_fall) continue;
        TableJob job;
        job.point = point;
        job.cell = cell.name;
        job.pin = arc.pin;
        job.output_rises = rises;
        job.delay = rises ? &arc.cell_rise : &arc.cell_fall;
        job.slew = rises ? &arc.rise_transition : &arc.fall_transition;
        job.entries = entries;
        jobs.push_back(job);
      }
  return jobs;
}

std::vector<Judged> judge_table(const TableJob& job, const std::vector<std::vector<EdgeRun>>& runs) {
  if (runs.size() != job.entries.size())
    throw std::runtime_error(fmt::format("{} {}: {} entries with runs of {}", job.point, job.cell, job.entries.size(),
                                         runs.size()));
  std::vector<Judged> judged;
  for (std::size_t e = 0; e < job.entries.size(); ++e) {
    const auto& entry = job.entries[e];
    const auto [delay, slew] = slowest_of(runs[e]);
    for (const auto& [quantity, table, ngspice] :
         {std::tuple{Quantity::delay, job.delay, delay}, std::tuple{Quantity::slew, job.slew, slew}}) {
      Judged item;
      item.point = job.point;
      item.cell = job.cell;
      item.pin = job.pin;
      item.output_rises = job.output_rises;
      item.quantity = quantity;
      item.entry = entry;
      item.table = lookup(*table, entry.slew_ns, entry.load_pf) * 1e-9;
      item.ngspice = ngspice;
      item.share = library_share(item.table, item.ngspice);
      judged.push_back(item);
    }
  }
  return judged;
}

const char* quantity_name(Quantity quantity) { return quantity == Quantity::delay ? "delay" : "slew"; }

std::vector<EdgeCase> entry_edges(const solver::CellNetlist& cell, const std::string& pin, bool output_rises,
                                  const TableEntry& entry) {
  std::vector<EdgeCase> edges;
  for (const auto& arc : arc_cases(Function(cell.function), solver::input_pins(cell))) {
    if (arc.pin != pin) continue;
    for (const auto& state : arc.states)
      for (bool rises : {true, false}) {
        if ((rises != state.inverting) != output_rises) continue;
        EdgeCase edge;
        edge.pin = pin;
        edge.others = state.others;
        edge.input_rises = rises;
        edge.output_rises = output_rises;
        edge.slew = entry.slew_ns * 1e-9;
        edge.load = entry.load_pf * 1e-12;
        edges.push_back(edge);
      }
  }
  if (edges.empty())
    throw std::runtime_error(fmt::format("{}: no arc of {} gives an output {}", cell.name, pin,
                                         output_rises ? "rise" : "fall"));
  return edges;
}

std::pair<double, double> slowest_of(const std::vector<EdgeRun>& runs) {
  if (runs.empty()) throw std::runtime_error("slowest of no runs");
  double delay = runs.front().delay, slew = runs.front().transition;
  for (const auto& run : runs) {
    delay = std::max(delay, run.delay);
    slew = std::max(slew, run.transition);
  }
  return {delay, slew};
}

std::vector<std::string> gate_misses(const std::vector<Judged>& judged) {
  std::vector<std::string> misses;
  for (const auto& item : judged)
    if (std::abs(item.share) > 1.0)
      misses.push_back(fmt::format("{} {}->Y {} at {}: table {:.4g} ps, ngspice {:.4g} ps ({:+.1f}%, {:+.2f} of the "
                                   "bound)",
                                   item.cell, item.pin, table_name(item.quantity, item.output_rises),
                                   where_text(item), item.table * 1e12, item.ngspice * 1e12, relative_error(item),
                                   item.share));
  return misses;
}

int share_bin(double share) {
  if (!std::isfinite(share)) throw std::runtime_error("histogram of a share that is no number");
  if (share < -1.0) return 0;
  if (share < -0.5) return 1;
  if (share < -0.25) return 2;
  if (share < 0.0) return 3;
  if (share < 0.25) return 4;
  if (share < 0.5) return 5;
  if (share <= 1.0) return 6;
  return 7;
}

std::vector<TableSummary> summarise_tables(const std::vector<Judged>& judged) {
  std::vector<TableSummary> tables;
  std::vector<std::vector<double>> magnitudes;
  for (const auto& item : judged) {
    auto found = std::find_if(tables.begin(), tables.end(), [&](const TableSummary& table) {
      return table.cell == item.cell && table.pin == item.pin && table.output_rises == item.output_rises &&
             table.quantity == item.quantity;
    });
    if (found == tables.end()) {
      TableSummary table;
      table.cell = item.cell;
      table.pin = item.pin;
      table.output_rises = item.output_rises;
      table.quantity = item.quantity;
      table.worst = item;
      table.bins.assign(kBins, 0);
      tables.push_back(table);
      magnitudes.emplace_back();
      found = tables.end() - 1;
    }
    auto& table = *found;
    ++table.count;
    ++table.bins[share_bin(item.share)];
    if (std::abs(item.share) > std::abs(table.worst.share)) table.worst = item;
    magnitudes[found - tables.begin()].push_back(std::abs(item.share));
  }
  for (std::size_t t = 0; t < tables.size(); ++t) {
    auto& values = magnitudes[t];
    std::sort(values.begin(), values.end());
    const std::size_t middle = values.size() / 2;
    tables[t].median = values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
  }
  return tables;
}

std::string validation_report(const std::vector<Judged>& judged, const ValidationRun& run) {
  std::string text = fmt::format("<!-- Written by {} -->\n\n", run.generator);
  text += fmt::format(
      "Each written delay and slew table is read by bilinear lookup, as OpenSTA reads it, and compared with "
      "ngspice running the kit on the cell's transistor netlist at the same point, input transition and load, with "
      "`reltol=1e-4` and a maximum step of {:g} ps. ngspice gives the slowest of the side states and input edges "
      "that make the table's output edge. A share is the error in units of the bound of 5% or 2 ps, whichever is "
      "larger, positive where the table is larger. {} entries were judged in {:.1f} s on {} workers.\n\n",
      run.max_step * 1e12, judged.size(), run.seconds, run.workers);

  text += "## Points\n\n";
  for (const auto& note : run.notes) text += "- " + note + "\n";

  const auto tables = summarise_tables(judged);
  text += "\n## Tables\n\n";
  if (tables.empty()) text += "No table was written at any point, so none was judged.\n";
  else {
    text += "| cell | arc | table | entries | worst share | worst error | where | median of the share's size |\n";
    text += "|---|---|---|---|---|---|---|---|\n";
    for (const auto& table : tables)
      text += fmt::format("| {} | {}->Y | {} | {} | {:+.2f} | {:+.1f}% ({:.4g} against {:.4g} ps) | {} | {:.2f} |\n",
                          table.cell, table.pin, table_name(table.quantity, table.output_rises), table.count,
                          table.worst.share, relative_error(table.worst),
                          table.worst.table * 1e12, table.worst.ngspice * 1e12, where_text(table.worst),
                          table.median);

    text += "\n## Histograms\n\nSigned shares of the bound, one `#` for each 2% of the table's entries.\n\n```\n";
    for (const auto& table : tables) {
      text += fmt::format("{} {}->Y {}, {} entries\n", table.cell, table.pin,
                          table_name(table.quantity, table.output_rises), table.count);
      for (int bin = 0; bin < kBins; ++bin) {
        const int bars = static_cast<int>(std::lround(50.0 * table.bins[bin] / static_cast<double>(table.count)));
        text += fmt::format("  {:>14} {:>5} {}\n", kBinNames[bin], table.bins[bin], std::string(bars, '#'));
      }
    }
    text += "```\n";
  }

  // The largest misses, so that the report stays short; the run prints every one
  std::vector<Judged> past;
  for (const auto& item : judged)
    if (std::abs(item.share) > 1.0) past.push_back(item);
  std::stable_sort(past.begin(), past.end(),
                   [](const Judged& a, const Judged& b) { return std::abs(a.share) > std::abs(b.share); });
  text += "\n## Entries past the bound\n\n";
  if (past.empty()) text += "Every judged entry lies within the bound.\n";
  else
    text += fmt::format("{} of {} entries lie past the bound. The {} largest follow.\n\n", past.size(), judged.size(),
                        std::min(past.size(), kListedMisses));
  if (past.size() > kListedMisses) past.resize(kListedMisses);
  for (const auto& miss : gate_misses(past)) text += "- " + miss + "\n";
  return text;
}

std::string histogram_script(const TableSummary& table, const std::string& png) {
  std::string text = "set terminal png size 800,480 noenhanced\n";
  text += fmt::format("set output '{}'\n", png);
  text += fmt::format("set title '{} {}->Y {}, {} entries'\n", table.cell, table.pin,
                      table_name(table.quantity, table.output_rises), table.count);
  text += "set style fill solid 0.6\nset boxwidth 0.8\nset yrange [0:*]\nset offsets 0, 0, graph 0.05, 0\n";
  text += "set xtics rotate by -30\n";
  text += "set xlabel 'signed error in shares of the 5% or 2 ps bound'\nset ylabel 'entries'\nset xtics (";
  for (int bin = 0; bin < kBins; ++bin) text += fmt::format("{}'{}' {}", bin ? ", " : "", kBinNames[bin], bin);
  text += ")\nplot '-' using 1:2 with boxes notitle\n";
  for (int bin = 0; bin < kBins; ++bin) text += fmt::format("{} {}\n", bin, table.bins.at(bin));
  text += "e\n";
  return text;
}

StepChoice read_step_study(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error(fmt::format("cannot open the step study {}", path));
  StepChoice choice;
  bool costs = false;
  const std::string step_head = "Chosen maximum step: ", cost_head = "At that step ngspice takes per transient";
  for (std::string line; std::getline(file, line);) {
    if (line.rfind(step_head, 0) == 0) {
      std::istringstream stream(line.substr(step_head.size()));
      double picoseconds = 0.0;
      std::string unit;
      if (!(stream >> picoseconds >> unit) || unit.rfind("ps", 0) != 0 || !(picoseconds > 0.0))
        throw std::runtime_error(fmt::format("{}: cannot read the chosen step in '{}'", path, line));
      choice.max_step = picoseconds * 1e-12;
    }
    const auto at = line.find(cost_head);
    if (at == std::string::npos) continue;
    const auto colon = line.find(": ", at);
    const auto of = line.find("start-up of ", at);
    if (colon == std::string::npos || of == std::string::npos || of > colon)
      throw std::runtime_error(fmt::format("{}: cannot read the costs in '{}'", path, line));
    std::istringstream startup(line.substr(of + 12, colon - of - 12));
    std::string unit;
    if (!(startup >> choice.startup >> unit) || unit != "s" || !(choice.startup >= 0.0))
      throw std::runtime_error(fmt::format("{}: cannot read the start-up in '{}'", path, line));
    std::string list = line.substr(colon + 2);
    if (!list.empty() && list.back() == '.') list.pop_back();
    std::stringstream items(list);
    for (std::string item; std::getline(items, item, ',');) {
      std::istringstream stream(item);
      std::string cell, unit;
      double milliseconds = 0.0;
      if (!(stream >> cell >> milliseconds >> unit) || unit != "ms" || !(milliseconds > 0.0))
        throw std::runtime_error(fmt::format("{}: cannot read the cost '{}'", path, item));
      choice.seconds[cell] = milliseconds * 1e-3;
    }
    costs = true;
  }
  if (!(choice.max_step > 0.0)) throw std::runtime_error(fmt::format("{}: no line '{}'", path, step_head));
  if (!costs) throw std::runtime_error(fmt::format("{}: no line '{}'", path, cost_head));
  return choice;
}

}  // namespace luprox::characterise
