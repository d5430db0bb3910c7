// Where the supply charge of an inverter edge goes
#include <algorithm>
#include <cstdio>
#include <string>
#include <vector>

#include <fmt/core.h>

#include "characterise/characterise.hpp"
#include "solver/measure.hpp"

using namespace luprox;

namespace {

std::string source_path(const std::string& relative) { return std::string(LUPROX_SOURCE_DIR) + "/" + relative; }

// Trapezoidal sum of one value over the accepted points
template <typename Value>
double integral(const solver::Trace& trace, Value value) {
  double total = 0.0;
  for (int k = 1; k <= trace.steps(); ++k) total += 0.5 * (value(k - 1) + value(k)) * (trace.time[k] - trace.time[k - 1]);
  return total;
}

}  // namespace

int main(int argc, char** argv) {
  const std::string corner = argc > 1 ? argv[1] : "nominal";
  const std::string models = argc > 2 ? argv[2] : "tests/cases/models";
  const ProcessSpace space = load_process_space(source_path("config/process.toml"));
  const Point point = find_corner(source_path("signoff/luprox.limits.toml"), space, corner);
  const auto nfet = bsim4::load_process_model(source_path(models + "/nfet_01v8.json"));
  const auto pfet = bsim4::load_process_model(source_path(models + "/pfet_01v8.json"));
  const auto devices = characterise::devices_at(nfet, pfet, space, point);
  const auto cell = solver::read_cell_netlist(source_path("cells/luprox_inv_1.spice"));
  const double vdd = characterise::kSupply;
  fmt::print("luprox_inv_1 at {}, charges in fC; the pfet's source and its well have sources of their own\n", corner);
  fmt::print("{:>5} {:>6} {:>7} | {:>8} {:>8} {:>8} | {:>8} {:>8} {:>8} {:>8} | {:>6}\n", "input", "slew", "load",
             "supply", "well", "both", "conduct", "own src", "own well", "output", "Y max");

  for (bool rises : {true, false})
    for (double slew : {0.005e-9, 0.05e-9, 0.5e-9, 1.5e-9})
      for (double load : {0.0005e-12, 0.005e-12, 0.05e-12}) {
        // Inverter with separate sources on the pfet's source and well
        solver::Circuit circuit;
        const int vpwr = circuit.node("VPWR"), vpb = circuit.node("VPB"), a = circuit.node("A"), y = circuit.node("Y");
        const int supply = circuit.add_source(vpwr, solver::kGround, {{0.0, vdd}});
        const int well = circuit.add_source(vpb, solver::kGround, {{0.0, vdd}});
        const double ramp = slew / 0.6, from = rises ? 0.0 : vdd;
        circuit.add_source(a, solver::kGround, {{0.0, from}, {ramp, vdd - from}});
        for (const auto& device : cell.transistors) {
          const bool n = device.device == devices.nfet.device;
          circuit.add_bsim4("x." + device.name, characterise::prepare_transistor(devices, device, point, cell.name), y,
                            a, n ? solver::kGround : vpwr, n ? solver::kGround : vpb);
        }
        circuit.add_capacitor(y, solver::kGround, load);

        // The pfet's source side: VPWR and its inner source node where the diffusion resistance makes one
        std::vector<int> source_side{vpwr};
        for (const auto& device : cell.transistors) {
          const int inner = circuit.find_node("x." + device.name + "#source");
          if (device.device == devices.pfet.device && inner != solver::kGround) source_side.push_back(inner);
        }

        // Run until the output settles, as the characterisation does
        solver::RunOptions options;
        options.stop_time = ramp + 50e-9;
        options.stop_when = [&](const solver::Trace& trace) {
          const int last = trace.steps();
          return trace.time[last] >= ramp && std::abs(trace.voltage(last, y) - (rises ? 0.0 : vdd)) <= 1e-3 * vdd;
        };
        const solver::Trace trace = solver::transient(circuit, options);
        const int nodes = circuit.nodes();
        const double end = trace.time.back();

        // Device current into both supply nodes, and the charge moved by the input and by the output
        Eigen::VectorXd current, charge;
        Eigen::MatrixXd conductance, capacitance;
        std::vector<double> conduction(trace.time.size());
        for (std::size_t k = 0; k < trace.time.size(); ++k) {
          circuit.evaluate(trace.state[k], trace.time[k], 0.0, current, charge, conductance, capacitance);
          conduction[k] = current[vpwr] - trace.state[k][nodes + supply] + current[vpb] - trace.state[k][nodes + well];
        }
        const double drawn = solver::delivered_charge(trace, supply, 0.0, end);
        const double into_well = solver::delivered_charge(trace, well, 0.0, end);
        const double conducted = integral(trace, [&](int k) { return conduction[k]; });
        const double own_source = solver::coupled_charge(circuit, trace, source_side, a);
        const double own_well = solver::coupled_charge(circuit, trace, {vpb}, a);
        std::vector<int> supply_side = source_side;
        supply_side.push_back(vpb);
        const double from_output = solver::coupled_charge(circuit, trace, supply_side, y);
        double peak = 0.0;
        for (int k = 0; k <= trace.steps(); ++k) peak = std::max(peak, trace.voltage(k, y));
        fmt::print("{:>5} {:6.3f} {:7.4f} | {:8.3f} {:8.3f} {:8.3f} | {:8.3f} {:8.3f} {:8.3f} {:8.3f} | {:6.3f}\n",
                   rises ? "rise" : "fall", slew * 1e9, load * 1e12, drawn * 1e15, into_well * 1e15,
                   (drawn + into_well) * 1e15, conducted * 1e15, own_source * 1e15, own_well * 1e15,
                   from_output * 1e15, peak);
        std::fflush(stdout);
      }
  return 0;
}
