// Reader test cards
#include <cstdio>
#include <exception>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/core.h>

#include "model/card.hpp"

namespace {

using namespace luprox::bsim4;

const char* const program = "card_cases (tests/model/card_cases.cpp)";

struct HandValue {
  int index;
  double nfet, pfet;
};

// Hand values on top of the defaults: every free parameter without a default, and no fit
const HandValue hand_values[] = {
    {P::tnom, 30.0, 30.0},        {P::toxe, 4.15e-9, 4.25e-9},  {P::ndep, 2.6e17, 2.1e17},
    {P::dlc, 1.2e-8, 1.6e-8},     {P::vth0, 0.46, -0.52},       {P::k1, 0.58, 0.51},
    {P::k2, -0.021, 0.012},       {P::dsub, 0.47, 0.47},        {P::u0, 0.031, 0.0087},
    {P::vsat, 9.1e4, 7.4e4},      {P::rsh, 14.5, 27.0},         {P::cgso, 2.2e-10, 2.6e-10},
    {P::cgdo, 2.2e-10, 2.6e-10},  {P::cf, 1.1e-10, 1.1e-10},    {P::cjswgs, 3.1e-10, 2.7e-10},
    {P::mjswgs, 0.41, 0.41},      {P::pbswgs, 0.83, 0.83},      {P::dwc, 0.0, 0.0},
    {P::cgbo, 0.0, 0.0},
};

Card hand_card(double l_um, const char* name = "luprox_good_hand") {
  Card card;
  card.name = name;
  card.point = fmt::format("hand values at l={} um", l_um);
  card.l_um = l_um;
  for (Kind kind : {Kind::nfet, Kind::pfet}) {
    CardModel model;
    model.kind = kind;
    model.device = device_name(kind);
    model.model_name = kind == Kind::nfet ? "luprox_nfet_01v8" : "luprox_pfet_01v8";
    model.values = default_values(kind);
    for (const HandValue& value : hand_values) model.values[value.index] = kind == Kind::nfet ? value.nfet : value.pfet;
    card.models.push_back(model);
  }
  return card;
}

// Offset of the first line that starts with prefix, in the subcircuit of kind or, without one, anywhere
std::size_t find_line(const std::string& text, const Kind* kind, const std::string& prefix) {
  std::size_t from = 0;
  if (kind) from = text.find(std::string(".subckt ") + device_name(*kind));
  std::size_t at = from == std::string::npos ? from : text.find("\n" + prefix, from == 0 ? 0 : from - 1);
  if (at == std::string::npos) throw std::logic_error("no line starting with '" + prefix + "'");
  return at + 1;
}

std::string replace_line(const std::string& text, const Kind* kind, const std::string& prefix, const std::string& line) {
  std::size_t at = find_line(text, kind, prefix);
  return text.substr(0, at) + line + text.substr(text.find('\n', at));
}

std::string delete_line(const std::string& text, const Kind* kind, const std::string& prefix) {
  std::size_t at = find_line(text, kind, prefix);
  return text.substr(0, at) + text.substr(text.find('\n', at) + 1);
}

std::string insert_after(const std::string& text, const Kind* kind, const std::string& prefix, const std::string& line) {
  std::size_t end = text.find('\n', find_line(text, kind, prefix));
  return text.substr(0, end + 1) + line + "\n" + text.substr(end + 1);
}

std::string line_at(const std::string& text, const Kind* kind, const std::string& prefix) {
  std::size_t at = find_line(text, kind, prefix);
  return text.substr(at, text.find('\n', at) - at);
}

struct Case {
  const char* name;
  const char* fault;
  std::function<std::string(const std::string&)> edit;
};

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: card_cases FOLDER\n");
    return 2;
  }
  const std::string folder = argv[1];
  const Kind nfet = Kind::nfet, pfet = Kind::pfet;

  try {
    const std::string good = card_text(hand_card(0.18), fmt::format("{} from hand values for the reader tests, no fit", program));
    const std::string other_length = card_text(hand_card(0.21), program);

    // The extraction's hand card: the same values with lint equal to dlc, the structure the fit assumes
    Card structure = hand_card(0.18, "luprox_good_structure_hand");
    for (CardModel& model : structure.models) model.values[P::lint] = model.values[P::dlc];
    const std::string structured = card_text(
        structure, fmt::format("{} from hand values with lint equal to dlc for the extraction tests, no fit", program));

    const std::vector<Case> cases = {
        {"bad_bounds", "the pfet vth0 has lost its minus sign",
         [&](const std::string& t) { return replace_line(t, &pfet, "+ vth0=", "+ vth0=5.2000000000000002e-01"); }},
        {"bad_garbled", "the nfet vsat holds a letter O in place of a zero",
         [&](const std::string& t) { return replace_line(t, &nfet, "+ vsat=", "+ vsat=9.10O0000000000000e+04"); }},
        {"bad_missing_free", "the nfet has no u0 line",
         [&](const std::string& t) { return delete_line(t, &nfet, "+ u0="); }},
        {"bad_no_binunit", "the nfet has no binunit line",
         [&](const std::string& t) { return delete_line(t, &nfet, "+ binunit="); }},
        {"bad_no_level", "the nfet model does not state level 54",
         [&](const std::string& t) { return replace_line(t, &nfet, ".model", ".model luprox_nfet_01v8.1 nmos version=4.5"); }},
        {"bad_no_model", "the card holds no subcircuit",
         [&](const std::string& t) { return t.substr(0, t.find("\n\n.subckt") + 1); }},
        {"bad_no_scale", "the card does not set the length scale",
         [&](const std::string& t) { return delete_line(t, nullptr, ".option"); }},
        {"bad_no_tnom", "the pfet has no tnom line",
         [&](const std::string& t) { return delete_line(t, &pfet, "+ tnom="); }},
        {"bad_no_version", "the pfet model does not state version 4.5",
         [&](const std::string& t) { return replace_line(t, &pfet, ".model", ".model luprox_pfet_01v8.1 pmos level=54"); }},
        {"bad_selector", "the nfet asks for capmod 1",
         [&](const std::string& t) { return replace_line(t, &nfet, "+ capmod=", "+ capmod=1"); }},
        {"bad_subckt", "the pfet subcircuit carries the made-up kit name nokit",
         [&](const std::string& t) {
           std::string text = t;
           // Rename the .subckt line last, since the others are found through it
           for (const char* prefix : {"msky130", ".ends", ".subckt"}) {
             std::string line = line_at(text, &pfet, prefix);
             std::string renamed = line;
             for (std::size_t at; (at = renamed.find("sky130_fd_pr__pfet_01v8")) != std::string::npos;)
               renamed.replace(at, 23, "nokit_pfet_01v8");
             text = replace_line(text, &pfet, prefix, renamed);
           }
           return text;
         }},
        {"bad_twice", "the nfet gives k1 twice",
         [&](const std::string& t) { return insert_after(t, &nfet, "+ u0=", "+ k1=6.0000000000000000e-01"); }},
        {"bad_unknown", "the nfet gives pdiblc1 under its ngspice source name pdibl1",
         [&](const std::string& t) { return replace_line(t, &nfet, "+ pdiblc1=", "+ pdibl1=3.9000000000000001e-01"); }},
        {"bad_version", "the pfet model asks for version 4.7",
         [&](const std::string& t) {
           return replace_line(t, &pfet, ".model", ".model luprox_pfet_01v8.1 pmos level=54 version=4.7");
         }},
        {"bad_bin_length", "the nfet bin is the one of a card at 0.21 um",
         [&](const std::string& t) { return replace_line(t, &nfet, "+ lmin=", line_at(other_length, &nfet, "+ lmin=")); }},
        {"bad_no_bin", "the nfet model has no bin limits",
         [&](const std::string& t) { return delete_line(t, &nfet, "+ lmin="); }},
        {"bad_no_length", "the card does not state its length",
         [&](const std::string& t) { return delete_line(t, nullptr, "* Length:"); }},
        {"bad_bin_suffix", "the nfet model has no bin suffix, so ngspice would take it at any L and W",
         [&](const std::string& t) { return replace_line(t, &nfet, ".model", ".model luprox_nfet_01v8 nmos level=54 version=4.5"); }},
    };

    // Write the good card, then each bad one with its own title and fault
    auto write = [&](const std::string& name, const std::string& text) {
      const std::string path = folder + "/" + name + ".spice";
      std::ofstream out(path, std::ios::binary);
      out << text;
      if (!out) throw std::runtime_error("cannot write " + path);
      std::printf("card_cases: wrote %s\n", path.c_str());
    };
    write("good_hand", good);
    write("good_structure_hand", structured);
    for (const Case& item : cases) {
      std::string header = fmt::format("* luprox_{}\n* Written by {} for the reader tests: {}\n", item.name, program, item.fault);
      std::string body = good.substr(good.find('\n', good.find('\n') + 1) + 1);
      write(item.name, header + item.edit(body));
    }
  } catch (const std::exception& error) {
    std::fprintf(stderr, "card_cases: %s\n", error.what());
    return 1;
  }
  return 0;
}
