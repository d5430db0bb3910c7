// Model files of the unit tests from the hand card
#include <cstdio>
#include <exception>
#include <string>

#include "model/bsim4_process.hpp"
#include "model/card.hpp"
#include "spice/kit.hpp"

using namespace luprox;

// Usage: hand_models CARD FOLDER. Writes FOLDER/nfet_01v8.json and FOLDER/pfet_01v8.json with the card's values
// as the nominal values and one term, vth0 along the threshold deviation, which raises |Vth| of both types.
int main(int argc, char** argv) {
  if (argc != 3) {
    std::fprintf(stderr, "usage: hand_models CARD FOLDER\n");
    return 2;
  }
  const std::string card_path = argv[1], folder = argv[2];
  try {
    const bsim4::Card card = bsim4::read_card(card_path);
    for (const auto kind : {bsim4::Kind::nfet, bsim4::Kind::pfet}) {
      const bool n = kind == bsim4::Kind::nfet;
      const auto& spec = spice::device_spec(n ? spice::Device::nfet_01v8 : spice::Device::pfet_01v8);

      // Fixed geometry of the cells' devices
      bsim4::ProcessModel model;
      model.device = bsim4::device_name(kind);
      model.kind = kind;
      model.geometry.w = spec.w_um * 1e-6;
      model.geometry.ad = model.geometry.as = spec.area_um2 * 1e-12;
      model.geometry.pd = model.geometry.ps = spec.perimeter_um * 1e-6;

      // Hand values and the threshold term, no fit
      model.nominal = bsim4::find_model(card, kind).values;
      model.terms.push_back({bsim4::parameter_index("vth0"), 1, n ? 0.075 : -0.075, 0.0, 0.0});
      model.generator = "hand_models (tests/cases/models/hand_models.cpp) from the hand card " + card.name +
                        " (tests/cases/cards/good_hand.spice), no fit";

      const std::string path = folder + (n ? "/nfet_01v8.json" : "/pfet_01v8.json");
      bsim4::save_process_model(model, path);
      std::printf("hand_models: %s written to %s\n", model.device.c_str(), path.c_str());
    }
  } catch (const std::exception& error) {
    std::fprintf(stderr, "hand_models: %s\n", error.what());
    return 1;
  }
  return 0;
}
