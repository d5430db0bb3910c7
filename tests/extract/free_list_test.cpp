// The free lists of the fit
#include <algorithm>
#include <string>

#include <gtest/gtest.h>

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

}  // namespace
