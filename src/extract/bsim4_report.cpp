// Accuracy, model files and the report of the BSIM4 fit
#include "extract/bsim4_report.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <sstream>
#include <stdexcept>

#include <fmt/core.h>

#include "spice/sweep.hpp"

namespace luprox::extract::b4 {

namespace {

double seconds_since(std::chrono::steady_clock::time_point start) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

std::string percent(double value) { return fmt::format("{:.3f}", 100.0 * value); }

int region_of(double vgs) {
  int region = 0;
  for (int r = 1; r < kRegionCount; ++r)
    if (vgs >= kRegionEdges[r] - 1e-9) region = r;
  return region;
}

const char* name_of(int parameter) { return bsim4::parameter_table().at(parameter).name; }
const char* unit_of(int parameter) { return bsim4::parameter_table().at(parameter).unit; }

// Errors of one point: per quantity and band, and the switching-level Id
struct PointTally {
  std::array<double, kQuantityCount> sum{};
  std::array<int, kQuantityCount> count{};
  std::array<std::array<double, kRegionCount>, kQuantityCount> region_sum{}, region_signed{};
  std::array<std::array<int, kRegionCount>, kQuantityCount> region_count{};
  bool has_switching = false;
  double switching_error = 0.0;
  int unsolved = 0;
};

}  // namespace

Accuracy accuracy(const Dataset& data, const bsim4::ProcessModel& model, int workers) {
  std::vector<PointTally> tallies(data.points.size());
  parallel_for(static_cast<int>(data.points.size()), workers, [&](int t) {
    const PointData& point = data.points[t];
    PointTally& tally = tallies[t];
    const std::vector<double> values = values_at(model, point);
    const Group* switching = nullptr;
    double switching_model = 0.0;
    for (const Group& group : point.groups) {
      bool wanted = false;
      for (int q = 0; q < kQuantityCount; ++q) wanted = wanted || group.used[q];
      if (!wanted) continue;
      std::array<double, kQuantityCount> model_values{};
      if (!group_values(data, point, values.data(), group, model_values)) {
        ++tally.unsolved;
        continue;
      }
      for (int q = 0; q < kQuantityCount; ++q) {
        if (!group.used[q]) continue;
        const double error = model_values[q] / group.reference[q] - 1.0;
        const int r = region_of(group.vgs);
        tally.sum[q] += error * error;
        ++tally.count[q];
        tally.region_sum[q][r] += error * error;
        tally.region_signed[q][r] += error;
        ++tally.region_count[q][r];
      }
      // Id at the switching level: Vgs 0.9 V, the Vds nearest 0.9 V, no body bias
      if (group.used[id] && std::abs(group.vgs - 0.9) < 1e-9 && group.vbs == 0.0 &&
          (!switching || std::abs(group.vds - 0.9) < std::abs(switching->vds - 0.9))) {
        switching = &group;
        switching_model = model_values[id];
      }
    }
    if (switching) {
      tally.has_switching = true;
      tally.switching_error = switching_model / switching->reference[id] - 1.0;
    }
  });

  Accuracy result;
  std::array<double, kQuantityCount> sum{};
  std::array<std::array<double, kRegionCount>, kQuantityCount> region_sum{}, region_signed{};
  double switching_sum = 0.0;
  for (std::size_t t = 0; t < tallies.size(); ++t) {
    const PointTally& tally = tallies[t];
    result.unsolved += tally.unsolved;
    for (int q = 0; q < kQuantityCount; ++q) {
      sum[q] += tally.sum[q];
      result.count[q] += tally.count[q];
      for (int r = 0; r < kRegionCount; ++r) {
        region_sum[q][r] += tally.region_sum[q][r];
        region_signed[q][r] += tally.region_signed[q][r];
        result.region_count[q][r] += tally.region_count[q][r];
      }
    }
    if (tally.has_switching) {
      switching_sum += tally.switching_error * tally.switching_error;
      result.switching_worst = std::max(result.switching_worst, std::abs(tally.switching_error));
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

DeviceFit fit_and_write(const std::string& build_dir, const std::string& model_dir, const std::string& short_name,
                        const FitOptions& options, const std::string& generator, const ProcessSpace& space,
                        const std::string& refit_from) {
  DeviceFit fit;
  fit.short_name = short_name;
  auto log = [&](const std::string& line) {
    if (options.log) options.log(line);
  };

  // Read every file first, so that a bad one stops the fit before any work
  auto start = std::chrono::steady_clock::now();
  const Dataset training = read_dataset(build_dir, "training", short_name, space);
  const Dataset unseen = read_dataset(build_dir, "unseen", short_name, space);
  fit.device = training.device;
  fit.read_seconds = seconds_since(start);
  log(fmt::format("{}: read {} training and {} unseen points in {:.1f} s", short_name, training.points.size(),
                  unseen.points.size(), fit.read_seconds));

  start = std::chrono::steady_clock::now();
  if (refit_from.empty()) {
    fit.result = fit_device(training, options);
  } else {
    fit.refit_from = (std::filesystem::path(refit_from) / (short_name + ".json")).string();
    const bsim4::ProcessModel committed = bsim4::load_process_model(fit.refit_from);
    if (committed.device != training.device)
      throw std::runtime_error(fmt::format("{} holds {}, not {}", fit.refit_from, committed.device, training.device));
    log(fmt::format("{}: refit from {} with its {} fitted parameters and {} terms", short_name, fit.refit_from,
                    committed.fitted.size(), committed.terms.size()));
    fit.result = refit_device(training, options, committed);
  }
  fit.fit_seconds = seconds_since(start);

  // Write the model before the checks, so that a check that fails leaves the fit behind
  fit.result.model.generator = generator;
  const std::filesystem::path folder(model_dir);
  std::filesystem::create_directories(folder);
  fit.model_path = (folder / (short_name + ".json")).string();
  bsim4::save_process_model(fit.result.model, fit.model_path);

  start = std::chrono::steady_clock::now();
  fit.training = accuracy(training, fit.result.model, options.workers);
  fit.unseen = accuracy(unseen, fit.result.model, options.workers);
  fit.check_seconds = seconds_since(start);
  for (int q = 0; q < kQuantityCount; ++q)
    log(fmt::format("{}: {} relative RMS {}% training, {}% unseen", short_name, kQuantityNames[q],
                    percent(fit.training.rms[q]), percent(fit.unseen.rms[q])));
  log(fmt::format("{}: Id at Vgs 0.9 V, Vds 0.9 V: RMS {}%, worst {}% training; RMS {}%, worst {}% unseen", short_name,
                  percent(fit.training.switching_rms), percent(fit.training.switching_worst),
                  percent(fit.unseen.switching_rms), percent(fit.unseen.switching_worst)));
  if (fit.training.unsolved + fit.unseen.unsolved > 0)
    log(fmt::format("{}: the model does not solve at {} training and {} unseen bias groups, left out of the figures",
                    short_name, fit.training.unsolved, fit.unseen.unsolved));
  log(fmt::format("{}: wrote {} (read {:.1f} s, fit {:.1f} s, check {:.1f} s)", short_name, fit.model_path,
                  fit.read_seconds, fit.fit_seconds, fit.check_seconds));
  return fit;
}

std::string fit_report(const std::vector<DeviceFit>& fits, const std::string& command, const std::string& commit,
                       double elapsed_seconds, int workers) {
  std::ostringstream out;
  out << "# Model fit\n\n";
  out << fmt::format("This report was written by `{}` at commit {}. The whole fit took {:.0f} s on {} workers", command,
                     commit, elapsed_seconds, workers);
  if (fits.size() > 1)
    out << fmt::format(", the {} devices side by side on {} each", fits.size(),
                       std::max(1, workers / static_cast<int>(fits.size())));
  out << ".\n\n";
  out << "Each device's model is BSIM4 v4.5 whose free parameters follow equation 6 of \"TCAD-based Process-Aware "
         "HSPICE Model Parameter Extraction\" (section 2). The nominal values come from a staged fit that starts at "
         "the BSIM4 defaults, and the indices from the greedy search of equations 13 to 15. The objective is "
         "equation 8: the sum over quantities of the mean squared relative error over training points and bias "
         "points, plus the bound penalty and the ridge. Every quantity is compared at the device terminals, with the "
         "inner nodes behind the outer diffusion resistors solved, and the admittances at the decks' 1 MHz.\n\n";

  for (const DeviceFit& fit : fits) {
    const bsim4::ProcessModel& model = fit.result.model;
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
    out << fmt::format("\nThe training set holds {} points and the unseen set {}. The model does not solve at {} "
                       "training and {} unseen bias groups, which the figures leave out.\n\n",
                       fit.training.points, fit.unseen.points, fit.training.unsolved, fit.unseen.unsolved);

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

    const auto names = [](const std::vector<int>& list) {
      std::string text;
      for (int i : list) text += fmt::format("{}{}", text.empty() ? "" : ", ", name_of(i));
      return text.empty() ? std::string("none") : text;
    };
    const FitResult& result = fit.result;
    if (result.refitted) {
      out << "### Refit\n\n";
      out << fmt::format("The model was refitted from `{}` on every bias of every training point, with its {} fitted "
                         "parameters and its {} terms free, until Ceres reported convergence ({} iterations). Its "
                         "stages and its search are those of the fit that wrote that file.\n\n",
                         fit.refit_from, model.fitted.size(), model.terms.size(), result.last_iterations);
      out << fmt::format("After the refit the objective is {:.6g}.\n\n", result.final_objective);
    } else {
      out << "### Free parameters\n\n";
      std::string ties;
      for (const auto& tie : model.tied)
        ties += fmt::format("{}{} follows {}", ties.empty() ? "" : ", ", name_of(tie.follower), name_of(tie.leader));
      out << fmt::format("The free list is the kit's structure as `scripts/kit_structure.py` measures it "
                         "(`config/free_parameters.toml`): {} parameters. toxe is set by the oxide stage and lint "
                         "once, equal to the overlap stage's dlc, and both are held. At every point {}: the drain "
                         "side's overlaps equal the source side's, because the device is symmetric, and the gate-edge "
                         "junction values follow the sidewall's, as bsim4v5 takes them when a card leaves them "
                         "out.\n\n",
                         bsim4::free_parameters(model.kind).size(), ties.empty() ? "no parameter follows another" : ties);
      if (model.dropped.empty()) {
        out << "No free parameter's sensitivity column over the training biases of the search's subset is a "
               "multiple or a combination of the others'.\n\n";
      } else {
        out << "These free parameters were dropped before the first stage, because their sensitivity column over the "
               "training biases of the search's subset is, within a relative residual of 1e-6, a combination of the "
               "kept columns named (the largest shares first). They stay at their start values.\n\n";
        out << "| parameter | carried by | relative residual |\n|---|---|---|\n";
        for (const auto& dropped : model.dropped)
          out << fmt::format("| {} | {} | {:.2g} |\n", name_of(dropped.parameter), names(dropped.partners),
                             dropped.residual);
        out << "\n";
      }
      if (!result.without_effect.empty())
        out << fmt::format("At the start values {} move no training quantity (a zero sensitivity column); they stay "
                           "free and each stage holds them while they have no effect.\n\n",
                           names(result.without_effect));

      out << "### Stages of the nominal fit\n\n";
      if (result.oxide.points > 0)
        out << fmt::format("The oxide stage sets toxe where the model's slope of the Cg at Vgs {} V (Vds and Vbs "
                           "zero) against L over the {} training points equals the data's, {:.5g} F/m: {:.4g} nm at "
                           "the start values, and {:.4g} nm (the model's slope {:.5g} F/m) once the threshold and body "
                           "effect are fitted, where it is held.\n\n",
                           result.oxide.vgs, result.oxide.points, result.oxide.data_slope, result.first_toxe * 1e9,
                           result.oxide.toxe * 1e9, result.oxide.model_slope);
      if (!result.gidl.point.empty())
        out << fmt::format("agidl starts at {:.4g} 1/ohm before the junction stage: at Vgs 0, Vds {} V and Vbs {} V "
                           "of `{}`, the data's {:.4g} A less the model's {:.4g} A without GIDL, over {:.4g} A per "
                           "unit agidl.\n\n",
                           result.gidl.agidl, result.gidl.vds, result.gidl.vbs, result.gidl.point, result.gidl.data,
                           result.gidl.without, result.gidl.per_unit);
      out << fmt::format(
          "rsh and rdsw start from the linear-region resistance (Vgs 1.8 V, Vds 0.05 V) as a line in length over "
          "{} points within 30 C of 25 C: {:.1f} ohm at L = 2 lint = {:.1f} nm, half of it on the two outer "
          "resistors (rsh {:.1f} ohm a square) and half on rdsw ({:.1f} ohm um). The vth0 term on the threshold "
          "deviation starts at the shift that defines the deviation (a1 = {:+.3f} V).\n\n",
          result.resistance.points, result.resistance.intercept, 2e9 * result.resistance.lint, result.resistance.rsh,
          result.resistance.rdsw, model.terms.empty() ? 0.0 : model.terms.front().a1);
      out << "Each stage frees its own parameters, which join the free list there, and the objective before and "
             "after gives the residual they removed on the stage's data. Every stage ran until Ceres reported "
             "convergence. A parameter without effect on a stage's data at its start is held there and named.\n\n";
      out << "| stage | points | rows | iterations | objective before | after | seconds | parameters moved | at a "
             "bound | held without effect |\n";
      out << "|---|---|---|---|---|---|---|---|---|---|\n";
      for (const StageReport& stage : result.stages) {
        std::string moved;
        for (const auto& [i, value] : stage.moved)
          moved += fmt::format("{}{} {:.4g}", moved.empty() ? "" : ", ", name_of(i), value);
        out << fmt::format("| {} | {} | {} | {} | {:.5g} | {:.5g} | {:.1f} | {} | {} | {} |\n", stage.name,
                           stage.points, stage.rows, stage.iterations, stage.before, stage.after, stage.seconds,
                           moved.empty() ? "none" : moved, names(stage.at_bound), names(stage.without_effect));
      }
      out << "\n";

      out << "### Chosen indices\n\n";
      out << fmt::format("The search starts at an objective of {:.6g} on its subset of the biases.\n\n",
                         result.nominal_objective);
      out << "| step | parameter | deviation | screened | fitted alone | after refit | gain (%) | refit iterations | "
             "kept | candidates left out as copies | seconds |\n";
      out << "|---|---|---|---|---|---|---|---|---|---|---|\n";
      double before = result.nominal_objective;
      for (std::size_t n = 0; n < result.steps.size(); ++n) {
        const Step& step = result.steps[n];
        out << fmt::format("| {} | {} | {} | {:.6g} | {:.6g} | {} | {:.2f} | {} | {} | {} | {:.1f} |\n", n + 1,
                           name_of(step.term.parameter), step.term.deviation == 0 ? "length" : "threshold",
                           step.screened, step.fitted, step.kept ? fmt::format("{:.6g}", step.objective) : "not run",
                           100.0 * (before - step.fitted) / before, step.kept ? std::to_string(step.iterations) : "-",
                           step.kept ? "yes" : "no", step.dependent.size(), step.seconds);
        if (step.kept) before = step.objective;
      }
      out << fmt::format("\nAfter the last refit on every bias ({} iterations, converged) the objective is "
                         "{:.6g}.\n",
                         result.last_iterations, result.final_objective);
      out << "\nThe gain is that of the index fitted alone, with every other value held. A step is kept when that "
             "gain is at least 1% of the objective, and the search stops at the first that is not or after 16 "
             "indices. A candidate whose three columns are zero, or lie within a relative residual of 1e-6 of the span "
             "of the chosen terms' and the earlier candidates' columns, is left out of its step.\n\n";
    }

    out << "### Coefficients\n\n";
    out << "Coefficients are per unit of normalised deviation, in the parameter's unit.\n\n";
    out << "| parameter | deviation | a1 | a2 | a3 | unit |\n";
    out << "|---|---|---|---|---|---|\n";
    for (const bsim4::Term& term : model.terms)
      out << fmt::format("| {} | {} | {:.6g} | {:.6g} | {:.6g} | {} |\n", name_of(term.parameter),
                         term.deviation == 0 ? "length" : "threshold", term.a1, term.a2, term.a3,
                         unit_of(term.parameter));
    out << "\n### Nominal values of the free parameters\n\n";
    out << "| parameter | value | unit |\n|---|---|---|\n";
    for (int i : bsim4::free_parameters(model.kind))
      out << fmt::format("| {} | {:.6g} | {} |\n", name_of(i), model.nominal[i], unit_of(i));
    out << "\ntoxe is held at the oxide stage's value, each follower at its leader's, and the dropped parameters at "
           "their start values.\n";

    out << "\n### Time\n\n";
    out << "| stage | seconds |\n|---|---|\n";
    out << fmt::format("| read data | {:.1f} |\n", fit.read_seconds);
    out << fmt::format("| nominal stages | {:.1f} |\n", fit.result.nominal_seconds);
    out << fmt::format("| greedy search | {:.1f} |\n", fit.result.search_seconds);
    out << fmt::format("| last refit on every bias | {:.1f} |\n", fit.result.last_seconds);
    out << fmt::format("| accuracy check | {:.1f} |\n", fit.check_seconds);
    out << "\n";
  }
  return out.str();
}

}  // namespace luprox::extract::b4
