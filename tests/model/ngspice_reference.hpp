// ngspice reference for the BSIM4 model
#pragma once

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include <fmt/core.h>

#include "model/bsim4.hpp"
#include "spice/ngspice.hpp"
#include "spice/wrdata.hpp"

namespace luprox::test {

// The card and the instance
struct ReferenceDevice {
  std::string card;       // text holding the .model line, or empty when card_file is set
  std::string card_file;  // a card file to .include instead (absolute path)
  std::string model;      // model name on the card
  bsim4::Kind kind = bsim4::Kind::nfet;
  bsim4::Instance instance;
};

// A dc sweep with true-sign voltages: vd is the inner sweep, vg the outer, at fixed vs and vb
struct ReferenceSweep {
  double vs = 0.0, vb = 0.0;
  double vd_start = 0.0, vd_stop = 0.0, vd_step = 0.1;
  double vg_start = 0.0, vg_stop = 0.0, vg_step = 0.1;
};

// One operating point, true-sign voltages
struct ReferenceBias {
  double vd = 0.0, vg = 0.0, vs = 0.0, vb = 0.0;
};

// What one bias gives. Voltages vds, vgs, vbs are bsim4v5's own: type-signed, between the inner
// nodes, as its last load used them. Currents and charges are bsim4v5's reported values in its
// frame (type-signed; qg, qb, qd, qs intrinsic only, and for vds < 0 in the frame where source and
// drain are exchanged). i_vd ... i_vb are the source branch currents (into the + terminal).
struct ReferencePoint {
  double temp_c = 0.0;
  double vd = 0.0, vg = 0.0, vs = 0.0, vb = 0.0;
  double i_vd = 0.0, i_vg = 0.0, i_vs = 0.0, i_vb = 0.0;
  double vds = 0.0, vgs = 0.0, vbs = 0.0;
  double id = 0.0, ibd = 0.0, ibs = 0.0, isub = 0.0, igidl = 0.0, igisl = 0.0;
  double qg = 0.0, qb = 0.0, qd = 0.0, qs = 0.0, qinv = 0.0;
  double vth = 0.0, vdsat = 0.0, vgsteff = 0.0, vdseff = 0.0;
  double capbd = 0.0, capbs = 0.0, cgdo = 0.0, cgso = 0.0, cgbo = 0.0;
};

// Values of one .model of a plain card file (.model lines with + continuations), one per
// bsim4::parameter_table() entry, NaN where not given. level, version and the selectors of
// bsim4::fixed_selectors() are accepted when they hold luprox's values; any other name throws.
inline std::vector<double> read_card_model(const std::string& path, const std::string& model, bsim4::Kind& kind) {
  auto lower = [](std::string s) {
    std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
    return s;
  };
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot open " + path);
  std::vector<std::string> statements;
  std::string line;
  while (std::getline(in, line)) {
    if (line.empty() || line[0] == '*') continue;
    if (line[0] == '+') {
      if (statements.empty()) throw std::runtime_error(path + ": continuation without a statement");
      statements.back() += " " + line.substr(1);
    } else {
      statements.push_back(line);
    }
  }
  for (const auto& statement : statements) {
    std::string text = lower(statement);
    std::replace(text.begin(), text.end(), '=', ' ');
    std::istringstream tokens(text);
    std::string dot, name, type;
    tokens >> dot >> name >> type;
    if (dot != ".model" || name != lower(model)) continue;
    if (type != "nmos" && type != "pmos") throw std::runtime_error(path + ": " + model + " is not nmos or pmos");
    kind = type == "nmos" ? bsim4::Kind::nfet : bsim4::Kind::pfet;
    std::vector<double> values(bsim4::parameter_count(), std::nan(""));
    std::string key, value;
    while (tokens >> key >> value) {
      char* end = nullptr;
      double x = std::strtod(value.c_str(), &end);
      if (end != value.c_str() + value.size() || !std::isfinite(x))
        throw std::runtime_error(path + ": " + model + " has " + key + " = " + value + ", not a number");
      int index = bsim4::find_parameter(key);
      if (index >= 0) {
        values[index] = x;
        continue;
      }
      bool known = false;
      if (key == "level") {
        known = true;
        if (x != 54.0) throw std::runtime_error(path + ": " + model + " is not level 54");
      } else if (key == "version") {
        known = true;
        if (x != 4.5) throw std::runtime_error(path + ": " + model + " is not version 4.5");
      }
      for (const auto& s : bsim4::fixed_selectors()) {
        if (key == s.name) {
          known = true;
          if (static_cast<int>(x) != s.value)
            throw std::runtime_error(path + ": " + model + " has " + key + " other than " + std::to_string(s.value));
        }
      }
      if (!known) throw std::runtime_error(path + ": " + model + " has " + key + ", which the model does not read");
    }
    return values;
  }
  throw std::runtime_error(path + ": no model " + model);
}

// Instance of the cells' fixed geometry at length l (m), as the card's subcircuit passes it
inline bsim4::Instance cell_instance(bsim4::Kind kind, double l, double delvto = 0.0) {
  bsim4::Instance in;
  in.l = l;
  const bool nfet = kind == bsim4::Kind::nfet;
  in.w = nfet ? 0.65e-6 : 1.00e-6;
  in.ad = in.as = nfet ? 0.1885e-12 : 0.29e-12;
  in.pd = in.ps = nfet ? 1.88e-6 : 2.58e-6;
  in.nrd = in.nrs = 1.0;
  in.delvto = delvto;
  return in;
}

namespace reference_detail {

// Column order of every wrdata file after its scale column
inline const std::vector<std::string>& vectors() {
  static const std::vector<std::string> list = {
      "v(d)",        "v(g)",        "v(s)",         "v(b)",         "i(vd)",        "i(vg)",      "i(vs)",
      "i(vb)",       "@m1[vds]",    "@m1[vgs]",     "@m1[vbs]",     "@m1[id]",      "@m1[ibd]",   "@m1[ibs]",
      "@m1[isub]",   "@m1[igidl]",  "@m1[igisl]",   "@m1[qg]",      "@m1[qb]",      "@m1[qd]",    "@m1[qs]",
      "@m1[qinv]",   "@m1[vth]",    "@m1[vdsat]",   "@m1[vgsteff]", "@m1[vdseff]",  "@m1[capbd]", "@m1[capbs]",
      "@m1[cgdo]",   "@m1[cgso]",   "@m1[cgbo]"};
  return list;
}

inline std::string joined_vectors() {
  std::string text;
  for (const auto& v : vectors()) text += " " + v;
  return text;
}

inline std::string number(double x) { return fmt::format("{:.17g}", x); }

inline std::string deck_head(const ReferenceDevice& device) {
  const auto& in = device.instance;
  std::string deck = "* luprox bsim4v5 reference of " + device.model + "\n";
  if (!device.card_file.empty()) {
    deck += ".include \"" + device.card_file + "\"\n";
  } else {
    deck += device.card + "\n";
  }
  deck += fmt::format("m1 d g s b {} l={} w={} ad={} as={} pd={} ps={} nrd={} nrs={} delvto={}\n", device.model,
                      number(in.l), number(in.w), number(in.ad), number(in.as), number(in.pd), number(in.ps),
                      number(in.nrd), number(in.nrs), number(in.delvto));
  deck += "vd d 0 dc 0\nvg g 0 dc 0\nvs s 0 dc 0\nvb b 0 dc 0\n";
  deck += ".options reltol=1e-9 vntol=1e-12 abstol=1e-18\n";
  deck += ".control\nset wr_singlescale\n";
  deck += "save all" + joined_vectors() + "\n";
  return deck;
}

inline ReferencePoint read_row(const std::vector<double>& row, double temp_c) {
  ReferencePoint p;
  p.temp_c = temp_c;
  std::size_t k = 1;  // after the scale column
  double* fields[] = {&p.vd,    &p.vg,    &p.vs,      &p.vb,     &p.i_vd,  &p.i_vg,  &p.i_vs,    &p.i_vb,
                      &p.vds,   &p.vgs,   &p.vbs,     &p.id,     &p.ibd,   &p.ibs,   &p.isub,    &p.igidl,
                      &p.igisl, &p.qg,    &p.qb,      &p.qd,     &p.qs,    &p.qinv,  &p.vth,     &p.vdsat,
                      &p.vgsteff, &p.vdseff, &p.capbd, &p.capbs, &p.cgdo,  &p.cgso,  &p.cgbo};
  for (double* f : fields) *f = row.at(k++);
  return p;
}

inline std::vector<ReferencePoint> run(const std::string& run_name, const std::string& deck,
                                       const std::vector<std::pair<std::string, double>>& files) {
  std::string folder = spice::prepare_run_folder(run_name);
  std::vector<std::string> names;
  for (const auto& f : files) names.push_back(f.first);
  spice::Files out = spice::run_deck(folder, deck, names);
  std::vector<ReferencePoint> points;
  const std::size_t columns = vectors().size() + 1;
  for (const auto& [name, temp] : files) {
    for (const auto& row : spice::read_wrdata(out.at(name), columns, folder + "/" + name)) {
      points.push_back(read_row(row, temp));
    }
  }
  return points;
}

}  // namespace reference_detail

// Every sweep at every temperature, in that order
inline std::vector<ReferencePoint> run_reference_sweeps(const ReferenceDevice& device, const std::vector<double>& temps_c,
                                                        const std::vector<ReferenceSweep>& sweeps,
                                                        const std::string& run_name) {
  using reference_detail::number;
  std::string deck = reference_detail::deck_head(device);
  std::vector<std::pair<std::string, double>> files;
  for (std::size_t t = 0; t < temps_c.size(); ++t) {
    deck += "option temp=" + number(temps_c[t]) + "\n";
    for (std::size_t s = 0; s < sweeps.size(); ++s) {
      const auto& sw = sweeps[s];
      std::string file = fmt::format("ref_t{}_s{}.txt", t, s);
      deck += "alter vs dc = " + number(sw.vs) + "\n";
      deck += "alter vb dc = " + number(sw.vb) + "\n";
      deck += fmt::format("dc vd {} {} {} vg {} {} {}\n", number(sw.vd_start), number(sw.vd_stop), number(sw.vd_step),
                          number(sw.vg_start), number(sw.vg_stop), number(sw.vg_step));
      deck += "wrdata " + file + reference_detail::joined_vectors() + "\n";
      deck += "destroy all\n";
      files.emplace_back(file, temps_c[t]);
    }
  }
  deck += ".endc\n.end\n";
  return reference_detail::run(run_name, deck, files);
}

// One op per bias at every temperature, in that order
inline std::vector<ReferencePoint> run_reference_points(const ReferenceDevice& device, const std::vector<double>& temps_c,
                                                        const std::vector<ReferenceBias>& biases,
                                                        const std::string& run_name) {
  using reference_detail::number;
  std::string deck = reference_detail::deck_head(device);
  deck += "set appendwrite\n";
  std::vector<std::pair<std::string, double>> files;
  for (std::size_t t = 0; t < temps_c.size(); ++t) {
    std::string file = fmt::format("ref_t{}.txt", t);
    deck += "option temp=" + number(temps_c[t]) + "\n";
    for (const auto& b : biases) {
      deck += "alter vd dc = " + number(b.vd) + "\nalter vg dc = " + number(b.vg) + "\nalter vs dc = " +
              number(b.vs) + "\nalter vb dc = " + number(b.vb) + "\nop\n";
      deck += "wrdata " + file + reference_detail::joined_vectors() + "\ndestroy all\n";
    }
    files.emplace_back(file, temps_c[t]);
  }
  deck += ".endc\n.end\n";
  return reference_detail::run(run_name, deck, files);
}

// Relative error against a reference, with a floor under the reference's magnitude
inline double relative_error(double value, double reference, double floor) {
  if (!std::isfinite(value) || !std::isfinite(reference)) return INFINITY;
  return std::abs(value - reference) / std::max(std::abs(reference), floor);
}

// Worst error of one quantity and where it was
struct WorstError {
  double error = -1.0;
  std::string where;

