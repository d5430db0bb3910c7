// Gate-voltage bands of the accuracy tables
#include "extract/accuracy.hpp"

namespace luprox::extract {

const std::array<const char*, kRegionCount> kRegionNames = {"Vgs below 0.3 V", "Vgs 0.3 to 0.6 V",
                                                              "Vgs 0.6 to 0.9 V", "Vgs from 0.9 V"};

}  // namespace luprox::extract
