// Strict TOML access shared by the process readers
#pragma once

#include <cmath>
#include <cstdint>
#include <filesystem>
#include <set>
#include <stdexcept>
#include <string>

#include <fmt/core.h>
#include <toml++/toml.hpp>

namespace luprox {

// Strict access to one TOML table
class TableReader {
public:
  TableReader(const toml::table& table, std::string where) : table_(table), where_(std::move(where)) {}

  const toml::node& node(std::string_view key) {
    used_.insert(std::string(key));
    const toml::node* found = table_.get(key);
    if (!found) throw std::runtime_error(fmt::format("{}: missing key '{}'", where_, key));
    return *found;
  }

  double number(std::string_view key) {
    const toml::node& value = node(key);
    double result = 0.0;
    if (auto floating = value.as_floating_point()) {
      result = floating->get();
    } else if (auto integer = value.as_integer()) {
      result = static_cast<double>(integer->get());
    } else {
      throw std::runtime_error(fmt::format("{}: '{}' is not a number", where_, key));
    }
    if (!std::isfinite(result)) throw std::runtime_error(fmt::format("{}: '{}' is not finite", where_, key));
    return result;
  }

  std::int64_t integer(std::string_view key) {
    auto value = node(key).as_integer();
    if (!value) throw std::runtime_error(fmt::format("{}: '{}' is not an integer", where_, key));
    return value->get();
  }

  std::string text(std::string_view key) {
    auto value = node(key).as_string();
    if (!value) throw std::runtime_error(fmt::format("{}: '{}' is not a string", where_, key));
    return value->get();
  }

  TableReader table(std::string_view key) {
    auto value = node(key).as_table();
    if (!value) throw std::runtime_error(fmt::format("{}: '{}' is not a table", where_, key));
    return TableReader(*value, where_ + " [" + std::string(key) + "]");
  }

  // Refuse keys nobody asked for, so a misspelt key cannot pass unnoticed
  void finish() const {
    for (const auto& [key, value] : table_) {
      if (!used_.count(std::string(key.str())))
        throw std::runtime_error(fmt::format("{}: unknown key '{}'", where_, key.str()));
    }
  }

private:
  const toml::table& table_;
  std::string where_;
  std::set<std::string> used_;
};

inline toml::table parse_toml(const std::string& path) {
  if (!std::filesystem::is_regular_file(path)) throw std::runtime_error("cannot open " + path);
  try {
    return toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    throw std::runtime_error(fmt::format("{}: {} (line {})", path, error.description(),
                                    error.source().begin.line));
  }
}

}  // namespace luprox
