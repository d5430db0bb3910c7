// Takes a run folder in a process of its own and prints its path: run_folder_probe ROOT NAME
#include <cstdio>
#include <exception>

#include "spice/ngspice.hpp"

int main(int argc, char** argv) {
  if (argc != 3) {
    std::fprintf(stderr, "usage: run_folder_probe ROOT NAME\n");
    return 2;
  }
  try {
    luprox::spice::set_work_root(argv[1]);
    std::printf("%s\n", luprox::spice::prepare_run_folder(argv[2]).c_str());
  } catch (const std::exception& error) {
    std::fprintf(stderr, "run_folder_probe: %s\n", error.what());
    return 1;
  }
  return 0;
}
