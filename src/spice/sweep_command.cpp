// luprox sweep
#include <algorithm>
#include <chrono>
#include <cmath>
#include <memory>
#include <mutex>
#include <stdexcept>

#include <fmt/core.h>

#include "commands.hpp"
#include "process/point.hpp"
#include "spice/deck_template.hpp"
#include "spice/kit.hpp"
#include "spice/ngspice.hpp"
#include "spice/pool.hpp"
#include "spice/sweep.hpp"

namespace luprox {

namespace {

struct Job {
  spice::Device device;
  std::string set;  // training or unseen
  std::size_t index;
  Point point;
};

std::string data_name(const Job& job) {
  return job.set == "training" ? fmt::format("training_{:03d}", job.index) : fmt::format("unseen_{:02d}", job.index);
}

}  // namespace

void add_sweep_command(CLI::App& app) {
  struct Options {
    int workers = spice::default_workers();
    std::string set = "all";
    std::string config = "config/process.toml";
    std::string points = "build/points";
    std::string out = "build/data";
    std::string deck = "decks/device_sweep.sp";
  };
  auto options = std::make_shared<Options>();

  CLI::App* command = app.add_subcommand("sweep", "Run the device sweeps that the model fit reads");
  command->add_option("--workers", options->workers, "parallel ngspice runs")->capture_default_str()->check(CLI::PositiveNumber);
  command->add_option("--set", options->set, "points to sweep")->capture_default_str()
      ->check(CLI::IsMember({"training", "unseen", "all"}));
  command->add_option("--config", options->config, "process space")->capture_default_str();
  command->add_option("--points", options->points, "folder of training.csv and unseen.csv")->capture_default_str();
  command->add_option("--out", options->out, "folder of the device data")->capture_default_str();
  command->add_option("--deck", options->deck, "device sweep template")->capture_default_str();

  command->callback([options]() {
    auto start = std::chrono::steady_clock::now();
    ProcessSpace space = load_process_space(options->config);
    if (std::abs(space.vdd - spice::sweep_grid().vgs.back()) > 1e-12)
      throw std::runtime_error(fmt::format("the device sweep runs to 1.8 V, but the supply is {} V", space.vdd));
    spice::Kit kit = spice::load_kit();
    std::string deck_template = spice::read_template(options->deck);

    // Points of the chosen sets
    std::vector<Job> jobs;
    for (const std::string set : {"training", "unseen"}) {
      if (options->set != "all" && options->set != set) continue;
      std::vector<Point> points = read_points_csv(options->points + "/" + set + ".csv");
      for (spice::Device device : {spice::Device::nfet_01v8, spice::Device::pfet_01v8}) {
        for (std::size_t i = 0; i < points.size(); ++i) {
          check_point(space, points[i]);
          jobs.push_back({device, set, i, points[i]});
        }
      }
    }

    // Threshold factors for every length, ahead of the decks that need them
    std::vector<double> lengths;
    for (const Job& job : jobs) lengths.push_back(job.point.l_um);
    std::sort(lengths.begin(), lengths.end());
    lengths.erase(std::unique(lengths.begin(), lengths.end()), lengths.end());
    fmt::print("sweep: reading delvto factors at {} lengths\n", lengths.size());
    spice::prefetch_delvto_factors(kit, lengths, options->workers);

    std::string version = spice::ngspice_version().substr(0, spice::ngspice_version().find(' '));
    std::mutex print_mutex;
    std::size_t done = 0, hits = 0;
    spice::run_pool_each(jobs.size(), options->workers, [&](int worker, std::size_t index) {
      const Job& job = jobs[index];
      const spice::DeviceSpec& spec = spice::device_spec(job.device);
      spice::SweepResult result =
          spice::sweep_device(deck_template, kit, job.device, job.point, spice::worker_folder(worker));

      std::string path = fmt::format("{}/{}/{}.csv", options->out, spec.short_name, data_name(job));
      spice::write_device_csv(path, job.device, job.point, result.samples,
                              {fmt::format("{} point {} of {}/{}.csv, {}, cache key {}", job.set, job.index,
                                           options->points, job.set, version, result.key)});

      std::lock_guard<std::mutex> lock(print_mutex);
      ++done;
      hits += result.hit ? 1 : 0;
      fmt::print("sweep: [{}/{}] {} {} {}\n", done, jobs.size(), spec.short_name, data_name(job),
                 result.hit ? "cached" : "ran");
      std::fflush(stdout);
    });

    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    fmt::print("sweep: {} decks ({} from the cache) on {} workers in {:.1f} s, {:.2f} decks per second\n", jobs.size(),
               hits, options->workers, seconds, jobs.size() / seconds);
  });
}

}  // namespace luprox
