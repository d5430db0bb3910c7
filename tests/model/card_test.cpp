// Model card writer and reader
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/core.h>
#include <gtest/gtest.h>

#include "model/card.hpp"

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

std::string scratch_path(const std::string& name) {
  fs::path folder = fs::path(LUPROX_SOURCE_DIR) / "build" / "tests" / "model" / "card";
  fs::create_directories(folder);
  return (folder / name).string();
}

std::string slurp(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot open " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void spill(const std::string& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + path);
}

// Expect body to throw with every part in its message
template <class Body>
void expect_failure(Body body, const std::vector<std::string>& parts) {
  try {
    body();
  } catch (const std::runtime_error& error) {
    step(std::string("refused as expected: ") + error.what());
    for (const std::string& part : parts)
      EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << "no '" << part << "' in: " << error.what();
    return;
  }
  std::string named;
  for (const std::string& part : parts) named += " '" + part + "'";
  ADD_FAILURE() << "no failure, expected one naming" << named;
}

void expect_refused(const std::string& path, int line, const std::string& subject, const std::string& reason = "") {
  std::vector<std::string> parts = {path, subject};
  if (!reason.empty()) parts.push_back(reason);
  if (line > 0) parts.push_back(fmt::format(":{}: ", line));
  expect_failure([&] { read_card(path); }, parts);
}

// Same doubles, NaN where NaN, bit for bit
bool identical(double a, double b) { return std::memcmp(&a, &b, sizeof a) == 0; }

// Hand values: the defaults, every free one without a default given one, nothing from a fit
CardModel hand_model(Kind kind) {
  CardModel model;
  model.kind = kind;
  model.device = device_name(kind);
  model.model_name = kind == Kind::nfet ? "luprox_nfet_01v8" : "luprox_pfet_01v8";
  model.values = default_values(kind);
  const double sign = kind == Kind::nfet ? 1.0 : -1.0;
  model.values[P::tnom] = 30.0;
  model.values[P::vth0] = 0.47 * sign;
  model.values[P::k1] = 0.55;
  model.values[P::k2] = -0.02;
  model.values[P::dsub] = 0.5;
  model.values[P::dlc] = 1.3e-8;
  model.values[P::cgso] = 2.4e-10;
  model.values[P::cgdo] = 2.4e-10;
  model.values[P::cf] = 1.0e-10;
  model.values[P::cjswgs] = 3.0e-10;
  model.values[P::mjswgs] = 0.4;
  model.values[P::pbswgs] = 0.85;
  model.values[P::rsh] = 12.0;
  model.values[P::dwc] = 0.0;
  model.values[P::cgbo] = 0.0;
  return model;
}

Card hand_card() {
  Card card;
  card.name = "luprox_hand";
  card.point = "hand values at l=0.18 um";
  card.l_um = 0.18;
  card.models = {hand_model(Kind::nfet), hand_model(Kind::pfet)};
  return card;
}

// Move every value by an amount no short decimal can hold, inside its bounds
void scramble(CardModel& model) {
  const auto& table = parameter_table();
  for (std::size_t i = 0; i < table.size(); ++i) {
    if (static_cast<int>(i) == P::binunit) continue;
    const Bound& limits = bound(table[i], model.kind);
    double& value = model.values[i];
    if (std::isnan(value)) value = limits.low + (limits.high - limits.low) * (0.3 + 0.001 * i) / 3.0;
    double moved = value + (value == 0.0 ? 1e-3 * (limits.high - limits.low) : value) * (1.0 + i) / 3.0e4;
    if (moved < limits.low || moved > limits.high) moved = value - (moved - value);
    if (moved >= limits.low && moved <= limits.high) value = moved;
  }
}

// Card text with the first line that starts with prefix in the given model replaced
std::string edited(const std::string& text, Kind kind, const std::string& prefix, const std::string& line) {
  std::string subckt = std::string(".subckt ") + device_name(kind);
  std::size_t start = text.find(subckt);
  std::size_t at = start == std::string::npos ? start : text.find("\n" + prefix, start - 1);
  if (start == std::string::npos || at == std::string::npos) throw std::logic_error("no " + prefix + " in the card");
  std::size_t end = text.find('\n', at + 1);
  return text.substr(0, at + 1) + line + text.substr(end);
}

