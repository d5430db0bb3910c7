// Cards of BSIM4 model files at process points
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <stdexcept>
#include <string>

#include <fmt/core.h>
#include <gtest/gtest.h>

#include "characterise/characterise.hpp"
#include "commands.hpp"
#include "liberty/flow.hpp"
#include "model/bsim4_process.hpp"
#include "model/card.hpp"
#include "spice/kit.hpp"

using namespace luprox;

namespace {

void step(const std::string& text) {
  fmt::print("  step: {}\n", text);
  std::fflush(stdout);
}

std::string source_path(const std::string& relative) { return std::string(LUPROX_SOURCE_DIR) + "/" + relative; }

const int vth0 = bsim4::parameter_index("vth0");
const int dvt0 = bsim4::parameter_index("dvt0");

// Model files from the hand card: vth0 moves with the threshold shift, dvt0 with length
std::string write_models(const std::string& folder, double nfet_w = 0.65e-6) {
  std::filesystem::create_directories(folder);
  const auto card = bsim4::read_card(source_path("tests/cases/cards/good_hand.spice"));
  for (const auto kind : {bsim4::Kind::nfet, bsim4::Kind::pfet}) {
    const bool n = kind == bsim4::Kind::nfet;
    bsim4::ProcessModel model;
    model.device = bsim4::device_name(kind);
    model.kind = kind;
    model.geometry.w = n ? nfet_w : 1.0e-6;
    model.geometry.ad = model.geometry.as = n ? 0.1885e-12 : 0.29e-12;
    model.geometry.pd = model.geometry.ps = n ? 1.88e-6 : 2.58e-6;
    model.nominal = bsim4::find_model(card, kind).values;
    model.terms.push_back({vth0, 1, n ? 0.075 : -0.075, 0.0, 0.0});
    model.terms.push_back({dvt0, 0, 0.1, 0.01, 0.001});
    model.generator = "card_command_test from tests/cases/cards/good_hand.spice";
    bsim4::save_process_model(model, folder + (n ? "/nfet_01v8.json" : "/pfet_01v8.json"));
  }
  return folder;
}

// Paths of the committed flow inputs with the given model files
liberty::FlowPaths flow_paths(const std::string& nfet_model, const std::string& pfet_model) {
  liberty::FlowPaths paths;
  paths.process = source_path("config/process.toml");
  paths.limits = source_path("signoff/luprox.limits.toml");
  paths.cells = source_path("cells");
  paths.verilog = source_path("cells/verilog");
  paths.exclusions = source_path("config/exclusions.toml");
  paths.nfet_model = nfet_model;
  paths.pfet_model = pfet_model;
  return paths;
}

// The folder's model files with the nfet's "model": "bsim4" line taken out, so that it is no BSIM4 file
std::string without_family(const std::string& folder) {
  const std::string path = folder + "/nfet_01v8.json";
  std::ifstream in(path);
  std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  in.close();
  const std::string line = "  \"model\": \"bsim4\",\n";
  const auto at = text.find(line);
  if (at == std::string::npos) throw std::runtime_error(path + " has no model line");
  text.erase(at, line.size());
  std::ofstream(path) << text;
  return path;
}

}  // namespace

TEST(CardCommand, CornerCardCarriesEquationSix) {
  const std::string models = write_models(source_path("build/test_card/models"));
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const Point slow_hot = find_corner(source_path("signoff/luprox.limits.toml"), space, "slow_hot");
  step("card of slow_hot: l = 0.21 um, dvtn = dvtp = +0.10 V");
  const std::string path =
      write_point_card(space, slow_hot, models, source_path("build/test_card/cards"), "card_command_test");
  EXPECT_EQ(path, source_path("build/test_card/cards/slow_hot/luprox_slow_hot.spice"));

  const auto card = bsim4::read_card(path);
  step(fmt::format("card of {}, length {} um", card.point, card.l_um));
  EXPECT_EQ(card.l_um, slow_hot.l_um);
  EXPECT_EQ(card.point, "slow_hot, l=0.21 um, dvtn=0.1 V, dvtp=0.1 V, temp=125 C");
  const auto nominal = bsim4::read_card(source_path("tests/cases/cards/good_hand.spice"));
  const double threshold = 0.10 / 0.075, length = 1.0;
  for (const auto kind : {bsim4::Kind::nfet, bsim4::Kind::pfet}) {
    const double sign = kind == bsim4::Kind::nfet ? 1.0 : -1.0;
    const auto& values = bsim4::find_model(card, kind).values;
    const auto& base = bsim4::find_model(nominal, kind).values;
    step(fmt::format("{}: vth0 {:.6f} V from {:.6f} V, dvt0 {:.6f} from {:.6f}", bsim4::device_name(kind),
                     values[vth0], base[vth0], values[dvt0], base[dvt0]));
    // A raised |Vth| for both types
    EXPECT_NEAR(values[vth0], base[vth0] + sign * 0.075 * threshold, 1e-12);
    EXPECT_NEAR(values[dvt0], base[dvt0] + 0.1 * length + 0.01 * length + 0.001 * length, 1e-12);
  }
}

