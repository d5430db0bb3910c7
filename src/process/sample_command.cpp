// luprox sample
#include <memory>

#include <fmt/core.h>

#include "commands.hpp"
#include "process/point.hpp"

namespace luprox {

void add_sample_command(CLI::App& app) {
  struct Options {
    std::string config = "config/process.toml";
    std::string out = "build/points";
  };
  auto options = std::make_shared<Options>();

  CLI::App* command = app.add_subcommand("sample", "Draw the training and unseen process points");
  command->add_option("--config", options->config, "process space")->capture_default_str();
  command->add_option("--out", options->out, "folder for training.csv and unseen.csv")->capture_default_str();

  command->callback([options]() {
    ProcessSpace space = load_process_space(options->config);
    std::vector<Point> training = training_points(space);
    std::vector<Point> unseen = unseen_points(space);

    write_points_csv(options->out + "/training.csv", training);
    write_points_csv(options->out + "/unseen.csv", unseen);
    fmt::print("sample: {} training points (seed {}) -> {}/training.csv\n", training.size(), space.training_seed,
               options->out);
    fmt::print("sample: {} unseen points (random seed {}) -> {}/unseen.csv\n", unseen.size(), space.unseen_seed,
               options->out);
  });
}

}  // namespace luprox
