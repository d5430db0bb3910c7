// One full Jacobian of each device over every training bias, at the start values, every free parameter:
// bsim4_jacobian_bench [BUILD_DIR] [WORKERS]
#include <chrono>
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "extract/bsim4_fit.hpp"

using namespace luprox;

int main(int argc, char** argv) {
  const std::string build = argc > 1 ? argv[1] : "build";
  const int workers = argc > 2 ? std::stoi(argv[2]) : 1;
  try {
    const ProcessSpace space = load_process_space(std::string(LUPROX_SOURCE_DIR) + "/config/process.toml");
    std::printf("BSIM4 Jacobian of the training data over each device's free parameters, %d workers\n", workers);
    for (const char* device : {"nfet_01v8", "pfet_01v8"}) {
      const extract::Dataset data = extract::read_dataset(build, "training", device, space);
      const std::vector<int>& columns =
          bsim4::free_parameters(data.kind == model::Kind::nfet ? bsim4::Kind::nfet : bsim4::Kind::pfet);
      const auto weights = extract::quantity_weights(data);
      // The start values with rsh and rdsw from the linear region, so the inner nodes are solved as in the fit
      auto start = extract::b4::start_values(data.kind == model::Kind::nfet ? bsim4::Kind::nfet : bsim4::Kind::pfet);
      const auto resistance = extract::b4::resistance_start(data);
      start[bsim4::P::rsh] = resistance.rsh;
      start[bsim4::P::rdsw] = resistance.rdsw;
      int rows = 0, groups = 0;
      for (const auto& point : data.points) {
        rows += point.rows;
        groups += static_cast<int>(point.groups.size());
      }
      std::vector<char> ok(data.points.size(), 0);
      const auto begin = std::chrono::steady_clock::now();
      extract::parallel_for(static_cast<int>(data.points.size()), workers, [&](int t) {
        const auto& point = data.points[t];
        std::vector<double> residuals(point.rows), jacobian(point.rows * columns.size());
        ok[t] = extract::b4::point_jacobian(data, weights, point, start.data(), columns, extract::Form::relative,
                                            residuals.data(), jacobian.data());
      });
      const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
      int failed = 0;
      for (char f : ok) failed += f ? 0 : 1;
      std::printf("  %s: %zu points, %d bias groups, %d rows: %.2f s (%.1f us a group on one worker)%s\n", device,
                  data.points.size(), groups, rows, seconds, 1e6 * seconds * workers / groups,
                  failed ? " (some points did not solve)" : "");
      if (failed) return 1;
    }
  } catch (const std::exception& error) {
    std::fprintf(stderr, "bsim4_jacobian_bench: %s\n", error.what());
    return 1;
  }
  return 0;
}
