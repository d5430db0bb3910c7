// Library stage
#include "liberty/flow.hpp"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include <fmt/core.h>

#include "characterise/index.hpp"

namespace luprox::liberty {

namespace fs = std::filesystem;

namespace {

// Device model of the libraries, as exclusions files name it
const char* const kModel = "bsim4";

}  // namespace

Point parse_point(const std::string& text) {
  std::map<std::string, double> values;
  std::stringstream stream(text);
  for (std::string item; std::getline(stream, item, ',');) {
    const auto equals = item.find('=');
    if (equals == std::string::npos) throw std::runtime_error(fmt::format("point '{}': '{}' is not key=value", text, item));
    const std::string key = item.substr(0, equals), value = item.substr(equals + 1);
    if (key != "l" && key != "dvtn" && key != "dvtp" && key != "temp")
      throw std::runtime_error(fmt::format("point '{}': unknown key '{}'", text, key));
    if (values.count(key)) throw std::runtime_error(fmt::format("point '{}': '{}' given twice", text, key));
    values[key] = parse_number(value, fmt::format("point '{}'", text));
  }
  for (const char* key : {"l", "dvtn", "dvtp", "temp"})
    if (!values.count(key)) throw std::runtime_error(fmt::format("point '{}': '{}' missing", text, key));
  Point point;
  point.l_um = values["l"];
  point.dvtn = values["dvtn"];
  point.dvtp = values["dvtp"];
  point.temp = values["temp"];
  return point;
}

LibraryFlow::LibraryFlow(const FlowPaths& paths, int workers) : paths_(paths), workers_(workers) {
  space_ = load_process_space(paths_.process);
  for (const auto* path : {&paths_.nfet_model, &paths_.pfet_model})
    if (!bsim4::is_bsim4_file(*path))
      throw std::runtime_error(fmt::format("{} is not a BSIM4 model file (it has no \"model\": \"bsim4\"), and the "
                                           "libraries use the BSIM4 model only",
                                           *path));
  nfet_ = bsim4::load_process_model(paths_.nfet_model);
  pfet_ = bsim4::load_process_model(paths_.pfet_model);
  cells_ = solver::read_cell_netlists(paths_.cells);
  // No exclusions file keeps every cell, for measurement
  measured_on_ = kModel;
  if (!paths_.exclusions.empty()) {
    exclusions_ = read_exclusions(paths_.exclusions);
    measured_on_ = exclusions_model(paths_.exclusions);
  }
  const auto signoff_corners = corners();
  for (const auto& exclusion : exclusions_) {
    bool known = false;
    for (const auto& cell : cells_) known = known || cell.name == exclusion.cell;
    if (!known) throw std::runtime_error(fmt::format("{}: exclusion of unknown cell {}", paths_.exclusions, exclusion.cell));
    known = exclusion.corner == "*";
    for (const auto& corner : signoff_corners) known = known || corner.name == exclusion.corner;
    if (!known)
      throw std::runtime_error(fmt::format("{}: exclusion of {} at {}, which is no signoff corner", paths_.exclusions,
                                           exclusion.cell, exclusion.corner));
  }
}

std::vector<Point> LibraryFlow::corners() const { return read_corners(paths_.limits, space_); }

Point LibraryFlow::corner(const std::string& name) const { return find_corner(paths_.limits, space_, name); }

characterise::Setup LibraryFlow::setup(const Point& point) const {
  characterise::Setup setup;
  setup.point = point;
  setup.label = point_folder(point);
  setup.devices = characterise::devices_at(nfet_, pfet_, space_, point);
  setup.workers = workers_;
  setup.limits.supply = characterise::kSupply;
  return setup;
}

std::vector<LeftOut> LibraryFlow::left_out_at(const Point& point) const {
  std::vector<std::string> names;
  for (const auto& cell : cells_) names.push_back(cell.name);
  if (measured_on_ == kModel) return left_out(exclusions_, names, point, corners(), space_);

  // Entries measured on another device model validate no point of this one
  std::vector<LeftOut> out;
  for (const auto& name : names) {
    std::string where;
    for (const auto& exclusion : exclusions_)
      if (exclusion.cell == name && where.find(exclusion.corner) == std::string::npos)
        where += (where.empty() ? "" : ", ") + exclusion.corner;
    if (!where.empty())
      out.push_back({name, fmt::format("{} holds entries measured on the {} model, and the libraries use the {} "
                                       "model, so no point is validated; {} misses on the {} model at {}",
                                       paths_.exclusions, measured_on_, kModel, name, measured_on_, where)});
  }
  return out;
}

characterise::Index LibraryFlow::index(bool dense) {
  const std::string path = paths_.libraries + "/index.json";
  if (!dense && fs::exists(path)) {
    const auto index = characterise::load_index(path);
    fmt::print("index from {}: {} input transitions, {} loads\n", path, index.slew_ns.size(), index.load_pf.size());
    return index;
  }

  // Dense grid at the nominal corner
  const Point nominal = corner("nominal");
  const auto start = std::chrono::steady_clock::now();
  const auto grid = characterise::dense_index(space_);
  // Choose the index from every cell, including those that a library leaves out
  const auto results = characterise::characterise_cells(cells_, setup(nominal), grid);
  const auto selection = characterise::select_index(characterise::timing_tables(results));
  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  characterise::save_index(path, selection,
                           fmt::format("{} x {} dense grid at the nominal corner", grid.slew_ns.size(), grid.load_pf.size()));
  fmt::print("index: {} input transitions and {} loads reproduce the {} x {} dense grid within {:.0f}% of the bound "
             "({:.1f} s)\n",
             selection.index.slew_ns.size(), selection.index.load_pf.size(), grid.slew_ns.size(), grid.load_pf.size(),
             selection.worst * 100.0, seconds);
  std::fflush(stdout);
  return selection.index;
}

std::string LibraryFlow::write(const Point& point, const characterise::Index& index) {
  Library library;
  library.name = library_name(point);
  library.point = point;
  library.index = index;
  const std::string folder_name = point_folder(point);

  // Leave out what misses; write no library where every cell is left out, and remove an older one
  library.left_out = left_out_at(point);
  std::vector<solver::CellNetlist> kept;
  for (const auto& cell : cells_) {
    const auto removed = std::find_if(library.left_out.begin(), library.left_out.end(),
                                      [&](const LeftOut& item) { return item.cell == cell.name; });
    if (removed == library.left_out.end())
      kept.push_back(cell);
    else
      fmt::print("{}: {} left out: {}\n", folder_name, cell.name, removed->reason);
  }
  const std::string folder = paths_.libraries + "/" + folder_name;
  const std::string path = folder + "/" + library.name + ".lib";
  if (kept.empty()) {
    fs::remove(path);
    fmt::print("{}: every cell is left out, so no library is written\n", library.name);
    return "";
  }

  const auto start = std::chrono::steady_clock::now();
  library.cells = characterise::characterise_cells(kept, setup(point), index);
  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  int transients = 0;
  for (const auto& cell : library.cells) transients += cell.transients;

  // Each Verilog delay must lie within its arc's tables
  for (const auto& cell : library.cells)
    check_specify(cell, paths_.verilog + "/" + cell.name + ".v", library.name);

  fs::create_directories(folder);
  std::ofstream file(path);
  if (!file) throw std::runtime_error(fmt::format("cannot write {}", path));
  file << write_library(library);
  if (!file) throw std::runtime_error(fmt::format("cannot write {}", path));
  fmt::print("{}: {} cells, {} transients in {:.1f} s on {} workers, written to {}\n", library.name,
             library.cells.size(), transients, seconds, workers_, path);
  std::fflush(stdout);
  last_cells_ = library.cells;
  return path;
}

}  // namespace luprox::liberty
