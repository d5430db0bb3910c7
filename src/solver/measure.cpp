// Crossings and delivered charge
#include "solver/measure.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/core.h>

namespace luprox::solver {

std::optional<double> find_crossing(const std::vector<double>& times, const std::vector<double>& values, double level,
                                    Edge edge, double after) {
  if (times.size() != values.size()) throw std::runtime_error("crossing: times and values differ in length");
  for (std::size_t i = 1; i < times.size(); ++i) {
    if (times[i] < after) continue;
    const double v0 = values[i - 1], v1 = values[i];
    const bool crosses = edge == Edge::rising ? (v0 < level && v1 >= level) : (v0 > level && v1 <= level);
    if (!crosses) continue;
    const double t = times[i - 1] + (times[i] - times[i - 1]) * (level - v0) / (v1 - v0);
    if (t >= after) return t;
  }
  return std::nullopt;
}

std::vector<double> node_wave(const Trace& trace, int node) {
  std::vector<double> out(trace.time.size());
  for (std::size_t i = 0; i < out.size(); ++i) out[i] = trace.voltage(static_cast<int>(i), node);
  return out;
}

double delivered_charge(const Trace& trace, int source, double from, double to) {
  if (trace.time.size() < 2) throw std::runtime_error("charge: fewer than two points");
  if (from < trace.time.front() || to > trace.time.back() || from > to)
    throw std::runtime_error("charge: window outside the run");

  // Current at a time, linear between accepted points
  const auto current_at = [&](double time) {
    const auto upper = std::lower_bound(trace.time.begin(), trace.time.end(), time);
    const int i = static_cast<int>(std::max<std::ptrdiff_t>(1, upper - trace.time.begin()));
    const double t0 = trace.time[i - 1], t1 = trace.time[i];
    const double i0 = trace.source_current(i - 1, source), i1 = trace.source_current(i, source);
    return i0 + (i1 - i0) * (time - t0) / (t1 - t0);
  };

  double total = 0.0;
  double t_previous = from, i_previous = current_at(from);
  for (std::size_t k = 0; k < trace.time.size(); ++k) {
    const double t = trace.time[k];
    if (t <= from) continue;
    if (t >= to) break;
    const double i = trace.source_current(static_cast<int>(k), source);
    total += 0.5 * (i + i_previous) * (t - t_previous);
    t_previous = t;
    i_previous = i;
  }
  total += 0.5 * (current_at(to) + i_previous) * (to - t_previous);
  return total;
}

std::vector<int> nodes_held_at(const Trace& trace, double level, double tolerance, const std::vector<int>& except) {
  if (trace.time.empty() || trace.state.size() != trace.time.size())
    throw std::runtime_error("held nodes: the trace has no points");
  if (!(tolerance >= 0.0)) throw std::runtime_error("held nodes: negative tolerance");
  const double allowed = tolerance * std::abs(level);
  std::vector<int> out;
  for (int node = 0; node < trace.node_count; ++node) {
    if (std::find(except.begin(), except.end(), node) != except.end()) continue;
    if (std::abs(trace.voltage(0, node) - level) <= allowed &&
        std::abs(trace.voltage(trace.steps(), node) - level) <= allowed)
      out.push_back(node);
  }
  return out;
}

double coupled_charge(const Circuit& circuit, const Trace& trace, const std::vector<int>& nodes, int driver) {
  const int n = circuit.nodes();
  if (trace.time.size() < 2) throw std::runtime_error("coupled charge: fewer than two points");
  if (trace.node_count != n || trace.state.size() != trace.time.size())
    throw std::runtime_error("coupled charge: the trace is not a run of this circuit");
  if (driver < 0 || driver >= n) throw std::runtime_error(fmt::format("coupled charge: no driving node {}", driver));
  if (nodes.empty()) throw std::runtime_error("coupled charge: no receiving node");
  for (int node : nodes)
    if (node < 0 || node >= n) throw std::runtime_error(fmt::format("coupled charge: no receiving node {}", node));

  // Capacitance into the nodes at one point; evaluated only around steps where the driver moves
  Eigen::VectorXd current, charge;
  Eigen::MatrixXd conductance, capacitance;
  const auto coupling = [&](std::size_t k) {
    circuit.evaluate(trace.state[k], trace.time[k], 0.0, current, charge, conductance, capacitance);
    double sum = 0.0;
    for (int node : nodes) sum += capacitance(node, driver);
    return sum;
  };

  double total = 0.0, previous = 0.0;
  bool have_previous = false;
  for (std::size_t k = 1; k < trace.time.size(); ++k) {
    const double moved = trace.state[k][driver] - trace.state[k - 1][driver];
    if (moved == 0.0) {
      have_previous = false;
      continue;
    }
    if (!have_previous) previous = coupling(k - 1);
    const double next = coupling(k);
    total += 0.5 * (previous + next) * moved;
    previous = next;
    have_previous = true;
  }
  return total;
}

}  // namespace luprox::solver
