// Fit of one device and the fit report
#include "extract/fit.hpp"

#include <chrono>
#include <cmath>
#include <filesystem>
#include <sstream>
#include <stdexcept>

#include <fmt/core.h>

namespace luprox::extract {

namespace {

double seconds_since(std::chrono::steady_clock::time_point start) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

std::string percent(double value) { return fmt::format("{:.3f}", 100.0 * value); }

const char* parameter_role(int parameter) {
  using namespace model;
  switch (parameter) {
    case voff: return "subthreshold level against strong inversion";
    case etab: return "DIBL growth with reverse body bias";
    case etad: return "DIBL roll-off with drain voltage";
    case theta2: return "quadratic mobility degradation";
    case voffcv: return "onset of the inversion charge";
    case noff: return "width of the charge onset";
    case k2: return "linear body effect";
    case kt2: return "body effect on the threshold temperature coefficient";
    case js: return "junction saturation current (with ej)";
    case agidl: return "gate-induced drain leakage (with bgidl)";
    case mstar: return "width of moderate inversion";
    case prwg: return "gate dependence of the series resistance";
    case thetab: return "body effect on mobility degradation";
    case abulk: return "bulk-charge factor against the body effect";
    default: return "";
  }
}

}  // namespace



namespace {

int region_of(double vgs) {
  int region = 0;
  for (int r = 1; r < kRegionCount; ++r)
    if (vgs >= kRegionEdges[r] - 1e-9) region = r;
  return region;
}

}  // namespace

Accuracy accuracy(const Dataset& data, const model::ProcessModel& model) {
  Accuracy result;
  std::array<double, kQuantityCount> sum{};
  std::array<std::array<double, kRegionCount>, kQuantityCount> region_sum{}, region_signed{};
  double switching_sum = 0.0;
  for (const PointData& point : data.points) {
    const auto p = model::parameters_at(model, point.length_deviation, point.threshold_deviation);
    point_errors(data, point, p.data(), sum, result.count);

    // Errors by gate-voltage band, and Id at the switching level
    model::Geometry geometry = data.geometry;
    geometry.l = point.point.l_um * 1e-6;
    const Group* switching = nullptr;
    for (const Group& group : point.groups) {
      std::array<double, kQuantityCount> values;
      if (!model_values(data.kind, p.data(), geometry, point.point.temp, group, values))
        throw std::runtime_error("the model is not finite at a bias point of " + point.path);
      for (int q = 0; q < kQuantityCount; ++q) {
        if (!group.used[q]) continue;
        const double error = (values[q] - group.reference[q]) / group.reference[q];
        const int r = region_of(group.vgs);
        region_sum[q][r] += error * error;
        region_signed[q][r] += error;
        ++result.region_count[q][r];
      }
      if (group.used[id] && std::abs(group.vgs - 0.9) < 1e-9 && group.vbs == 0.0 &&
          (!switching || std::abs(group.vds - 0.9) < std::abs(switching->vds - 0.9)))
        switching = &group;
    }
    if (switching) {
      std::array<double, kQuantityCount> values;
      model_values(data.kind, p.data(), geometry, point.point.temp, *switching, values);
      const double error = (values[id] - switching->reference[id]) / switching->reference[id];
      switching_sum += error * error;
      result.switching_worst = std::max(result.switching_worst, std::abs(error));
      ++result.switching_points;
    }
  }
  for (int q = 0; q < kQuantityCount; ++q) {
    if (result.count[q] == 0) throw std::runtime_error(data.short_name + ": no " + kQuantityNames[q] + " value to judge");
    result.rms[q] = std::sqrt(sum[q] / result.count[q]);
    for (int r = 0; r < kRegionCount; ++r)
      if (result.region_count[q][r] > 0) {
        result.region_rms[q][r] = std::sqrt(region_sum[q][r] / result.region_count[q][r]);
        result.region_mean[q][r] = region_signed[q][r] / result.region_count[q][r];
      }
  }
  if (result.switching_points > 0) result.switching_rms = std::sqrt(switching_sum / result.switching_points);
  result.left_out = data.left_out;
  result.points = static_cast<int>(data.points.size());
  return result;
}

DeviceFit fit_and_write(const FitSettings& settings, const ProcessSpace& space) {
  DeviceFit fit;
  fit.short_name = settings.short_name;
  auto log = [&](const std::string& line) {
    if (settings.options.log) settings.options.log(line);
  };

  // Read every file first, so that a bad one stops the fit before any work
  auto start = std::chrono::steady_clock::now();
  const Dataset training = read_dataset(settings.build_dir, "training", settings.short_name, space);
  const Dataset unseen = read_dataset(settings.build_dir, "unseen", settings.short_name, space);
  fit.device = training.device;
  fit.read_seconds = seconds_since(start);
  log(fmt::format("{}: read {} training and {} unseen points in {:.1f} s", fit.short_name, training.points.size(),
                  unseen.points.size(), fit.read_seconds));

  start = std::chrono::steady_clock::now();
  fit.result = fit_device(training, settings.options);
  fit.fit_seconds = seconds_since(start);

  start = std::chrono::steady_clock::now();
  fit.training = accuracy(training, fit.result.model);
  fit.unseen = accuracy(unseen, fit.result.model);
  fit.check_seconds = seconds_since(start);
  for (int q = 0; q < kQuantityCount; ++q)
    log(fmt::format("{}: {} relative RMS {}% training, {}% unseen", fit.short_name, kQuantityNames[q],
                    percent(fit.training.rms[q]), percent(fit.unseen.rms[q])));
  log(fmt::format("{}: Id at Vgs 0.9 V, Vds 0.9 V: RMS {}%, worst {}% training; RMS {}%, worst {}% unseen",
                  fit.short_name, percent(fit.training.switching_rms), percent(fit.training.switching_worst),
                  percent(fit.unseen.switching_rms), percent(fit.unseen.switching_worst)));

  if (settings.ablation) {
    start = std::chrono::steady_clock::now();
    fit.ablations = ablate(training, fit.result.model, settings.ablation_iterations, settings.options.workers);
    fit.ablation_points = static_cast<int>(ablation_points(training).points.size());
    fit.ablation_seconds = seconds_since(start);
    for (const Ablation& ablation : fit.ablations)
      log(fmt::format("{}: without {} the objective at the ablation points goes from {:.6g} to {:.6g}", fit.short_name,
                      model::kParameterNames[ablation.parameter], ablation.with, ablation.without));
  }

  fit.result.model.generator = settings.generator;
  const std::filesystem::path folder = std::filesystem::path(settings.build_dir) / "model";
  std::filesystem::create_directories(folder);
  fit.model_path = (folder / (settings.short_name + ".json")).string();
  model::save_process_model(fit.result.model, fit.model_path);
  log(fmt::format("{}: wrote {} (read {:.1f} s, fit {:.1f} s, check {:.1f} s)", fit.short_name, fit.model_path,
                  fit.read_seconds, fit.fit_seconds, fit.check_seconds));
  return fit;
}

std::string fit_report(const std::vector<DeviceFit>& fits, const std::string& command, const std::string& commit,
                       double elapsed_seconds) {
  std::ostringstream out;
  out << "# Model fit\n\n";
  out << fmt::format("This report was written by `{}` at commit {}. The whole fit took {:.0f} s.\n\n", command, commit,
                     elapsed_seconds);
  out << "Each device's model follows equation 6 of \"TCAD-based Process-Aware HSPICE Model Parameter Extraction\" "
         "(section 2), and the indices were chosen by the greedy search of equations 13 to 15. The objective is "
         "equation 8: the sum over quantities of the mean squared relative error over training points and bias "
         "points, plus the bound penalty and the ridge.\n\n";

  for (const DeviceFit& fit : fits) {
    const model::ProcessModel& model = fit.result.model;
    out << fmt::format("## {}\n\n", fit.device);

    out << "### Accuracy\n\n";
    out << "Relative RMS error per quantity, in percent, over the points used. Values below a quantity's floor "
           "are left out and counted.\n\n";
    out << "| quantity | training | unseen | used (training) | left out (training) | used (unseen) | left out (unseen) |\n";
    out << "|---|---|---|---|---|---|---|\n";
    for (int q = 0; q < kQuantityCount; ++q)
      out << fmt::format("| {} | {} | {} | {} | {} | {} | {} |\n", kQuantityNames[q], percent(fit.training.rms[q]),
                         percent(fit.unseen.rms[q]), fit.training.count[q], fit.training.left_out[q],
                         fit.unseen.count[q], fit.unseen.left_out[q]);
    out << fmt::format("\nThe training set holds {} points and the unseen set {}.\n\n", fit.training.points,
                       fit.unseen.points);

    out << "Id at the switching level (Vgs 0.9 V, the Vds nearest 0.9 V, no body bias), relative error over the "
           "points, in percent:\n\n";
    out << "| set | RMS | worst | points |\n|---|---|---|---|\n";
    out << fmt::format("| training | {} | {} | {} |\n", percent(fit.training.switching_rms),
                       percent(fit.training.switching_worst), fit.training.switching_points);
    out << fmt::format("| unseen | {} | {} | {} |\n\n", percent(fit.unseen.switching_rms),
                       percent(fit.unseen.switching_worst), fit.unseen.switching_points);

    out << "Relative RMS error (and mean error) by gate-voltage band on the training set, in percent:\n\n";
    out << "| quantity |";
    for (const char* name : kRegionNames) out << " " << name << " |";
    out << "\n|---|";
    for (int r = 0; r < kRegionCount; ++r) out << "---|";
    out << "\n";
    for (int q = 0; q < kQuantityCount; ++q) {
      out << "| " << kQuantityNames[q] << " |";
      for (int r = 0; r < kRegionCount; ++r) {
        if (fit.training.region_count[q][r] == 0)
          out << " none |";
        else
          out << fmt::format(" {} ({:+.2f}) |", percent(fit.training.region_rms[q][r]),
                             100.0 * fit.training.region_mean[q][r]);
      }
      out << "\n";
    }
    out << "\n";

    out << "### Chosen indices\n\n";
    out << fmt::format("The nominal fit ended at an objective of {:.6g} (data {:.6g}, penalty {:.3g}, ridge {:.3g}).\n\n",
                       fit.result.nominal.total(), fit.result.nominal.data, fit.result.nominal.penalty,
                       fit.result.nominal.ridge);
    out << "| step | parameter | deviation | screened | after refit | gain (%) | kept |\n";
    out << "|---|---|---|---|---|---|---|\n";
    double before = fit.result.nominal.total();
    for (std::size_t n = 0; n < fit.result.steps.size(); ++n) {
      const Step& step = fit.result.steps[n];
      out << fmt::format("| {} | {} | {} | {:.6g} | {:.6g} | {:.2f} | {} |\n", n + 1,
                         model::kParameterNames[step.term.parameter], model::kDeviationNames[step.term.deviation],
                         step.screened, step.objective, 100.0 * (before - step.objective) / before,
                         step.kept ? "yes" : "no");
      if (step.kept) before = step.objective;
    }
    out << "\nA step is kept when it lowers the objective by at least 1%, and the search stops at the first that "
           "does not or after 16 indices.\n\n";

    out << "### Coefficients\n\n";
    out << "Coefficients are per unit of normalised deviation, in the parameter's unit.\n\n";
    out << "| parameter | deviation | a1 | a2 | a3 | unit |\n";
    out << "|---|---|---|---|---|---|\n";
    for (const model::Term& term : model.terms)
      out << fmt::format("| {} | {} | {:.6g} | {:.6g} | {:.6g} | {} |\n", model::kParameterNames[term.parameter],
                         model::kDeviationNames[term.deviation], term.a1, term.a2, term.a3,
                         model::kParameterUnits[term.parameter]);
    out << "\n### Nominal values\n\n";
    out << "| parameter | value | unit |\n|---|---|---|\n";
    for (int i = 0; i < model::kParameterCount; ++i)
      out << fmt::format("| {} | {:.6g} | {} |\n", model::kParameterNames[i], model.nominal[i],
                         model::kParameterUnits[i]);

    if (!fit.ablations.empty()) {
      out << "\n### Parameters beyond the starting list\n\n";
      out << fmt::format(
          "Each parameter below was added to the 22 of the starting list where the residuals showed a systematic "
          "error none of them could carry. The table shows what each one removes: the nominal fit over {} training "
          "points (the one nearest the nominal process at 25 C, the coldest and the hottest) with every parameter "
          "free, and again with this one held at the value where it has no effect. The RMS columns are relative "
          "errors in percent, with and without the parameter.\n\n",
          fit.ablation_points);
      out << "| parameter | role | objective with | without | Id | gm | gds | Cg | Cd |\n";
      out << "|---|---|---|---|---|---|---|---|---|\n";
      for (const Ablation& ablation : fit.ablations) {
        out << fmt::format("| {} | {} | {:.5g} | {:.5g} |", model::kParameterNames[ablation.parameter],
                           parameter_role(ablation.parameter), ablation.with, ablation.without);
        for (int q = 0; q < kQuantityCount; ++q)
          out << fmt::format(" {:.2f} / {:.2f} |", 100.0 * ablation.rms_with[q], 100.0 * ablation.rms_without[q]);
        out << "\n";
      }
    }

    out << "\n### Time\n\n";
    out << "| stage | seconds |\n|---|---|\n";
    out << fmt::format("| read data | {:.1f} |\n", fit.read_seconds);
    out << fmt::format("| nominal fit | {:.1f} |\n", fit.result.nominal_seconds);
    double screen = 0.0, refit = 0.0;
    for (const Step& step : fit.result.steps) {
      screen += step.screen_seconds;
      refit += step.refit_seconds;
    }
    out << fmt::format("| screening | {:.1f} |\n", screen);
    out << fmt::format("| refits | {:.1f} |\n", refit);
    out << fmt::format("| accuracy check | {:.1f} |\n", fit.check_seconds);
    if (!fit.ablations.empty()) out << fmt::format("| ablation fits | {:.1f} |\n", fit.ablation_seconds);
    out << "\n";
  }
  return out.str();
}

}  // namespace luprox::extract
