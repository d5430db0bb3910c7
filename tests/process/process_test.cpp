// Process space, sampling and corners
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <random>
#include <set>
#include <sstream>
#include <stdexcept>

#include <fmt/core.h>
#include <gtest/gtest.h>

#include "process/point.hpp"

namespace luprox {
namespace {

namespace fs = std::filesystem;

void step(const std::string& text) {
  fmt::print("  step: {}\n", text);
  std::fflush(stdout);
}

std::string source(const std::string& relative) { return std::string(LUPROX_SOURCE_DIR) + "/" + relative; }

std::string config_path() { return source("config/process.toml"); }

std::string slurp(const std::string& path) {
  std::ifstream in(path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// A scratch file for the running test, under build/tests/process
std::string scratch(const std::string& name, const std::string& text) {
  const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
  fs::path folder = fs::path(LUPROX_SOURCE_DIR) / "build" / "tests" / "process" /
                    (std::string(info->test_suite_name()) + "." + info->name());
  fs::create_directories(folder);
  fs::path path = folder / name;
  std::ofstream out(path);
  out << text;
  return path.string();
}

// The config with one exact piece of text replaced
std::string edited_config(const std::string& from, const std::string& to) {
  std::string text = slurp(config_path());
  std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("config lacks " + from);
  text.replace(at, from.size(), to);
  return scratch("process.toml", text);
}

template <class Body>
void expect_failure(Body body, const std::string& part) {
  try {
    body();
  } catch (const std::exception& error) {
    step(std::string("failed as expected: ") + error.what());
    EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    return;
  }
  ADD_FAILURE() << "no failure, expected one naming '" << part << "'";
}

TEST(ProcessSpace, LoadsTheConfig) {
  step("load config/process.toml");
  ProcessSpace space = load_process_space(config_path());
  EXPECT_EQ(space.vdd, 1.8);
  EXPECT_EQ(space.l_um.low, 0.15);
  EXPECT_EQ(space.l_um.high, 0.21);
  EXPECT_EQ(space.l_um.nominal, 0.18);
  EXPECT_NEAR(space.l_um.half_width(), 0.03, 1e-15);
  EXPECT_EQ(space.dvtn.low, -0.05);
  EXPECT_EQ(space.dvtp.high, 0.10);
  EXPECT_NEAR(space.dvtp.half_width(), 0.075, 1e-15);
  EXPECT_EQ(space.temp.low, -40.0);
  EXPECT_EQ(space.temp.high, 125.0);
  EXPECT_EQ(space.temp.nominal, 25.0);
  EXPECT_EQ(space.training_count, 128);
  EXPECT_EQ(space.training_seed, 1u);
  EXPECT_EQ(space.unseen_random_count, 16);
  EXPECT_EQ(space.unseen_seed, 2u);
  EXPECT_EQ(space.floor_id, 1e-13);
  EXPECT_GT(space.floor_gm, 0.0);
  EXPECT_GT(space.floor_gds, 0.0);
  EXPECT_GT(space.floor_cg, 0.0);
  EXPECT_GT(space.floor_cd, 0.0);
  EXPECT_EQ(space.dense_count, 24);
  EXPECT_EQ(space.dense_slew_low_ns, 0.005);
  EXPECT_EQ(space.dense_slew_high_ns, 1.5);
  EXPECT_EQ(space.dense_load_low_pf, 0.0005);
  EXPECT_EQ(space.dense_load_high_pf, 0.085);
}

TEST(ProcessSpace, BadConfigsFail) {
  step("missing file");
  expect_failure([] { load_process_space(source("config/absent.toml")); }, "cannot open");
  step("missing key");
  expect_failure([] { load_process_space(edited_config("seed = 2\n", "")); }, "missing key 'seed'");
  step("missing table");
  expect_failure([] { load_process_space(edited_config("[dense]", "[dense_grid]")); }, "missing key 'dense'");
  step("garbled value");
  expect_failure([] { load_process_space(edited_config("high = 0.21", "high = \"0.21 um\"")); }, "'high' is not a number");
  step("count that is not an integer");
  expect_failure([] { load_process_space(edited_config("count = 128", "count = 128.5")); }, "not an integer");
  step("broken TOML");
  expect_failure([] { load_process_space(edited_config("vdd = 1.8", "vdd = = 1.8")); }, "line");
  step("unknown key");
  expect_failure([] { load_process_space(edited_config("seed = 1\n", "seed = 1\nsed = 3\n")); }, "unknown key 'sed'");
  step("h that is not half the range");
  expect_failure([] { load_process_space(edited_config("h = 0.03", "h = 0.06")); }, "h 0.06");
  step("nominal outside its range");
  expect_failure([] { load_process_space(edited_config("nominal = 0.18", "nominal = 0.25")); }, "nominal 0.25");
  step("negative floor");
  expect_failure([] { load_process_space(edited_config("id = 1e-13", "id = -1e-13")); }, "'id' must be positive");
  step("non-finite value");
  expect_failure([] { load_process_space(edited_config("vdd = 1.8", "vdd = nan")); }, "'vdd'");
}

TEST(CheckPoint, RangeEndsPassAndJustOutsideFails) {
  ProcessSpace space = load_process_space(config_path());
  step("every corner of the box passes");
  EXPECT_NO_THROW(check_point(space, {0.15, -0.05, -0.05, -40.0, ""}));
  EXPECT_NO_THROW(check_point(space, {0.21, 0.10, 0.10, 125.0, ""}));

  struct Case {
    Point point;
    const char* part;
  };
  const Case cases[] = {
      {{0.15 - 1e-9, 0.0, 0.0, 25.0, ""}, "l_um = 0.149999999 um lies outside its range 0.15 to 0.21 um"},
      {{0.21 + 1e-9, 0.0, 0.0, 25.0, ""}, "l_um = 0.210000001 um lies outside its range 0.15 to 0.21 um"},
      {{0.18, -0.05 - 1e-9, 0.0, 25.0, ""}, "dvtn = -0.050000001 V lies outside its range -0.05 to 0.1 V"},
      {{0.18, 0.10 + 1e-9, 0.0, 25.0, ""}, "dvtn = 0.100000001 V"},
      {{0.18, 0.0, -0.05 - 1e-9, 25.0, ""}, "dvtp = -0.050000001 V lies outside its range -0.05 to 0.1 V"},
      {{0.18, 0.0, 0.10 + 1e-9, 25.0, ""}, "dvtp = 0.100000001 V"},
      {{0.18, 0.0, 0.0, -40.0 - 1e-9, ""}, "temp = -40.000000001 C lies outside its range -40 to 125 C"},
      {{0.18, 0.0, 0.0, 125.0 + 1e-9, ""}, "temp = 125.000000001 C"},
  };
  for (const Case& item : cases) {
    step(fmt::format("just outside: {}", item.part));
    expect_failure([&] { check_point(space, item.point); }, item.part);
  }
}

TEST(Deviation, EachDeviceReadsItsOwnShift) {
  ProcessSpace space = load_process_space(config_path());
  Point point{0.21, 0.10, -0.05, 25.0, ""};
  step("nfet at l = 0.21 um, dvtn = 0.10 V");
  Deviation nfet = nfet_deviation(space, point);
  EXPECT_NEAR(nfet.length, 1.0, 1e-12);
  EXPECT_NEAR(nfet.threshold, 0.10 / 0.075, 1e-12);
  step("pfet at dvtp = -0.05 V");
  Deviation pfet = pfet_deviation(space, point);
  EXPECT_NEAR(pfet.length, 1.0, 1e-12);
  EXPECT_NEAR(pfet.threshold, -0.05 / 0.075, 1e-12);
  step("the same shifts swapped between the types");
  Point swapped{0.15, -0.05, 0.10, 25.0, ""};
  EXPECT_NEAR(nfet_deviation(space, swapped).threshold, -0.05 / 0.075, 1e-12);
  EXPECT_NEAR(pfet_deviation(space, swapped).threshold, 0.10 / 0.075, 1e-12);
  EXPECT_NEAR(nfet_deviation(space, swapped).length, -1.0, 1e-12);
}

TEST(PointLabel, Examples) {
  step("positive values");
  EXPECT_EQ(point_label({0.165, 0.040, 0.020, 85.0, ""}), "l165_n040_p020_t085");
  EXPECT_EQ(point_label({0.18, 0.0, 0.0, 25.0, ""}), "l180_n000_p000_t025");
  step("negative values");
  EXPECT_EQ(point_label({0.15, -0.05, -0.05, -40.0, ""}), "l150_nm050_pm050_tm40");
  EXPECT_EQ(point_label({0.21, 0.10, -0.004, 125.0, ""}), "l210_n100_pm004_t125");
  step("a value that rounds to zero carries no sign");
  EXPECT_EQ(point_label({0.18, -0.0004, 0.0, -0.2, ""}), "l180_n000_p000_t000");
}

TEST(Sampling, UniformDrawsFromRawOutput) {
  step("seed 1, first 1000 draws");
  std::vector<double> draws = uniform_draws(1, 1000);
  std::mt19937_64 generator(1);
  for (double draw : draws) {
    std::uint64_t raw = generator();
    EXPECT_EQ(draw, static_cast<double>(raw >> 11) / 9007199254740992.0);
    EXPECT_GE(draw, 0.0);
    EXPECT_LT(draw, 1.0);
  }
  step("a different seed gives different draws");
  EXPECT_NE(uniform_draws(2, 1)[0], draws[0]);
}

TEST(Sampling, TrainingPointsRepeatAndFollowTheDrawOrder) {
  ProcessSpace space = load_process_space(config_path());
  step("draw the training set twice");
  std::vector<Point> first = training_points(space);
  std::vector<Point> second = training_points(space);
  ASSERT_EQ(first.size(), 128u);
  for (std::size_t i = 0; i < first.size(); ++i) {
    EXPECT_EQ(first[i].l_um, second[i].l_um);
    EXPECT_EQ(first[i].dvtn, second[i].dvtn);
    EXPECT_EQ(first[i].dvtp, second[i].dvtp);
    EXPECT_EQ(first[i].temp, second[i].temp);
  }

  step("point 5 takes draws 20 to 23 as l, dvtn, dvtp, temp");
  std::vector<double> draws = uniform_draws(1, 24);
  EXPECT_EQ(first[5].l_um, 0.15 + draws[20] * (0.21 - 0.15));
  EXPECT_EQ(first[5].dvtn, -0.05 + draws[21] * (0.10 + 0.05));
  EXPECT_EQ(first[5].dvtp, -0.05 + draws[22] * (0.10 + 0.05));
  EXPECT_EQ(first[5].temp, -40.0 + draws[23] * (125.0 + 40.0));

  step("the first point of seed 1");
  EXPECT_EQ(fmt::format("{}", first[0].l_um), "0.15803259864075195");
  EXPECT_EQ(fmt::format("{}", first[0].temp), "-36.531002311240044");
}

TEST(Sampling, UnseenPoints) {
  ProcessSpace space = load_process_space(config_path());
  step("34 unseen points");
  std::vector<Point> unseen = unseen_points(space);
  ASSERT_EQ(unseen.size(), 34u);
  EXPECT_EQ(point_label(unseen[0]), "l180_n000_p000_t025");
  EXPECT_EQ(point_label(unseen[1]), "l150_n000_p000_t025");

  step("16 distinct corners of the box");
  std::set<std::string> corners;
  for (int i = 2; i < 18; ++i) {
    const Point& point = unseen[i];
    EXPECT_TRUE(point.l_um == 0.15 || point.l_um == 0.21);
    EXPECT_TRUE(point.dvtn == -0.05 || point.dvtn == 0.10);
    EXPECT_TRUE(point.dvtp == -0.05 || point.dvtp == 0.10);
    EXPECT_TRUE(point.temp == -40.0 || point.temp == 125.0);
    corners.insert(point_label(point));
  }
  EXPECT_EQ(corners.size(), 16u);

  step("random points come from seed 2");
  std::vector<double> draws = uniform_draws(2, 4);
  EXPECT_EQ(unseen[18].l_um, 0.15 + draws[0] * (0.21 - 0.15));
  EXPECT_EQ(unseen[18].temp, -40.0 + draws[3] * (125.0 + 40.0));

  step("an unseen seed equal to the training seed repeats training points and fails");
  ProcessSpace same_seed = space;
  same_seed.unseen_seed = space.training_seed;
  expect_failure([&] { unseen_points(same_seed); }, "equals training point 0");
}

TEST(Corners, ReadsTheSignoffCorners) {
  ProcessSpace space = load_process_space(config_path());
  step("read signoff/luprox.limits.toml");
  std::vector<Point> corners = read_corners(source("signoff/luprox.limits.toml"), space);
  ASSERT_EQ(corners.size(), 6u);
  const char* names[] = {"nominal", "kit_point", "slow_hot", "fast_cold", "skew_np", "skew_pn"};
  for (std::size_t i = 0; i < corners.size(); ++i) EXPECT_EQ(corners[i].name, names[i]);

  step("skew_pn holds unequal shifts in the right fields");
  Point skew = find_corner(source("signoff/luprox.limits.toml"), space, "skew_pn");
  EXPECT_EQ(skew.l_um, 0.21);
  EXPECT_EQ(skew.dvtn, -0.05);
  EXPECT_EQ(skew.dvtp, 0.10);
  EXPECT_EQ(skew.temp, -40.0);
  Point skew_np = find_corner(source("signoff/luprox.limits.toml"), space, "skew_np");
  EXPECT_EQ(skew_np.dvtn, 0.10);
  EXPECT_EQ(skew_np.dvtp, -0.05);

  step("unknown corner");
  expect_failure([&] { find_corner(source("signoff/luprox.limits.toml"), space, "typical"); }, "no corner named");
}

TEST(Corners, BadCornerFilesFail) {
  ProcessSpace space = load_process_space(config_path());
  std::string good = "[[corner]]\nname = \"a\"\ntemp = 25\nvdd = 1.8\n"
                     "params = {luprox_l = 0.18, luprox_dvtn = 0.0, luprox_dvtp = 0.0}\n";
  step("a good file passes");
  EXPECT_EQ(read_corners(scratch("good.toml", good), space).size(), 1u);

  step("missing file");
  expect_failure([&] { read_corners(source("signoff/absent.toml"), space); }, "cannot open");
  step("no corners");
  expect_failure([&] { read_corners(scratch("empty.toml", "kind = \"models\"\n"), space); }, "no [[corner]]");
  step("missing param");
  std::string no_dvtp = good;
  no_dvtp.replace(no_dvtp.find(", luprox_dvtp = 0.0"), 19, "");
  expect_failure([&] { read_corners(scratch("no_dvtp.toml", no_dvtp), space); }, "missing key 'luprox_dvtp'");
  step("garbled param");
  std::string garbled = good;
  garbled.replace(garbled.find("luprox_l = 0.18"), 15, "luprox_l = \"short\"");
  expect_failure([&] { read_corners(scratch("garbled.toml", garbled), space); }, "'luprox_l' is not a number");
  step("corner outside the box");
  std::string outside = good;
  outside.replace(outside.find("temp = 25"), 9, "temp = 150");
  expect_failure([&] { read_corners(scratch("outside.toml", outside), space); }, "corner a: process point temp = 150");
  step("corner at another supply");
  std::string supply = good;
  supply.replace(supply.find("vdd = 1.8"), 9, "vdd = 1.6");
  expect_failure([&] { read_corners(scratch("supply.toml", supply), space); }, "vdd 1.6");
  step("repeated name");
  expect_failure([&] { read_corners(scratch("twice.toml", good + good), space); }, "repeated name");
}

TEST(PointsCsv, RoundTripAndFailures) {
  ProcessSpace space = load_process_space(config_path());
  std::vector<Point> points = training_points(space);
  std::string path = scratch("training.csv", "");

  step("write and read back exactly");
  write_points_csv(path, points);
  EXPECT_EQ(slurp(path).substr(0, 26), "index,l_um,dvtn,dvtp,temp\n");
  std::vector<Point> back = read_points_csv(path);
  ASSERT_EQ(back.size(), points.size());
  for (std::size_t i = 0; i < points.size(); ++i) {
    EXPECT_EQ(back[i].l_um, points[i].l_um);
    EXPECT_EQ(back[i].dvtn, points[i].dvtn);
    EXPECT_EQ(back[i].dvtp, points[i].dvtp);
    EXPECT_EQ(back[i].temp, points[i].temp);
  }

  const std::string header = "index,l_um,dvtn,dvtp,temp\n";
  step("missing file");
  expect_failure([&] { read_points_csv(path + ".absent"); }, "cannot open");
  step("wrong header");
  expect_failure([&] { read_points_csv(scratch("header.csv", "index,l,dvtn,dvtp,temp\n0,0.18,0,0,25\n")); },
                 "first line");
  step("garbled number");
  expect_failure([&] { read_points_csv(scratch("garbled.csv", header + "0,0.18,0,0x,25\n")); }, "'0x'");
  step("short line");
  expect_failure([&] { read_points_csv(scratch("short.csv", header + "0,0.18,0,0\n")); }, "expected 5 fields, found 4");
  step("trailing comma");
  expect_failure([&] { read_points_csv(scratch("comma.csv", header + "0,0.18,0,0,25,\n")); }, "found 6");
  step("index out of sequence");
  expect_failure([&] { read_points_csv(scratch("index.csv", header + "0,0.18,0,0,25\n2,0.18,0,0,25\n")); },
                 "out of sequence");
  step("no points");
  expect_failure([&] { read_points_csv(scratch("none.csv", header)); }, "no points");
}

}  // namespace
}  // namespace luprox