// The first line that starts with prefix in the given model
std::string line_of(const std::string& text, Kind kind, const std::string& prefix) {
  std::size_t at = text.find("\n" + prefix, text.find(std::string(".subckt ") + device_name(kind)) - 1);
  if (at == std::string::npos) throw std::logic_error("no " + prefix + " in the card");
  return text.substr(at + 1, text.find('\n', at + 1) - at - 1);
}

// Text with the first occurrence of from replaced
std::string swapped(const std::string& text, const std::string& from, const std::string& to) {
  std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("no '" + from + "' in the text");
  return text.substr(0, at) + to + text.substr(at + from.size());
}

TEST(CardRead, GoodCard) {
  step("read good_hand.spice");
  Card card = read_card(card_path("good_hand.spice"));
  EXPECT_EQ(card.name, "luprox_good_hand");
  EXPECT_EQ(card.point, "hand values at l=0.18 um");
  EXPECT_EQ(card.l_um, 0.18);
  ASSERT_EQ(card.models.size(), 2u);

  const CardModel& nfet = find_model(card, Kind::nfet);
  const CardModel& pfet = find_model(card, Kind::pfet);
  EXPECT_EQ(nfet.device, "sky130_fd_pr__nfet_01v8");
  EXPECT_EQ(pfet.device, "sky130_fd_pr__pfet_01v8");
  EXPECT_EQ(nfet.model_name, "luprox_nfet_01v8");
  EXPECT_EQ(pfet.model_name, "luprox_pfet_01v8");
  ASSERT_EQ(nfet.values.size(), parameter_table().size());

  step(fmt::format("nfet vth0 {} u0 {}, pfet vth0 {} u0 {}", nfet.values[P::vth0], nfet.values[P::u0],
                   pfet.values[P::vth0], pfet.values[P::u0]));
  EXPECT_EQ(nfet.values[P::vth0], 0.46);
  EXPECT_EQ(pfet.values[P::vth0], -0.52);
  EXPECT_EQ(nfet.values[P::u0], 0.031);
  EXPECT_EQ(pfet.values[P::u0], 0.0087);
  EXPECT_EQ(nfet.values[P::tnom], 30.0);
  EXPECT_EQ(nfet.values[P::binunit], 1.0);

  step("values the card does not give stay NaN");
  EXPECT_TRUE(std::isnan(nfet.values[P::toxp]));
  EXPECT_TRUE(std::isnan(pfet.values[P::cjd]));
}

TEST(CardRead, RefusesEachBadCard) {
  struct Case {
    const char* file;
    int line;  // 0 where the fault belongs to the whole card
    const char* subject;
    const char* reason;
  };
  const Case cases[] = {
      {"bad_missing_free.spice", 11, "u0", "no line"},
      {"bad_garbled.spice", 96, "vsat", "plain number"},
      {"bad_unknown.spice", 108, "pdibl1", "unknown"},
      {"bad_bounds.spice", 248, "vth0", "outside"},
      {"bad_selector.spice", 15, "capmod", "is not 2"},
      {"bad_no_level.spice", 11, "level", "no line"},
      {"bad_no_version.spice", 200, "version", "no line"},
      {"bad_version.spice", 200, "version", "is not 4.5"},
      {"bad_no_tnom.spice", 200, "tnom", "no line"},
      {"bad_no_binunit.spice", 11, "binunit", "no line"},
      {"bad_twice.spice", 89, "k1", "twice"},
      {"bad_subckt.spice", 198, "nokit_pfet_01v8", "neither"},
      {"bad_no_model.spice", 0, "no model", ""},
      {"bad_no_scale.spice", 0, "scale=1.0u", ""},
      {"bad_bin_length.spice", 12, "lmin", "does not match the card's length of 0.18 um"},
      {"bad_no_bin.spice", 11, "lmin", "no line"},
      {"bad_no_length.spice", 8, "length", "no '* Length: ' line"},
      {"bad_bin_suffix.spice", 11, "luprox_nfet_01v8", "bin suffix .1"},
  };
  for (const Case& item : cases) {
    step(item.file);
    expect_refused(card_path(item.file), item.line, item.subject, item.reason);
  }
}

