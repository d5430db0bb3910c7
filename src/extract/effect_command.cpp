// luprox effect
#include <chrono>
#include <cstdio>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <CLI/CLI.hpp>
#include <fmt/core.h>

#include "commands.hpp"
#include "extract/bsim4_effect.hpp"
#include "extract/bsim4_fit.hpp"
#include "extract/bsim4_objective.hpp"

namespace luprox {

namespace {

struct EffectArguments {
  std::string device;
  std::string names;
  std::string build = "build";
  std::string config = "config/process.toml";
  int workers = 2;
};

std::vector<std::string> split_names(const std::string& text) {
  std::vector<std::string> names;
  std::stringstream stream(text);
  std::string name;
  while (std::getline(stream, name, ',')) {
    const auto first = name.find_first_not_of(" \t");
    if (first == std::string::npos) throw std::runtime_error("--names holds an empty name");
    names.push_back(name.substr(first, name.find_last_not_of(" \t") - first + 1));
  }
  if (names.empty()) throw std::runtime_error("--names is empty");
  return names;
}

void progress(const std::string& line) {
  fmt::print(stderr, "{}\n", line);
  std::fflush(stderr);
}

void run_effect(const EffectArguments& arguments) {
  const auto begin = std::chrono::steady_clock::now();
  if (arguments.device != "nfet_01v8" && arguments.device != "pfet_01v8")
    throw std::runtime_error("--device must be nfet_01v8 or pfet_01v8, not '" + arguments.device + "'");
  if (arguments.workers < 1) throw std::runtime_error("--workers must be at least 1");
  const std::vector<std::string> names = split_names(arguments.names);

  const ProcessSpace space = load_process_space(arguments.config);
  const extract::Dataset data = extract::read_dataset(arguments.build, "training", arguments.device, space);
  const auto kind = data.kind == model::Kind::nfet ? bsim4::Kind::nfet : bsim4::Kind::pfet;

  // Start where the fit starts
  std::vector<double> start = extract::b4::start_values(kind);
  const auto resistance = extract::b4::resistance_start(data);
  start[bsim4::P::rsh] = resistance.rsh;
  start[bsim4::P::rdsw] = resistance.rdsw;
  progress(fmt::format("effect: {}: {} training points, rsh starts at {:.1f} ohm, rdsw at {:.1f} ohm um",
                       data.short_name, data.points.size(), resistance.rsh, resistance.rdsw));

  const auto effects = extract::b4::measure_effects(data, start, names, arguments.workers, progress);

  fmt::print("name,start,step,start_from,through,effect,quantity,point,vgs,vds,vbs\n");
  for (const auto& effect : effects) {
    std::string through;
    for (int other : effect.through)
      through += (through.empty() ? "" : "+") + std::string(bsim4::parameter_table()[other].name);
    const bool moved = effect.quantity >= 0;
    fmt::print("{},{},{},{},{},{},{},{},{},{},{}\n", effect.name, effect.start, effect.step,
               effect.derived ? "derived" : "start", through.empty() ? "-" : through, effect.effect,
               moved ? extract::kQuantityNames[effect.quantity] : "-", moved ? std::to_string(effect.point) : "-",
               moved ? fmt::format("{}", effect.vgs) : "-", moved ? fmt::format("{}", effect.vds) : "-",
               moved ? fmt::format("{}", effect.vbs) : "-");
  }
  std::fflush(stdout);
  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
  progress(fmt::format("effect: {}: {} names in {:.1f} s on {} workers", data.short_name, effects.size(), seconds,
                       arguments.workers));
}

}  // namespace

void add_effect_command(CLI::App& app) {
  auto arguments = std::make_shared<EffectArguments>();
  CLI::App* effect = app.add_subcommand(
      "effect", "largest relative change of the training quantities when each named parameter moves by its scale");
  effect->add_option("--device", arguments->device, "nfet_01v8 or pfet_01v8")->required();
  effect->add_option("--names", arguments->names, "parameters of the BSIM4 table, separated by commas")->required();
  effect->add_option("--build", arguments->build, "build folder with points/ and data/")->capture_default_str();
  effect->add_option("--config", arguments->config, "process space")->capture_default_str();
  effect->add_option("--workers", arguments->workers, "threads for the model evaluations")->capture_default_str();
  effect->callback([arguments]() { run_effect(*arguments); });
}

}  // namespace luprox
