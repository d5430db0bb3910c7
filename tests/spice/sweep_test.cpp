// Device sweep deck, reader and data file
#include <filesystem>
#include <fstream>
#include <stdexcept>

#include <gtest/gtest.h>

#include "spice/deck_template.hpp"
#include "spice/kit.hpp"
#include "spice/sweep.hpp"
#include "support.hpp"

namespace luprox::spice {
namespace {

using testing::fresh_work_root;
using testing::slurp;
using testing::step;

std::string sweep_template() { return read_template(std::string(LUPROX_SOURCE_DIR) + "/decks/device_sweep.sp"); }

// Outputs as the deck writes them, with made-up currents that encode the bias
Files synthetic_outputs(Device device) {
  const SweepGrid& grid = sweep_grid();
  double sign = device == Device::nfet_01v8 ? 1.0 : -1.0;
  Files files;
  for (double vb : grid.vbs) {
    for (double vd : grid.vds) {
      for (double vg : grid.vgs) {
        files["id.txt"] += fmt::format(" {} {} {} {} {}\n", sign * vg, sign * vg, sign * vd, -sign * vb,
                                       -sign * (1e-6 * vg + 1e-7 * vd + 1e-8 * vb + 1e-12));
      }
    }
  }
  for (double vb : grid.vbs) {
    for (double vg : grid.vgs) {
      for (double vd : grid.vds) {
        files["y.txt"] += fmt::format(" 1e6 {} 0 {} 0\n", -(1e-5 * vg + 1e-12), -(1e-6 * vd + 1e-12 + 1e-9 * vb));
      }
    }
  }
  for (std::size_t i = 0; i < grid.cg_vds.size() * grid.vgs.size(); ++i)
    files["cg.txt"] += fmt::format(" 1e6 1e-16 {}\n", -static_cast<double>(i + 1) * 1e-9);
  for (std::size_t i = 0; i < grid.cd_vgs.size() * grid.cd_vds.size(); ++i)
    files["cd.txt"] += fmt::format(" 1e6 1e-16 {}\n", -static_cast<double>(i + 1) * 1e-9);
  return files;
}

const Sample& find(const std::vector<Sample>& samples, const std::string& quantity, double vgs, double vds, double vbs) {
  for (const Sample& sample : samples) {
    if (sample.quantity == quantity && sample.vgs == vgs && sample.vds == vds && sample.vbs == vbs) return sample;
  }
  throw std::runtime_error(fmt::format("no {} at {} {} {}", quantity, vgs, vds, vbs));
}

TEST(SweepGrid, CountsAndEnds) {
  const SweepGrid& grid = sweep_grid();
  step("13 x 13 x 3 bias points, Cg on 3 drain biases, Cd on 2 gate biases");
  EXPECT_EQ(grid.vgs.size(), 13u);
  EXPECT_EQ(grid.vds.size(), 13u);
  EXPECT_EQ(grid.vbs.size(), 3u);
  EXPECT_EQ(grid.vgs.front(), 0.0);
  EXPECT_EQ(grid.vgs.back(), 1.8);
  EXPECT_EQ(grid.vds.front(), 0.05);
  EXPECT_EQ(grid.vds[11], 1.7);
  EXPECT_EQ(grid.vds.back(), 1.8);
  EXPECT_EQ(grid.cg_vds, (std::vector<double>{0.0, 0.9, 1.8}));
  EXPECT_EQ(grid.cd_vgs, (std::vector<double>{0.0, 1.8}));
  EXPECT_EQ(grid.cd_vds.size(), 13u);
}

TEST(DeckTemplate, FieldErrors) {
  step("fills a field");
  EXPECT_EQ(render_template("a {{x}} b", {{"x", "1"}}, "case"), "a 1 b");
  step("field without value");
  EXPECT_THROW(render_template("a {{x}} {{y}}", {{"x", "1"}}, "case"), std::runtime_error);
  step("value without field");
  EXPECT_THROW(render_template("a {{x}}", {{"x", "1"}, {"z", "2"}}, "case"), std::runtime_error);
  step("unclosed field");
  EXPECT_THROW(render_template("a {{x", {{"x", "1"}}, "case"), std::runtime_error);
  step("missing template file");
  EXPECT_THROW(read_template("decks/absent.sp"), std::runtime_error);
}

TEST(SweepDeck, RendersBothPolarities) {
  fresh_work_root();
  Kit kit = load_kit();
  Point point{0.18, 0.0, 0.0, 25.0, ""};
  step("nfet deck");
  std::string nfet = render_sweep_deck(sweep_template(), kit, Device::nfet_01v8, point);
  EXPECT_EQ(nfet.find("{{"), std::string::npos);
  EXPECT_EQ(nfet.rfind("* luprox device sweep of sky130_fd_pr__nfet_01v8 at l180_n000_p000_t025", 0), 0u);
  EXPECT_NE(nfet.find("alter vg1 dc = $vg"), std::string::npos);
  EXPECT_NE(nfet.find("alter vb1 dc = -$vb"), std::string::npos);
  EXPECT_NE(nfet.find("dc vg1 0 1.8 0.15"), std::string::npos);
  EXPECT_LT(nfet.find("* threshold shift"), nfet.find("X1 d1 g1 0 b1"));

  step("pfet deck");
  std::string pfet = render_sweep_deck(sweep_template(), kit, Device::pfet_01v8, point);
  EXPECT_NE(pfet.find("alter vg1 dc = -$vg"), std::string::npos);
  EXPECT_NE(pfet.find("alter vb1 dc = $vb"), std::string::npos);
  EXPECT_NE(pfet.find("dc vg1 -0 -1.8 -0.15"), std::string::npos);
  EXPECT_NE(pfet.find("sky130_fd_pr__pfet_01v8 l=0.18 w=1 ad=0.29"), std::string::npos);
}

TEST(SweepReader, MapsOutputsToSamples) {
  for (Device device : {Device::nfet_01v8, Device::pfet_01v8}) {
    step(device_spec(device).name);
    std::vector<Sample> samples = read_sweep_outputs(synthetic_outputs(device), device);
    ASSERT_EQ(samples.size(), 3u * 507u + 39u + 26u);
    EXPECT_DOUBLE_EQ(find(samples, "id", 1.2, 0.5, 0.9).value, 1e-6 * 1.2 + 1e-7 * 0.5 + 1e-8 * 0.9 + 1e-12);
    EXPECT_DOUBLE_EQ(find(samples, "gm", 0.3, 1.8, 1.8).value, 1e-5 * 0.3 + 1e-12);
    EXPECT_DOUBLE_EQ(find(samples, "gds", 0.3, 0.05, 1.8).value, 1e-6 * 0.05 + 1e-12 + 1e-9 * 1.8);
    double omega = 6.283185307179586e6;
    EXPECT_DOUBLE_EQ(find(samples, "cg", 0.0, 0.0, 0.0).value, 1e-9 / omega);
    EXPECT_DOUBLE_EQ(find(samples, "cg", 0.15, 0.9, 0.0).value, 15e-9 / omega);
    EXPECT_DOUBLE_EQ(find(samples, "cd", 1.8, 0.0, 0.0).value, 14e-9 / omega);
  }
}

TEST(SweepReader, BadOutputsFail) {
  Device device = Device::nfet_01v8;
  auto expect_bad = [&](const std::string& what, Files files) {
    step(what);
    EXPECT_THROW(read_sweep_outputs(files, device), std::runtime_error);
  };

  Files off_grid = synthetic_outputs(device);
  off_grid["id.txt"].replace(0, off_grid["id.txt"].find('\n'), " 0 0.07 0.05 0 1e-12");
  expect_bad("Id row off the grid", off_grid);

  Files repeated = synthetic_outputs(device);
  std::string& id = repeated["id.txt"];
  std::size_t first_end = id.find('\n') + 1;
  std::size_t second_end = id.find('\n', first_end) + 1;
  id.replace(first_end, second_end - first_end, id.substr(0, first_end));
  expect_bad("Id bias point repeated", repeated);

  Files short_y = synthetic_outputs(device);
  short_y["y.txt"].erase(short_y["y.txt"].rfind('\n', short_y["y.txt"].size() - 2) + 1);
  expect_bad("y.txt one row short", short_y);

  Files wrong_frequency = synthetic_outputs(device);
  wrong_frequency["cg.txt"].replace(0, 4, " 2e6");
  expect_bad("Cg run at 2 MHz", wrong_frequency);

  Files garbled = synthetic_outputs(device);
  garbled["cd.txt"] += " 1e6 oops 1\n";
  expect_bad("garbled Cd line", garbled);

  Files missing = synthetic_outputs(device);
  missing.erase("cd.txt");
  expect_bad("cd.txt missing", missing);
}

TEST(SweepRun, NominalNfetAndPfet) {
  std::string root = fresh_work_root();
  Kit kit = load_kit();
  Point point{0.18, 0.0, 0.0, 25.0, ""};
  std::string folder = worker_folder(0);

  for (Device device : {Device::nfet_01v8, Device::pfet_01v8}) {
    step(fmt::format("sweep {} at {}", device_spec(device).name, point_label(point)));
    SweepResult result = sweep_device(sweep_template(), kit, device, point, folder);
    EXPECT_FALSE(result.hit);
    ASSERT_EQ(result.samples.size(), 3u * 507u + 39u + 26u);

    step("drain current rises with Vgs at Vds 1.8 V");
    double previous = 0.0;
    for (double vgs : sweep_grid().vgs) {
      double id = find(result.samples, "id", vgs, 1.8, 0.0).value;
      EXPECT_GT(id, previous) << "vgs " << vgs;
      previous = id;
    }
    step(fmt::format("Id {:.4g} A, gm {:.4g} S, gds {:.4g} S at 1.8 V", previous,
                     find(result.samples, "gm", 1.8, 1.8, 0.0).value, find(result.samples, "gds", 1.8, 1.8, 0.0).value));
    EXPECT_GT(find(result.samples, "gm", 1.8, 1.8, 0.0).value, 0.0);
    EXPECT_GT(find(result.samples, "gds", 1.8, 1.8, 0.0).value, 0.0);
    EXPECT_GT(find(result.samples, "cg", 1.8, 0.0, 0.0).value, find(result.samples, "cg", 0.0, 0.0, 0.0).value);
    EXPECT_GT(find(result.samples, "cd", 0.0, 0.0, 0.0).value, find(result.samples, "cd", 0.0, 1.8, 0.0).value);

    step("the same deck again comes from the cache with equal samples");
    SweepResult again = sweep_device(sweep_template(), kit, device, point, folder);
    EXPECT_TRUE(again.hit);
    EXPECT_EQ(again.key, result.key);
    ASSERT_EQ(again.samples.size(), result.samples.size());
    for (std::size_t i = 0; i < again.samples.size(); ++i) EXPECT_EQ(again.samples[i].value, result.samples[i].value);

    step("write the data file");
    std::string path = root + "/data/" + device_spec(device).short_name + "/unseen_00.csv";
    write_device_csv(path, device, point, result.samples, {"test"});
    std::ifstream in(path);
    std::string line;
    std::getline(in, line);
    EXPECT_EQ(line, fmt::format("# device {} l_um 0.18 dvtn 0 dvtp 0 temp 25", device_spec(device).name));
    std::getline(in, line);
    EXPECT_EQ(line, "# test");
    std::getline(in, line);
    EXPECT_EQ(line, "quantity,vgs,vds,vbs,value");
    std::getline(in, line);
    EXPECT_EQ(line.rfind("id,0,0.05,0,", 0), 0u) << line;
  }
}

}  // namespace
}  // namespace luprox::spice
