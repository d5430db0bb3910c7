// Data files, floors and the fit figure of the extraction
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/core.h>
#include <gtest/gtest.h>

#include "extract/bsim4_objective.hpp"
#include "extract/data.hpp"
#include "model/bsim4_process.hpp"
#include "spice/kit.hpp"
#include "spice/ngspice.hpp"

namespace {

using namespace luprox;
using extract::Quantity;

const std::string kSource = LUPROX_SOURCE_DIR;

std::string case_path(const std::string& name) { return kSource + "/tests/cases/extract/" + name; }

std::string output_folder(const std::string& name) {
  const std::filesystem::path folder = std::filesystem::path(kSource) / "build" / "test_extract" / name;
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  return folder.string();
}

ProcessSpace space() { return load_process_space(kSource + "/config/process.toml"); }

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

TEST(DataFile, ReadsEveryRow) {
  extract::DataHeader header;
  const auto samples = extract::read_samples(case_path("good_point.csv"), header);
  std::printf("read %zu rows of %s at l %.2f um, temp %.0f C\n", samples.size(), header.device.c_str(), header.l_um,
              header.temp);
  EXPECT_EQ(header.device, "sky130_fd_pr__nfet_01v8");
  ASSERT_EQ(samples.size(), 5u);
  EXPECT_EQ(samples[2].quantity, extract::gm);
  EXPECT_EQ(samples[2].vds, 0.95);
}

TEST(DataFile, GarbledLineFails) {
  extract::DataHeader header;
  std::printf("reading a file with a garbled separator\n");
  try {
    extract::read_samples(case_path("garbled_point.csv"), header);
    ADD_FAILURE() << "the garbled file was read";
  } catch (const std::runtime_error& error) {
    std::printf("refused: %s\n", error.what());
    EXPECT_NE(std::string(error.what()).find("garbled_point.csv:6"), std::string::npos);
  }
}

TEST(DataFile, MissingFileFails) {
  extract::DataHeader header;
  std::printf("reading a file that is not there\n");
  EXPECT_THROW(extract::read_samples(case_path("absent_point.csv"), header), std::runtime_error);

  // A data set whose folder lacks a point's file fails as a whole
  const std::string folder = output_folder("missing");
  std::filesystem::create_directories(folder + "/points");
  write_points_csv(folder + "/points/training.csv", {Point{}});
  std::printf("reading a data set without its data file\n");
  EXPECT_THROW(extract::read_dataset(folder, "training", "nfet_01v8", space()), std::runtime_error);
}

TEST(Floors, JustBelowAndJustAbove) {
  extract::Floors floors;
  floors.value = {1e-13, 1e-14, 1e-14, 1e-19, 1e-19};
  const std::vector<extract::Sample> samples = {
      {extract::id, 0.0, 0.05, 0.0, 0.999e-13},
      {extract::id, 0.0, 0.2, 0.0, 1.001e-13},
      {extract::gm, 0.0, 0.2, 0.0, -2.6e-16},
  };
  const extract::PointData point = extract::make_point_data(samples, floors);
  std::printf("used rows %d, id left out %d, gm left out %d\n", point.rows, point.left_out[extract::id],
              point.left_out[extract::gm]);
  EXPECT_EQ(point.rows, 1);
  EXPECT_EQ(point.left_out[extract::id], 1);
  EXPECT_EQ(point.left_out[extract::gm], 1);
  ASSERT_EQ(point.groups.size(), 2u);
  EXPECT_FALSE(point.groups[0].used[extract::id]);
  EXPECT_TRUE(point.groups[1].used[extract::id]);
  EXPECT_FALSE(point.groups[1].used[extract::gm]);
}

// Each group carries the off-state current of its curve: Id at Vgs 0 with the same Vds and Vbs, or zero
TEST(Floors, OffStateCurrentOfEachCurve) {
  extract::Floors floors;
  floors.value = {1e-13, 1e-14, 1e-14, 1e-19, 1e-19};
  const std::vector<extract::Sample> samples = {
      {extract::id, 0.6, 0.05, 0.0, 2e-8},  {extract::id, 0.0, 0.05, 0.0, 3e-12}, {extract::id, 0.0, 1.8, 0.0, 5e-11},
      {extract::id, 0.6, 1.8, 0.0, 4e-7},   {extract::id, 0.6, 1.8, 0.9, 1e-7},
  };
  const extract::PointData point = extract::make_point_data(samples, floors);
  ASSERT_EQ(point.groups.size(), 5u);
  EXPECT_DOUBLE_EQ(point.groups[0].off_id, 3e-12);
  EXPECT_DOUBLE_EQ(point.groups[1].off_id, 3e-12);
  EXPECT_DOUBLE_EQ(point.groups[3].off_id, 5e-11);
  EXPECT_DOUBLE_EQ(point.groups[4].off_id, 0.0);  // no Vgs 0 at that body bias
}

TEST(Floors, RepeatedBiasFails) {
  extract::Floors floors;
  const std::vector<extract::Sample> samples = {{extract::id, 0.9, 0.9, 0.0, 1e-5}, {extract::id, 0.9, 0.9, 0.0, 2e-5}};
  std::printf("grouping a bias point given twice\n");
  EXPECT_THROW(extract::make_point_data(samples, floors), std::runtime_error);
}

// One point whose objective counts only the rows at or above the floors
extract::Dataset one_point(double first_id) {
  extract::Floors floors;
  floors.value = {1e-13, 1e-14, 1e-14, 1e-19, 1e-19};
  const std::vector<extract::Sample> samples = {{extract::id, 0.0, 0.05, 0.0, first_id},
                                                {extract::id, 0.9, 0.95, 0.0, 2.2137128371804704e-05}};
  extract::Dataset data;
  data.device = "sky130_fd_pr__nfet_01v8";
  data.short_name = "nfet_01v8";
  data.geometry = {0.65e-6, 0.0, 0.1885e-12, 0.1885e-12, 1.88e-6, 1.88e-6};
  data.points.push_back(extract::make_point_data(samples, floors));
  for (int q = 0; q < extract::kQuantityCount; ++q) {
    data.rows[q] = data.points[0].present[q] - data.points[0].left_out[q];
    data.left_out[q] = data.points[0].left_out[q];
  }
  data.rows[extract::gm] = data.rows[extract::gds] = data.rows[extract::cg] = data.rows[extract::cd] = 1;
  return data;
}

TEST(Objective, PointBelowTheFloorIsLeftOut) {
  bsim4::ProcessModel model;
  model.device = "sky130_fd_pr__nfet_01v8";
  model.kind = bsim4::Kind::nfet;
  model.nominal = extract::b4::start_values(bsim4::Kind::nfet);

  // Below the floor the reference value cannot matter; just above it counts
  const auto data_objective = [&](double first_id) {
    const extract::Dataset data = one_point(first_id);
    return extract::b4::objective(data, extract::quantity_weights(data), model, 1).data;
  };
  const double below_a = data_objective(0.99e-13), below_b = data_objective(0.5e-13);
  const double above = data_objective(1.01e-13);
  std::printf("objective with id at 0.99e-13: %.9g, at 0.5e-13: %.9g, at 1.01e-13: %.9g\n", below_a, below_b, above);
  EXPECT_EQ(below_a, below_b);
  EXPECT_NE(above, below_a);
  EXPECT_EQ(one_point(0.99e-13).rows[extract::id], 1);
  EXPECT_EQ(one_point(1.01e-13).rows[extract::id], 2);
}

// Id of the kit's nfet at the nominal point, Vgs 0.9 V and Vds 0.95 V (the sweep's
// grid point nearest the switching level), straight from ngspice
double ngspice_id() {
  static double value = 0.0;
  if (value != 0.0) return value;
  const spice::Kit kit = spice::load_kit();
  Point nominal;
  const std::string deck = "* luprox fit check\n" + spice::deck_header(kit, nominal) +
                           spice::instance_line("x1", spice::Device::nfet_01v8, 0.18, "d g 0 0") +
                           "\nvd d 0 0.95\nvg g 0 0.9\n.control\nop\nwrdata id.txt -i(vd)\n.endc\n.end\n";
  const std::string folder = spice::prepare_run_folder("test_extract_fit_check");
  const spice::Files files = spice::run_deck(folder, deck, {"id.txt"});
  std::istringstream lines(files.at("id.txt"));
  std::string word, last;
  while (lines >> word) last = word;
  value = std::stod(last);
  std::printf("ngspice Id at Vgs 0.9 V, Vds 0.95 V: %.9e A\n", value);
  return value;
}

TEST(FitFigure, SweepValueMatchesDirectNgspice) {
  extract::DataHeader header;
  const auto samples = extract::read_samples(case_path("good_point.csv"), header);
  double swept = 0.0;
  for (const extract::Sample& sample : samples)
    if (sample.quantity == extract::id && sample.vgs == 0.9 && sample.vds == 0.95 && sample.vbs == 0.0)
      swept = sample.value;
  const double direct = ngspice_id();
  std::printf("sweep %.9e A, direct %.9e A\n", swept, direct);
  ASSERT_GT(swept, 0.0);
  EXPECT_NEAR(swept, direct, 1e-6 * direct);
}

// A miss past 1% must stand in signoff/pending under its own key
TEST(FitFigure, NominalIdAtTheSwitchingLevelAgainstNgspice) {
  const double reference = ngspice_id();
  const bsim4::ProcessModel model = bsim4::load_process_model(kSource + "/tests/cases/fitted/nfet_01v8.json");

  // Terminal Id of the model at the same bias, through its diffusion resistance as the fit sees it
  extract::Dataset data;
  data.device = model.device;
  data.short_name = "nfet_01v8";
  data.kind = model.kind;
  data.geometry = model.geometry;
  extract::PointData point;
  extract::Group group;
  group.vgs = 0.9;
  group.vds = 0.95;
  group.present[extract::id] = group.used[extract::id] = true;
  group.reference[extract::id] = reference;
  point.groups.push_back(group);
  point.rows = 1;
  const auto values = bsim4::parameters_at(model, 0.0, 0.0);
  std::array<double, extract::kQuantityCount> terminal{};
  ASSERT_TRUE(extract::b4::group_values(data, point, values.data(), group, terminal));
  const double id = terminal[extract::id];
  const double error = (id - reference) / reference;
  const std::string key = "luprox-own:switching_level_id:nominal";
  std::ifstream pending(kSource + "/signoff/pending");
  bool listed = false;
  for (std::string line; std::getline(pending, line);) listed = listed || line.rfind(key + " ", 0) == 0;
  std::printf("ngspice Id %.6e A, model %.6e A, error %+.3f%%, %s\n", reference, id, 100.0 * error,
              std::abs(error) < 0.01 ? "within 1%" : (listed ? "listed miss" : "miss not listed"));
  EXPECT_GT(reference, 1e-6);
  EXPECT_TRUE(std::abs(error) < 0.01 || listed) << key << " misses by " << 100.0 * error << "% and is not listed";
}

}  // namespace

// The threshold_sign fault flips a1 of vth0 on the threshold deviation, so the committed models must hold that
// term with a coefficient near the shift that defines the deviation, 0.075 V, in the type's own sign
TEST(FitFigure, CommittedThresholdTermIsNotZero) {
  for (const char* device : {"nfet_01v8", "pfet_01v8"}) {
    const bsim4::ProcessModel model =
        bsim4::load_process_model(kSource + "/tests/cases/fitted/" + std::string(device) + ".json");
    const auto term = std::find_if(model.terms.begin(), model.terms.end(), [](const bsim4::Term& t) {
      return t.parameter == bsim4::P::vth0 && t.deviation == 1;
    });
    ASSERT_NE(term, model.terms.end()) << device;
    const double sign = model.kind == bsim4::Kind::nfet ? 1.0 : -1.0;
    std::printf("%s: a1 of vth0(threshold) %.6g V\n", device, term->a1);
    EXPECT_GT(sign * term->a1, 0.05) << device;
    EXPECT_LT(sign * term->a1, 0.10) << device;
  }
}
