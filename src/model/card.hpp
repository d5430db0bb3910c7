// ngspice model card of the BSIM4 model
#pragma once

#include <cmath>
#include <string>
#include <vector>

#include "model/bsim4_parameters.hpp"

namespace luprox::bsim4 {

// One device type of a card
struct CardModel {
  Kind kind = Kind::nfet;
  std::string device;       // subcircuit name, the kit's: sky130_fd_pr__nfet_01v8
  std::string model_name;   // model the device names: luprox_nfet_01v8, whose .model carries the bin suffix .1
  std::vector<double> values;  // one per parameter_table() entry, NaN where not given
};

struct Card {
  std::string name;   // luprox_nominal
  std::string point;  // label and coordinates of the process point, one line
  double l_um = std::nan("");  // um, the length of the point and the only one the card runs
  std::vector<CardModel> models;
};

// Half width of the bins around the card's length and each type's width, so that a length
// written to the nanometre of a point label lies inside and one a nanometre away does not
inline constexpr double bin_margin_um = 5e-4;

// Kit device name and the fixed width of each type
const char* device_name(Kind kind);
double device_width_um(Kind kind);

// Reads a card; throws naming the file, the line and the parameter
Card read_card(const std::string& path);

// File text; generator is the command that writes it. Throws on a card that read_card would
// refuse, such as a free parameter without a value, a value outside its bounds or no length.
std::string card_text(const Card& card, const std::string& generator);
void write_card(const Card& card, const std::string& path, const std::string& generator);

// Model of one type; throws when the card has none
const CardModel& find_model(const Card& card, Kind kind);

}  // namespace luprox::bsim4
