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

// Nodes within `tolerance` times |level| of `level` at the first and at the last point of the run,
// leaving out those in `except`
std::vector<int> nodes_held_at(const Trace& trace, double level, double tolerance, const std::vector<int>& except);

// Charge that the voltage change of `driver` moves into `nodes` through the circuit's capacitance over the
// whole run: the sum over nodes of C(node, driver) dV(driver), with C from Circuit::evaluate at each accepted
// point and trapezoidal between them
double coupled_charge(const Circuit& circuit, const Trace& trace, const std::vector<int>& nodes, int driver);

}  // namespace luprox::solver
