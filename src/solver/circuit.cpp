// MNA assembly, Newton, operating point and BDF2 transient
#include "solver/circuit.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <ceres/jet.h>
#include <fmt/core.h>

namespace luprox::solver {

namespace {

using Dual = ceres::Jet<double, 4>;

[[noreturn]] void fail(const std::string& context, const std::string& message) {
  throw std::runtime_error(context.empty() ? message : context + ": " + message);
}

// Stamps a two-terminal element with current i(va - vb) and derivative g
void stamp_pair(int a, int b, double value, double slope, Eigen::VectorXd& vector, Eigen::MatrixXd& matrix) {
  if (a >= 0) {
    vector[a] += value;
    matrix(a, a) += slope;
    if (b >= 0) matrix(a, b) -= slope;
  }
  if (b >= 0) {
    vector[b] -= value;
    matrix(b, b) += slope;
    if (a >= 0) matrix(b, a) -= slope;
  }
}

double node_voltage(const Eigen::VectorXd& x, int node) { return node < 0 ? 0.0 : x[node]; }

}  // namespace

double pwl_value(const Pwl& wave, double time) {
  if (wave.empty()) throw std::runtime_error("source without a waveform");
  if (time <= wave.front().first) return wave.front().second;
  for (std::size_t i = 1; i < wave.size(); ++i) {
    if (time <= wave[i].first) {
      const auto& [t0, v0] = wave[i - 1];
      const auto& [t1, v1] = wave[i];
      return v0 + (v1 - v0) * (time - t0) / (t1 - t0);
    }
  }
  return wave.back().second;
}

int Circuit::node(const std::string& name) {
  if (name == "0") return kGround;
  const int found = find_node(name);
  if (found != kGround) return found;
  names_.push_back(name);
  return nodes() - 1;
}

int Circuit::find_node(const std::string& name) const {
  for (int i = 0; i < nodes(); ++i)
    if (names_[i] == name) return i;
  return kGround;
}

void Circuit::add_resistor(int a, int b, double ohms) {
  if (!(ohms > 0.0)) throw std::runtime_error(fmt::format("resistor of {} ohm", ohms));
  resistors_.push_back({a, b, 1.0 / ohms});
}

void Circuit::add_capacitor(int a, int b, double farads) {
  if (!(farads >= 0.0)) throw std::runtime_error(fmt::format("capacitor of {} F", farads));
  capacitors_.push_back({a, b, farads});
}

int Circuit::add_source(int plus, int minus, Pwl wave) {
  sources_.push_back({plus, minus, {}});
  set_wave(sources() - 1, std::move(wave));
  return sources() - 1;
}

void Circuit::set_wave(int source, Pwl wave) {
  if (wave.empty()) throw std::runtime_error("source without a waveform");
  for (std::size_t i = 1; i < wave.size(); ++i)
    if (!(wave[i].first > wave[i - 1].first)) throw std::runtime_error("source waveform times must rise");
  sources_.at(source).wave = std::move(wave);
}

void Circuit::add_bsim4(const std::string& name, const bsim4::Device<double>& device, int drain, int gate, int source,
                        int body) {
  const auto inner = [&](int outer, double ohms, const char* side) {
    if (!(ohms >= 0.0)) throw std::runtime_error(fmt::format("{}: {} resistance of {} ohm", name, side, ohms));
    if (ohms == 0.0) return outer;
    const int node_index = node(name + "#" + side);
    add_resistor(outer, node_index, ohms);
    return node_index;
  };
  const int drain_inner = inner(drain, device.drain_resistance, "drain");
  const int source_inner = inner(source, device.source_resistance, "source");
  bsim4_.push_back({device, {drain_inner, gate, source_inner, body}});
}

std::vector<double> Circuit::breakpoints(double end) const {
  std::vector<double> out;
  for (const auto& source : sources_)
    for (const auto& [time, value] : source.wave)
      if (time > 0.0 && time <= end) out.push_back(time);
  out.push_back(end);
  std::sort(out.begin(), out.end());
  out.erase(std::unique(out.begin(), out.end()), out.end());
  return out;
}

void Circuit::evaluate(const Eigen::VectorXd& x, double time, double gmin, Eigen::VectorXd& current,
                       Eigen::VectorXd& charge, Eigen::MatrixXd& conductance, Eigen::MatrixXd& capacitance) const {
  const int n = nodes();
  const int size = unknowns();
  current.setZero(size);
  charge.setZero(size);
  conductance.setZero(size, size);
  capacitance.setZero(size, size);

  // Resistors and capacitors
  for (const auto& r : resistors_) {
    const double v = node_voltage(x, r.a) - node_voltage(x, r.b);
    stamp_pair(r.a, r.b, r.conductance * v, r.conductance, current, conductance);
  }
  for (const auto& c : capacitors_) {
    const double v = node_voltage(x, c.a) - node_voltage(x, c.b);
    stamp_pair(c.a, c.b, c.farads * v, c.farads, charge, capacitance);
  }

  // Voltage sources
  for (int k = 0; k < sources(); ++k) {
    const auto& s = sources_[k];
    const int row = n + k;
    const double j = x[row];
    if (s.plus >= 0) {
      current[s.plus] += j;
      conductance(s.plus, row) += 1.0;
      conductance(row, s.plus) += 1.0;
    }
    if (s.minus >= 0) {
      current[s.minus] -= j;
      conductance(s.minus, row) -= 1.0;
      conductance(row, s.minus) -= 1.0;
    }
    current[row] += node_voltage(x, s.plus) - node_voltage(x, s.minus) - pwl_value(s.wave, time);
  }

  // Transistors, differentiated over their four terminal voltages
  const auto stamp_device = [&](const std::array<int, 4>& terminals, const std::array<const Dual*, 4>& into,
                                const std::array<const Dual*, 4>& held) {
    for (int t = 0; t < 4; ++t) {
      const int row = terminals[t];
      if (row < 0) continue;
      current[row] += into[t]->a;
      charge[row] += held[t]->a;
      for (int u = 0; u < 4; ++u) {
        const int column = terminals[u];
        if (column < 0) continue;
        conductance(row, column) += into[t]->v[u];
        capacitance(row, column) += held[t]->v[u];
      }
    }
  };
  const auto terminal_voltages = [&](const std::array<int, 4>& terminals) {
    std::array<Dual, 4> v;
    for (int t = 0; t < 4; ++t) v[t] = Dual(node_voltage(x, terminals[t]), t);
    return v;
  };
  for (const auto& m : bsim4_) {
    const auto v = terminal_voltages(m.terminals);
    const bsim4::Bias<Dual> bias{v[0], v[1], v[2], v[3]};
    const auto r = bsim4::evaluate<double, Dual>(m.device, bias);
    stamp_device(m.terminals, {&r.id, &r.ig, &r.is, &r.ib}, {&r.qd, &r.qg, &r.qs, &r.qb});
  }

  // Shunts of gmin stepping
  if (gmin > 0.0)
    for (int i = 0; i < n; ++i) {
      current[i] += gmin * x[i];
      conductance(i, i) += gmin;
    }
}

double Trace::voltage(int point, int node) const { return node < 0 ? 0.0 : state.at(point)[node]; }

double Trace::source_current(int point, int source) const { return -state.at(point)[node_count + source]; }

namespace {

// Solves F(x) = current(x) + a0 * charge(x) + history = 0; a0 = 0 is the DC case
bool newton(const Circuit& circuit, Eigen::VectorXd& x, double time, double gmin, double a0,
            const Eigen::VectorXd* history, const Limits& limits, const Tolerances& tolerances, int& iterations,
            Eigen::VectorXd* charge_out) {
  const int n = circuit.nodes();
  Eigen::VectorXd current, charge;
  Eigen::MatrixXd conductance, capacitance;
  Eigen::PartialPivLU<Eigen::MatrixXd> lu;
  iterations = 0;
  while (iterations < limits.max_newton) {
    ++iterations;
    circuit.evaluate(x, time, gmin, current, charge, conductance, capacitance);
    Eigen::VectorXd residual = current;
    Eigen::MatrixXd jacobian = conductance;
    if (history) {
      residual += a0 * charge + *history;
      jacobian += a0 * capacitance;
    }
    lu.compute(jacobian);
    Eigen::VectorXd delta = lu.solve(-residual);
    if (!delta.allFinite()) return false;

    // Scale down large updates so that the first iterations from a poor guess stay bounded
    const double largest = n > 0 ? delta.head(n).cwiseAbs().maxCoeff() : 0.0;
    double scale = 1.0;
    if (largest > tolerances.max_newton_move) scale = tolerances.max_newton_move / largest;
    x += scale * delta;

    bool converged = scale == 1.0;
    for (int i = 0; i < n && converged; ++i)
      converged = std::abs(delta[i]) <= tolerances.newton_absolute + tolerances.newton_relative * std::abs(x[i]);
    if (converged) {
      if (charge_out) {
        circuit.evaluate(x, time, gmin, current, charge, conductance, capacitance);
        *charge_out = charge;
      }
      return true;
    }
  }
  return false;
}

}  // namespace

Eigen::VectorXd operating_point(const Circuit& circuit, double time, const Limits& limits,
                                const Tolerances& tolerances, const std::string& context, int* iterations) {
  if (circuit.unknowns() > kMaxUnknowns)
    fail(context, fmt::format("{} unknowns, more than the limit of {}", circuit.unknowns(), kMaxUnknowns));
  if (circuit.unknowns() == 0) fail(context, "circuit without unknowns");

  Eigen::VectorXd x = Eigen::VectorXd::Zero(circuit.unknowns());
  int used = 0;
  if (newton(circuit, x, time, 0.0, 0.0, nullptr, limits, tolerances, used, nullptr)) {
    if (iterations) *iterations = used;
    return x;
  }
  if (!limits.gmin_stepping)
    fail(context, fmt::format("operating point: Newton did not converge within the limit of {} iterations",
                              limits.max_newton));

  // Gmin stepping from 1e-3 S down to 1e-12 S, then none. A step that Newton cannot follow is retried from the last
  // solution with a smaller ratio, down to 1.01, as ngspice's dynamic gmin does
  x.setZero();
  int total = used;
  double gmin = 0.0, ratio = 10.0;
  for (bool first = true; first || gmin > 0.0; first = false) {
    const double next = first ? 1e-3 : gmin > 1.5e-12 ? std::max(gmin / ratio, 1e-12) : 0.0;
    Eigen::VectorXd trial = x;
    const bool ok = newton(circuit, trial, time, next, 0.0, nullptr, limits, tolerances, used, nullptr);
    total += used;
    if (ok) {
      x = trial;
      gmin = next;
      ratio = std::min(10.0, ratio * 2.0);
      continue;
    }
    ratio = std::sqrt(ratio);
    if (first || next == 0.0 || ratio < 1.01)
      fail(context, fmt::format("operating point: Newton did not converge within the limit of {} iterations, in gmin "
                                "stepping at {:g} S",
                                limits.max_newton, next));
  }
  if (iterations) *iterations = total;
  return x;
}

Trace transient(const Circuit& circuit, const RunOptions& options) {
  const auto& limits = options.limits;
  const auto& tolerances = options.tolerances;
  const std::string& context = options.context;
  if (!(options.stop_time > 0.0)) fail(context, "transient without a stop time");
  const int n = circuit.nodes();
  const double max_move = limits.max_move_fraction * limits.supply;

  Trace trace;
  trace.node_count = n;
  Eigen::VectorXd x = operating_point(circuit, 0.0, limits, tolerances, context);
  Eigen::VectorXd charge_now;
  {
    Eigen::VectorXd current;
    Eigen::MatrixXd conductance, capacitance;
    circuit.evaluate(x, 0.0, 0.0, current, charge_now, conductance, capacitance);
  }
  trace.time.push_back(0.0);
  trace.state.push_back(x);

  const std::vector<double> breakpoints = circuit.breakpoints(options.stop_time);
  std::size_t next_break = 0;
  Eigen::VectorXd charge_before = charge_now;
  int since_restart = 1;  // accepted points since the last breakpoint, counting it
  double h = tolerances.first_step;
  double t = 0.0;

  while (t < options.stop_time) {
    if (trace.steps() >= limits.max_steps)
      fail(context, fmt::format("transient reached the limit of {} steps at {:.6g} s", limits.max_steps, t));
    while (next_break < breakpoints.size() && breakpoints[next_break] <= t * (1.0 + 1e-14)) ++next_break;
    const double target = breakpoints[next_break];

    // Land exactly on the next breakpoint
    h = std::min(h, tolerances.max_step);
    bool at_break = false;
    if (t + h >= target - 1e-6 * h) {
      h = target - t;
      at_break = true;
    } else if (t + 1.5 * h > target) {
      // Split the rest in two to avoid a sliver of a step before the breakpoint
      h = 0.5 * (target - t);
    }
    if (h < limits.min_step)
      fail(context, fmt::format("step of {:.3g} s at {:.6g} s is below the limit of {:.3g} s", h, t, limits.min_step));
    const double t_next = t + h;

    // BDF2 after two points since the last breakpoint, else backward Euler
    const bool second_order = since_restart >= 2;
    const int last = static_cast<int>(trace.time.size()) - 1;
    double a0, a1, a2 = 0.0;
    if (second_order) {
      const double h2 = trace.time[last] - trace.time[last - 1];
      const double rho = h / h2;
      a0 = (1.0 + 2.0 * rho) / (h * (1.0 + rho));
      a1 = -(1.0 + rho) / h;
      a2 = rho * rho / (h * (1.0 + rho));
    } else {
      a0 = 1.0 / h;
      a1 = -1.0 / h;
    }
    Eigen::VectorXd history = a1 * charge_now;
    if (second_order) history += a2 * charge_before;

    // Predict linearly from the last two points
    Eigen::VectorXd guess = trace.state[last];
    if (since_restart >= 2) {
      const double h2 = trace.time[last] - trace.time[last - 1];
      guess += (trace.state[last] - trace.state[last - 1]) * (h / h2);
    }

    int iterations = 0;
    Eigen::VectorXd charge_next;
    if (!newton(circuit, guess, t_next, 0.0, a0, &history, limits, tolerances, iterations, &charge_next)) {
      ++trace.rejected;
      h /= 8.0;
      if (h < limits.min_step)
        fail(context, fmt::format("Newton did not converge within the limit of {} iterations, and the step fell "
                                  "below the limit of {:.3g} s at {:.6g} s",
                                  limits.max_newton, limits.min_step, t));
      continue;
    }

    // Limit the move of any node in one step
    double move = 0.0;
    for (int i = 0; i < n; ++i) move = std::max(move, std::abs(guess[i] - trace.state[last][i]));
    if (move > max_move) {
      ++trace.rejected;
      h *= std::max(0.1, 0.9 * max_move / move);
      if (h < limits.min_step)
        fail(context, fmt::format("no step above the limit of {:.3g} s keeps node moves within {:.3g} V at {:.6g} s",
                                  limits.min_step, max_move, t));
      continue;
    }

    // Local truncation error of BDF2 from the third divided difference
    double error = 0.0;
    if (second_order && since_restart >= 3) {
      const double t0 = t_next, t1 = trace.time[last], t2 = trace.time[last - 1], t3 = trace.time[last - 2];
      const double h1 = t0 - t1, h2 = t1 - t2;
      const double rho = h1 / h2;
      const double factor = h1 * h1 * (h1 + h2) * (1.0 + rho) / (1.0 + 2.0 * rho);
      for (int i = 0; i < n; ++i) {
        const double v0 = guess[i], v1 = trace.state[last][i], v2 = trace.state[last - 1][i],
                     v3 = trace.state[last - 2][i];
        const double d01 = (v0 - v1) / (t0 - t1), d12 = (v1 - v2) / (t1 - t2), d23 = (v2 - v3) / (t2 - t3);
        const double d012 = (d01 - d12) / (t0 - t2), d123 = (d12 - d23) / (t1 - t3);
        const double d0123 = (d012 - d123) / (t0 - t3);
        const double lte = std::abs(d0123 * factor);
        const double allowed = tolerances.lte_absolute + tolerances.lte_relative * std::max(std::abs(v0), std::abs(v1));
        error = std::max(error, lte / allowed);
      }
      if (error > 1.0) {
        ++trace.rejected;
        h *= std::max(0.25, 0.9 * std::cbrt(1.0 / error));
        if (h < limits.min_step)
          fail(context, fmt::format("truncation error needs a step below the limit of {:.3g} s at {:.6g} s",
                                    limits.min_step, t));
        continue;
      }
    }

    // Accept
    t = t_next;
    trace.time.push_back(t);
    trace.state.push_back(guess);
    trace.newton_most = std::max(trace.newton_most, iterations);
    charge_before = charge_now;
    charge_now = charge_next;
    ++since_restart;
    if (options.stop_when && options.stop_when(trace)) break;

    // Next step
    double grow = 2.0;
    if (error > 0.0) grow = std::min(grow, 0.9 * std::cbrt(1.0 / error));
    if (move > 0.0) grow = std::min(grow, std::max(0.5, 0.9 * max_move / move));
    h *= std::max(grow, 0.5);
    if (at_break) {
      since_restart = 1;
      h = tolerances.first_step;
    }
  }
  return trace;
}

}  // namespace luprox::solver
