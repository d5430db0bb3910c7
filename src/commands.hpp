// Subcommands of the luprox tool
#pragma once

#include <string>
#include <utility>
#include <vector>

#include <CLI/CLI.hpp>

#include "process/point.hpp"

namespace luprox {

// Each area registers its own subcommands
void add_sample_command(CLI::App& app);
void add_sweep_command(CLI::App& app);
void add_fit_command(CLI::App& app);
void add_liberty_command(CLI::App& app);
void add_netlist_command(CLI::App& app);
void add_card_command(CLI::App& app);
void add_playback_command(CLI::App& app);
void add_step_study_command(CLI::App& app);
void add_validate_command(CLI::App& app);
void add_effect_command(CLI::App& app);
void add_parameters_command(CLI::App& app);

// Writes a report, making its folder; throws when it cannot
void write_report(const std::string& path, const std::string& text);

// --corner NAME, an every-corner flag and --point, exactly one of them given
struct PointOptions {
  std::string corner, point;
  bool all = false;
};
void add_point_options(CLI::App* command, PointOptions& options, const std::string& all_flag);

// The points the options name, each checked against the process space; throws when none is given
std::vector<Point> requested_points(const PointOptions& options, const ProcessSpace& space, const std::string& limits,
                                    const std::string& command, const std::string& all_flag);

// Writes the card of the BSIM4 model files in `models` at one point into
// FOLDER/LABEL/luprox_LABEL.spice and returns its path
std::string write_point_card(const ProcessSpace& space, const Point& point, const std::string& models,
                             const std::string& folder, const std::string& generator);

// "0.01:0.0005,0.15:0.008" as (slew s, load F) pairs, from ns and pF
std::vector<std::pair<double, double>> parse_entries(const std::string& text);

}  // namespace luprox
