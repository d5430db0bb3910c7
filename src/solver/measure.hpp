// Measurements on accepted points of a transient
#pragma once

#include <optional>
#include <vector>

#include "solver/circuit.hpp"

namespace luprox::solver {

enum class Edge { rising, falling };

// Time where `values` crosses `level` in the direction of `edge`, first after `after`;
// linear between the two accepted points around the crossing
std::optional<double> find_crossing(const std::vector<double>& times, const std::vector<double>& values, double level,
                                    Edge edge, double after = 0.0);

// Node voltage of every accepted point
std::vector<double> node_wave(const Trace& trace, int node);

// Charge a source delivers out of its plus terminal over [from, to], trapezoidal over accepted points
double delivered_charge(const Trace& trace, int source, double from, double to);

}  // namespace luprox::solver