TEST(CardCases, CommittedCardsMatchTheirGenerator) {
  const fs::path folder = fs::path(scratch_path("cases"));
  fs::remove_all(folder);
  fs::create_directories(folder);
  const std::string command = fmt::format("\"{}\" \"{}\" > \"{}\"", LUPROX_CARD_CASES, folder.string(),
                                          (folder.parent_path() / "card_cases.log").string());
  step("run " + command);
  ASSERT_EQ(std::system(command.c_str()), 0) << command;

  // Compare both ways, so that a committed card without a generator fails as well
  std::vector<std::string> written, committed;
  for (const auto& entry : fs::directory_iterator(folder)) written.push_back(entry.path().filename().string());
  for (const auto& entry : fs::directory_iterator(fs::path(card_path("")))) {
    const std::string name = entry.path().filename().string();
    if (name.rfind("good_", 0) == 0 || name.rfind("bad_", 0) == 0) committed.push_back(name);
  }
  std::sort(written.begin(), written.end());
  std::sort(committed.begin(), committed.end());
  step(fmt::format("{} cards written, {} committed", written.size(), committed.size()));
  EXPECT_EQ(written, committed);
  for (const std::string& name : written) {
    const std::string text = slurp((folder / name).string());
    EXPECT_EQ(text, slurp(card_path(name))) << name << " differs from what card_cases writes";
    EXPECT_EQ(text.find("\n* Written by card_cases (tests/model/card_cases.cpp)"), text.find('\n')) << name;
  }
}

TEST(CardRead, BoundsPerType) {
  const std::string text = slurp(card_path("good_hand.spice"));
  const std::string path = scratch_path("bounds.spice");
  const auto& table = parameter_table();

  // Check each end of a shared and of a per-type bound, on the value and just past it
  for (Kind kind : {Kind::nfet, Kind::pfet}) {
    for (int index : {static_cast<int>(P::u0), static_cast<int>(P::vth0)}) {
      const Bound& limits = bound(table[index], kind);
      const std::string name = table[index].name;
      for (double edge : {limits.low, limits.high}) {
        double outside = std::nextafter(edge, edge == limits.low ? -INFINITY : INFINITY);
        for (double value : {edge, outside}) {
          std::string line = fmt::format("+ {}={:.16e}", name, value);
          spill(path, edited(text, kind, "+ " + name + "=", line));
          step(fmt::format("{} {}", kind == Kind::nfet ? "nfet" : "pfet", line));
          if (value == edge) {
            Card card = read_card(path);
            EXPECT_TRUE(identical(find_model(card, kind).values[index], value));
          } else {
            expect_refused(path, 0, name, "outside");
          }
        }
      }
    }
  }
}

TEST(CardRead, RefusesNumbersThatAreNotPlain) {
  const std::string text = slurp(card_path("good_hand.spice"));
  const std::string path = scratch_path("garbled.spice");
  for (const char* value : {"0.031u", "3.1e-2x", "nan", "inf", "0x1p-5", "", "3.1e-2.0", "{u0}"}) {
    std::string line = fmt::format("+ u0={}", value);
    spill(path, edited(text, Kind::nfet, "+ u0=", line));
    step(line);
    expect_refused(path, 0, "u0", value[0] ? "plain number" : "");
  }
}

