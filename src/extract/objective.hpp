// Objective terms shared by the extraction
#pragma once

#include <functional>

#include "extract/data.hpp"

namespace luprox::extract {

// Weight of the ridge on the scaled coefficients
inline constexpr double kRidge = 1e-6;

// The nominal fit runs first on logarithmic residuals, which keep a poor start from
// being driven by a few huge ratios, and then on the relative residuals of equation 8
enum class Form { relative, logarithmic };

struct Objective {
  double data = 0.0, penalty = 0.0, ridge = 0.0;
  double total() const { return data + penalty + ridge; }
};

// Runs body(i) for i in [0, count) on up to `workers` threads; results must go to slot i
void parallel_for(int count, int workers, const std::function<void(int)>& body);

}  // namespace luprox::extract
