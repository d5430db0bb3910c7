// Corner netlists read back in ngspice
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include <fmt/core.h>
#include <gtest/gtest.h>

#include "liberty/flow.hpp"
#include "liberty/netlists.hpp"
#include "spice/ngspice.hpp"

using namespace luprox;

namespace {

void step(const std::string& text) {
  fmt::print("  step: {}\n", text);
  std::fflush(stdout);
}

std::string source_path(const std::string& relative) { return std::string(LUPROX_SOURCE_DIR) + "/" + relative; }

std::string read_file(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot open " + path);
  std::stringstream buffer;
  buffer << file.rdbuf();
  return buffer.str();
}

struct Device {
  std::string path;
  bool nfet;
};

// delvto of every device of every cell, with the netlists included after the models as signoff does
std::vector<double> read_back(const spice::Kit& kit, const Point& point, const std::string& name,
                              const std::vector<solver::CellNetlist>& cells, std::vector<Device>& devices) {
  const std::string folder = source_path("build/tests/liberty/netlists/" + name);
  std::filesystem::create_directories(folder);
  std::string deck = "* luprox corner netlist read-back\n" + spice::model_lines(kit) + fmt::format(".temp {}\n", point.temp);
  devices.clear();
  int number = 0;
  for (const auto& cell : cells) {
    const std::string path = folder + "/" + cell.name + ".sp";
    std::ofstream(path) << liberty::corner_netlist(kit, cell, point);
    deck += fmt::format(".include \"{}\"\n", path);

    // Inputs low, supplies on their rails
    const std::string instance = fmt::format("x{}", number++);
    std::string nodes;
    for (const auto& pin : cell.pins) {
      if (pin == "VPWR" || pin == "VPB")
        nodes += " vdd";
      else if (pin == "VGND" || pin == "VNB")
        nodes += " 0";
      else if (pin == cell.output)
        nodes += " " + instance + "_y";
      else
        nodes += " 0";
    }
    deck += fmt::format("{}{} {}\n", instance, nodes, cell.name);
    for (const auto& device : cell.transistors) {
      const bool nfet = device.device == "sky130_fd_pr__nfet_01v8";
      const auto kind = nfet ? spice::Device::nfet_01v8 : spice::Device::pfet_01v8;
      devices.push_back({spice::device_path(instance + "." + device.name, kind), nfet});
    }
  }
  deck += "vdd vdd 0 1.8\n";
  std::vector<std::string> paths;
  for (const auto& device : devices) paths.push_back(device.path);
  return spice::read_delvto(spice::prepare_run_folder("netlist_test_" + name), deck, paths);
}

}  // namespace

TEST(Netlist, ThresholdShiftReadsBackOnEveryDevice) {
  const spice::Kit kit = spice::load_kit();
  const auto cells = solver::read_cell_netlists(source_path("cells"));
  Point first;
  first.l_um = 0.15;
  first.dvtn = 0.10;
  first.dvtp = -0.05;
  first.temp = 125.0;
  Point second;
  second.l_um = 0.21;
  second.dvtn = -0.05;
  second.dvtp = 0.10;
  second.temp = -40.0;

  int index = 0;
  for (const Point& point : {first, second}) {
    const std::string name = fmt::format("point{}", index++);
    step(fmt::format("{}: l={} dvtn={} dvtp={} temp={}", name, point.l_um, point.dvtn, point.dvtp, point.temp));
    Point unshifted = point;
    unshifted.dvtn = unshifted.dvtp = 0.0;
    std::vector<Device> devices;
    const auto shifted = read_back(kit, point, name, cells, devices);
    const auto reference = read_back(kit, unshifted, name + "_zero", cells, devices);
    ASSERT_EQ(shifted.size(), devices.size());
    ASSERT_EQ(reference.size(), devices.size());
    for (std::size_t k = 0; k < devices.size(); ++k) {
      const double expected = devices[k].nfet ? point.dvtn : -point.dvtp;
      const double shift = shifted[k] - reference[k];
      step(fmt::format("{}: delvto shift {:.9f} V, expected {:.9f} V", devices[k].path, shift, expected));
      EXPECT_NEAR(shift, expected, spice::threshold_tolerance);
    }
  }
}

