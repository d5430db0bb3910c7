// Progress lines and source paths of the tests
#pragma once

#include <cstdio>
#include <string>

#include <fmt/core.h>

namespace luprox::test {

inline void step(const std::string& text) {
  fmt::print("  step: {}\n", text);
  std::fflush(stdout);
}

inline std::string source_path(const std::string& relative) {
  return std::string(LUPROX_SOURCE_DIR) + "/" + relative;
}

}  // namespace luprox::test
