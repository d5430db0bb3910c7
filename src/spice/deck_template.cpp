// Deck templates with {{name}} fields
#include "spice/deck_template.hpp"

#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include <fmt/core.h>

namespace luprox::spice {

std::string read_template(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot open deck template " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string render_template(const std::string& text, const std::map<std::string, std::string>& values,
                            const std::string& name) {
  std::string result;
  std::set<std::string> used;
  std::size_t position = 0;
  while (true) {
    std::size_t open = text.find("{{", position);
    if (open == std::string::npos) break;
    std::size_t close = text.find("}}", open + 2);
    if (close == std::string::npos) throw std::runtime_error(name + ": unclosed {{ field");

    std::string field = text.substr(open + 2, close - open - 2);
    auto found = values.find(field);
    if (found == values.end()) throw std::runtime_error(fmt::format("{}: no value for field {{{{{}}}}}", name, field));
    result += text.substr(position, open - position) + found->second;
    used.insert(field);
    position = close + 2;
  }
  result += text.substr(position);

  for (const auto& [field, value] : values) {
    if (!used.count(field)) throw std::runtime_error(fmt::format("{}: no field {{{{{}}}}} in the template", name, field));
  }
  return result;
}

}  // namespace luprox::spice