TEST(Netlist, LengthAndCommentPrecedeThresholdLines) {
  const spice::Kit kit = spice::load_kit();
  const auto cell = solver::read_cell_netlist(source_path("cells/luprox_inv_1.spice"));
  Point point;
  point.l_um = 0.21;
  point.dvtn = 0.05;
  const std::string text = liberty::corner_netlist(kit, cell, point);
  step(text);
  EXPECT_NE(text.find("l=0.21 "), std::string::npos);
  const auto ends = text.find(".ends"), comment = text.find("after the device models"), param = text.find(".param");
  ASSERT_NE(param, std::string::npos);
  EXPECT_LT(ends, comment);
  EXPECT_LT(comment, param);
}

TEST(Netlist, PointNetlistsSitInTheLibraryFolderAndReadBack) {
  const spice::Kit kit = spice::load_kit();
  const Point point = liberty::parse_point("l=0.165,dvtn=0.04,dvtp=0.02,temp=85");
  const std::string label = liberty::point_folder(point);
  step(fmt::format("folder {}, library {}", label, liberty::library_name(point)));
  EXPECT_EQ(label, "l165_n040_p020_t085");
  EXPECT_EQ(liberty::library_name(point), "luprox_" + label);

  // Written as luprox netlist --point writes them, then included after the models
  const std::string folder = source_path("build/tests/liberty/netlists_point/" + label);
  const auto paths = liberty::write_corner_netlists(kit, source_path("cells"), point, folder);
  ASSERT_EQ(paths.size(), 4u);
  std::string deck = "* luprox point netlist read-back\n" + spice::model_lines(kit) + fmt::format(".temp {}\n", point.temp);
  std::vector<std::string> devices;
  std::vector<double> expected;
  int number = 0;
  for (const auto& path : paths) {
    const std::string text = read_file(path);
    const auto ends = text.find(".ends"), param = text.find(".param");
    ASSERT_NE(param, std::string::npos) << path;
    EXPECT_LT(ends, param) << path;
    deck += fmt::format(".include \"{}\"\n", path);
    const auto cell = solver::read_cell_netlist(
        source_path("cells/" + std::filesystem::path(path).stem().string() + ".spice"));
    const std::string instance = fmt::format("x{}", number++);
    std::string nodes;
    for (const auto& pin : cell.pins)
      nodes += pin == "VPWR" || pin == "VPB" ? " vdd" : pin == cell.output ? " " + instance + "_y" : " 0";
    deck += fmt::format("{}{} {}\n", instance, nodes, cell.name);
    for (const auto& device : cell.transistors) {
      const bool nfet = device.device == "sky130_fd_pr__nfet_01v8";
      devices.push_back(spice::device_path(instance + "." + device.name,
                                           nfet ? spice::Device::nfet_01v8 : spice::Device::pfet_01v8));
      expected.push_back(nfet ? point.dvtn : -point.dvtp);
    }
  }
  deck += "vdd vdd 0 1.8\n";
  const auto shifted = spice::read_delvto(spice::prepare_run_folder("netlist_test_point"), deck, devices);

  // The same devices without the threshold lines
  std::string plain = deck;
  for (const auto& path : paths) {
    std::string text = read_file(path);
    text = text.substr(0, text.find(".ends") + 5) + "\n";
    const std::string copy = path + ".plain";
    std::ofstream(copy) << text;
    plain.replace(plain.find(path), path.size(), copy);
  }
  const auto reference = spice::read_delvto(spice::prepare_run_folder("netlist_test_point_plain"), plain, devices);
  ASSERT_EQ(shifted.size(), devices.size());
  ASSERT_EQ(reference.size(), devices.size());
  for (std::size_t k = 0; k < devices.size(); ++k) {
    step(fmt::format("{}: delvto shift {:.9f} V, expected {:.9f} V", devices[k], shifted[k] - reference[k], expected[k]));
    EXPECT_NEAR(shifted[k] - reference[k], expected[k], spice::threshold_tolerance);
  }

  step("a garbled point or one outside the process space fails");
  EXPECT_THROW(liberty::parse_point("l=0.165,dvtn=0.04,dvtp=0.02"), std::runtime_error);
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  EXPECT_THROW(check_point(space, liberty::parse_point("l=0.165,dvtn=0.04,dvtp=0.02,temp=126")), std::runtime_error);
}
