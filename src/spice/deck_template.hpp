// Deck templates with {{name}} fields
#pragma once

#include <map>
#include <string>

namespace luprox::spice {

std::string read_template(const std::string& path);

// Fills every {{name}} field; throws on a field without a value or a value without a field
std::string render_template(const std::string& text, const std::map<std::string, std::string>& values,
                            const std::string& name);

}  // namespace luprox::spice
