// Liberty writer, exclusions, specify check and tool reading tests
#include <array>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>

#include <fmt/core.h>
#include <gtest/gtest.h>

#include "liberty/flow.hpp"
#include "liberty/liberty.hpp"

using namespace luprox;
using namespace luprox::liberty;

namespace {

void step(const std::string& text) {
  fmt::print("  step: {}\n", text);
  std::fflush(stdout);
}

std::string source_path(const std::string& relative) { return std::string(LUPROX_SOURCE_DIR) + "/" + relative; }

std::string read_text(const std::string& path) {
  std::ifstream file(path);
  std::stringstream buffer;
  buffer << file.rdbuf();
  return buffer.str();
}

// Runs a shell command and returns its exit status and merged output
std::pair<int, std::string> run(const std::string& command) {
  std::string output;
  FILE* pipe = popen((command + " 2>&1").c_str(), "r");
  if (!pipe) return {-1, "popen failed"};
  std::array<char, 4096> buffer{};
  while (fgets(buffer.data(), buffer.size(), pipe)) output += buffer.data();
  const int status = pclose(pipe);
  return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, output};
}

// Paths of a flow on the committed fitted models, writing under build/tests/liberty
FlowPaths test_paths(const std::string& exclusions) {
  FlowPaths paths;
  paths.process = source_path("config/process.toml");
  paths.limits = source_path("signoff/luprox.limits.toml");
  paths.cells = source_path("cells");
  paths.verilog = source_path("tests/cases/liberty/verilog");
  paths.exclusions = source_path("tests/cases/liberty/" + exclusions);
  paths.nfet_model = source_path("tests/cases/models/nfet_01v8.json");
  paths.pfet_model = source_path("tests/cases/models/pfet_01v8.json");
  paths.libraries = source_path("build/tests/liberty/lib");
  return paths;
}

const characterise::Index kSmallIndex{{0.01, 0.2}, {0.001, 0.02}};

// Library of every cell at the nominal corner, in a folder of the test's own, since tests may run at once
std::string nominal_library(const std::string& folder) {
  FlowPaths paths = test_paths("exclusions_empty.toml");
  paths.libraries = source_path("build/tests/liberty/" + folder);
  LibraryFlow flow(paths, 3);
  return flow.write(flow.corner("nominal"), kSmallIndex);
}

}  // namespace

TEST(Liberty, HeaderAndCells) {
  step("characterise four cells on a 2 x 2 index");
  const std::string text = read_text(nominal_library("header"));
  for (const char* part :
       {"library (luprox_nominal)", "nom_voltage : 1.8;", "nom_temperature : 25;", "operating_conditions (luprox_nominal)",
        "input_threshold_pct_rise : 50;", "output_threshold_pct_fall : 50;", "slew_lower_threshold_pct_rise : 20;",
        "slew_upper_threshold_pct_fall : 80;", "slew_derate_from_library : 1.0;", "time_unit : \"1ns\";",
        "capacitive_load_unit (1, pf);", "cell (luprox_inv_1)", "cell (luprox_nand2_1)", "cell (luprox_nor2_1)",
        "cell (luprox_mux2_1)", "function : \"(A0&!S) | (A1&S)\";", "timing_sense : non_unate;",
        "when : \"!A0&A1 | A0&!A1\";", "timing_sense : positive_unate;", "when : \"!A1&S | A1&S\";",
        "when : \"!A0&!A1 | A0&A1\";", "when : \"!B\";", "function : \"!(A & B)\";", "timing_sense : negative_unate;", "pg_type : primary_power;", "when : \"!A&B\";",
        "area : 2;", "max_capacitance : 0.02;", "power_lut_template (luprox_input_energy)",
        "rise_power (luprox_input_energy)", "fall_power (luprox_input_energy)"}) {
    step(fmt::format("has {}", part));
    EXPECT_NE(text.find(part), std::string::npos) << part;
  }
  step("one lu_table_template");
  std::size_t count = 0;
  for (std::size_t at = text.find("lu_table_template"); at != std::string::npos; at = text.find("lu_table_template", at + 1))
    ++count;
  EXPECT_EQ(count, 1u);
}

