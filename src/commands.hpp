// Subcommands of the luprox tool
#pragma once

#include <CLI/CLI.hpp>

namespace luprox {

// Each area registers its own subcommands
void add_sample_command(CLI::App& app);
void add_sweep_command(CLI::App& app);
void add_fit_command(CLI::App& app);
void add_liberty_command(CLI::App& app);
void add_netlist_command(CLI::App& app);

}  // namespace luprox
