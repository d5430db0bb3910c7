// The BSIM4 fit of one or both devices from the training data, with its stage and step log:
// bsim4_fit_bench [BUILD_DIR] [WORKERS] [DEVICE]
#include <chrono>
#include <cstdio>
#include <exception>
#include <string>

#include "extract/bsim4_fit.hpp"

using namespace luprox;

int main(int argc, char** argv) {
  const std::string build = argc > 1 ? argv[1] : "build";
  const int workers = argc > 2 ? std::stoi(argv[2]) : 1;
  const std::string only = argc > 3 ? argv[3] : "";
  try {
    const ProcessSpace space = load_process_space(std::string(LUPROX_SOURCE_DIR) + "/config/process.toml");
    for (const char* device : {"nfet_01v8", "pfet_01v8"}) {
      if (!only.empty() && only != device) continue;
      const auto begin = std::chrono::steady_clock::now();
      const extract::Dataset data = extract::read_dataset(build, "training", device, space);
      extract::b4::FitOptions options;
      options.workers = workers;
      options.log = [](const std::string& line) {
        std::printf("%s\n", line.c_str());
        std::fflush(stdout);
      };
      const auto result = extract::b4::fit_device(data, options);
      const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
      std::printf("%s: fit in %.1f s on %d workers (stages %.1f s, search %.1f s, last refit %.1f s)\n", device, seconds,
                  workers, result.nominal_seconds, result.search_seconds, result.last_seconds);
      bsim4::save_process_model(result.model, build + "/model_bsim4_v2/" + device + ".json");
    }
  } catch (const std::exception& error) {
    std::fprintf(stderr, "bsim4_fit_bench: %s\n", error.what());
    return 1;
  }
  return 0;
}