TEST(Liberty, OpenStaReadsWithoutWarning) {
  const std::string library = nominal_library("opensta");
  const std::string script = source_path("build/tests/liberty/opensta/read.tcl");
  std::ofstream(script) << fmt::format("read_liberty {}\nputs \"CELLS [llength [get_lib_cells */*]]\"\n", library);
  step("sta -no_init -exit read.tcl");
  const auto [status, output] = run(fmt::format("sta -no_init -no_splash -exit {}", script));
  step(fmt::format("exit {}, output: {}", status, output));
  EXPECT_EQ(status, 0);
  EXPECT_NE(output.find("CELLS 4"), std::string::npos);
  EXPECT_FALSE(std::regex_search(output, std::regex("(^|\\n)\\[?(warning|error)", std::regex::icase))) << output;
}

TEST(Liberty, YosysReadsWithoutWarning) {
  const std::string library = nominal_library("yosys");
  step("yosys read_liberty -lib");
  const auto [status, output] = run(fmt::format("yosys -q -p 'read_liberty -lib {}'", library));
  step(fmt::format("exit {}, output: {}", status, output));
  EXPECT_EQ(status, 0);
  EXPECT_FALSE(std::regex_search(output, std::regex("warning|error", std::regex::icase))) << output;
}

TEST(Liberty, ToolReportsAWarningOnABrokenLibrary) {
  // The reading checks above must see a complaint when there is one
  std::string text = read_text(nominal_library("broken"));
  text.replace(text.find("timing_sense : negative_unate;"), 30, "timing_sense : sideways_unate;");
  const std::string broken = source_path("build/tests/liberty/broken/broken.lib");
  std::ofstream(broken) << text;
  const std::string script = source_path("build/tests/liberty/broken/read.tcl");
  std::ofstream(script) << fmt::format("read_liberty {}\n", broken);
  step("sta on a library with a bad timing_sense");
  const auto [status, output] = run(fmt::format("sta -no_init -no_splash -exit {}", script));
  step(output);
  EXPECT_TRUE(std::regex_search(output, std::regex("(^|\\n)\\[?(warning|error)", std::regex::icase)));
}

TEST(Liberty, ExcludedCellIsLeftOut) {
  step("nor2 excluded at nominal");
  FlowPaths paths = test_paths("exclusions_one.toml");
  paths.libraries = source_path("build/tests/liberty/excluded");
  LibraryFlow flow(paths, 3);
  const std::string path = flow.write(flow.corner("nominal"), kSmallIndex);
  const std::string text = read_text(path);
  EXPECT_EQ(text.find("cell (luprox_nor2_1)"), std::string::npos);
  EXPECT_NE(text.find("/* luprox_nor2_1 is left out: test entry"), std::string::npos);
  EXPECT_NE(text.find("cell (luprox_nand2_1)"), std::string::npos);
  step("the same exclusion leaves kit_point whole");
  const auto exclusions = read_exclusions(source_path("tests/cases/liberty/exclusions_one.toml"));
  EXPECT_NE(find_exclusion(exclusions, "luprox_nor2_1", "nominal"), nullptr);
  EXPECT_EQ(find_exclusion(exclusions, "luprox_nor2_1", "kit_point"), nullptr);
  EXPECT_EQ(find_exclusion(exclusions, "luprox_inv_1", "nominal"), nullptr);
}