TEST(CardCommand, CardWidthIsTheKitWidthOfTheCells) {
  for (const auto kind : {bsim4::Kind::nfet, bsim4::Kind::pfet}) {
    const auto& spec = spice::device_spec(kind == bsim4::Kind::nfet ? spice::Device::nfet_01v8 : spice::Device::pfet_01v8);
    step(fmt::format("{}: card W {} um, cell W {} um", spec.name, bsim4::device_width_um(kind), spec.w_um));
    EXPECT_EQ(bsim4::device_width_um(kind), spec.w_um);
  }

  // Refuse a model file at 0.66 um, and one just past the rounding the check allows
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  for (const double width : {0.66e-6, 0.65e-6 + 1.1e-15}) {
    step(fmt::format("an nfet model file fitted at W {} um", width * 1e6));
    const std::string models = write_models(source_path("build/test_card/models_wide"), width);
    try {
      write_point_card(space, Point{}, models, source_path("build/test_card/wide"), "test");
      ADD_FAILURE() << "a card was written from a model at W " << width;
    } catch (const std::runtime_error& error) {
      step(error.what());
      EXPECT_NE(std::string(error.what()).find("sky130_fd_pr__nfet_01v8 model at W"), std::string::npos);
    }
  }
}

TEST(CardCommand, FileWithoutTheBsim4FamilyHasNoCard) {
  const std::string models = write_models(source_path("build/test_card/models_no_family"));
  const std::string path = without_family(models);
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  step("an nfet model file without \"model\": \"bsim4\"");
  try {
    write_point_card(space, Point{}, models, source_path("build/test_card/none"), "test");
    FAIL() << "a card was written from a file that is no BSIM4 file";
  } catch (const std::runtime_error& error) {
    step(error.what());
    EXPECT_NE(std::string(error.what()).find(path + " is not a BSIM4 model file"), std::string::npos);
  }
}

TEST(CardCommand, PointOutsideTheSpaceIsRefused) {
  const std::string models = write_models(source_path("build/test_card/models_outside"));
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  Point point;
  point.l_um = 0.149;
  EXPECT_THROW(write_point_card(space, point, models, source_path("build/test_card/outside"), "test"),
               std::runtime_error);
}

TEST(ProcessModelFile, RoundTripAndRefusals) {
  const std::string folder = write_models(source_path("build/test_card/models_round"));
  const auto model = bsim4::load_process_model(folder + "/nfet_01v8.json");
  bsim4::save_process_model(model, folder + "/again.json");
  const auto again = bsim4::load_process_model(folder + "/again.json");
  ASSERT_EQ(again.nominal.size(), model.nominal.size());
  for (std::size_t i = 0; i < model.nominal.size(); ++i)
    EXPECT_TRUE(again.nominal[i] == model.nominal[i] || (std::isnan(again.nominal[i]) && std::isnan(model.nominal[i])));
  ASSERT_EQ(again.terms.size(), 2u);
  EXPECT_EQ(again.terms[1].a3, 0.001);

  // Edit one field of the file at a time
  std::ifstream in(folder + "/nfet_01v8.json");
  const std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  const auto refused = [&](const std::string& from, const std::string& to, const std::string& what) {
    const auto at = text.find(from);
    ASSERT_NE(at, std::string::npos) << from;
    std::string edited = text;
    edited.replace(at, from.size(), to);
    const std::string path = folder + "/edited.json";
    std::ofstream(path) << edited;
    step(what);
    EXPECT_THROW(bsim4::load_process_model(path), std::runtime_error) << what;
  };
  refused("\"vth0\":", "\"vthzero\":", "an unknown parameter name");
  refused("\"u0\": 0.031", "\"u0\": 31.0", "a mobility outside its bounds");
  refused("\"model\": \"bsim4\"", "\"model\": \"nokit\"", "an unknown model family");
  refused("\"deviation\": \"threshold\"", "\"deviation\": \"oxide\"", "an unknown deviation");
  refused("\"vsat\":", "\"vsat_dropped\":", "a free parameter without a value");
  refused("\"a1\": 0.075", "\"a1\": \"0.075\"", "a coefficient that is not a number");
}