TEST(CardRead, RefusesLinesOutOfPlace) {
  const std::string text = slurp(card_path("good_hand.spice"));
  const std::string path = scratch_path("misplaced.spice");
  struct Case {
    const char* prefix;
    std::string line;
    const char* subject;
  };
  const std::string device = line_of(text, Kind::nfet, "msky130");
  const std::string old_device =
      "msky130_fd_pr__nfet_01v8 d g s b luprox_nfet_01v8 w={w} l={l} ad={ad} as={as} pd={pd} ps={ps} nrd=1 nrs=1";
  const Case cases[] = {
      {".model", ".model luprox_nfet_01v8.1 nmos level=14 version=4.5", "level"},
      {".model", ".model luprox_nfet_01v8.1 pmos level=54 version=4.5", "nmos"},
      {".model", ".model luprox_other.1 nmos level=54 version=4.5", "luprox_other"},
      {".model", ".model luprox_nfet_01v8.2 nmos level=54 version=4.5", "bin suffix"},
      {"msky130", swapped(device, "nrd=1", "nrd=2"), "nrd=1"},
      {"msky130", swapped(device, "d g s b", "s g d b"), "d g s b"},
      {"msky130", old_device, "nf == 1"},
      {"msky130", swapped(device, "abs(l - 0.18)", "abs(l - 0.181)"), "abs(l - 0.18)"},
      {"msky130", swapped(device, "abs(w - 0.65)", "abs(w - 1)"), "abs(w - 0.65)"},
      {"msky130", swapped(device, "nf == 1", "nf == 2"), "nf == 1"},
      {".subckt", ".subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0", "w=0 l=0"},
      {".subckt", ".subckt sky130_fd_pr__nfet_01v8 d g s b w=0 l=0 ad=0 as=0 pd=0 ps=0", "nf=1"},
      {"+ tempmod=", "+ tempmod=1", "tempmod"},
      {"+ paramchk=", "+ paramchk=0", "paramchk"},
      {"+ binunit=", "+ binunit=2", "binunit"},
      {".ends", ".ends sky130_fd_pr__pfet_01v8", ".ends"},
  };
  for (const Case& item : cases) {
    spill(path, edited(text, Kind::nfet, item.prefix, item.line));
    step(item.line);
    expect_refused(path, 0, item.subject);
  }

  step("a second nfet subcircuit");
  std::size_t start = text.find(".subckt sky130_fd_pr__nfet_01v8");
  std::size_t end = text.find(".ends sky130_fd_pr__nfet_01v8");
  std::string block = text.substr(start, end - start) + ".ends sky130_fd_pr__nfet_01v8\n";
  spill(path, text + block);
  expect_refused(path, 0, "second subcircuit");

  step("a continuation line after the subcircuit");
  spill(path, text + "+ vth0=0.5\n");
  expect_refused(path, 0, "continuation");

  step("an option other than the scale");
  spill(path, text + ".option temp=50\n");
  expect_refused(path, 0, "temp=50");

  step("a card that is cut off inside a subcircuit");
  spill(path, text.substr(0, end));
  expect_refused(path, 0, "no .ends");

  step("a missing file");
  expect_failure([&] { read_card(scratch_path("no_such_card.spice")); }, {"no_such_card.spice"});
}

TEST(CardRead, BinsHoldTheLengthAndWidth) {
  const std::string text = slurp(card_path("good_hand.spice"));
  const std::string path = scratch_path("bins.spice");
  const char* const names[] = {"lmin", "lmax", "wmin", "wmax"};

  // Move each limit by one step of its double either way; the written value reads back
  for (Kind kind : {Kind::nfet, Kind::pfet}) {
    const std::string bins = line_of(text, kind, "+ lmin=");
    for (const char* name : names) {
      const std::size_t at = bins.find(std::string(name) + "=") + std::strlen(name) + 1;
      const std::size_t end = std::min(bins.find(' ', at), bins.size());
      const double written = std::strtod(bins.substr(at, end - at).c_str(), nullptr);
      for (double value : {std::nextafter(written, -INFINITY), std::nextafter(written, INFINITY)}) {
        std::string line = bins.substr(0, at) + fmt::format("{:.16e}", value) + bins.substr(end);
        spill(path, edited(text, kind, "+ lmin=", line));
        step(fmt::format("{} {} {:.16e} in place of {:.16e}", kind == Kind::nfet ? "nfet" : "pfet", name, value, written));
        expect_refused(path, kind == Kind::nfet ? 12 : 201, name, name[0] == 'l' ? "length of 0.18 um" : "width of");
      }
    }
  }

  step("the pfet bin on the nfet");
  spill(path, edited(text, Kind::nfet, "+ lmin=", line_of(text, Kind::pfet, "+ lmin=")));
  expect_refused(path, 12, "wmin", "nfet width of 0.65 um");

  step("a bin limit given twice");
  spill(path, edited(text, Kind::pfet, "+ lmin=", line_of(text, Kind::pfet, "+ lmin=") + "\n+ wmax=1e-6"));
  expect_refused(path, 202, "wmax", "twice");

  step("a bin limit that is not a plain number");
  spill(path, edited(text, Kind::pfet, "+ lmin=", swapped(line_of(text, Kind::pfet, "+ lmin="), "lmin=1.7949999999999999e-07", "lmin=0.1795u")));
  expect_refused(path, 201, "lmin", "plain number");

  step("a length one nanometre longer than the bins and the device line");
  spill(path, swapped(text, "* Length: 0.18 um", "* Length: 0.181 um"));
  expect_refused(path, 10, "msky130_fd_pr__nfet_01v8", "abs(l - 0.181)");
}

