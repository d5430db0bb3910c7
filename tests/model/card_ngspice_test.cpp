// Written model cards in ngspice
#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <map>
#include <string>
#include <tuple>
#include <vector>

#include <ceres/jet.h>
#include <fmt/core.h>
#include <gtest/gtest.h>

#include "model/bsim4.hpp"
#include "model/card.hpp"
#include "ngspice_reference.hpp"
#include "spice/ngspice.hpp"
#include "spice/wrdata.hpp"

namespace luprox::bsim4 {
namespace {

namespace fs = std::filesystem;

void step(const std::string& text) {
  fmt::print("  step: {}\n", text);
  std::fflush(stdout);
}

std::string card_path(const std::string& name) {
  return std::string(LUPROX_SOURCE_DIR) + "/tests/cases/cards/" + name;
}

// A fresh work root for the running test, so no run of another test is read
std::string fresh_root() {
  const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
  fs::path root = fs::path(LUPROX_SOURCE_DIR) / "build" / "tests" / "model" /
                  (std::string(info->test_suite_name()) + "." + info->name());
  fs::remove_all(root);
  fs::create_directories(root);
  spice::set_work_root(root.string());
  return root.string();
}

std::string trim_copy(const std::string& text) {
  const std::size_t begin = text.find_first_not_of(" \t\r\n");
  if (begin == std::string::npos) return "";
  return text.substr(begin, text.find_last_not_of(" \t\r\n") - begin + 1);
}

// Fail on a model line that ngspice drops with a warning
void expect_every_name_known(const std::string& log) {
  std::size_t at = log.find("unrecognized parameter");
  EXPECT_EQ(at, std::string::npos) << log.substr(at == std::string::npos ? 0 : at, 300);
}

TEST(CardInNgspice, CellInstanceLinesGiveMicrometres) {
  std::string root = fresh_root();
  Card card = read_card(card_path("good_hand.spice"));
  std::string path = root + "/luprox_good_hand.spice";
  write_card(card, path, "card_ngspice_test");
  step("wrote " + path);

  // Run the cell netlists' instance lines at 85 C
  std::string deck = fmt::format(
      "* written card with cell-style instance lines\n"
      ".include {}\n"
      ".temp 85\n"
      "X1 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.18 ad=0.1885 as=0.1885 pd=1.88 ps=1.88\n"
      "XP0 dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
      "vdd vdd 0 1.8\nvdn dn 0 0.9\nvgn gn 0 1.2\nvdp dp 0 0.9\nvgp gp 0 0.6\n"
      ".control\nset wr_singlescale\nop\n"
      "let n_l = @m.x1.msky130_fd_pr__nfet_01v8[l]\n"
      "let n_w = @m.x1.msky130_fd_pr__nfet_01v8[w]\n"
      "let n_ad = @m.x1.msky130_fd_pr__nfet_01v8[ad]\n"
      "let n_ps = @m.x1.msky130_fd_pr__nfet_01v8[ps]\n"
      "let n_id = @m.x1.msky130_fd_pr__nfet_01v8[id]\n"
      "let n_tnom = @x1:luprox_nfet_01v8.1[tnom]\n"
      "let p_l = @m.xp0.msky130_fd_pr__pfet_01v8[l]\n"
      "let p_w = @m.xp0.msky130_fd_pr__pfet_01v8[w]\n"
      "let p_as = @m.xp0.msky130_fd_pr__pfet_01v8[as]\n"
      "let p_pd = @m.xp0.msky130_fd_pr__pfet_01v8[pd]\n"
      "let p_tnom = @xp0:luprox_pfet_01v8.1[tnom]\n"
      "wrdata card.txt n_l n_w n_ad n_ps n_id n_tnom p_l p_w p_as p_pd p_tnom\n"
      ".endc\n.end\n",
      path);
  step("run ngspice");
  spice::Files files = spice::run_deck(spice::prepare_run_folder("card"), deck, {"card.txt"});
  expect_every_name_known(files.at("ngspice.log"));
  auto rows = spice::read_wrdata(files.at("card.txt"), 12, "card.txt");
  ASSERT_EQ(rows.size(), 1u);
  const std::vector<double>& row = rows[0];

  struct Reading {
    const char* what;
    double value, expected;
  };
  const double tnom_kelvin = card.models[0].values[P::tnom] + 273.15;
  const Reading readings[] = {
      {"nfet L, m", row[1], 0.18e-6},       {"nfet W, m", row[2], 0.65e-6},
      {"nfet AD, m^2", row[3], 0.1885e-12}, {"nfet PS, m", row[4], 1.88e-6},
      {"nfet tnom, K", row[6], tnom_kelvin}, {"pfet L, m", row[7], 0.18e-6},
      {"pfet W, m", row[8], 1.00e-6},       {"pfet AS, m^2", row[9], 0.29e-12},
      {"pfet PD, m", row[10], 2.58e-6},     {"pfet tnom, K", row[11], tnom_kelvin},
  };
  for (const Reading& reading : readings) {
    step(fmt::format("{}: {:.16e}, expected {:.16e}", reading.what, reading.value, reading.expected));
    EXPECT_NEAR(reading.value, reading.expected, 1e-12 * reading.expected) << reading.what;
  }
  step(fmt::format("nfet drain current {:.6e} A", row[5]));
}

TEST(CardInNgspice, EveryWrittenNameIsAModelParameter) {
  std::string root = fresh_root();

  // Give every parameter a value within its bounds; no analysis runs, so only the names count
  Card card = read_card(card_path("good_hand.spice"));
  for (CardModel& model : card.models) {
    for (std::size_t i = 0; i < model.values.size(); ++i) {
      const Bound& limits = bound(parameter_table()[i], model.kind);
      if (std::isnan(model.values[i])) model.values[i] = 0.5 * (limits.low + limits.high);
    }
  }
  std::string path = root + "/every_name.spice";
  write_card(card, path, "card_ngspice_test");

  // Load the card and quit, since an analysis would run the model checks on these values
  auto load = [&](const std::string& card_file, const std::string& folder) {
    std::string deck = fmt::format(
        "* every parameter name of a written card\n"
        ".include {}\n"
        "X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.18 ad=0.1885 as=0.1885 pd=1.88 ps=1.88\n"
        "X2 d g 0 0 sky130_fd_pr__pfet_01v8 w=1.00 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        "vd d 0 0.9\nvg g 0 0.9\n"
        ".control\necho loaded > loaded.txt\nquit 0\n.endc\n.end\n",
        card_file);
    return spice::run_deck(spice::prepare_run_folder(folder), deck, {"loaded.txt"}).at("ngspice.log");
  };

  step("a card with a made-up name must draw the warning");
  std::string marked = card_text(card, "card_ngspice_test");
  marked.insert(marked.find("\n+ tnom=") + 1, "+ vthx=0.5\n");
  std::string marked_path = root + "/made_up_name.spice";
  {
    std::ofstream out(marked_path, std::ios::binary);
    out << marked;
    ASSERT_TRUE(out) << "cannot write " << marked_path;
  }
  std::string marked_log = load(marked_path, "made_up");
  EXPECT_NE(marked_log.find("unrecognized parameter (vthx)"), std::string::npos) << marked_log;

  step(fmt::format("load a card that gives all {} parameters of each type", parameter_table().size()));
  expect_every_name_known(load(path, "names"));
}

// Card text with every device line's width guard taken out, and with the bins too when unbinned
std::string without_guard(std::string text, bool unbinned) {
  for (std::size_t at; (at = text.find("w={nf == 1")) != std::string::npos;)
    text.replace(at, text.find("? w : 0}", at) + 8 - at, "w={w}");
  if (!unbinned) return text;
  for (std::size_t at; (at = text.find("\n+ lmin=")) != std::string::npos;) text.erase(at, text.find('\n', at + 1) - at);
  for (const char* name : {"luprox_nfet_01v8", "luprox_pfet_01v8"})
    for (std::size_t at; (at = text.find(std::string(name) + ".1 ")) != std::string::npos;)
      text.erase(at + std::strlen(name), 2);
  return text;
}

TEST(CardInNgspice, OnlyTheCardGeometryRuns) {
  std::string root = fresh_root();
  const Card card = read_card(card_path("good_hand.spice"));
  const std::string path = root + "/luprox_good_hand.spice";
  write_card(card, path, "card_ngspice_test");
  const std::string text = card_text(card, "card_ngspice_test");
  step(fmt::format("wrote {} at L {} um", path, card.l_um));

  // Write the same card with only the bins, and in the form it had before it was binned
  const std::string bins_only = root + "/bins_only.spice", unbinned = root + "/unbinned.spice";
  for (const auto& [file, form] : {std::pair{bins_only, false}, std::pair{unbinned, true}}) {
    std::ofstream out(file, std::ios::binary);
    out << without_guard(text, form);
    ASSERT_TRUE(out) << "cannot write " << file;
  }

  // One device at one bias; throws when ngspice finds no model for it
  int runs = 0;
  auto drain_current = [&](const std::string& card_file, Kind kind, const std::string& geometry) {
    const bool n = kind == Kind::nfet;
    std::string deck = fmt::format(
        "* one device on the card\n"
        ".include \"{}\"\n"
        "X1 d g 0 0 {} {} ad={} as={} pd={} ps={}\n"
        "vd d 0 {}\nvg g 0 {}\n"
        ".control\nset wr_singlescale\nset numdgt=17\nop\nwrdata id.txt @m.x1.m{}[id]\n.endc\n.end\n",
        card_file, device_name(kind), geometry, n ? 0.1885 : 0.29, n ? 0.1885 : 0.29, n ? 1.88 : 2.58, n ? 1.88 : 2.58,
        n ? 0.9 : -0.9, n ? 1.2 : -1.2, device_name(kind));
    return spice::run_deck(spice::prepare_run_folder(fmt::format("geometry_{}", runs++)), deck, {"id.txt"}).at("id.txt");
  };

  struct Case {
    Kind kind;
    std::string geometry;
    bool runs;
    const char* what;
  };
  const std::vector<Case> cases = {
      {Kind::nfet, "w=0.65 l=0.18", true, "the card's geometry"},
      {Kind::nfet, "w=0.65 l=0.18 nf=1", true, "one finger, written out"},
      {Kind::nfet, "w=0.65 l=0.1804", true, "L 0.4 nm long"},
      {Kind::nfet, "w=0.65 l=0.1796", true, "L 0.4 nm short"},
      {Kind::nfet, "w=0.6504 l=0.18", true, "W 0.4 nm wide"},
      {Kind::nfet, "w=0.65 l=0.1806", false, "L 0.6 nm long"},
      {Kind::nfet, "w=0.65 l=0.1794", false, "L 0.6 nm short"},
      {Kind::nfet, "w=0.65 l=0.181", false, "L of the next nanometre"},
      {Kind::nfet, "w=0.65 l=0.21", false, "L of another corner"},
      {Kind::nfet, "w=0.6506 l=0.18", false, "W 0.6 nm wide"},
      {Kind::nfet, "w=0.42 l=0.18", false, "another W"},
      {Kind::nfet, "w=0.42 l=0.5", false, "another W and L"},
      {Kind::nfet, "w=0.65 l=0.18 nf=2", false, "two fingers"},
      {Kind::nfet, "w=0.325 l=0.18 nf=2", false, "two fingers of half the width"},
      {Kind::pfet, "w=1.00 l=0.18", true, "the card's geometry"},
      {Kind::pfet, "w=0.65 l=0.18", false, "the nfet's W"},
      {Kind::pfet, "w=1.00 l=0.15", false, "L of another corner"},
      {Kind::pfet, "w=1.00 l=0.18 nf=2", false, "two fingers"},
  };

  // Run each geometry; a refused one must fail in the model selection and nowhere else
  int refused = 0, wrong = 0;
  for (const Case& item : cases) {
    const std::string label = fmt::format("{} {} ({})", item.kind == Kind::nfet ? "nfet" : "pfet", item.geometry, item.what);
    try {
      const std::string current = drain_current(path, item.kind, item.geometry);
      step(fmt::format("{}: runs, {}", label, trim_copy(current)));
      if (!item.runs) {
        ++wrong;
        ADD_FAILURE() << label << " runs on a card made for another geometry";
      }
    } catch (const std::runtime_error& error) {
      const bool selection = std::string(error.what()).find("could not find a valid modelname") != std::string::npos;
      step(fmt::format("{}: ngspice stops{}", label, selection ? ", no model for this geometry" : ""));
      if (item.runs || !selection) {
        ++wrong;
        ADD_FAILURE() << label << ": " << error.what();
      }
      ++refused;
    }
  }
  step(fmt::format("{} geometries, {} refused by ngspice, {} wrong", cases.size(), refused, wrong));

  step("the card's geometry gives the currents of the card before it was binned, to the last digit");
  for (const auto& [kind, geometry] : {std::pair{Kind::nfet, "w=0.65 l=0.18"}, std::pair{Kind::pfet, "w=1.00 l=0.18"}}) {
    const std::string binned = drain_current(path, kind, geometry), plain = drain_current(unbinned, kind, geometry);
    step(fmt::format("{}: {} against {}", device_name(kind), trim_copy(binned), trim_copy(plain)));
    EXPECT_EQ(binned, plain) << device_name(kind);
  }

  step("the bins alone, without the width guard, still refuse another L and W");
  for (const char* geometry : {"w=0.65 l=0.21", "w=0.42 l=0.18"})
    EXPECT_THROW(drain_current(bins_only, Kind::nfet, geometry), std::runtime_error) << geometry;

  // Show the bin tolerance of this ngspice, which the width guard is there for
  try {
    drain_current(bins_only, Kind::nfet, "w=0.65 l=0.181");
    step("the bins alone run L 0.181 um on this ngspice, which admits up to 1 nm outside a bin");
  } catch (const std::runtime_error&) {
    step("the bins alone refuse L 0.181 um on this ngspice");
  }
}

// One device of the comparison deck, as a cell netlist places it
struct CellDevice {
  Kind kind;
  std::string instance;  // X1
  std::string suffix;    // of its nodes and sources
  double w_um, l_um, area_um2, perimeter_um;
};

std::string cell_line(const CellDevice& device) {
  const std::string& n = device.suffix;
  return fmt::format("{} d{} g{} s{} b{} {} w={:.2f} l={:.2f} ad={} as={} pd={} ps={}\n", device.instance, n, n, n, n,
                     device_name(device.kind), device.w_um, device.l_um, device.area_um2, device.area_um2,
                     device.perimeter_um, device.perimeter_um);
}

// The reference harness's columns, moved from its m1 to the device inside the subcircuit
std::string cell_vectors(const CellDevice& device) {
  std::string path = fmt::format("m.{}.m{}", device.instance, device_name(device.kind));
  std::transform(path.begin(), path.end(), path.begin(), [](unsigned char c) { return std::tolower(c); });
  std::string text;
  for (std::string vector : test::reference_detail::vectors()) {
    if (vector.rfind("@m1[", 0) == 0) {
      vector = "@" + path + vector.substr(3);
    } else {
      vector.insert(vector.size() - 1, device.suffix);
    }
    text += " " + vector;
  }
  return text;
}

bsim4::Instance cell_instance(const CellDevice& device) {
  Instance instance;
  instance.l = device.l_um * 1e-6;
  instance.w = device.w_um * 1e-6;
  instance.ad = instance.as = device.area_um2 * 1e-12;
  instance.pd = instance.ps = device.perimeter_um * 1e-6;
  instance.nrd = instance.nrs = 1.0;
  return instance;
}

TEST(CardInNgspice, CppOnTheCardReadBackMatchesNgspice) {
  std::string root = fresh_root();

  // Take hand card B and give the free parameters it leaves to bsim4v5 hand values
  const std::string hand = card_path("hand_b.spice");
  Card card;
  card.name = "luprox_hand_b";
  card.point = "hand card B at l=0.15 um";
  card.l_um = 0.15;
  for (auto [kind, model] : {std::pair{Kind::nfet, "hand_b_n"}, std::pair{Kind::pfet, "hand_b_p"}}) {
    CardModel entry;
    Kind read_kind = kind;
    entry.values = test::read_card_model(hand, model, read_kind);
    ASSERT_EQ(read_kind, kind) << model;
    entry.kind = kind;
    entry.device = device_name(kind);
    entry.model_name = kind == Kind::nfet ? "luprox_nfet_01v8" : "luprox_pfet_01v8";
    const std::map<int, double> filled = {{P::cf, 1.05e-10}, {P::dlc, 1.6e-8}, {P::cgso, 2.3e-10},
                                          {P::cgdo, 2.3e-10}, {P::cjswgs, 2.6e-10}, {P::mjswgs, 0.5},
                                          {P::pbswgs, 0.9}, {P::k1, 0.54}, {P::k2, -0.02},
                                          {P::dwc, 0.0},     {P::cgbo, 0.0}};
    for (int index : free_parameters(kind)) {
      if (!std::isnan(entry.values[index])) continue;
      // A free parameter the hand card leaves out takes the default that ngspice would use
      const double fallback = default_value(parameter_table()[index], kind);
      if (!std::isnan(fallback)) {
        entry.values[index] = fallback;
        continue;
      }
      auto value = filled.find(index);
      ASSERT_NE(value, filled.end()) << model << " leaves free " << parameter_table()[index].name << " unset";
      entry.values[index] = value->second;
      step(fmt::format("{}: {} not on the hand card, set to {:g}", model, parameter_table()[index].name, value->second));
    }
    step(fmt::format("{}: tnom {:g} degC", model, entry.values[P::tnom]));
    ASSERT_NE(entry.values[P::tnom], 27.0);
    card.models.push_back(entry);
  }

  // Write the card and read it back for the C++
  const std::string path = root + "/luprox_hand_b.spice";
  write_card(card, path, "card_ngspice_test");
  const Card back = read_card(path);
  step("wrote and read back " + path);

  const std::vector<CellDevice> devices = {
      {Kind::nfet, "X1", "n", 0.65, 0.15, 0.1885, 1.88},
      {Kind::pfet, "XP0", "p", 1.00, 0.15, 0.29, 2.58},
  };
  const std::vector<double> temps = {-40.0, 125.0};

  // Biases as magnitudes: a grid, then Vds < 0, forward body bias and accumulation
  struct Magnitudes {
    double vd, vg, vb;
  };
  std::vector<Magnitudes> biases;
  for (double vb : {0.0, -0.9})
    for (double vg : {0.0, 0.45, 0.9, 1.8})
      for (double vd : {0.0, 0.05, 0.9, 1.8}) biases.push_back({vd, vg, vb});
  biases.push_back({-0.2, 1.2, 0.0});
  biases.push_back({-0.05, 0.9, -0.9});
  biases.push_back({0.9, 0.9, 0.3});
  biases.push_back({0.05, 1.8, 0.3});
  biases.push_back({0.9, -0.5, 0.0});
  biases.push_back({0.0, -0.5, 0.3});

  // Write the deck: the card, the cell lines, one op per bias and temperature
  std::string deck = "* luprox card through cell-style instance lines\n.include \"" + path + "\"\n";
  for (const CellDevice& device : devices) {
    deck += cell_line(device);
    for (const char* pin : {"d", "g", "s", "b"})
      deck += fmt::format("v{0}{1} {0}{1} 0 dc 0\n", pin, device.suffix);
  }
  deck += ".options reltol=1e-9 vntol=1e-12 abstol=1e-18\n.control\nset wr_singlescale\nset appendwrite\nsave all";
  for (const CellDevice& device : devices) deck += cell_vectors(device);
  deck += "\n";
  std::vector<std::pair<std::string, double>> files;
  for (std::size_t t = 0; t < temps.size(); ++t) {
    deck += fmt::format("option temp={}\n", temps[t]);
    for (const Magnitudes& bias : biases) {
      for (const CellDevice& device : devices) {
        const double sign = device.kind == Kind::nfet ? 1.0 : -1.0;
        deck += fmt::format("alter vd{0} dc = {1}\nalter vg{0} dc = {2}\nalter vs{0} dc = 0\nalter vb{0} dc = {3}\n",
                            device.suffix, sign * bias.vd, sign * bias.vg, sign * bias.vb);
      }
      deck += "op\n";
      for (const CellDevice& device : devices)
        deck += fmt::format("wrdata card_{}_t{}.txt{}\n", device.suffix, t, cell_vectors(device));
      deck += "destroy all\n";
    }
    for (const CellDevice& device : devices) files.emplace_back(fmt::format("card_{}_t{}.txt", device.suffix, t), temps[t]);
  }
  deck += ".endc\n.end\n";

  step(fmt::format("run ngspice: {} biases, {} types, {} temperatures", biases.size(), devices.size(), temps.size()));
  std::vector<test::ReferencePoint> points = test::reference_detail::run("card_compare", deck, files);
  ASSERT_EQ(points.size(), biases.size() * files.size());

  // Compare each bias at ngspice's own inner voltages
  struct Worst {
    double error = 0.0;
    std::string where;
  };
  const std::vector<std::pair<std::string, double>> floors = {
      {"id", 1e-15},   {"is", 1e-15},    {"ib", 1e-15},    {"qg", 1e-21},   {"qd", 1e-21},   {"qs", 1e-21},
      {"qb", 1e-21},   {"qg_i", 1e-21},  {"qd_i", 1e-21},  {"qs_i", 1e-21}, {"qb_i", 1e-21}, {"capbd", 1e-21},
      {"capbs", 1e-21}, {"cgdo", 1e-21}, {"cgso", 1e-21},  {"cgbo", 1e-21},
  };
  std::map<std::string, std::map<std::string, Worst>> worst;
  std::vector<std::string> misses;
  int compared = 0;
  std::vector<double> nfet_id;  // ngspice's, at the first temperature
  using Jet = ceres::Jet<double, 1>;

  for (std::size_t f = 0; f < files.size(); ++f) {
    const CellDevice& device = devices[f % devices.size()];
    const double temp = files[f].second;
    const double sign = device.kind == Kind::nfet ? 1.0 : -1.0;
    const std::string type = device.kind == Kind::nfet ? "nfet" : "pfet";
    const Device<double> cpp = prepare(device.kind, find_model(back, device.kind).values.data(), cell_instance(device), temp);

    for (std::size_t b = 0; b < biases.size(); ++b) {
      const test::ReferencePoint& p = points[f * biases.size() + b];
      Bias<double> bias{sign * p.vds, sign * p.vgs, 0.0, sign * p.vbs};
      detail::Parts<double> parts = detail::evaluate_parts(cpp, bias);
      Result<double> mine = detail::assemble(parts, cpp.type);

      // Put ngspice's reported currents and intrinsic charges in place of the C++ ones; ngspice
      // prints no overlap or junction charge, so those enter through their capacitances below
      detail::Parts<double> reported = parts;
      reported.mode = p.vds >= 0.0 ? 1 : -1;
      reported.cd = p.id, reported.cbd = p.ibd, reported.cbs = p.ibs, reported.csub = p.isub;
      reported.igidl = p.igidl, reported.igisl = p.igisl;
      reported.qgate = p.qg, reported.qbulk = p.qb, reported.qdrn = p.qd, reported.qsrc = p.qs;
      Result<double> theirs = detail::assemble(reported, cpp.type);
      EXPECT_EQ(parts.mode, reported.mode) << "source and drain exchanged on one side only";
      if (f == 0) nfet_id.push_back(theirs.id);

      const double capbd = detail::drain_junction_charge(cpp, Jet(p.vbs - p.vds, 0)).v[0];
      const double capbs = detail::source_junction_charge(cpp, Jet(p.vbs, 0)).v[0];
      const double cgdo = detail::drain_overlap_charge(cpp, Jet(p.vgs - p.vds, 0)).v[0];
      const double cgso = detail::source_overlap_charge(cpp, Jet(p.vgs, 0)).v[0];

      const std::vector<std::tuple<std::string, double, double>> pairs = {
          {"id", mine.id, theirs.id},          {"is", mine.is, theirs.is},         {"ib", mine.ib, theirs.ib},
          {"qg", mine.qg, theirs.qg},          {"qd", mine.qd, theirs.qd},         {"qs", mine.qs, theirs.qs},
          {"qb", mine.qb, theirs.qb},          {"qg_i", parts.qgate, p.qg},        {"qd_i", parts.qdrn, p.qd},
          {"qs_i", parts.qsrc, p.qs},          {"qb_i", parts.qbulk, p.qb},        {"capbd", capbd, p.capbd},
          {"capbs", capbs, p.capbs},           {"cgdo", cgdo, p.cgdo},             {"cgso", cgso, p.cgso},
          {"cgbo", cpp.cgbo, p.cgbo},
      };
      for (const auto& [name, value, reference] : pairs) {
        double floor = std::find_if(floors.begin(), floors.end(), [&](const auto& x) { return x.first == name; })->second;
        double error = std::abs(value - reference) / std::max(std::abs(reference), floor);
        if (!std::isfinite(value)) error = INFINITY;
        std::string where = fmt::format("{} T={:g} vd={:+.2f} vg={:+.2f} vb={:+.2f} {}: C++ {:.10e} ngspice {:.10e}", type,
                                        temp, p.vd, p.vg, p.vb, name, value, reference);
        Worst& entry = worst[type][name];
        if (error >= entry.error) entry = {error, where};
        if (error > 1e-6) misses.push_back(fmt::format("{} | {:.3e}", where, error));
        ++compared;
      }
    }
  }

  // Report the worst of each quantity and every miss
  step(fmt::format("{} values compared against ngspice {}", compared, spice::ngspice_version()));
  for (const auto& [type, table] : worst) {
    for (const auto& [name, floor] : floors) {
      auto entry = table.find(name);
      if (entry != table.end()) step(fmt::format("worst {:.3e} at {}", entry->second.error, entry->second.where));
    }
  }
  for (const std::string& miss : misses) ADD_FAILURE() << "miss: " << miss;
  step(fmt::format("{} misses", misses.size()));

  // Show that the comparison sees the length unit and tnom: the C++ with L, W and the
  // diffusion in metres as written, and with the 27 degC that a card without tnom runs at
  const CellDevice& nfet = devices[0];
  std::vector<double> values = find_model(back, Kind::nfet).values;
  Instance unscaled = cell_instance(nfet);
  unscaled.l *= 1e6, unscaled.w *= 1e6, unscaled.ad *= 1e12, unscaled.as *= 1e12, unscaled.pd *= 1e6, unscaled.ps *= 1e6;
  std::vector<double> at_27 = values;
  at_27[P::tnom] = 27.0;
  const std::vector<std::pair<std::string, Device<double>>> controls = {
      {"L in metres", prepare(Kind::nfet, values.data(), unscaled, temps[0])},
      {"tnom 27 degC", prepare(Kind::nfet, at_27.data(), cell_instance(nfet), temps[0])},
  };
  for (const auto& [what, device] : controls) {
    double largest = 0.0;
    for (std::size_t b = 0; b < biases.size(); ++b) {
      const test::ReferencePoint& p = points[b];
      Result<double> wrong = evaluate(device, Bias<double>{p.vds, p.vgs, 0.0, p.vbs});
      largest = std::max(largest, std::abs(wrong.id - nfet_id[b]) / std::max(std::abs(nfet_id[b]), 1e-15));
    }
    step(fmt::format("control, {}: largest drain current error {:.3e}", what, largest));
    EXPECT_GT(largest, 1e-3) << what;
  }
}

}  // namespace
}  // namespace luprox::bsim4
