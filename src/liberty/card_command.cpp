// card subcommand
#include <cmath>
#include <filesystem>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/core.h>

#include "characterise/characterise.hpp"
#include "commands.hpp"
#include "liberty/flow.hpp"
#include "liberty/liberty.hpp"
#include "model/bsim4_process.hpp"
#include "model/card.hpp"

namespace luprox {

namespace {

bsim4::CardModel card_model(const bsim4::ProcessModel& process, const Deviation& deviation) {
  bsim4::CardModel model;
  model.kind = process.kind;
  model.device = bsim4::device_name(process.kind);
  if (process.device != model.device)
    throw std::runtime_error(fmt::format("model of {} where {} was expected", process.device, model.device));
  if (std::abs(process.geometry.w * 1e6 - bsim4::device_width_um(process.kind)) > 1e-9)
    throw std::runtime_error(fmt::format("{} model at W {} um, where its card holds W {} um", process.device,
                                         process.geometry.w * 1e6, bsim4::device_width_um(process.kind)));
  model.model_name = process.kind == bsim4::Kind::nfet ? "luprox_nfet_01v8" : "luprox_pfet_01v8";
  model.values = bsim4::parameters_at(process, deviation.length, deviation.threshold);
  return model;
}

}  // namespace

std::string write_point_card(const ProcessSpace& space, const Point& point, const std::string& models,
                             const std::string& folder, const std::string& generator) {
  check_point(space, point);
  const std::string nfet_path = models + "/nfet_01v8.json", pfet_path = models + "/pfet_01v8.json";
  for (const auto& path : {nfet_path, pfet_path})
    if (!bsim4::is_bsim4_file(path))
      throw std::runtime_error(
          fmt::format("{} is not a BSIM4 model file (it has no \"model\": \"bsim4\"), so it has no card", path));
  const auto nfet = bsim4::load_process_model(nfet_path);
  const auto pfet = bsim4::load_process_model(pfet_path);
  if (nfet.kind != bsim4::Kind::nfet || pfet.kind != bsim4::Kind::pfet)
    throw std::runtime_error(fmt::format("{} and {} are not an nfet and a pfet model", nfet_path, pfet_path));

  bsim4::Card card;
  const std::string label = point.name.empty() ? point_label(point) : point.name;
  card.name = liberty::library_name(point);
  card.point = label + ", " + characterise::format_point(point);
  card.l_um = point.l_um;
  card.models.push_back(card_model(nfet, nfet_deviation(space, point)));
  card.models.push_back(card_model(pfet, pfet_deviation(space, point)));

  const std::string path = folder + "/" + label + "/" + card.name + ".spice";
  std::filesystem::create_directories(folder + "/" + label);
  bsim4::write_card(card, path, generator);
  return path;
}

void add_card_command(CLI::App& app) {
  struct Options {
    PointOptions points;
    std::string models = "build/model", out = "build/cards";
  };
  auto options = std::make_shared<Options>();
  auto* command = app.add_subcommand("card", "Write the ngspice model card of the BSIM4 model at a process point");
  add_point_options(command, options->points, "--all-corners");
  command->add_option("--models", options->models, "folder of the BSIM4 model files nfet_01v8.json and pfet_01v8.json")
      ->capture_default_str();
  command->add_option("--out", options->out, "folder of the cards")->capture_default_str();

  command->callback([options]() {
    const liberty::FlowPaths paths;
    const ProcessSpace space = load_process_space(paths.process);
    const auto points = requested_points(options->points, space, paths.limits, "card", "--all-corners");

    std::string generator = "luprox card";
    if (options->points.all) generator += " --all-corners";
    if (!options->points.corner.empty()) generator += " --corner " + options->points.corner;
    if (!options->points.point.empty()) generator += " --point " + options->points.point;
    generator += " --models " + options->models;
    for (const auto& point : points) {
      const std::string path = write_point_card(space, point, options->models, options->out, generator);
      fmt::print("card: {} written to {}\n", point.name.empty() ? point_label(point) : point.name, path);
    }
  });
}

}  // namespace luprox
