// Cell characterisation at one process point
#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/logic.hpp"
#include "characterise/table.hpp"
#include "model/bsim4_process.hpp"
#include "model/card.hpp"
#include "model/device.hpp"
#include "process/point.hpp"
#include "solver/circuit.hpp"
#include "solver/netlist.hpp"

namespace luprox::characterise {

inline constexpr double kSupply = 1.8;              // V
inline constexpr double kAreaPerTransistor = 0.5;   // um^2, an estimate, since the cells have no layout
inline constexpr double kSupplyNetTolerance = 0.01; // of the supply, for a node to count as on the supply

// Table axes in library units: input transition in ns, load in pF
struct Index {
  std::vector<double> slew_ns;
  std::vector<double> load_pf;
};

// Kit name, type and fixed geometry of one device of the cells
struct DeviceType {
  std::string device;        // sky130_fd_pr__nfet_01v8
  model::Kind kind = model::Kind::nfet;
  model::Geometry geometry;  // W and diffusion; l comes from the point
  std::string generator;     // the command that wrote the model
};

// BSIM4 values of both devices at one point
struct Devices {
  DeviceType nfet, pfet;
  std::vector<double> nfet_values, pfet_values;  // one per bsim4::parameter_table() entry, NaN where not given
};

Devices devices_at(const bsim4::ProcessModel& nfet, const bsim4::ProcessModel& pfet, const ProcessSpace& space,
                   const Point& point);

// BSIM4 devices from the values of a card, with the cells' fixed geometry
Devices devices_from_card(const bsim4::Card& card);

// One cell transistor at the point, with the netlist's sizes times the card's scale of 1e-6 and nrd = nrs = 1,
// as ngspice reads it; throws for a device without a model or a size other than its type's fixed geometry
bsim4::Device<double> prepare_transistor(const Devices& devices, const solver::Transistor& transistor,
                                         const Point& point, const std::string& cell);

struct Setup {
  Point point;
  std::string label;       // corner name or point label, for messages
  Devices devices;
  int workers = 1;
  solver::Limits limits;
  solver::Tolerances tolerances;
};

// One input edge at one grid point and side state
struct EdgeRun {
  double delay = 0.0;        // s, input 50% to output 50%
  double transition = 0.0;   // s, output 20% to 80%
  double energy = 0.0;       // J, from the supply, less leakage and the load's CV^2 where the supply charges it
  double input_energy = 0.0; // J, the part of `energy` that the input's own change moves into the supply net
  double input_charge = 0.0; // C, delivered by the input source
  int steps = 0;
  int rejected = 0;          // steps the solver tried again
  int newton_most = 0;       // most Newton iterations of an accepted step
  int unknowns = 0;          // of the bench
};

struct EdgeCase {
  std::string pin;
  std::map<std::string, bool> others;
  bool input_rises = true;
  bool output_rises = false;
  double slew = 0.0;   // s, 20% to 80% of the input
  double load = 0.0;   // F
};

// Delay from the input's 50% crossing to the output's, and the output's 20% to 80% time,
// each crossing linear between the two accepted points around it
void measure_crossings(const std::vector<double>& time, const std::vector<double>& input,
                       const std::vector<double>& output, const EdgeCase& edge, const std::string& context,
                       EdgeRun& run);

// Builds the bench, runs one transient and measures it
EdgeRun run_edge(const solver::CellNetlist& cell, const Setup& setup, const EdgeCase& edge, double leakage_before,
                 double leakage_after);

// An input edge that moves no output: the supply energy less leakage in J, from the start until the output
// is back within 0.1% of the supply of its level and the supply current has settled at its leakage; throws
// when the output moves by half the supply or more
double run_quiet_edge(const solver::CellNetlist& cell, const Setup& setup, const EdgeCase& edge, double leakage_before,
                      double leakage_after);

// A quiet edge's output that moved by half the supply or more made an output edge
bool moves_output(double output_move);

// A quiet edge's supply current, `excess` A away from its leakage, has settled: within a thousandth of its
// largest excess so far or 1 nA
bool supply_settled(double excess, double peak);

// DC power from every source with the inputs at `state`, in W
double leakage_power(const solver::CellNetlist& cell, const Setup& setup, const std::map<std::string, bool>& state);

// Tables in library units: ns, pF, pJ. The power tables hold the edge's energy less the input pin's own share.
struct ArcResult {
  std::string pin;
  Sense sense = Sense::non_unate;
  std::string when;  // the side states of a non-unate arc, as a Liberty condition; empty otherwise
  bool has_rise = false, has_fall = false;
  Table cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power;
};

struct PinResult {
  std::string name;
  double rise_capacitance = 0.0, fall_capacitance = 0.0;  // pF
  // pJ per input transition of the index: the pin's own share of the supply energy as it rises or falls,
  // the mean over loads and the side states in which it moves the output; `when` names those states
  // and is empty when every state does
  std::string when;
  std::vector<double> rise_power, fall_power;
  // pJ per input transition: the whole supply energy of an edge in the side states in which the pin moves
  // no output, the mean over those states at the smallest load; empty when there is no such state
  std::string quiet_when;
  std::vector<double> quiet_rise_power, quiet_fall_power;
};

struct LeakageResult {
  std::string when;
  double power = 0.0;  // nW
};

struct CellResult {
  std::string name, output, function;
  double area = 0.0;  // um^2
  std::vector<PinResult> inputs;
  std::vector<ArcResult> arcs;
  std::vector<LeakageResult> leakage;
  int transients = 0;
};

// Every arc of every cell on the index; arcs with several side states keep the slowest
std::vector<CellResult> characterise_cells(const std::vector<solver::CellNetlist>& cells, const Setup& setup,
                                           const Index& index);

// Per entry, the largest of several tables on the same grid
Table slowest(const std::vector<Table>& tables);

std::string format_point(const Point& point);

}  // namespace luprox::characterise
