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
  std::vector<std::string> model_files; // the tt section, as absolute paths, in order
};

// Reads $PDK_ROOT and the tt section of libs.tech/combined/sky130.lib.spice; throws when missing
Kit load_kit();

// d(delvto)/d(sw_vth0) of the fixed geometry at length l_um, read back from ngspice and cached
double delvto_factor(const Kit& kit, Device device, double l_um);

// .param lines that set the threshold shift of both devices; they must follow the models
std::string threshold_lines(const Kit& kit, const Point& point);

// Model includes, .temp and threshold lines, for the lines after a deck's title
std::string deck_header(const Kit& kit, const Point& point);

}  // namespace luprox::spice
