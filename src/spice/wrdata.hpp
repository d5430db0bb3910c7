// Reader for ngspice wrdata files
#pragma once

#include <string>
#include <vector>

namespace luprox::spice {

// Every line must hold exactly `columns` finite numbers; name is used in messages
std::vector<std::vector<double>> read_wrdata(const std::string& text, std::size_t columns, const std::string& name);

}  // namespace luprox::spice
