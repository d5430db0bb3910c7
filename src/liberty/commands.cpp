// liberty and netlist subcommands
#include <memory>
#include <stdexcept>
#include <string>

#include <fmt/core.h>

#include "commands.hpp"
#include "liberty/flow.hpp"
#include "liberty/netlists.hpp"
#include "spice/pool.hpp"

namespace luprox {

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
  if (!options.point.empty()) points.push_back(liberty::parse_point(options.point));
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