TEST(CardRead, PointAndLengthLines) {
  const std::string text = slurp(card_path("good_hand.spice"));
  const std::string path = scratch_path("point.spice");
  struct Case {
    std::string line;
    const char* subject;
    const char* reason;
  };
  const Case cases[] = {
      {"* Length: 0.18", "length", "NUMBER um"},
      {"* Length: 0.18u um", "length", "NUMBER um"},
      {"* Length: 0.18 um 0.21 um", "length", "NUMBER um"},
      {"* Length: nan um", "length", "NUMBER um"},
      {"* Length:", "length", "NUMBER um"},
      {"* Length: 0 um", "length", "positive"},
      {"* Length: -0.18 um", "length", "positive"},
      {"* Length: 0.18 um\n* Length: 0.18 um", "length", "twice"},
      {"* Point:", "point", "names no point"},
      {"* Point: hand values\n* Point: hand values", "point", "twice"},
  };
  for (const Case& item : cases) {
    const std::string prefix = item.line.substr(0, item.line.find(':') + 1);
    const std::size_t at = text.find("\n" + prefix) + 1;
    spill(path, text.substr(0, at) + item.line + text.substr(text.find('\n', at)));
    step(item.line);
    expect_refused(path, 0, item.subject, item.reason);
  }

  step("no point line");
  spill(path, swapped(text, "* Point: hand values at l=0.18 um\n", ""));
  expect_refused(path, 8, "point", "no '* Point: ' line");

  step("the length after the subcircuits");
  spill(path, swapped(text, "* Length: 0.18 um\n", "") + "* Length: 0.18 um\n");
  expect_refused(path, 8, "length", "ahead of the subcircuits");
}

TEST(CardWrite, RoundTripGivesIdenticalDoubles) {
  Card card = hand_card();
  card.name = "luprox_round_trip";
  card.point = "l165_n040_p020_t085, a point label and its coordinates";
  card.l_um = 0.16537123456789012;
  for (CardModel& model : card.models) scramble(model);
  const std::string path = scratch_path("round_trip/luprox_round_trip.spice");
  fs::remove_all(fs::path(path).parent_path());

  step("write " + path);
  write_card(card, path, "card_test");
  Card back = read_card(path);
  EXPECT_EQ(back.name, card.name);
  EXPECT_EQ(back.point, card.point);
  EXPECT_TRUE(identical(back.l_um, card.l_um)) << fmt::format("wrote {:.17g} um, read {:.17g} um", card.l_um, back.l_um);
  ASSERT_EQ(back.models.size(), card.models.size());

  int compared = 0, differing = 0;
  for (std::size_t m = 0; m < card.models.size(); ++m) {
    const CardModel& written = card.models[m];
    const CardModel& read = back.models[m];
    EXPECT_EQ(read.kind, written.kind);
    EXPECT_EQ(read.device, written.device);
    EXPECT_EQ(read.model_name, written.model_name);
    ASSERT_EQ(read.values.size(), written.values.size());
    for (std::size_t i = 0; i < written.values.size(); ++i) {
      ++compared;
      if (!identical(read.values[i], written.values[i])) {
        ++differing;
        ADD_FAILURE() << written.model_name << " " << parameter_table()[i].name << fmt::format(" wrote {:.17g} read {:.17g}", written.values[i], read.values[i]);
      }
    }
  }
  step(fmt::format("{} values compared, {} differ", compared, differing));
  EXPECT_EQ(differing, 0);

  step("write the card read back and compare the text");
  EXPECT_EQ(card_text(back, "card_test"), slurp(path));
  EXPECT_FALSE(fs::exists(path + ".partial"));
}