TEST(Liberty, EveryCellLeftOutWritesNoLibrary) {
  step("every cell excluded at nominal, after a whole library was written there");
  FlowPaths paths = test_paths("exclusions_empty.toml");
  paths.libraries = source_path("build/tests/liberty/every_cell");
  const std::string whole = LibraryFlow(paths, 3).write(LibraryFlow(paths, 1).corner("nominal"), kSmallIndex);
  ASSERT_TRUE(std::filesystem::exists(whole));
  paths.exclusions = source_path("tests/cases/liberty/exclusions_all.toml");
  LibraryFlow flow(paths, 3);
  EXPECT_EQ(flow.write(flow.corner("nominal"), kSmallIndex), "");
  EXPECT_FALSE(std::filesystem::exists(whole));
  step("kit_point keeps its cells");
  EXPECT_NE(read_text(flow.write(flow.corner("kit_point"), kSmallIndex)).find("cell (luprox_nor2_1)"), std::string::npos);
}

TEST(Liberty, BadExclusionsFail) {
  for (const char* name : {"exclusions_no_reason.toml", "exclusions_unknown_key.toml", "exclusions_absent.toml",
                           "exclusions_no_model.toml", "exclusions_nokit_model.toml"}) {
    step(fmt::format("{} fails", name));
    EXPECT_THROW(read_exclusions(source_path(std::string("tests/cases/liberty/") + name)), std::runtime_error);
  }
  step("exclusion of an unknown cell fails");
  EXPECT_THROW(LibraryFlow(test_paths("exclusions_unknown_cell.toml"), 1), std::runtime_error);
  step("exclusion at a corner that signoff does not have fails");
  EXPECT_THROW(LibraryFlow(test_paths("exclusions_unknown_corner.toml"), 1), std::runtime_error);
  step("missing model file fails");
  FlowPaths paths = test_paths("exclusions_empty.toml");
  paths.pfet_model = source_path("tests/cases/characterise/absent_pfet.json");
  EXPECT_THROW(LibraryFlow(paths, 1), std::runtime_error);
  step("the committed exclusions file reads");
  EXPECT_NO_THROW(read_exclusions(source_path("config/exclusions.toml")));
}

TEST(Liberty, InputPinEnergyNeedsOneValuePerTransition) {
  characterise::CellResult cell;
  cell.name = "luprox_inv_1";
  cell.output = "Y";
  cell.function = "!A";
  cell.area = 1.0;
  cell.leakage = {{"!A", 1.0}, {"A", 1.0}};
  characterise::PinResult pin;
  pin.name = "A";
  pin.rise_capacitance = pin.fall_capacitance = 0.002;
  pin.rise_power = {-0.0025, -0.0026};
  pin.fall_power = {0.0025, 0.0026};
  cell.inputs.push_back(pin);
  characterise::ArcResult arc;
  arc.pin = "A";
  arc.sense = characterise::Sense::negative_unate;
  arc.has_rise = arc.has_fall = true;
  arc.cell_rise = characterise::make_table(kSmallIndex.slew_ns, kSmallIndex.load_pf);
  arc.cell_rise.values = {0.01, 0.02, 0.03, 0.04};
  arc.cell_fall = arc.rise_transition = arc.fall_transition = arc.rise_power = arc.fall_power = arc.cell_rise;
  cell.arcs.push_back(arc);
  Library library;
  library.name = "luprox_test";
  library.index = kSmallIndex;
  library.cells = {cell};
  step("two values for two input transitions");
  EXPECT_NE(write_library(library).find("values (\"-0.0025, -0.0026\");"), std::string::npos);
  step("three values fail");
  library.cells[0].inputs[0].rise_power.push_back(-0.0027);
  EXPECT_THROW(write_library(library), std::runtime_error);
  step("one value fails");
  library.cells[0].inputs[0].rise_power = {-0.0025};
  EXPECT_THROW(write_library(library), std::runtime_error);
  step("a value that is not a number fails");
  library.cells[0].inputs[0].rise_power = {-0.0025, std::nan("")};
  EXPECT_THROW(write_library(library), std::runtime_error);
}

