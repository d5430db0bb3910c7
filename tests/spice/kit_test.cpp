// Kit set-up and threshold read-back
#include <cstdlib>
#include <filesystem>
#include <stdexcept>

#include <gtest/gtest.h>

#include "spice/cache.hpp"
#include "spice/kit.hpp"
#include "support.hpp"

namespace luprox::spice {
namespace {

namespace fs = std::filesystem;
using testing::fresh_work_root;
using testing::step;

// Runs body with PDK_ROOT set to value, then restores it
template <class Body>
void with_pdk_root(const char* value, Body body) {
  const char* saved = std::getenv("PDK_ROOT");
  std::string kept = saved ? saved : "";
  if (value) setenv("PDK_ROOT", value, 1); else unsetenv("PDK_ROOT");
  body();
  if (saved) setenv("PDK_ROOT", kept.c_str(), 1); else unsetenv("PDK_ROOT");
}

TEST(Kit, ReadsTheTtSection) {
  step("load the kit from PDK_ROOT");
  Kit kit = load_kit();
  EXPECT_EQ(kit.param_lines.size(), 5u);
  EXPECT_EQ(kit.param_lines.front(), ".param MC_MM_SWITCH=0");
  ASSERT_EQ(kit.model_files.size(), 13u);
  for (const std::string& file : kit.model_files) {
    EXPECT_TRUE(fs::path(file).is_absolute()) << file;
    EXPECT_TRUE(fs::is_regular_file(file)) << file;
  }
  EXPECT_NE(kit.model_files.front().find("continuous/parameters_fet_tt.spice"), std::string::npos);

  step("model lines hold the params before the includes");
  std::string lines = model_lines(kit);
  EXPECT_LT(lines.find(".param corner_factor=1"), lines.find(".include"));
  EXPECT_EQ(lines.find(".lib"), std::string::npos);
}

TEST(Kit, MissingKitFails) {
  step("PDK_ROOT unset");
  with_pdk_root(nullptr, [] { EXPECT_THROW(load_kit(), std::runtime_error); });
  step("PDK_ROOT naming a folder without the kit");
  std::string root = fresh_work_root() + "/nokit";
  fs::create_directories(root);
  with_pdk_root(root.c_str(), [] { EXPECT_THROW(load_kit(), std::runtime_error); });
}

TEST(Kit, GarbledSectionFails) {
  std::string root = fresh_work_root() + "/nokit";
  fs::path combined = fs::path(root) / "sky130A/libs.tech/combined";
  fs::create_directories(combined);
  testing::spill((combined / "part.spice").string(), "* part\n");

  step("a line the section reader does not know");
  testing::spill((combined / "sky130.lib.spice").string(), ".lib tt\n.include part.spice\n.option scale=1u\n.endl tt\n");
  with_pdk_root(root.c_str(), [] { EXPECT_THROW(load_kit(), std::runtime_error); });

  step("an include that does not exist");
  testing::spill((combined / "sky130.lib.spice").string(), ".lib tt\n.include absent.spice\n.endl tt\n");
  with_pdk_root(root.c_str(), [] { EXPECT_THROW(load_kit(), std::runtime_error); });

  step("a section without its end");
  testing::spill((combined / "sky130.lib.spice").string(), ".lib tt\n.include part.spice\n");
  with_pdk_root(root.c_str(), [] { EXPECT_THROW(load_kit(), std::runtime_error); });

  step("the same section, complete, loads");
  testing::spill((combined / "sky130.lib.spice").string(), ".lib tt\n.include part.spice\n.endl tt\n");
  with_pdk_root(root.c_str(), [] { EXPECT_EQ(load_kit().model_files.size(), 1u); });
}

TEST(Kit, DeviceGeometry) {
  const DeviceSpec& nfet = device_spec(Device::nfet_01v8);
  const DeviceSpec& pfet = device_spec(Device::pfet_01v8);
  step("nfet and pfet geometry");
  EXPECT_EQ(nfet.name, "sky130_fd_pr__nfet_01v8");
  EXPECT_EQ(nfet.w_um, 0.65);
  EXPECT_EQ(nfet.area_um2, 0.1885);
  EXPECT_EQ(nfet.perimeter_um, 1.88);
  EXPECT_EQ(pfet.short_name, "pfet_01v8");
  EXPECT_EQ(pfet.w_um, 1.00);
  EXPECT_EQ(pfet.area_um2, 0.29);
  EXPECT_EQ(pfet.perimeter_um, 2.58);
  EXPECT_EQ(instance_line("X1", Device::pfet_01v8, 0.15, "d g s b"),
            "X1 d g s b sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58");
  EXPECT_EQ(device_path("Xcell.XN1", Device::nfet_01v8), "m.xcell.xn1.msky130_fd_pr__nfet_01v8");
}

TEST(Threshold, FactorsAtTheRangeEndsAndNominal) {
  fresh_work_root();
  Kit kit = load_kit();
  step("read both devices at 0.15, 0.18 and 0.21 um");
  prefetch_delvto_factors(kit, {0.15, 0.18, 0.21}, 2);
  for (double l_um : {0.15, 0.18, 0.21}) {
    double nfet = delvto_factor(kit, Device::nfet_01v8, l_um);
    double pfet = delvto_factor(kit, Device::pfet_01v8, l_um);
    step(fmt::format("l = {} um: nfet {:.6f}, pfet {:.6f}", l_um, nfet, pfet));
    EXPECT_GT(nfet, 1.0);
    EXPECT_GT(pfet, 1.0);
  }
  step("0.15 um matches the read-back of the architecture (2.995 and 3.053)");
  EXPECT_NEAR(delvto_factor(kit, Device::nfet_01v8, 0.15), 2.995, 5e-4);
  EXPECT_NEAR(delvto_factor(kit, Device::pfet_01v8, 0.15), 3.053, 5e-4);

  step("factor files are stored under the cache");
  int files = 0;
  for (const auto& entry : fs::recursive_directory_iterator(fs::path(cache_root()) / "delvto"))
    files += entry.is_regular_file() ? 1 : 0;
  EXPECT_EQ(files, 6);
}

TEST(Threshold, GarbledFactorFileFails) {
  fresh_work_root();
  Kit kit = load_kit();
  step("store the 0.15 um factors to find the kit's factor folder");
  delvto_factor(kit, Device::nfet_01v8, 0.15);
  fs::path folder;
  for (const auto& entry : fs::recursive_directory_iterator(fs::path(cache_root()) / "delvto")) {
    if (entry.path().filename() == "nfet_01v8_l0.15.txt") folder = entry.path().parent_path();
  }
  ASSERT_FALSE(folder.empty());

  step("a garbled file for 0.16 um fails");
  testing::spill((folder / "nfet_01v8_l0.16.txt").string(), "2.99x\n");
  EXPECT_THROW(delvto_factor(kit, Device::nfet_01v8, 0.16), std::runtime_error);
  step("an empty file for 0.17 um fails");
  testing::spill((folder / "nfet_01v8_l0.17.txt").string(), "");
  EXPECT_THROW(delvto_factor(kit, Device::nfet_01v8, 0.17), std::runtime_error);
}

TEST(Threshold, ReadBackEqualsTheShiftAtTwoPoints) {
  fresh_work_root();
  Kit kit = load_kit();
  std::string folder = prepare_run_folder("threshold");
  for (const Point& point : {Point{0.15, 0.07, -0.03, 25.0, ""}, Point{0.195, -0.05, 0.1, 100.0, ""}}) {
    step(fmt::format("point {}", point_label(point)));
    ThresholdShift shift = check_threshold_shift(kit, point, deck_header(kit, point), folder);
    step(fmt::format("read back nfet {:+.12f} V, pfet {:+.12f} V", shift.nfet, shift.pfet));
    EXPECT_NEAR(shift.nfet, point.dvtn, threshold_tolerance);
    EXPECT_NEAR(shift.pfet, -point.dvtp, threshold_tolerance);
  }
}

TEST(Threshold, LinesBeforeTheModelsReadBackZero) {
  fresh_work_root();
  Kit kit = load_kit();
  std::string folder = prepare_run_folder("threshold");
  Point point{0.18, 0.08, 0.06, 25.0, ""};

  step("threshold lines placed ahead of the model includes");
  std::string misplaced = threshold_lines(kit, point) + model_lines(kit) + ".temp 25\n";
  std::string body = "* misplaced threshold lines\n" + misplaced +
                     instance_line("Xn", Device::nfet_01v8, point.l_um, "0 0 0 0") + "\n" +
                     instance_line("Xp", Device::pfet_01v8, point.l_um, "0 0 0 0") + "\n";
  std::vector<double> delvto =
      read_delvto(folder, body, {device_path("Xn", Device::nfet_01v8), device_path("Xp", Device::pfet_01v8)});
  step(fmt::format("delvto reads nfet {} V, pfet {} V", delvto[0], delvto[1]));
  EXPECT_EQ(delvto[0], 0.0);
  EXPECT_EQ(delvto[1], 0.0);

  step("the check refuses the misplaced header");
  EXPECT_THROW(check_threshold_shift(kit, point, misplaced, folder), std::runtime_error);
}

TEST(Threshold, ShiftJustPastTheToleranceFails) {
  fresh_work_root();
  Kit kit = load_kit();
  std::string folder = prepare_run_folder("threshold");
  Point point{0.21, 0.05, 0.02, 25.0, ""};
  double nfet = delvto_factor(kit, Device::nfet_01v8, point.l_um);
  double pfet = delvto_factor(kit, Device::pfet_01v8, point.l_um);
  auto header = [&](double nfet_error, double pfet_error) {
    return model_lines(kit) + ".temp 25\n" +
           fmt::format(".param sw_vth0_sky130_fd_pr__nfet_01v8 = {}\n.param sw_vth0_sky130_fd_pr__pfet_01v8 = {}\n",
                       (point.dvtn + nfet_error) / nfet, (-point.dvtp + pfet_error) / pfet);
  };

  step("nfet 0.5 nV off passes");
  EXPECT_NO_THROW(check_threshold_shift(kit, point, header(0.5e-9, 0.0), folder));
  step("nfet 2 nV off fails");
  EXPECT_THROW(check_threshold_shift(kit, point, header(2e-9, 0.0), folder), std::runtime_error);
  step("pfet 2 nV off fails");
  EXPECT_THROW(check_threshold_shift(kit, point, header(0.0, -2e-9), folder), std::runtime_error);
  step("pfet shift with the nfet's sign fails");
  Point swapped = point;
  swapped.dvtp = -point.dvtp;
  EXPECT_THROW(check_threshold_shift(kit, swapped, deck_header(kit, point), folder), std::runtime_error);
}

TEST(Threshold, HeaderOrder) {
  fresh_work_root();
  Kit kit = load_kit();
  Point point{0.18, 0.01, 0.02, -40.0, ""};
  step("models, then .temp, then the commented threshold lines");
  std::string header = deck_header(kit, point);
  std::size_t last_include = header.rfind(".include");
  std::size_t temp = header.find(".temp -40");
  std::size_t comment = header.find("* threshold shift");
  std::size_t nfet = header.find(".param sw_vth0_sky130_fd_pr__nfet_01v8");
  ASSERT_NE(temp, std::string::npos);
  ASSERT_NE(comment, std::string::npos);
  EXPECT_LT(last_include, temp);
  EXPECT_LT(temp, comment);
  EXPECT_LT(comment, nfet);
}

}  // namespace
}  // namespace luprox::spice