TEST(CardWrite, NotGivenValuesStayOut) {
  Card card = hand_card();
  const std::string path = scratch_path("hand.spice");
  write_card(card, path, "card_test");
  const std::string text = slurp(path);

  step("header, bins, selectors, tnom and the derived values");
  EXPECT_EQ(text.rfind("* luprox_hand\n* Written by card_test\n* Point: hand values at l=0.18 um\n* Length: 0.18 um\n"
                       ".option scale=1.0u\n",
                       0),
            0u)
      << text.substr(0, 200);
  EXPECT_NE(text.find("\n.model luprox_pfet_01v8.1 pmos level=54 version=4.5\n+ lmin=1.7949999999999999e-07 "
                      "lmax=1.8049999999999998e-07 wmin=9.9949999999999992e-07 wmax=1.0005000000000000e-06\n"
                      "+ binunit=1\n+ mobmod=0\n"),
            std::string::npos);
  EXPECT_NE(text.find("\n+ tnom=3.0000000000000000e+01\n"), std::string::npos);
  EXPECT_NE(text.find("\n+ vth0=-4.6999999999999997e-01\n"), std::string::npos);
  EXPECT_EQ(text.find("toxp="), std::string::npos);
  EXPECT_EQ(text.find("cjd="), std::string::npos);

  Card back = read_card(path);
  for (Kind kind : {Kind::nfet, Kind::pfet}) {
    const CardModel& model = find_model(back, kind);
    EXPECT_TRUE(std::isnan(model.values[P::toxp]));
    EXPECT_TRUE(identical(model.values[P::vth0], find_model(card, kind).values[P::vth0]));
  }
}

TEST(CardWrite, RefusesCardsTheReaderWouldRefuse) {
  const std::string path = scratch_path("refused.spice");

  step("a free value that is NaN");
  Card card = hand_card();
  card.models[1].values[P::pclm] = std::nan("");
  expect_failure([&] { write_card(card, path, "card_test"); }, {"luprox_pfet_01v8", "pclm"});

  step("no tnom");
  card = hand_card();
  card.models[0].values[P::tnom] = std::nan("");
  expect_failure([&] { card_text(card, "card_test"); }, {"luprox_nfet_01v8", "tnom"});

  step("a value just past its bound");
  card = hand_card();
  card.models[0].values[P::u0] = std::nextafter(bound(parameter_table()[P::u0], Kind::nfet).high, INFINITY);
  expect_failure([&] { card_text(card, "card_test"); }, {"luprox_nfet_01v8", "u0"});

  step("an nfet vth0 on a pfet");
  card = hand_card();
  card.models[1].values[P::vth0] = 0.47;
  expect_failure([&] { card_text(card, "card_test"); }, {"luprox_pfet_01v8", "vth0"});

  step("binunit other than 1");
  card = hand_card();
  card.models[0].values[P::binunit] = 2.0;
  expect_failure([&] { card_text(card, "card_test"); }, {"binunit"});

  step("a short value vector");
  card = hand_card();
  card.models[0].values.pop_back();
  expect_failure([&] { card_text(card, "card_test"); }, {"values"});

  step("a device name that is not the kit's");
  card = hand_card();
  card.models[1].device = "nokit_pfet_01v8";
  expect_failure([&] { card_text(card, "card_test"); }, {"nokit_pfet_01v8"});

  step("two nfet models");
  card = hand_card();
  card.models[1] = card.models[0];
  expect_failure([&] { card_text(card, "card_test"); }, {"second model"});

  step("no model");
  card = hand_card();
  card.models.clear();
  expect_failure([&] { card_text(card, "card_test"); }, {"no model"});

  step("no length, and a length of zero");
  for (double length : {std::nan(""), 0.0, -0.18, double(INFINITY)}) {
    card = hand_card();
    card.l_um = length;
    expect_failure([&] { card_text(card, "card_test"); }, {"luprox_hand", "length"});
  }

  step("no point, and a point of two lines");
  for (const char* point : {"", " ", "l180_n000_p000_t025\nl181_n000_p000_t025"}) {
    card = hand_card();
    card.point = point;
    expect_failure([&] { card_text(card, "card_test"); }, {"luprox_hand", "point"});
  }

  step("a model name with a bin suffix of its own");
  card = hand_card();
  card.models[0].model_name = "luprox_nfet_01v8.1";
  expect_failure([&] { card_text(card, "card_test"); }, {"luprox_nfet_01v8.1", "bin suffix"});
  EXPECT_FALSE(fs::exists(path));
}

TEST(CardModels, FindModel) {
  Card card = hand_card();
  EXPECT_EQ(find_model(card, Kind::pfet).model_name, "luprox_pfet_01v8");
  card.models.pop_back();
  EXPECT_EQ(find_model(card, Kind::nfet).model_name, "luprox_nfet_01v8");
  expect_failure([&] { find_model(card, Kind::pfet); }, {"luprox_hand", "pfet"});
}

}  // namespace
}  // namespace luprox::bsim4