TEST(Exclusions, PointEqualToACornerTakesItsEntries) {
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const auto corners = read_corners(source_path("signoff/luprox.limits.toml"), space);
  const auto exclusions = read_exclusions(source_path("tests/cases/liberty/exclusions_point.toml"));
  const std::vector<std::string> cells{"luprox_inv_1", "luprox_nand2_1", "luprox_nor2_1"};
  const auto names = [](const std::vector<LeftOut>& items) {
    std::vector<std::string> out;
    for (const auto& item : items) out.push_back(item.cell);
    return out;
  };

  step("l=0.18,dvtn=0,dvtp=0,temp=25 takes the entries of nominal");
  const Point nominal = parse_point("l=0.18,dvtn=0,dvtp=0,temp=25");
  const auto at_nominal = left_out(exclusions, cells, nominal, corners, space);
  ASSERT_EQ(names(at_nominal), std::vector<std::string>{"luprox_nor2_1"});
  step(at_nominal[0].reason);
  EXPECT_NE(at_nominal[0].reason.find("equals the signoff corner nominal"), std::string::npos);
  EXPECT_NE(at_nominal[0].reason.find("test entry at nominal"), std::string::npos);

  // Each coordinate moved just inside and just past the tolerance, both ways
  const std::vector<std::string> never{"luprox_nand2_1", "luprox_nor2_1"};
  for (int coordinate = 0; coordinate < 4; ++coordinate)
    for (double share : {0.99, -0.99, 1.01, -1.01}) {
      Point moved = nominal;
      double* value[] = {&moved.l_um, &moved.dvtn, &moved.dvtp, &moved.temp};
      const Range* range[] = {&space.l_um, &space.dvtn, &space.dvtp, &space.temp};
      *value[coordinate] += share * kCornerTolerance * range[coordinate]->half_width();
      const auto removed = left_out(exclusions, cells, moved, corners, space);
      const char* key[] = {"l", "dvtn", "dvtp", "temp"};
      step(fmt::format("{} moved by {:+.2f} of the tolerance: {} left out", key[coordinate], share, removed.size()));
      if (std::abs(share) < 1.0) {
        EXPECT_EQ(names(removed), std::vector<std::string>{"luprox_nor2_1"});
      } else {
        EXPECT_EQ(names(removed), never);
      }
    }

  step("every corner, printed to six digits and read back, is found");
  for (const auto& corner : corners) {
    const Point printed = parse_point(
        fmt::format("l={:g},dvtn={:g},dvtp={:g},temp={:g}", corner.l_um, corner.dvtn, corner.dvtp, corner.temp));
    const Point* match = matching_corner(printed, corners, space);
    ASSERT_NE(match, nullptr) << corner.name;
    EXPECT_EQ(match->name, corner.name);
  }

  step("a named corner takes its own entries");
  EXPECT_EQ(names(left_out(exclusions, cells, corners.at(2), corners, space)),
            std::vector<std::string>{"luprox_nand2_1"});
}

TEST(Exclusions, NeverValidatedPointLosesEveryCellThatMisses) {
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const auto corners = read_corners(source_path("signoff/luprox.limits.toml"), space);
  const std::vector<std::string> cells{"luprox_inv_1", "luprox_nand2_1", "luprox_nor2_1"};
  const Point point = parse_point("l=0.165,dvtn=0.04,dvtp=0.02,temp=85");

  step("entries at three corners");
  const auto removed = left_out(read_exclusions(source_path("tests/cases/liberty/exclusions_point.toml")), cells, point,
                                corners, space);
  ASSERT_EQ(removed.size(), 2u);
  for (const auto& item : removed) step(fmt::format("{}: {}", item.cell, item.reason));
  EXPECT_EQ(removed[0].cell, "luprox_nand2_1");
  EXPECT_NE(removed[0].reason.find("never validated"), std::string::npos);
  EXPECT_NE(removed[0].reason.find("kit_point and slow_hot"), std::string::npos);
  EXPECT_NE(removed[1].reason.find("at nominal"), std::string::npos);

  step("an entry for every point");
  const auto everywhere = left_out(read_exclusions(source_path("tests/cases/liberty/exclusions_every_point.toml")),
                                   cells, point, corners, space);
  ASSERT_EQ(everywhere.size(), 2u);
  EXPECT_NE(everywhere[0].reason.find("left out at every point"), std::string::npos);
  EXPECT_NE(everywhere[1].reason.find("never validated"), std::string::npos);

  step("no entry leaves every cell in");
  EXPECT_TRUE(left_out({}, cells, point, corners, space).empty());
}

