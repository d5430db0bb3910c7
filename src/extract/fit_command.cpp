// luprox fit
#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <exception>
#include <memory>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include <CLI/CLI.hpp>
#include <fmt/core.h>

#include "commands.hpp"
#include "extract/bsim4_report.hpp"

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
  std::string refit_from;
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

  // The devices' fits are independent, so they run side by side, each on its share of the workers; a model does not
  // depend on its worker count (Bsim4Stages.ModelDoesNotDependOnTheWorkerCount). The log lines carry the device's name
  // and are printed whole under one lock.
  const std::string commit = git_commit();
  const int share = std::max(1, arguments.workers / static_cast<int>(devices.size()));
  std::mutex print_lock;
  std::vector<extract::b4::DeviceFit> fits(devices.size());
  std::vector<std::exception_ptr> failures(devices.size());
  std::vector<std::thread> threads;
  for (std::size_t d = 0; d < devices.size(); ++d) {
    threads.emplace_back([&, d]() {
      try {
        extract::b4::FitOptions options;
        options.workers = share;
        options.max_terms = arguments.max_terms;
        options.log = [&print_lock](const std::string& line) {
          std::lock_guard<std::mutex> hold(print_lock);
          fmt::print("{}\n", line);
          std::fflush(stdout);
        };
        const std::string generator = fmt::format("luprox fit at commit {}: {}", commit, command);
        fits[d] = extract::b4::fit_and_write(arguments.build, arguments.build + "/model", devices[d], options, generator,
                                             space, arguments.refit_from);
      } catch (...) {
        failures[d] = std::current_exception();
      }
    });
  }
  for (std::thread& thread : threads) thread.join();
  for (const std::exception_ptr& failure : failures)
    if (failure) std::rethrow_exception(failure);

  const double elapsed = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  const std::string report = extract::b4::fit_report(fits, command, commit, elapsed, arguments.workers);
  fs::path report_path(arguments.report);
  if (report_path.has_parent_path()) fs::create_directories(report_path.parent_path());
  std::ofstream out(report_path);
  if (!out) throw std::runtime_error("cannot write " + arguments.report);
  out << report;
  if (!out) throw std::runtime_error("write failed for " + arguments.report);
  fmt::print("fit: wrote {} in {:.1f} s\n", arguments.report, elapsed);
}

}  // namespace

void add_fit_command(CLI::App& app) {
  auto arguments = std::make_shared<FitArguments>();
  CLI::App* fit = app.add_subcommand("fit", "extract the process-aware BSIM4 model of each device from the sweep data");
  fit->add_option("--device", arguments->device, "nfet_01v8, pfet_01v8 or all")->capture_default_str();
  fit->add_option("--workers", arguments->workers, "threads for the model evaluations")->capture_default_str();
  fit->add_option("--max-terms", arguments->max_terms, "largest number of chosen indices")->capture_default_str();
  fit->add_option("--build", arguments->build, "build folder with points/ and data/")->capture_default_str();
  fit->add_option("--config", arguments->config, "process space")->capture_default_str();
  fit->add_option("--report", arguments->report, "report to write; reports/fit.md is the committed one")
      ->capture_default_str();
  fit->add_option("--refit-from", arguments->refit_from,
                  "folder of model files to refit on every bias, with their fitted lists and terms, instead of a fit "
                  "from the defaults");
  fit->callback([arguments, fit]() {
    std::string command = "luprox fit --device " + arguments->device + " --workers " + std::to_string(arguments->workers);
    if (arguments->max_terms != 16) command += " --max-terms " + std::to_string(arguments->max_terms);
    if (arguments->build != "build") command += " --build " + arguments->build;
    if (arguments->report != "build/reports/fit.md") command += " --report " + arguments->report;
    if (!arguments->refit_from.empty()) command += " --refit-from " + arguments->refit_from;
    run_fit(*arguments, command);
  });
}

}  // namespace luprox
