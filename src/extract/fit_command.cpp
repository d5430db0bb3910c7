// luprox fit
#include <array>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include <CLI/CLI.hpp>
#include <fmt/core.h>

#include "commands.hpp"
#include "extract/bsim4_report.hpp"
#include "extract/fit.hpp"
#include "extract/greedy.hpp"

namespace luprox {

namespace {

namespace fs = std::filesystem;

struct FitArguments {
  std::string device = "all";
  int workers = 2;
  int max_terms = 16;
  std::string build = "build";
  std::string config = "config/process.toml";
  std::string report = "build/reports/fit.md";
  bool ablation = false;
  std::string model = "charge";
  std::string out;  // model folder; BUILD/model for the charge model, BUILD/model_bsim4 for BSIM4
};

// Short hash of the checked-out commit, read when the fit runs
std::string git_commit() {
  std::unique_ptr<FILE, int (*)(FILE*)> pipe(popen("git rev-parse --short HEAD 2>/dev/null", "r"), pclose);
  if (!pipe) return "unknown";
  char buffer[64] = {};
  std::string text;
  while (fgets(buffer, sizeof buffer, pipe.get())) text += buffer;
  while (!text.empty() && (text.back() == '\n' || text.back() == '\r')) text.pop_back();
  return text.empty() ? "unknown" : text;
}

void write_report(const std::string& path, const std::string& text) {
  fs::path report_path(path);
  if (report_path.has_parent_path()) fs::create_directories(report_path.parent_path());
  std::ofstream out(report_path);
  if (!out) throw std::runtime_error("cannot write " + path);
  out << text;
  if (!out) throw std::runtime_error("write failed for " + path);
}

void run_fit(const FitArguments& arguments, const std::string& command) {
  const auto start = std::chrono::steady_clock::now();
  const ProcessSpace space = load_process_space(arguments.config);

  std::vector<std::string> devices;
  if (arguments.device == "all")
    devices = {"nfet_01v8", "pfet_01v8"};
  else if (arguments.device == "nfet_01v8" || arguments.device == "pfet_01v8")
    devices = {arguments.device};
  else
    throw std::runtime_error("--device must be nfet_01v8, pfet_01v8 or all, not '" + arguments.device + "'");
  if (arguments.workers < 1) throw std::runtime_error("--workers must be at least 1");

  const std::string commit = git_commit();
  if (arguments.model == "bsim4") {
    if (arguments.ablation) throw std::runtime_error("--ablation belongs to the charge model");
    const std::string folder = arguments.out.empty() ? arguments.build + "/model_bsim4" : arguments.out;
    std::vector<extract::b4::DeviceFit> fits;
    for (const std::string& device : devices) {
      extract::b4::FitOptions options;
      options.workers = arguments.workers;
      options.max_terms = arguments.max_terms;
      options.log = [](const std::string& line) {
        fmt::print("{}\n", line);
        std::fflush(stdout);
      };
      fits.push_back(extract::b4::fit_and_write(arguments.build, folder, device, options,
                                                fmt::format("luprox fit at commit {}: {}", commit, command), space));
    }
    const double elapsed = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    write_report(arguments.report, extract::b4::fit_report(fits, command, commit, elapsed, arguments.workers));
    fmt::print("fit: wrote {} in {:.1f} s\n", arguments.report, elapsed);
    return;
  }
  if (arguments.model != "charge") throw std::runtime_error("--model must be charge or bsim4, not '" + arguments.model + "'");
  if (!arguments.out.empty()) throw std::runtime_error("--out is for --model bsim4; the charge model goes to BUILD/model");
  std::vector<extract::DeviceFit> fits;
  for (const std::string& device : devices) {
    extract::FitSettings settings;
    settings.build_dir = arguments.build;
    settings.short_name = device;
    settings.options.workers = arguments.workers;
    settings.options.max_terms = arguments.max_terms;
    settings.options.log = [](const std::string& line) {
      fmt::print("{}\n", line);
      std::fflush(stdout);
    };
    settings.generator = fmt::format("luprox fit at commit {}: {}", commit, command);
    settings.ablation = arguments.ablation;
    fits.push_back(extract::fit_and_write(settings, space));
  }

  const double elapsed = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  write_report(arguments.report, extract::fit_report(fits, command, commit, elapsed));
  fmt::print("fit: wrote {} in {:.1f} s\n", arguments.report, elapsed);
}

}  // namespace

void add_fit_command(CLI::App& app) {
  auto arguments = std::make_shared<FitArguments>();
  CLI::App* fit = app.add_subcommand("fit", "extract the process-aware model of each device from the sweep data");
  fit->add_option("--device", arguments->device, "nfet_01v8, pfet_01v8 or all")->capture_default_str();
  fit->add_option("--workers", arguments->workers, "threads for the model evaluations")->capture_default_str();
  fit->add_option("--max-terms", arguments->max_terms, "largest number of chosen indices")->capture_default_str();
  fit->add_option("--build", arguments->build, "build folder with points/ and data/")->capture_default_str();
  fit->add_option("--config", arguments->config, "process space")->capture_default_str();
  fit->add_option("--report", arguments->report, "report to write; reports/fit.md is the committed one")
      ->capture_default_str();
  fit->add_flag("--ablation", arguments->ablation, "also fit without each added parameter and report what it removes");
  fit->add_option("--model", arguments->model, "charge (the flow's model) or bsim4")->capture_default_str();
  fit->add_option("--out", arguments->out, "model folder of --model bsim4 (default BUILD/model_bsim4)");
  fit->callback([arguments, fit]() {
    std::string command = "luprox fit --device " + arguments->device + " --workers " + std::to_string(arguments->workers);
    if (arguments->max_terms != 16) command += " --max-terms " + std::to_string(arguments->max_terms);
    if (arguments->build != "build") command += " --build " + arguments->build;
    if (arguments->ablation) command += " --ablation";
    if (arguments->model != "charge") command += " --model " + arguments->model;
    if (!arguments->out.empty()) command += " --out " + arguments->out;
    if (arguments->report != "build/reports/fit.md") command += " --report " + arguments->report;
    run_fit(*arguments, command);
  });
}

}  // namespace luprox