TEST(Exclusions, LibraryCommentGivesEachReason) {
  step("a point that equals nominal, with one cell out everywhere and one at nominal");
  FlowPaths paths = test_paths("exclusions_every_point.toml");
  paths.libraries = source_path("build/tests/liberty/point_equal");
  LibraryFlow flow(paths, 3);
  std::string text = read_text(flow.write(parse_point("l=0.18,dvtn=0,dvtp=0,temp=25"), kSmallIndex));
  EXPECT_NE(text.find("library (luprox_l180_n000_p000_t025)"), std::string::npos);
  EXPECT_NE(text.find("/* luprox_inv_1 is left out: left out at every point: test entry"), std::string::npos);
  EXPECT_NE(text.find("/* luprox_nor2_1 is left out: the point equals the signoff corner nominal"), std::string::npos);
  EXPECT_NE(text.find("cell (luprox_nand2_1)"), std::string::npos);
  EXPECT_EQ(text.find("cell (luprox_nor2_1)"), std::string::npos);

  step("a point never validated");
  paths = test_paths("exclusions_point.toml");
  paths.libraries = source_path("build/tests/liberty/never_validated");
  text = read_text(LibraryFlow(paths, 3).write(parse_point("l=0.165,dvtn=0.04,dvtp=0.02,temp=85"), kSmallIndex));
  EXPECT_NE(text.find("/* luprox_nand2_1 is left out: the point equals no signoff corner"), std::string::npos);
  EXPECT_NE(text.find("/* luprox_nor2_1 is left out: the point equals no signoff corner"), std::string::npos);
  EXPECT_NE(text.find("cell (luprox_inv_1)"), std::string::npos);
  EXPECT_EQ(text.find("cell (luprox_nand2_1)"), std::string::npos);
}

TEST(Exclusions, CommittedFileAtCornersAndElsewhere) {
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const auto corners = read_corners(source_path("signoff/luprox.limits.toml"), space);
  const auto exclusions = read_exclusions(source_path("config/exclusions.toml"));
  const std::vector<std::string> cells{"luprox_inv_1", "luprox_nand2_1", "luprox_nor2_1"};
  const auto names = [](const std::vector<LeftOut>& items) {
    std::vector<std::string> out;
    for (const auto& item : items) out.push_back(item.cell);
    return out;
  };
  for (const auto& corner : corners) {
    Point unnamed = corner;
    unnamed.name.clear();
    const auto by_name = names(left_out(exclusions, cells, corner, corners, space));
    step(fmt::format("{}: {} cells left out by name", corner.name, by_name.size()));
    EXPECT_EQ(names(left_out(exclusions, cells, unnamed, corners, space)), by_name);
  }
  std::vector<std::string> with_entry;
  for (const auto& cell : cells)
    for (const auto& exclusion : exclusions)
      if (exclusion.cell == cell) {
        with_entry.push_back(cell);
        break;
      }
  const auto elsewhere = names(left_out(exclusions, cells, parse_point("l=0.165,dvtn=0.04,dvtp=0.02,temp=85"),
                                        corners, space));
  step(fmt::format("a point never validated: {} of {} cells left out", elsewhere.size(), cells.size()));
  EXPECT_EQ(elsewhere, with_entry);
}

