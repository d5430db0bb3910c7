// Small MNA circuits and their transient analysis
#pragma once

#include <array>
#include <functional>
#include <string>
#include <utility>
#include <vector>

#include <Eigen/Dense>

#include "model/bsim4.hpp"

namespace luprox::solver {

inline constexpr int kGround = -1;
inline constexpr int kMaxUnknowns = 100;

struct Limits {
  int max_steps = 200000;          // accepted steps of one transient
  double min_step = 1e-16;         // s
  int max_newton = 50;             // iterations of one step or one operating point
  double max_move_fraction = 0.02; // of the supply, per node and step
  double supply = 1.8;             // V
  bool gmin_stepping = true;
};

struct Tolerances {
  double newton_absolute = 1e-6;   // V
  double newton_relative = 1e-6;
  double lte_absolute = 1e-4;      // V
  double lte_relative = 1e-3;
  double first_step = 1e-13;       // s, at the start and after each breakpoint
  double max_step = 1e-11;         // s, also bounds the error of crossings interpolated between steps
  double max_newton_move = 0.5;    // V, larger updates are scaled down
};

// Piecewise-linear waveform; one point makes a DC source
using Pwl = std::vector<std::pair<double, double>>;

double pwl_value(const Pwl& wave, double time);

class Circuit {
 public:
  // Node by name; "0" is ground
  int node(const std::string& name);
  int find_node(const std::string& name) const;
  const std::vector<std::string>& node_names() const { return names_; }

  void add_resistor(int a, int b, double ohms);
  void add_capacitor(int a, int b, double farads);
  // Returns the source's index; its current is reported as the current it delivers out of `plus`
  int add_source(int plus, int minus, Pwl wave);
  void set_wave(int source, Pwl wave);
  // A BSIM4 device whose outer diffusion resistors, where nonzero, get an inner node
  // each (NAME#drain, NAME#source); a zero resistance joins the inner and outer node
  void add_bsim4(const std::string& name, const bsim4::Device<double>& device, int drain, int gate, int source,
                 int body);

  int nodes() const { return static_cast<int>(names_.size()); }
  int sources() const { return static_cast<int>(sources_.size()); }
  int unknowns() const { return nodes() + sources(); }

  // Times where a source wave bends, in (0, end]
  std::vector<double> breakpoints(double end) const;

  // Static currents, terminal charges and their derivatives at x and time
  void evaluate(const Eigen::VectorXd& x, double time, double gmin, Eigen::VectorXd& current, Eigen::VectorXd& charge,
                Eigen::MatrixXd& conductance, Eigen::MatrixXd& capacitance) const;

 private:
  struct Resistor { int a, b; double conductance; };
  struct Capacitor { int a, b; double farads; };
  struct Source { int plus, minus; Pwl wave; };
  struct Bsim4 {
    bsim4::Device<double> device;
    std::array<int, 4> terminals;  // inner drain, gate, inner source, body
  };

  std::vector<std::string> names_;
  std::vector<Resistor> resistors_;
  std::vector<Capacitor> capacitors_;
  std::vector<Source> sources_;
  std::vector<Bsim4> bsim4_;
};

// Accepted points of a run: node voltages, then source unknowns
struct Trace {
  int node_count = 0;
  std::vector<double> time;
  std::vector<Eigen::VectorXd> state;
  int rejected = 0;
  int newton_most = 0;    // most Newton iterations of an accepted step

  int steps() const { return static_cast<int>(time.size()) - 1; }
  double voltage(int point, int node) const;
  // Current delivered by a source out of its plus terminal
  double source_current(int point, int source) const;
};

struct RunOptions {
  Limits limits;
  Tolerances tolerances;
  std::string context;      // cell, arc and grid point, for messages
  double stop_time = 0.0;   // s
  // Called after each accepted step; true ends the run
  std::function<bool(const Trace&)> stop_when;
};

// DC solution at `time`; plain Newton, then gmin stepping from 1e-3 S
Eigen::VectorXd operating_point(const Circuit& circuit, double time, const Limits& limits, const Tolerances& tolerances,
                                const std::string& context, int* iterations = nullptr);

Trace transient(const Circuit& circuit, const RunOptions& options);

}  // namespace luprox::solver
