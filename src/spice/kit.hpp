// sky130 kit set-up for decks
#pragma once

#include <string>
#include <vector>

#include "process/point.hpp"

namespace luprox::spice {

enum class Device { nfet_01v8, pfet_01v8 };

// Fixed geometry of each device type, in um and um^2
struct DeviceSpec {
  Device device;
  std::string name;       // sky130_fd_pr__nfet_01v8
  std::string short_name; // nfet_01v8
  double w_um, area_um2, perimeter_um;
};

const DeviceSpec& device_spec(Device device);

struct Kit {
  std::string root;                     // $PDK_ROOT/sky130A
  std::string lib_file;                 // libs.tech/combined/sky130.lib.spice, absolute
  std::vector<std::string> param_lines; // .param lines of the tt section, in order
  std::vector<std::string> model_files; // the tt section, as absolute paths, in order
};

// Reads $PDK_ROOT and the tt section of libs.tech/combined/sky130.lib.spice; throws when missing
Kit load_kit();

// The tt section written out: its .param lines, then one .include line per file
std::string model_lines(const Kit& kit);

// Subcircuit instance of one device at its fixed geometry; nodes in the order d g s b
std::string instance_line(const std::string& name, Device device, double l_um, const std::string& nodes);

// ngspice path of the BSIM4 device inside a subcircuit instance: m.x1.msky130_fd_pr__nfet_01v8
std::string device_path(const std::string& instance, Device device);

// d(delvto)/d(sw_vth0) of the fixed geometry at length l_um, read back from ngspice and cached
double delvto_factor(const Kit& kit, Device device, double l_um);

// Reads the factors of both devices at every length in one batch, with up to `workers` ngspice runs at once
void prefetch_delvto_factors(const Kit& kit, const std::vector<double>& lengths, int workers);

// delvto of each device path at one operating point. deck_body holds the
// title, models and instances, and the .control block is added here.
std::vector<double> read_delvto(const std::string& folder, const std::string& deck_body,
                                const std::vector<std::string>& paths);

// .param lines that set the threshold shift of both devices; they must follow the models
std::string threshold_lines(const Kit& kit, const Point& point);

// Model includes, .temp and threshold lines, for the lines after a deck's title
std::string deck_header(const Kit& kit, const Point& point);

// delvto read back after a header, less the value after a zero-shift header
struct ThresholdShift {
  double nfet = 0.0;  // V, must equal +dvtn
  double pfet = 0.0;  // V, must equal -dvtp
};

// Allowed difference between a read-back shift and the point's shift, V
constexpr double threshold_tolerance = 1e-9;

// Reads the shift that header gives an nfet and a pfet at the point's length,
// and throws unless it is +dvtn and -dvtp within threshold_tolerance
ThresholdShift check_threshold_shift(const Kit& kit, const Point& point, const std::string& header,
                                     const std::string& folder);

}  // namespace luprox::spice
