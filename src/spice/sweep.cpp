// Device sweeps for the model fit
#include "spice/sweep.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <stdexcept>

#include <fmt/core.h>

#include "spice/cache.hpp"
#include "spice/deck_template.hpp"
#include "spice/wrdata.hpp"

namespace luprox::spice {

namespace {

constexpr double grid_tolerance = 1e-9;  // V
constexpr double two_pi = 6.283185307179586;

std::vector<double> millivolts(int from, int to, int step) {
  std::vector<double> values;
  for (int mv = from; mv <= to; mv += step) values.push_back(mv / 1000.0);
  return values;
}

std::string joined(const std::vector<double>& values) {
  std::string text;
  for (double value : values) text += (text.empty() ? "" : " ") + fmt::format("{}", value);
  return text;
}

// Index of value in grid, or throw
std::size_t grid_index(const std::vector<double>& grid, double value, const char* name, const std::string& where) {
  for (std::size_t i = 0; i < grid.size(); ++i) {
    if (std::abs(grid[i] - value) <= grid_tolerance) return i;
  }
  throw std::runtime_error(fmt::format("{}: {} = {} V lies off the sweep grid", where, name, value));
}

double polarity(Device device) { return device == Device::nfet_01v8 ? 1.0 : -1.0; }

std::vector<std::vector<double>> rows_of(const Files& files, const std::string& name, std::size_t columns,
                                         std::size_t count) {
  auto found = files.find(name);
  if (found == files.end()) throw std::runtime_error("sweep output " + name + " is missing");
  auto rows = read_wrdata(found->second, columns, name);
  if (rows.size() != count)
    throw std::runtime_error(fmt::format("{}: expected {} rows, found {}", name, count, rows.size()));
  return rows;
}

void check_frequency(const std::vector<double>& row, const std::string& name) {
  if (std::abs(row[0] - sweep_grid().frequency) > 1e-6 * sweep_grid().frequency)
    throw std::runtime_error(fmt::format("{}: AC row at {} Hz, expected {} Hz", name, row[0], sweep_grid().frequency));
}

}  // namespace

const SweepGrid& sweep_grid() {
  static const SweepGrid grid = [] {
    SweepGrid g;
    g.vgs = millivolts(0, 1800, 150);
    g.vds = millivolts(50, 1700, 150);
    g.vds.push_back(1.8);
    g.vbs = {0.0, 0.9, 1.8};
    g.cg_vds = {0.0, 0.9, 1.8};
    g.cd_vgs = {0.0, 1.8};
    g.cd_vds = millivolts(0, 1800, 150);
    return g;
  }();
  return grid;
}

const std::vector<std::string>& sweep_outputs() {
  static const std::vector<std::string> names{"id.txt", "y.txt", "cg.txt", "cd.txt"};
  return names;
}

std::string render_sweep_deck(const std::string& template_text, const Kit& kit, Device device, const Point& point) {
  return render_sweep_deck(template_text, deck_header(kit, point), device, point);
}

std::string render_sweep_deck_on_card(const std::string& template_text, const std::string& card_path, Device device,
                                      const Point& point) {
  // The card states its own scale, tnom and selectors; the point's threshold shift is the card's to carry
  const std::string header = fmt::format("* luprox card in place of the kit\n.include \"{}\"\n.temp {}\n", card_path, point.temp);
  return render_sweep_deck(template_text, header, device, point);
}

std::string render_sweep_deck(const std::string& template_text, const std::string& header, Device device,
                              const Point& point) {
  const SweepGrid& grid = sweep_grid();
  bool nfet = device == Device::nfet_01v8;
  double sign = polarity(device);

  // The gate sweep of Id runs on a uniform step
  double step = grid.vgs[1] - grid.vgs[0];
  for (std::size_t i = 1; i < grid.vgs.size(); ++i) {
    if (std::abs(grid.vgs[i] - grid.vgs[i - 1] - step) > grid_tolerance)
      throw std::runtime_error("the Vgs grid of the device sweep must be uniform");
  }

  std::map<std::string, std::string> values{
      {"device", device_spec(device).name},
      {"label", point_label(point)},
      {"header", header},
      {"gate_driven", instance_line("X1", device, point.l_um, "d1 g1 0 b1")},
      {"drain_driven", instance_line("X2", device, point.l_um, "d2 g2 0 b2")},
      {"sign", nfet ? "" : "-"},
      {"body_sign", nfet ? "-" : ""},
      {"vgs", joined(grid.vgs)},
      {"vds", joined(grid.vds)},
      {"vbs", joined(grid.vbs)},
      {"vgs_sweep", fmt::format("{} {} {}", sign * grid.vgs.front(), sign * grid.vgs.back(), sign * step)},
      {"cg_vds", joined(grid.cg_vds)},
      {"cd_vgs", joined(grid.cd_vgs)},
      {"cd_vds", joined(grid.cd_vds)},
      {"frequency", fmt::format("{}", grid.frequency)},
  };
  return render_template(template_text, values, "device sweep deck");
}

std::vector<Sample> read_sweep_outputs(const Files& files, Device device) {
  const SweepGrid& grid = sweep_grid();
  double sign = polarity(device);
  double omega = two_pi * grid.frequency;
  std::size_t count = grid.vbs.size() * grid.vgs.size() * grid.vds.size();
  auto flat = [&](std::size_t b, std::size_t g, std::size_t d) { return (b * grid.vgs.size() + g) * grid.vds.size() + d; };

  // Id rows carry their own bias, placed by value
  std::vector<double> id(count, 0.0);
  std::vector<bool> filled(count, false);
  auto id_rows = rows_of(files, "id.txt", 5, count);
  for (std::size_t row = 0; row < id_rows.size(); ++row) {
    const auto& r = id_rows[row];
    std::string where = fmt::format("id.txt row {}", row + 1);
    std::size_t g = grid_index(grid.vgs, sign * r[1], "vgs", where);
    std::size_t d = grid_index(grid.vds, sign * r[2], "vds", where);
    std::size_t b = grid_index(grid.vbs, -sign * r[3], "vbs", where);
    std::size_t at = flat(b, g, d);
    if (filled[at]) throw std::runtime_error(where + ": bias point repeated");
    filled[at] = true;
    id[at] = -sign * r[4];
  }

  // AC rows follow the loop order of the deck
  auto y_rows = rows_of(files, "y.txt", 5, count);
  auto cg_rows = rows_of(files, "cg.txt", 3, grid.cg_vds.size() * grid.vgs.size());
  auto cd_rows = rows_of(files, "cd.txt", 3, grid.cd_vgs.size() * grid.cd_vds.size());
  for (const auto& r : y_rows) check_frequency(r, "y.txt");
  for (const auto& r : cg_rows) check_frequency(r, "cg.txt");
  for (const auto& r : cd_rows) check_frequency(r, "cd.txt");

  std::vector<Sample> samples;
  samples.reserve(3 * count + cg_rows.size() + cd_rows.size());
  for (const char* quantity : {"id", "gm", "gds"}) {
    std::string name = quantity;
    for (std::size_t b = 0; b < grid.vbs.size(); ++b) {
      for (std::size_t g = 0; g < grid.vgs.size(); ++g) {
        for (std::size_t d = 0; d < grid.vds.size(); ++d) {
          std::size_t at = flat(b, g, d);
          double value = name == "id" ? id[at] : name == "gm" ? -y_rows[at][1] : -y_rows[at][3];
          samples.push_back({name, grid.vgs[g], grid.vds[d], grid.vbs[b], value});
        }
      }
    }
  }
  for (std::size_t d = 0; d < grid.cg_vds.size(); ++d) {
    for (std::size_t g = 0; g < grid.vgs.size(); ++g) {
      samples.push_back({"cg", grid.vgs[g], grid.cg_vds[d], 0.0, -cg_rows[d * grid.vgs.size() + g][2] / omega});
    }
  }
  for (std::size_t g = 0; g < grid.cd_vgs.size(); ++g) {
    for (std::size_t d = 0; d < grid.cd_vds.size(); ++d) {
      samples.push_back({"cd", grid.cd_vgs[g], grid.cd_vds[d], 0.0, -cd_rows[g * grid.cd_vds.size() + d][2] / omega});
    }
  }
  return samples;
}

SweepResult sweep_device(const std::string& template_text, const Kit& kit, Device device, const Point& point,
                         const std::string& folder) {
  SweepResult result;
  std::string deck = render_sweep_deck(template_text, kit, device, point);
  CachedRun run = run_cached(folder, deck, sweep_outputs(), [&](const Files& files) {
    try {
      result.samples = read_sweep_outputs(files, device);
    } catch (const std::exception& error) {
      throw std::runtime_error(fmt::format("{} at {}: {}", device_spec(device).name, point_label(point), error.what()));
    }
  });
  result.key = run.key;
  result.hit = run.hit;
  return result;
}

void write_device_csv(const std::string& path, Device device, const Point& point, const std::vector<Sample>& samples,
                      const std::vector<std::string>& comments) {
  std::filesystem::path target(path);
  if (target.has_parent_path()) std::filesystem::create_directories(target.parent_path());
  std::string temporary = path + ".tmp";
  {
    std::ofstream out(temporary);
    if (!out) throw std::runtime_error("cannot write " + temporary);
    out << fmt::format("# device {} l_um {} dvtn {} dvtp {} temp {}\n", device_spec(device).name, point.l_um,
                       point.dvtn, point.dvtp, point.temp);
    for (const std::string& comment : comments) out << "# " << comment << '\n';
    out << "quantity,vgs,vds,vbs,value\n";
    for (const Sample& sample : samples)
      out << fmt::format("{},{},{},{},{}\n", sample.quantity, sample.vgs, sample.vds, sample.vbs, sample.value);
    if (!out) throw std::runtime_error("cannot write " + temporary);
  }
  std::filesystem::rename(temporary, path);
}

}  // namespace luprox::spice
