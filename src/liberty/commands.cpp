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

void add_liberty_command(CLI::App& app) {
  struct Options {
    std::string corner, point, models = "build/model";
    bool all_corners = false, dense = false;
    int workers = spice::default_workers();
  };
  auto options = std::make_shared<Options>();
  auto* command = app.add_subcommand("liberty", "Characterise the cells and write a Liberty file per point");
  auto* corner = command->add_option("--corner", options->corner, "signoff corner, as in signoff/luprox.limits.toml");
  auto* all = command->add_flag("--all-corners", options->all_corners, "every signoff corner");
  auto* point = command->add_option("--point", options->point, "l=0.165,dvtn=0.04,dvtp=0.02,temp=85");
  corner->excludes(all)->excludes(point);
  all->excludes(point);
  command->add_flag("--dense", options->dense, "recompute the index from the dense grid at the nominal corner");
  command->add_option("--models", options->models, "folder of nfet_01v8.json and pfet_01v8.json");
  command->add_option("--workers", options->workers, "parallel transients")->check(CLI::PositiveNumber);

  command->callback([options]() {
    if (options->corner.empty() && options->point.empty() && !options->all_corners)
      throw std::runtime_error("liberty: give --corner NAME, --all-corners or --point l=..,dvtn=..,dvtp=..,temp=..");
    liberty::FlowPaths paths;
    paths.nfet_model = options->models + "/nfet_01v8.json";
    paths.pfet_model = options->models + "/pfet_01v8.json";
    liberty::LibraryFlow flow(paths, options->workers);

    std::vector<Point> points;
    if (options->all_corners) points = flow.corners();
    if (!options->corner.empty()) points.push_back(flow.corner(options->corner));
    if (!options->point.empty()) {
      Point point = liberty::parse_point(options->point);
      check_point(flow.space(), point);
      points.push_back(point);
    }

    const auto index = flow.index(options->dense);
    for (const auto& point : points) flow.write(point, index);
  });
}

void add_netlist_command(CLI::App& app) {
  struct Options {
    std::string corner;
    bool all = false;
  };
  auto options = std::make_shared<Options>();
  auto* command = app.add_subcommand("netlist", "Write the cell netlists of signoff corners to build/netlists");
  auto* corner = command->add_option("--corner", options->corner, "signoff corner");
  auto* all = command->add_flag("--all", options->all, "every signoff corner");
  corner->excludes(all);

  command->callback([options]() {
    if (options->corner.empty() && !options->all) throw std::runtime_error("netlist: give --corner NAME or --all");
    const liberty::FlowPaths paths;
    const ProcessSpace space = load_process_space(paths.process);
    std::vector<Point> points;
    if (options->all)
      points = read_corners(paths.limits, space);
    else
      points.push_back(find_corner(paths.limits, space, options->corner));
    const spice::Kit kit = spice::load_kit();
    for (const auto& point : points) {
      check_point(space, point);
      const auto written = liberty::write_corner_netlists(kit, paths.cells, point, "build/netlists/" + point.name);
      fmt::print("{}: {} netlists in build/netlists/{}\n", point.name, written.size(), point.name);
    }
  });
}

}  // namespace luprox
