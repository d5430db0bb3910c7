// The free lists of the fit
#include <algorithm>
#include <iterator>
#include <set>
#include <string>
#include <utility>

#include <gtest/gtest.h>
#include <toml++/toml.hpp>

#include "extract/bsim4_objective.hpp"
#include "model/bsim4_parameters.hpp"

namespace {

using namespace luprox;
using bsim4::Kind;

// Each free parameter belongs to a group of the fit and has a start value inside its bounds
TEST(Bsim4Table, FreeParametersHaveGroupsAndStarts) {
  for (Kind kind : {Kind::nfet, Kind::pfet}) {
    const auto& free = bsim4::free_parameters(kind);
    ASSERT_FALSE(free.empty());
    EXPECT_TRUE(std::is_sorted(free.begin(), free.end()));
    EXPECT_LE(static_cast<int>(free.size()), extract::b4::kMaxColumns);
    const auto start = extract::b4::start_values(kind);
    for (int index : free) {
      const auto& info = bsim4::parameter_table()[index];
      EXPECT_FALSE(std::string(info.group).empty()) << info.name;
      EXPECT_TRUE(bsim4::is_free(index, kind)) << info.name;
      const auto& range = bsim4::bound(info, kind);
      EXPECT_GE(start[index], range.low) << info.name;
      EXPECT_LE(start[index], range.high) << info.name;
    }
  }
  EXPECT_FALSE(bsim4::is_free(bsim4::P::tnom, Kind::nfet));
}

std::string joined(const std::set<std::string>& names) {
  std::string text;
  for (const auto& name : names) text += (text.empty() ? "" : " ") + name;
  return text.empty() ? "none" : text;
}

// The free lists in the table are the ones scripts/kit_structure.py measured and wrote
TEST(FreeList, EqualsTheKitStructure) {
  const std::string path = std::string(LUPROX_SOURCE_DIR) + "/config/free_parameters.toml";
  toml::table file;
  ASSERT_NO_THROW(file = toml::parse_file(path)) << path;
  for (const auto& [device, kind] : {std::pair{"nfet_01v8", Kind::nfet}, std::pair{"pfet_01v8", Kind::pfet}}) {
    const toml::array* listed = file[device]["free"].as_array();
    ASSERT_NE(listed, nullptr) << path << " has no [" << device << "] free list";
    std::set<std::string> written, table;
    for (const auto& item : *listed) {
      const auto name = item.value<std::string>();
      ASSERT_TRUE(name.has_value()) << device << ": a free name that is not a string";
      written.insert(*name);
    }
    for (int index : bsim4::free_parameters(kind)) table.insert(bsim4::parameter_table()[index].name);

    // Name the differences both ways
    std::set<std::string> extra, missing;
    std::set_difference(table.begin(), table.end(), written.begin(), written.end(), std::inserter(extra, extra.end()));
    std::set_difference(written.begin(), written.end(), table.begin(), table.end(),
                        std::inserter(missing, missing.end()));
    EXPECT_TRUE(extra.empty() && missing.empty())
        << device << ": the table's free list has extra " << joined(extra) << " and lacks " << joined(missing)
        << " against " << path;
  }
}

}  // namespace
