// Device sweeps for the model fit
#pragma once

#include <string>
#include <vector>

#include "process/point.hpp"
#include "spice/kit.hpp"
#include "spice/ngspice.hpp"

namespace luprox::spice {

// Bias grid of one device sweep, magnitudes in V
struct SweepGrid {
  std::vector<double> vgs, vds, vbs;  // Id, gm and gds at every combination
  std::vector<double> cg_vds;         // Cg on a gate sweep (vgs) at each of these Vds, Vbs 0
  std::vector<double> cd_vgs, cd_vds; // Cd on a drain sweep (cd_vds) at each of these Vgs, Vbs 0
  double frequency = 1e6;             // Hz, of every AC run
};

const SweepGrid& sweep_grid();

// One reference value; voltages are magnitudes, vbs the reverse body bias
struct Sample {
  std::string quantity;  // id, gm, gds, cg or cd
  double vgs = 0.0, vds = 0.0, vbs = 0.0;
  double value = 0.0;    // A, S or F
};

// The sweep deck on the kit at a point, or on a header of model lines and .temp given whole
std::string render_sweep_deck(const std::string& template_text, const Kit& kit, Device device, const Point& point);
std::string render_sweep_deck(const std::string& template_text, const std::string& header, Device device,
                              const Point& point);

// The sweep deck on a luprox card file in place of the kit, at the point's length and temperature
std::string render_sweep_deck_on_card(const std::string& template_text, const std::string& card_path, Device device,
                                      const Point& point);

// Output files of the sweep deck
const std::vector<std::string>& sweep_outputs();

// Turns the deck's outputs into samples; throws on a missing, extra or misplaced bias point
std::vector<Sample> read_sweep_outputs(const Files& files, Device device);

struct SweepResult {
  std::vector<Sample> samples;
  std::string key;
  bool hit = false;
};

// Runs one device at one point through the cache, in folder
SweepResult sweep_device(const std::string& template_text, const Kit& kit, Device device, const Point& point,
                         const std::string& folder);

// The data file the fit reads: # comment lines, then quantity,vgs,vds,vbs,value
void write_device_csv(const std::string& path, Device device, const Point& point, const std::vector<Sample>& samples,
                      const std::vector<std::string>& comments);

}  // namespace luprox::spice
