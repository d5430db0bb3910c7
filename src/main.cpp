// luprox command line
#include <cstdio>
#include <exception>

#include <fmt/core.h>

#include "commands.hpp"

int main(int argc, char** argv) {
  CLI::App app{"luprox: process-aware sky130 device models and Liberty for the luprox cells"};
  app.require_subcommand(1);

  luprox::add_sample_command(app);
  luprox::add_sweep_command(app);
  luprox::add_fit_command(app);
  luprox::add_liberty_command(app);
  luprox::add_netlist_command(app);
  luprox::add_card_command(app);
  luprox::add_playback_command(app);
  luprox::add_step_study_command(app);
  luprox::add_validate_command(app);
  luprox::add_effect_command(app);
  luprox::add_parameters_command(app);

  try {
    app.parse(argc, argv);
  } catch (const CLI::ParseError& error) {
    return app.exit(error);
  } catch (const std::exception& error) {
    fmt::print(stderr, "luprox: error: {}\n", error.what());
    return 1;
  }
  return 0;
}
