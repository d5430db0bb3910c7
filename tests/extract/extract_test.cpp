// Extraction tests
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

#include "extract/data.hpp"
#include "extract/fit.hpp"
#include "extract/greedy.hpp"
#include "extract/objective.hpp"
#include "model/mos.hpp"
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
  model::ProcessModel model;
  model.kind = model::Kind::nfet;
  model.nominal = extract::initial_parameters(model::Kind::nfet);

  // Below the floor the reference value cannot matter; just above it counts
  const double below_a = extract::objective(one_point(0.99e-13), extract::quantity_weights(one_point(0.99e-13)), model, 1).data;
  const double below_b = extract::objective(one_point(0.5e-13), extract::quantity_weights(one_point(0.5e-13)), model, 1).data;
  const double above = extract::objective(one_point(1.01e-13), extract::quantity_weights(one_point(1.01e-13)), model, 1).data;
  std::printf("objective with id at 0.99e-13: %.9g, at 0.5e-13: %.9g, at 1.01e-13: %.9g\n", below_a, below_b, above);
  EXPECT_EQ(below_a, below_b);
  EXPECT_NE(above, below_a);
  EXPECT_EQ(one_point(0.99e-13).rows[extract::id], 1);
  EXPECT_EQ(one_point(1.01e-13).rows[extract::id], 2);
}

TEST(Penalty, JustInsideAndJustPastEachBound) {
  for (int i : {model::vth0, model::toxe, model::mj}) {
    const model::Bound bound = model::kParameterBounds[i];
    const double step = 1e-6 * model::kParameterScales[i];
    const double inside_low = extract::wall(i, bound.low + step), past_low = extract::wall(i, bound.low - step);
    const double inside_high = extract::wall(i, bound.high - step), past_high = extract::wall(i, bound.high + step);
    std::printf("%s: inside %.3g %.3g, past %.3g %.3g\n", model::kParameterNames[i], inside_low, inside_high, past_low,
                past_high);
    EXPECT_EQ(inside_low, 0.0);
    EXPECT_EQ(inside_high, 0.0);
    EXPECT_NEAR(past_low, 1e-6, 1e-12);
    EXPECT_NEAR(past_high, 1e-6, 1e-12);
  }

  // The penalty is the mean over points of the summed squared walls
  std::array<double, model::kParameterCount> inside = extract::initial_parameters(model::Kind::nfet);
  std::array<double, model::kParameterCount> past = inside;
  past[model::vth0] = model::kParameterBounds[model::vth0].high + 0.5;
  const double one = extract::penalty({inside, past});
  std::printf("penalty of one point inside and one 0.5 V past the vth0 bound: %.6g\n", one);
  EXPECT_NEAR(one, 0.5 * 1.0 * 1.0, 1e-12);
  EXPECT_EQ(extract::penalty({inside, inside}), 0.0);
}

TEST(GreedyPick, LowerObjectiveWinsInEitherOrder) {
  extract::Candidate first{model::vth0, 1, 0.30, {}, true};
  extract::Candidate second{model::u0, 0, 0.20, {}, true};
  std::printf("objectives 0.30 (vth0, threshold) and 0.20 (u0, length)\n");
  EXPECT_EQ(extract::pick_best({first, second}), 1);
  EXPECT_EQ(extract::pick_best({second, first}), 0);

  // The other way round
  first.objective = 0.20;
  second.objective = 0.30;
  EXPECT_EQ(extract::pick_best({first, second}), 0);
  EXPECT_EQ(extract::pick_best({second, first}), 1);

  // A near tie goes to the lower index whatever the order of the list
  first.objective = 0.25;
  second.objective = 0.25 * (1.0 + 1e-12);
  const int tie = extract::pick_best({second, first});
  std::printf("near tie picks %s\n", model::kParameterNames[tie == 0 ? second.parameter : first.parameter]);
  EXPECT_EQ(tie, 1);  // vth0 has the lower index

  // An invalid candidate is never picked
  first.valid = false;
  EXPECT_EQ(extract::pick_best({first, second}), 1);
  EXPECT_EQ(extract::pick_best({first}), -1);
}

// A small data set drawn from a known model, written in the sweep's file format
model::ProcessModel known_model() {
  model::ProcessModel model;
  model.device = "sky130_fd_pr__nfet_01v8";
  model.kind = model::Kind::nfet;
  model.geometry = {0.65e-6, 0.0, 0.1885e-12, 0.1885e-12, 1.88e-6, 1.88e-6};
  model.nominal = extract::initial_parameters(model::Kind::nfet);
  model.terms.push_back({model::cgo, 0, 5e-11, 0.0, 0.0});
  return model;
}

