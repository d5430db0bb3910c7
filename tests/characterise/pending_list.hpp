// Rows of the pending list
#pragma once

#include <fstream>
#include <string>

namespace luprox::test {

// Whether signoff/pending holds a row under this key
inline bool pending_lists(const std::string& key) {
  std::ifstream file(std::string(LUPROX_SOURCE_DIR) + "/signoff/pending");
  std::string line;
  while (std::getline(file, line))
    if (line.rfind(key + " ", 0) == 0) return true;
  return false;
}

}  // namespace luprox::test
