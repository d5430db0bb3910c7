// Shared helpers of the spice tests
#pragma once

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include <fmt/core.h>
#include <gtest/gtest.h>

#include "spice/ngspice.hpp"

namespace luprox::spice::testing {

inline void step(const std::string& text) {
  fmt::print("  step: {}\n", text);
  std::fflush(stdout);
}

inline std::string case_path(const std::string& name) {
  return std::string(LUPROX_SOURCE_DIR) + "/tests/cases/spice/" + name;
}

// A fresh work root for the running test, so tests share no runs or caches
inline std::string fresh_work_root() {
  const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
  std::filesystem::path root = std::filesystem::path(LUPROX_SOURCE_DIR) / "build" / "tests" / "spice" /
                               (std::string(info->test_suite_name()) + "." + info->name());
  std::filesystem::remove_all(root);
  std::filesystem::create_directories(root);
  set_work_root(root.string());
  return root.string();
}

inline std::string slurp(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot open " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

inline void spill(const std::string& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + path);
}

}  // namespace luprox::spice::testing