TEST(Specify, DelaysInNanoseconds) {
  step("nand2 written in ps");
  const auto delays = specify_delays(source_path("tests/cases/liberty/verilog/luprox_nand2_1.v"), "luprox_nand2_1");
  const std::vector<double> expected{0.1, 0.1};
  EXPECT_EQ(delays.at({"B", "Y"}), expected);
  for (const char* name : {"garbled", "no_timescale", "no_specify"}) {
    step(fmt::format("{} fails", name));
    EXPECT_THROW(specify_delays(source_path(fmt::format("tests/cases/liberty/verilog/{}.v", name)), "luprox_inv_1"),
                 std::runtime_error);
  }
  step("missing file fails");
  EXPECT_THROW(specify_delays(source_path("tests/cases/liberty/verilog/absent.v"), "luprox_inv_1"), std::runtime_error);
}

TEST(Specify, RangeJustPastFails) {
  characterise::CellResult cell;
  cell.name = "luprox_inv_1";
  cell.output = "Y";
  characterise::ArcResult arc;
  arc.pin = "A";
  arc.has_rise = arc.has_fall = true;
  arc.cell_rise = characterise::make_table({0.01, 0.2}, {0.001, 0.02});
  arc.cell_fall = arc.cell_rise;
  arc.cell_rise.values = {0.0200, 0.0400, 0.0300, 0.1001};
  arc.cell_fall.values = {0.0100, 0.0300, 0.0200, 0.0450};
  cell.arcs.push_back(arc);
  const std::string verilog = source_path("tests/cases/liberty/verilog/luprox_inv_1.v");
  step("100 ps inside 10 to 100.1 ps passes");
  EXPECT_NO_THROW(check_specify(cell, verilog, "test"));
  step("largest entry lowered to 99.9 ps fails");
  cell.arcs[0].cell_rise.values[3] = 0.0999;
  EXPECT_THROW(check_specify(cell, verilog, "test"), std::runtime_error);
  step("smallest entry raised to 100.1 ps fails, in the other table");
  cell.arcs[0].cell_rise.values[3] = 0.1001;
  cell.arcs[0].cell_fall.values = {0.1001, 0.1100, 0.1200, 0.1300};
  cell.arcs[0].cell_rise.values = {0.1001, 0.1100, 0.1200, 0.1300};
  EXPECT_THROW(check_specify(cell, verilog, "test"), std::runtime_error);
  step("arc without a specify path fails");
  cell.arcs[0].cell_fall.values = {0.0100, 0.0300, 0.0200, 0.0450};
  cell.arcs[0].cell_rise.values = {0.0200, 0.0400, 0.0300, 0.1001};
  cell.arcs.push_back(cell.arcs[0]);
  cell.arcs[1].pin = "B";
  EXPECT_THROW(check_specify(cell, verilog, "test"), std::runtime_error);
}

TEST(Specify, CommittedModelsHaveEveryPath) {
  for (const char* name : {"luprox_inv_1", "luprox_nand2_1", "luprox_nor2_1"}) {
    step(name);
    const auto delays = specify_delays(source_path(fmt::format("cells/verilog/{}.v", name)), name);
    EXPECT_TRUE(delays.count({"A", "Y"}));
  }
}

TEST(Point, ParsedFromText) {
  step("l=0.165,dvtn=0.04,dvtp=0.02,temp=85");
  const Point point = parse_point("l=0.165,dvtn=0.04,dvtp=0.02,temp=85");
  EXPECT_DOUBLE_EQ(point.l_um, 0.165);
  EXPECT_DOUBLE_EQ(point.temp, 85.0);
  EXPECT_EQ(library_name(point), "luprox_l165_n040_p020_t085");
  Point corner = point;
  corner.name = "nominal";
  EXPECT_EQ(library_name(corner), "luprox_nominal");
  for (const char* text : {"l=0.165,dvtn=0.04,dvtp=0.02", "l=0.165,dvtn=0.04,dvtp=0.02,temp=85,vdd=1.8",
                           "l=0.165,dvtn=0.04x,dvtp=0.02,temp=85", "l=0.165,l=0.17,dvtn=0,dvtp=0,temp=85", ""}) {
    step(fmt::format("'{}' fails", text));
    EXPECT_THROW(parse_point(text), std::runtime_error);
  }
}