TEST(CardCommand, FlowOnModelFilesMatchesTheSolverOnTheCard) {
  const std::string models = write_models(source_path("build/test_card/models_flow"));
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const Point slow_hot = find_corner(source_path("signoff/luprox.limits.toml"), space, "slow_hot");
  const std::string path =
      write_point_card(space, slow_hot, models, source_path("build/test_card/cards_flow"), "card_command_test");

  step("devices of the flow from the model files, and from the card written at the same point");
  characterise::Setup from_models, from_card;
  from_models.point = from_card.point = slow_hot;
  from_models.devices = characterise::devices_at(bsim4::load_process_model(models + "/nfet_01v8.json"),
                                                 bsim4::load_process_model(models + "/pfet_01v8.json"), space, slow_hot);
  from_card.devices = characterise::devices_from_card(bsim4::read_card(path));
  ASSERT_EQ(from_models.devices.nfet_values.size(), bsim4::parameter_table().size());
  for (auto* setup : {&from_models, &from_card}) setup->limits.supply = characterise::kSupply;

  const auto cells = solver::read_cell_netlists(source_path("cells"));
  characterise::EdgeCase edge;
  edge.pin = "A";
  edge.input_rises = true;
  edge.output_rises = false;
  edge.slew = 50e-12;
  edge.load = 5e-15;
  const auto a = characterise::run_edge(cells.front(), from_models, edge, 0.0, 0.0);
  const auto b = characterise::run_edge(cells.front(), from_card, edge, 0.0, 0.0);
  step(fmt::format("{} fall delay {:.6f} ps and {:.6f} ps", cells.front().name, a.delay * 1e12, b.delay * 1e12));
  EXPECT_EQ(a.delay, b.delay);
  EXPECT_EQ(a.transition, b.transition);
}

TEST(CardCommand, FlowRefusesAFileWithoutTheBsim4Family) {
  const std::string models = write_models(source_path("build/test_card/models_mixed"));
  const std::string path = without_family(models);
  const liberty::FlowPaths paths = flow_paths(path, models + "/pfet_01v8.json");
  step("an nfet model file without \"model\": \"bsim4\" beside a BSIM4 pfet file");
  try {
    liberty::LibraryFlow(paths, 1);
    FAIL() << "the flow took a file that is no BSIM4 file";
  } catch (const std::runtime_error& error) {
    step(error.what());
    EXPECT_NE(std::string(error.what()).find(path + " is not a BSIM4 model file"), std::string::npos);
  }
}

TEST(CardCommand, ExclusionsOfTheFirstModelValidateNoBsim4Point) {
  const std::string models = write_models(source_path("build/test_card/models_exclusions"));
  liberty::FlowPaths paths = flow_paths(models + "/nfet_01v8.json", models + "/pfet_01v8.json");
  paths.exclusions = source_path("tests/cases/liberty/exclusions_charge.toml");
  ASSERT_EQ(liberty::exclusions_model(paths.exclusions), "charge");
  const liberty::LibraryFlow flow(paths, 1);

  step("slow_hot, where the first model keeps luprox_inv_1, on BSIM4 model files");
  const auto removed = flow.left_out_at(flow.corner("slow_hot"));
  for (const auto& item : removed) step(item.cell + ": " + item.reason);
  ASSERT_EQ(removed.size(), 3u);
  EXPECT_EQ(removed.front().cell, "luprox_inv_1");
  EXPECT_NE(removed.front().reason.find("charge model"), std::string::npos);
  EXPECT_NE(removed.front().reason.find("bsim4 model"), std::string::npos);
}

TEST(PointOptions, LabelGridJustInsideAndJustPast) {
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const std::string limits = source_path("signoff/luprox.limits.toml");
  PointOptions options;
  step("temperatures 0.9e-6 C and 1.1e-6 C off the 1 C grid");
  options.point = "l=0.165,dvtn=0.04,dvtp=0.02,temp=85.0000009";
  EXPECT_NO_THROW(requested_points(options, space, limits, "test", "--all"));
  options.point = "l=0.165,dvtn=0.04,dvtp=0.02,temp=85.0000011";
  EXPECT_THROW(requested_points(options, space, limits, "test", "--all"), std::runtime_error);
  step("a length a tenth of a nanometre off the grid");
  options.point = "l=0.1651,dvtn=0.04,dvtp=0.02,temp=85";
  EXPECT_THROW(requested_points(options, space, limits, "test", "--all"), std::runtime_error);
  step("no option at all");
  EXPECT_THROW(requested_points(PointOptions{}, space, limits, "test", "--all"), std::runtime_error);
}
