// ngspice model card of the BSIM4 model
#pragma once

#include <string>
#include <vector>

#include "model/bsim4_parameters.hpp"

namespace luprox::bsim4 {

// One device type of a card
struct CardModel {
  Kind kind = Kind::nfet;
  std::string device;       // subcircuit name, the kit's: sky130_fd_pr__nfet_01v8
  std::string model_name;   // .model name: luprox_nfet_01v8
  std::vector<double> values;  // one per parameter_table() entry, NaN where not given
};

struct Card {
  std::string name;  // luprox_nominal
  std::vector<CardModel> models;
};

// Kit device name of each type
const char* device_name(Kind kind);

// Reads a card; throws naming the file, the line and the parameter
Card read_card(const std::string& path);

// File text; generator is the command that writes it. Throws on a card that
// read_card would refuse, such as a free parameter without a value or a value outside its bounds.
std::string card_text(const Card& card, const std::string& generator);
void write_card(const Card& card, const std::string& path, const std::string& generator);

// Model of one type; throws when the card has none
const CardModel& find_model(const Card& card, Kind kind);

}  // namespace luprox::bsim4