  void take(double candidate, const std::string& place) {
    if (candidate > error) {
      error = candidate;
      where = place;
    }
  }
};

// Listed misses, one "key | relative error" a line; # starts a comment line
inline std::map<std::string, double> read_miss_list(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot open the miss list " + path);
  std::map<std::string, double> listed;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (line.empty() || line[0] == '#') continue;
    auto bar = line.rfind('|');
    std::string key = bar == std::string::npos ? "" : line.substr(0, bar);
    while (!key.empty() && key.back() == ' ') key.pop_back();
    char* end = nullptr;
    std::string number_text = bar == std::string::npos ? "" : line.substr(bar + 1);
    double error = std::strtod(number_text.c_str(), &end);
    const char* rest = end;
    bool rest_blank = std::all_of(rest, number_text.c_str() + number_text.size(),
                                  [](unsigned char c) { return std::isspace(c) != 0; });
    if (key.empty() || end == number_text.c_str() || !rest_blank || !(error > 0.0))
      throw std::runtime_error(fmt::format("{} line {}: expected 'key | error', found '{}'", path, number, line));
    if (!listed.emplace(key, error).second)
      throw std::runtime_error(fmt::format("{} line {}: {} is listed twice", path, number, key));
  }
  return listed;
}

// Measured misses against the listed ones
struct MissJudgement {
  std::vector<std::pair<std::string, double>> unlisted;    // misses not in the list
  std::vector<std::string> no_longer_missing;              // listed, but agreeing now
  std::vector<std::tuple<std::string, double, double>> listed;  // key, measured, listed error
};

inline MissJudgement judge_misses(const std::vector<std::pair<std::string, double>>& measured,
                                  const std::map<std::string, double>& listed) {
  MissJudgement judgement;
  std::map<std::string, double> seen;
  for (const auto& [key, error] : measured) {
    seen[key] = error;
    auto it = listed.find(key);
    if (it == listed.end()) {
      judgement.unlisted.emplace_back(key, error);
    } else {
      judgement.listed.emplace_back(key, error, it->second);
    }
  }
  for (const auto& [key, error] : listed) {
    if (!seen.count(key)) judgement.no_longer_missing.push_back(key);
  }
  return judgement;
}

}  // namespace luprox::test
