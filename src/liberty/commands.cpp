// liberty and netlist subcommands
#include <cmath>
#include <filesystem>
#include <fstream>
#include <memory>
#include <stdexcept>
#include <string>

#include <fmt/core.h>

#include "commands.hpp"
#include "liberty/flow.hpp"
#include "liberty/netlists.hpp"
#include "spice/pool.hpp"

namespace luprox {

void write_report(const std::string& path, const std::string& text) {
  const std::filesystem::path file(path);
  if (file.has_parent_path()) std::filesystem::create_directories(file.parent_path());
  std::ofstream out(file);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + path);
}

void add_point_options(CLI::App* command, PointOptions& options, const std::string& all_flag) {
  auto* corner = command->add_option("--corner", options.corner, "signoff corner, as in signoff/luprox.limits.toml");
  auto* all = command->add_flag(all_flag, options.all, "every signoff corner");
  auto* point = command->add_option("--point", options.point, "l=0.165,dvtn=0.04,dvtp=0.02,temp=85");
  corner->excludes(all)->excludes(point);
  all->excludes(point);
}

std::vector<Point> requested_points(const PointOptions& options, const ProcessSpace& space, const std::string& limits,
                                    const std::string& command, const std::string& all_flag) {
  if (options.corner.empty() && options.point.empty() && !options.all)
    throw std::runtime_error(
        fmt::format("{}: give --corner NAME, {} or --point l=..,dvtn=..,dvtp=..,temp=..", command, all_flag));
  std::vector<Point> points;
  if (options.all) points = read_corners(limits, space);
  if (!options.corner.empty()) points.push_back(find_corner(limits, space, options.corner));
  if (!options.point.empty()) {
    // Two points that round to one label would share their files
    const Point point = liberty::parse_point(options.point);
    const double steps[] = {point.l_um * 1e3, point.dvtn * 1e3, point.dvtp * 1e3, point.temp};
    for (double value : steps)
      if (std::abs(value - std::round(value)) > 1e-6)
        throw std::runtime_error(fmt::format("{}: point '{}' is off the label grid of 1 nm, 1 mV and 1 C, so its "
                                             "files would share the label {} with another point",
                                             command, options.point, point_label(point)));
    points.push_back(point);
  }
  for (const auto& point : points) check_point(space, point);
  return points;
}

void add_liberty_command(CLI::App& app) {
  struct Options {
    PointOptions points;
    std::string models = "build/model";
    bool dense = false;
    int workers = spice::default_workers();
  };
  auto options = std::make_shared<Options>();
  auto* command = app.add_subcommand("liberty", "Characterise the cells and write a Liberty file per point");
  add_point_options(command, options->points, "--all-corners");
  command->add_flag("--dense", options->dense, "recompute the index from the dense grid at the nominal corner");
  command->add_option("--models", options->models, "folder of nfet_01v8.json and pfet_01v8.json");
  command->add_option("--workers", options->workers, "parallel transients")->check(CLI::PositiveNumber);

  command->callback([options]() {
    liberty::FlowPaths paths;
    paths.nfet_model = options->models + "/nfet_01v8.json";
    paths.pfet_model = options->models + "/pfet_01v8.json";
    const auto points =
        requested_points(options->points, load_process_space(paths.process), paths.limits, "liberty", "--all-corners");
    liberty::LibraryFlow flow(paths, options->workers);

    // A library asked for by name that would keep no cell is a failure; --all-corners only reports it
    if (!options->points.all)
      for (const auto& point : points) {
        const auto removed = flow.left_out_at(point);
        if (removed.size() < flow.cell_count()) continue;
        std::string reasons;
        for (const auto& item : removed) reasons += fmt::format("\n  {}: {}", item.cell, item.reason);
        throw std::runtime_error(fmt::format("liberty: every cell is left out at {}, so no library is written:{}",
                                             liberty::point_folder(point), reasons));
      }

    const auto index = flow.index(options->dense);
    for (const auto& point : points) flow.write(point, index);
  });
}

void add_netlist_command(CLI::App& app) {
  auto options = std::make_shared<PointOptions>();
  auto* command = app.add_subcommand("netlist", "Write the cell netlists of a point or of signoff corners to build/netlists");
  add_point_options(command, *options, "--all");

  command->callback([options]() {
    const liberty::FlowPaths paths;
    const auto points = requested_points(*options, load_process_space(paths.process), paths.limits, "netlist", "--all");
    const spice::Kit kit = spice::load_kit();
    for (const auto& point : points) {
      const std::string folder = "build/netlists/" + liberty::point_folder(point);
      const auto written = liberty::write_corner_netlists(kit, paths.cells, point, folder);
      fmt::print("{}: {} netlists in {}\n", liberty::point_folder(point), written.size(), folder);
    }
  });
}

}  // namespace luprox
