// BSIM4 model files from the hand card
#include <cstdio>
#include <exception>
#include <string>

#include "model/bsim4_process.hpp"
#include "model/card.hpp"
#include "spice/kit.hpp"

int main(int argc, char** argv) {
  using namespace luprox;
  if (argc != 2) {
    std::fprintf(stderr, "usage: playback_hand_models FOLDER\n");
    return 2;
  }
  const std::string folder = argv[1];
  const std::string generator =
      "playback_hand_models (tests/cases/playback/hand_models.cpp) from the hand card "
      "tests/cases/cards/good_hand.spice: its values as nominal values, and one vth0 term on the threshold "
      "deviation, no fit";

  try {
    const bsim4::Card card = bsim4::read_card(std::string(LUPROX_SOURCE_DIR) + "/tests/cases/cards/good_hand.spice");
    for (const auto& model : card.models) {
      const bool n = model.kind == bsim4::Kind::nfet;
      const auto& spec = spice::device_spec(n ? spice::Device::nfet_01v8 : spice::Device::pfet_01v8);

      // Nominal values of the card at the fixed geometry
      bsim4::ProcessModel process;
      process.device = model.device;
      process.kind = model.kind;
      process.geometry.w = spec.w_um * 1e-6;
      process.geometry.ad = process.geometry.as = spec.area_um2 * 1e-12;
      process.geometry.pd = process.geometry.ps = spec.perimeter_um * 1e-6;
      process.nominal = model.values;
      process.generator = generator;

      // vth0 follows the threshold shift, 0.075 V per unit deviation, away from zero on both types
      bsim4::Term term;
      term.parameter = bsim4::P::vth0;
      term.deviation = 1;
      term.a1 = n ? 0.075 : -0.075;
      process.terms.push_back(term);

      const std::string path = folder + "/" + spec.short_name + ".json";
      bsim4::save_process_model(process, path);
      std::printf("playback_hand_models: %s written\n", path.c_str());
    }
  } catch (const std::exception& error) {
    std::fprintf(stderr, "playback_hand_models: %s\n", error.what());
    return 1;
  }
  return 0;
}
