// Cell netlists of cells/*.spice
#pragma once

#include <string>
#include <vector>

namespace luprox::solver {

// One X line of a kit device, sizes in um and um^2 as the kit's scale=1u expects
struct Transistor {
  std::string name;    // XN0
  std::string drain, gate, source, body;
  std::string device;  // sky130_fd_pr__nfet_01v8
  double w_um = 0.0, l_um = 0.0;
  double ad_um2 = 0.0, as_um2 = 0.0;
  double pd_um = 0.0, ps_um = 0.0;
};

struct CellNetlist {
  std::string name;
  std::string function;             // Liberty function of the output, from the title
  std::string output;               // the pin left of '=' in the title
  std::vector<std::string> pins;    // in the order of the .subckt line
  std::vector<Transistor> transistors;
};

// Reads one file holding a title "* NAME: PIN = FUNCTION" and one .subckt; throws on anything else
CellNetlist read_cell_netlist(const std::string& path);

// Every cells/*.spice of a folder, sorted by name
std::vector<CellNetlist> read_cell_netlists(const std::string& folder);

// Subcircuit text with every transistor at length l_um
std::string write_cell_netlist(const CellNetlist& cell, double l_um);

// Input pins: every pin that is neither a supply nor the output
std::vector<std::string> input_pins(const CellNetlist& cell);

bool is_supply_pin(const std::string& pin);

}  // namespace luprox::solver