std::string write_synthetic(const std::string& name, int count) {
  const std::string folder = output_folder(name);
  const ProcessSpace process = space();
  // Normalised length and threshold deviations that are not correlated, and temperatures
  const double length[] = {-1.0, 0.0, 1.0, -0.5, 0.5, 1.0};
  const double threshold[] = {-0.6, 1.0, 0.0, 0.5, -0.6, 1.3};
  const double temp[] = {25.0, -40.0, 125.0, 60.0, 0.0, 90.0};
  std::vector<Point> points;
  for (int n = 0; n < count; ++n) {
    Point point;
    point.l_um = 0.18 + 0.03 * length[n];
    point.dvtn = 0.075 * threshold[n];
    point.dvtp = 0.0;
    point.temp = temp[n];
    points.push_back(point);
  }
  write_points_csv(folder + "/points/training.csv", points);
  std::filesystem::create_directories(folder + "/data/nfet_01v8");

  const model::ProcessModel truth = known_model();
  for (int n = 0; n < count; ++n) {
    const Point& point = points[n];
    const Deviation deviation = nfet_deviation(process, point);
    const auto p = model::parameters_at(truth, deviation.length, deviation.threshold);
    model::Geometry geometry = truth.geometry;
    geometry.l = point.l_um * 1e-6;
    std::ofstream out(fmt::format("{}/data/nfet_01v8/training_{:03}.csv", folder, n));
    out << fmt::format("# device sky130_fd_pr__nfet_01v8 l_um {} dvtn {} dvtp {} temp {}\n", point.l_um, point.dvtn,
                       point.dvtp, point.temp);
    out << "quantity,vgs,vds,vbs,value\n";
    auto row = [&](Quantity q, double vgs, double vds, double vbs) {
      extract::Group group;
      group.vgs = vgs;
      group.vds = vds;
      group.vbs = vbs;
      std::array<double, extract::kQuantityCount> values;
      if (!extract::model_values(truth.kind, p.data(), geometry, point.temp, group, values))
        throw std::runtime_error("the known model is not finite");
      out << fmt::format("{},{},{},{},{:.17g}\n", extract::kQuantityNames[q], vgs, vds, vbs, values[q]);
    };
    for (double vbs : {0.0, 1.8})
      for (double vgs : {0.3, 0.6, 0.9, 1.2, 1.8})
        for (double vds : {0.05, 0.5, 1.0, 1.8}) {
          row(extract::id, vgs, vds, vbs);
          row(extract::gm, vgs, vds, vbs);
          row(extract::gds, vgs, vds, vbs);
        }
    for (double vgs : {0.0, 0.6, 1.2, 1.8}) row(extract::cg, vgs, 0.0, 0.0);
    for (double vds : {0.0, 0.9, 1.8}) row(extract::cd, 0.0, vds, 0.0);
  }
  return folder;
}

extract::FitOptions small_options(int workers) {
  extract::FitOptions options;
  options.workers = workers;
  options.max_terms = 2;
  options.nominal_iterations = 80;
  options.refit_iterations = 5;
  options.log = [](const std::string& line) { std::printf("%s\n", line.c_str()); };
  return options;
}

TEST(Search, RecoversAKnownLengthTerm) {
  const std::string folder = write_synthetic("recover", 6);
  const extract::Dataset data = extract::read_dataset(folder, "training", "nfet_01v8", space());
  extract::FitOptions options = small_options(2);
  options.max_terms = 1;
  options.refit_iterations = 30;
  const extract::FitResult result = extract::fit_device(data, options);
  ASSERT_FALSE(result.steps.empty());
  const model::Term& term = result.steps[0].term;
  std::printf("first pick %s(%s), a1 %.6g F/m against 5e-11 F/m\n", model::kParameterNames[term.parameter],
              model::kDeviationNames[term.deviation], term.a1);
  EXPECT_EQ(term.parameter, model::cgo);
  EXPECT_EQ(term.deviation, 0);
  EXPECT_NEAR(term.a1, 5e-11, 5e-12);
}

TEST(Search, SameModelFileWithOneAndFourWorkers) {
  const std::string folder = write_synthetic("workers", 5);
  const extract::Dataset data = extract::read_dataset(folder, "training", "nfet_01v8", space());
  std::string texts[2];
  int n = 0;
  for (int workers : {1, 4}) {
    std::printf("fit with %d workers\n", workers);
    extract::FitResult result = extract::fit_device(data, small_options(workers));
    const std::string path = fmt::format("{}/model_{}.json", folder, workers);
    model::save_process_model(result.model, path);
    texts[n++] = read_text(path);
  }
  EXPECT_FALSE(texts[0].empty());
  EXPECT_EQ(texts[0], texts[1]);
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
  const model::ProcessModel model = model::load_process_model(kSource + "/tests/cases/models/nfet_01v8.json");
  const auto p = model::parameters_at(model, 0.0, 0.0);
  model::Geometry geometry = model.geometry;
  geometry.l = 0.18e-6;
  const double id = model::evaluate<double>(model.kind, p.data(), geometry, 25.0, {0.95, 0.9, 0.0, 0.0}).id;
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
