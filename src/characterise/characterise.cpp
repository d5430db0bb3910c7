// Benches, transients and tables of the luprox cells
#include "characterise/characterise.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/core.h>

#include "solver/measure.hpp"
#include "spice/kit.hpp"
#include "spice/pool.hpp"

namespace luprox::characterise {

namespace {

struct Bench {
  solver::Circuit circuit;
  int supply = -1;
  std::map<std::string, int> inputs;  // pin to source
  int output = -1;
};

bool near(double a, double b) { return std::abs(a - b) <= 1e-6 * std::max(std::abs(a), std::abs(b)); }

Bench build_bench(const solver::CellNetlist& cell, const Setup& setup, const std::map<std::string, solver::Pwl>& waves,
                  double load) {
  Bench bench;
  auto& circuit = bench.circuit;
  const int vpwr = circuit.node("VPWR");
  bench.supply = circuit.add_source(vpwr, solver::kGround, {{0.0, kSupply}});

  // Pins to bench nodes; supplies and wells are tied to their rails
  const auto net = [&](const std::string& name) -> int {
    if (name == "VPWR" || name == "VPB") return vpwr;
    if (name == "VGND" || name == "VNB") return solver::kGround;
    if (std::find(cell.pins.begin(), cell.pins.end(), name) != cell.pins.end()) return circuit.node(name);
    return circuit.node("x." + name);
  };
  for (const auto& pin : solver::input_pins(cell)) {
    const auto wave = waves.find(pin);
    if (wave == waves.end()) throw std::runtime_error(fmt::format("{}: no level for input {}", cell.name, pin));
    bench.inputs[pin] = circuit.add_source(net(pin), solver::kGround, wave->second);
  }
  bench.output = net(cell.output);

  for (const auto& device : cell.transistors)
    circuit.add_bsim4("x." + device.name, prepare_transistor(setup.devices, device, setup.point, cell.name),
                      net(device.drain), net(device.gate), net(device.source), net(device.body));
  if (load > 0.0) circuit.add_capacitor(bench.output, solver::kGround, load);
  return bench;
}

// VPWR and every other node that sits at the supply before and after the edge, such as the inner diffusion
// nodes behind VPWR and nodes that conducting devices hold there; the inputs have sources of their own
std::vector<int> supply_net(const Bench& bench, const solver::Trace& trace) {
  std::vector<int> inputs;
  for (const auto& [pin, source] : bench.inputs) inputs.push_back(bench.circuit.find_node(pin));
  return solver::nodes_held_at(trace, kSupply, kSupplyNetTolerance, inputs);
}

std::string state_text(const std::map<std::string, bool>& others) {
  std::string text;
  for (const auto& [pin, level] : others) text += fmt::format("{}{}={}", text.empty() ? "" : ",", pin, level ? 1 : 0);
  return text.empty() ? "" : " (" + text + ")";
}

// The bench of one input edge: a full ramp of slew / 0.6 from 0 s with the side inputs held, and run options
// that end 50 ns after the ramp
struct EdgeBench {
  Bench bench;
  double ramp = 0.0;
  solver::RunOptions options;
};

EdgeBench edge_bench(const solver::CellNetlist& cell, const Setup& setup, const EdgeCase& edge,
                     const std::string& context) {
  EdgeBench out;
  out.ramp = edge.slew / 0.6;
  std::map<std::string, solver::Pwl> waves;
  for (const auto& [pin, level] : edge.others) waves[pin] = {{0.0, level ? kSupply : 0.0}};
  const double from = edge.input_rises ? 0.0 : kSupply;
  waves[edge.pin] = {{0.0, from}, {out.ramp, kSupply - from}};
  out.bench = build_bench(cell, setup, waves, edge.load);
  out.options.limits = setup.limits;
  out.options.tolerances = setup.tolerances;
  out.options.context = context;
  out.options.stop_time = out.ramp + 50e-9;
  return out;
}

}  // namespace

std::string format_point(const Point& point) {
  return fmt::format("l={:g} um, dvtn={:g} V, dvtp={:g} V, temp={:g} C", point.l_um, point.dvtn, point.dvtp, point.temp);
}

Devices devices_at(const bsim4::ProcessModel& nfet, const bsim4::ProcessModel& pfet, const ProcessSpace& space,
                   const Point& point) {
  check_point(space, point);
  if (nfet.kind != model::Kind::nfet || pfet.kind != model::Kind::pfet)
    throw std::runtime_error("device models are not an nfet and a pfet");
  Devices devices;
  for (const auto& [target, source] : {std::pair{&devices.nfet, &nfet}, std::pair{&devices.pfet, &pfet}})
    *target = {source->device, source->kind, source->geometry, source->generator};
  const Deviation n = nfet_deviation(space, point), p = pfet_deviation(space, point);
  devices.nfet_values = bsim4::parameters_at(nfet, n.length, n.threshold);
  devices.pfet_values = bsim4::parameters_at(pfet, p.length, p.threshold);
  return devices;
}

Devices devices_from_card(const bsim4::Card& card) {
  Devices devices;
  for (const auto kind : {model::Kind::nfet, model::Kind::pfet}) {
    const auto& spec = spice::device_spec(kind == model::Kind::nfet ? spice::Device::nfet_01v8 : spice::Device::pfet_01v8);
    auto& target = kind == model::Kind::nfet ? devices.nfet : devices.pfet;
    target.device = spec.name;
    target.kind = kind;
    target.geometry.w = spec.w_um * 1e-6;
    target.geometry.ad = target.geometry.as = spec.area_um2 * 1e-12;
    target.geometry.pd = target.geometry.ps = spec.perimeter_um * 1e-6;
    target.generator = "card " + card.name;
    (kind == model::Kind::nfet ? devices.nfet_values : devices.pfet_values) = bsim4::find_model(card, kind).values;
  }
  return devices;
}

bsim4::Device<double> prepare_transistor(const Devices& devices, const solver::Transistor& transistor,
                                         const Point& point, const std::string& cell) {
  const bool n = transistor.device == devices.nfet.device;
  if (!n && transistor.device != devices.pfet.device)
    throw std::runtime_error(fmt::format("{}.{}: no model for {}", cell, transistor.name, transistor.device));
  const DeviceType& type = n ? devices.nfet : devices.pfet;

  // Check the netlist's sizes against the fixed geometry the model was fitted for
  const auto& g = type.geometry;
  if (!(g.w > 0.0))
    throw std::runtime_error(fmt::format("model of {} has no geometry to compare {}.{} with", type.device, cell,
                                         transistor.name));
  if (!near(transistor.w_um * 1e-6, g.w) || !near(transistor.ad_um2 * 1e-12, g.ad) ||
      !near(transistor.as_um2 * 1e-12, g.as) || !near(transistor.pd_um * 1e-6, g.pd) ||
      !near(transistor.ps_um * 1e-6, g.ps))
    throw std::runtime_error(fmt::format("{}.{}: geometry differs from the fixed geometry of the {} model", cell,
                                         transistor.name, type.device));

  bsim4::Instance instance;
  instance.l = point.l_um * 1e-6;
  instance.w = transistor.w_um * 1e-6;
  instance.ad = transistor.ad_um2 * 1e-12;
  instance.as = transistor.as_um2 * 1e-12;
  instance.pd = transistor.pd_um * 1e-6;
  instance.ps = transistor.ps_um * 1e-6;
  const auto& values = n ? devices.nfet_values : devices.pfet_values;
  if (values.size() != bsim4::parameter_table().size())
    throw std::runtime_error(fmt::format("{}.{}: the {} model holds {} values where BSIM4 reads {}", cell,
                                         transistor.name, type.device, values.size(), bsim4::parameter_table().size()));
  return bsim4::prepare<double>(type.kind, values.data(), instance, point.temp);
}

double leakage_power(const solver::CellNetlist& cell, const Setup& setup, const std::map<std::string, bool>& state) {
  std::map<std::string, solver::Pwl> waves;
  for (const auto& [pin, level] : state) waves[pin] = {{0.0, level ? kSupply : 0.0}};
  const Bench bench = build_bench(cell, setup, waves, 0.0);
  const std::string context =
      fmt::format("{} leakage{} at {}", cell.name, state_text(state), setup.label);
  const Eigen::VectorXd x = solver::operating_point(bench.circuit, 0.0, setup.limits, setup.tolerances, context);

  // Power delivered by every source: v times the current out of its plus terminal
  const int n = bench.circuit.nodes();
  double power = kSupply * -x[n + bench.supply];
  for (const auto& [pin, source] : bench.inputs) power += (state.at(pin) ? kSupply : 0.0) * -x[n + source];
  return power;
}

void measure_crossings(const std::vector<double>& time, const std::vector<double>& input,
                       const std::vector<double>& output, const EdgeCase& edge, const std::string& context,
                       EdgeRun& run) {
  const auto crossing = [&](const std::vector<double>& wave, bool rises, double fraction, const char* what) {
    const auto t = solver::find_crossing(time, wave, fraction * kSupply, rises ? solver::Edge::rising : solver::Edge::falling);
    if (!t) throw std::runtime_error(fmt::format("{}: {} never crosses {:g}% of the supply", context, what, fraction * 100));
    return *t;
  };
  run.delay = crossing(output, edge.output_rises, 0.5, "output") - crossing(input, edge.input_rises, 0.5, "input");
  run.transition = std::abs(crossing(output, edge.output_rises, 0.8, "output") -
                            crossing(output, edge.output_rises, 0.2, "output"));
}

EdgeRun run_edge(const solver::CellNetlist& cell, const Setup& setup, const EdgeCase& edge, double leakage_before,
                 double leakage_after) {
  const std::string context = fmt::format(
      "{} {}->{}{} input {}, slew {:g} ns, load {:g} pF, at {}", cell.name, edge.pin, cell.output,
      state_text(edge.others), edge.input_rises ? "rise" : "fall", edge.slew * 1e9, edge.load * 1e12, setup.label);

  EdgeBench made = edge_bench(cell, setup, edge, context);
  const Bench& bench = made.bench;
  const double ramp = made.ramp;
  solver::RunOptions& options = made.options;

  // Stop once the output has settled within 0.1% of the supply of its rail after the ramp
  const double final_level = edge.output_rises ? kSupply : 0.0;
  const int output = bench.output;
  bool settled = false;
  options.stop_when = [&](const solver::Trace& trace) {
    const int last = trace.steps();
    if (trace.time[last] < ramp) return false;
    settled = std::abs(trace.voltage(last, output) - final_level) <= 1e-3 * kSupply;
    return settled;
  };
  const solver::Trace trace = solver::transient(bench.circuit, options);
  if (!settled) throw std::runtime_error(fmt::format("{}: output did not settle within 50 ns of the ramp", context));

  EdgeRun run;
  measure_crossings(trace.time, solver::node_wave(trace, bench.circuit.find_node(edge.pin)),
                    solver::node_wave(trace, output), edge, context, run);
  run.steps = trace.steps();
  run.rejected = trace.rejected;
  run.newton_most = trace.newton_most;
  run.unknowns = bench.circuit.unknowns();

  // Energy and input charge over the whole run
  const double end = trace.time.back();
  const double supply_energy = kSupply * solver::delivered_charge(trace, bench.supply, 0.0, end);
  run.energy = supply_energy - 0.5 * (leakage_before + leakage_after) * end;
  if (edge.output_rises) run.energy -= edge.load * kSupply * kSupply;
  run.input_charge = solver::delivered_charge(trace, bench.inputs.at(edge.pin), 0.0, end);

  // Input pin's own share: the charge its change moves through the cell's capacitance into the supply net
  run.input_energy = kSupply * solver::coupled_charge(bench.circuit, trace, supply_net(bench, trace),
                                                      bench.circuit.find_node(edge.pin));
  return run;
}

bool moves_output(double output_move) { return output_move >= 0.5 * kSupply; }

bool supply_settled(double excess, double peak) { return excess <= std::max(1e-3 * peak, 1e-9); }

double run_quiet_edge(const solver::CellNetlist& cell, const Setup& setup, const EdgeCase& edge, double leakage_before,
                      double leakage_after) {
  const std::string context =
      fmt::format("{} {} {}{} with no output edge, slew {:g} ns, load {:g} pF, at {}", cell.name, edge.pin,
                  edge.input_rises ? "rise" : "fall", state_text(edge.others), edge.slew * 1e9, edge.load * 1e12,
                  setup.label);
  EdgeBench made = edge_bench(cell, setup, edge, context);
  const Bench& bench = made.bench;
  const double ramp = made.ramp;
  solver::RunOptions& options = made.options;

  // Stop once the output is back at its level and the supply current has stayed at its leakage, within a
  // thousandth of its peak or 1 nA, for two maximum steps. A node's voltage is no measure, because a stack node
  // between two devices that are off drifts on leakage for microseconds.
  const double leakage_current = leakage_after / kSupply;
  const double quiet_span = 2.0 * setup.tolerances.max_step;
  bool settled = false;
  double start_level = 0.0, output_move = 0.0, peak = 0.0, quiet_since = -1.0;
  options.stop_when = [&](const solver::Trace& trace) {
    const int last = trace.steps();
    const double time = trace.time[last];
    const double level = trace.voltage(last, bench.output);
    if (last == 1) start_level = trace.voltage(0, bench.output);
    output_move = std::max(output_move, std::abs(level - start_level));
    if (moves_output(output_move)) return true;
    const double excess = std::abs(trace.source_current(last, bench.supply) - leakage_current);
    peak = std::max(peak, excess);
    if (time < ramp || std::abs(level - start_level) > 1e-3 * kSupply || !supply_settled(excess, peak)) {
      quiet_since = -1.0;
      return false;
    }
    if (quiet_since < 0.0) quiet_since = time;
    settled = time - quiet_since >= quiet_span;
    return settled;
  };
  const solver::Trace trace = solver::transient(bench.circuit, options);

  // A kick through the gate-drain overlap can move an output with a small load by a tenth of the supply;
  // only a move to the middle of the supply would be an output edge
  if (moves_output(output_move))
    throw std::runtime_error(fmt::format("{}: the output moved by {:.3g} V, to the middle of the supply", context,
                                         output_move));
  if (!settled)
    throw std::runtime_error(fmt::format("{}: the supply current did not settle within 50 ns of the ramp", context));

  const double end = trace.time.back();
  return kSupply * solver::delivered_charge(trace, bench.supply, 0.0, end) -
         0.5 * (leakage_before + leakage_after) * end;
}

Table slowest(const std::vector<Table>& tables) {
  if (tables.empty()) throw std::runtime_error("slowest of no tables");
  Table out = tables.front();
  for (const auto& table : tables) {
    if (table.index1 != out.index1 || table.index2 != out.index2)
      throw std::runtime_error("slowest: tables on different grids");
    for (std::size_t k = 0; k < out.values.size(); ++k) out.values[k] = std::max(out.values[k], table.values[k]);
  }
  return out;
}

std::vector<CellResult> characterise_cells(const std::vector<solver::CellNetlist>& cells, const Setup& setup,
                                           const Index& index) {
  if (index.slew_ns.empty() || index.load_pf.empty()) throw std::runtime_error("empty index");

  // Logic and leakage of each cell
  struct CellPlan {
    std::vector<std::string> inputs;
    std::vector<ArcCase> arcs;
    std::map<std::map<std::string, bool>, double> leakage;  // W
  };
  std::vector<CellPlan> plans(cells.size());
  for (std::size_t c = 0; c < cells.size(); ++c) {
    auto& plan = plans[c];
    plan.inputs = solver::input_pins(cells[c]);
    plan.arcs = arc_cases(Function(cells[c].function), plan.inputs);
    for (const auto& pin : plan.inputs)
      if (std::none_of(plan.arcs.begin(), plan.arcs.end(), [&](const ArcCase& arc) { return arc.pin == pin; }))
        throw std::runtime_error(fmt::format("{}: input {} never moves the output", cells[c].name, pin));
    for (const auto& state : input_states(plan.inputs)) plan.leakage[state] = leakage_power(cells[c], setup, state);
  }

  // One job per cell, arc, side state, input edge and grid point
  struct Job {
    std::size_t cell, arc, state;
    bool input_rises;
    std::size_t i, j;
  };
  std::vector<Job> jobs;
  for (std::size_t c = 0; c < cells.size(); ++c)
    for (std::size_t a = 0; a < plans[c].arcs.size(); ++a)
      for (std::size_t s = 0; s < plans[c].arcs[a].states.size(); ++s)
        for (bool rises : {true, false})
          for (std::size_t i = 0; i < index.slew_ns.size(); ++i)
            for (std::size_t j = 0; j < index.load_pf.size(); ++j) jobs.push_back({c, a, s, rises, i, j});

  // One job per cell, arc, quiet side state, input edge and input transition, at the smallest load
  struct QuietJob {
    std::size_t cell, arc, state;
    bool input_rises;
    std::size_t i;
  };
  std::vector<QuietJob> quiet_jobs;
  for (std::size_t c = 0; c < cells.size(); ++c)
    for (std::size_t a = 0; a < plans[c].arcs.size(); ++a)
      for (std::size_t s = 0; s < plans[c].arcs[a].quiet.size(); ++s)
        for (bool rises : {true, false})
          for (std::size_t i = 0; i < index.slew_ns.size(); ++i) quiet_jobs.push_back({c, a, s, rises, i});

  std::vector<EdgeRun> runs(jobs.size());
  std::vector<double> quiet_energy(quiet_jobs.size());
  spice::run_pool_each(jobs.size() + quiet_jobs.size(), setup.workers, [&](int, std::size_t k) {
    if (k >= jobs.size()) {
      const QuietJob& job = quiet_jobs[k - jobs.size()];
      const auto& plan = plans[job.cell];
      const auto& arc = plan.arcs[job.arc];
      EdgeCase edge;
      edge.pin = arc.pin;
      edge.others = arc.quiet[job.state];
      edge.input_rises = job.input_rises;
      edge.slew = index.slew_ns[job.i] * 1e-9;
      edge.load = index.load_pf.front() * 1e-12;
      auto before = edge.others, after = edge.others;
      before[arc.pin] = !job.input_rises;
      after[arc.pin] = job.input_rises;
      quiet_energy[k - jobs.size()] =
          run_quiet_edge(cells[job.cell], setup, edge, plan.leakage.at(before), plan.leakage.at(after));
      return;
    }
    const Job& job = jobs[k];
    const auto& plan = plans[job.cell];
    const auto& arc = plan.arcs[job.arc];
    const auto& side = arc.states[job.state];
    EdgeCase edge;
    edge.pin = arc.pin;
    edge.others = side.others;
    edge.input_rises = job.input_rises;
    edge.output_rises = job.input_rises != side.inverting;
    edge.slew = index.slew_ns[job.i] * 1e-9;
    edge.load = index.load_pf[job.j] * 1e-12;
    auto before = side.others, after = side.others;
    before[arc.pin] = !job.input_rises;
    after[arc.pin] = job.input_rises;
    runs[k] = run_edge(cells[job.cell], setup, edge, plan.leakage.at(before), plan.leakage.at(after));
  });

  // Gather by cell and arc; each output edge keeps the slowest of its side states and input edges
  std::vector<CellResult> results(cells.size());
  for (std::size_t c = 0; c < cells.size(); ++c) {
    auto& result = results[c];
    const auto& cell = cells[c];
    result.name = cell.name;
    result.output = cell.output;
    result.function = cell.function;
    result.area = kAreaPerTransistor * static_cast<double>(cell.transistors.size());
    for (const auto& [state, watts] : plans[c].leakage)
      result.leakage.push_back({when_string(plans[c].inputs, state), watts * 1e9});

    for (std::size_t a = 0; a < plans[c].arcs.size(); ++a) {
      const auto& arc = plans[c].arcs[a];

      // Input pin's own energy per input edge and transition, the mean over loads and side states
      std::vector<double> own[2], count[2];  // [input rises][slew], J
      for (bool rises : {false, true}) {
        own[rises].assign(index.slew_ns.size(), 0.0);
        count[rises].assign(index.slew_ns.size(), 0.0);
      }
      for (std::size_t k = 0; k < jobs.size(); ++k) {
        const Job& job = jobs[k];
        if (job.cell != c || job.arc != a) continue;
        own[job.input_rises][job.i] += runs[k].input_energy;
        count[job.input_rises][job.i] += 1.0;
      }
      for (bool rises : {false, true})
        for (std::size_t i = 0; i < index.slew_ns.size(); ++i) own[rises][i] /= count[rises][i];

      std::vector<Table> delay[2], transition[2], energy[2];  // [output rises]
      double capacitance[2] = {0.0, 0.0};                    // [input rises], farads
      for (std::size_t k = 0; k < jobs.size(); ++k) {
        const Job& job = jobs[k];
        if (job.cell != c || job.arc != a) continue;
        const bool output_rises = job.input_rises != arc.states[job.state].inverting;

        // Jobs of one side state and input edge are contiguous and start at the first grid point
        if (job.i == 0 && job.j == 0) {
          for (auto* tables : {&delay[output_rises], &transition[output_rises], &energy[output_rises]})
            tables->push_back(make_table(index.slew_ns, index.load_pf));
          capacitance[job.input_rises] =
              std::max(capacitance[job.input_rises], std::abs(runs[k].input_charge) / kSupply);
        }
        const std::size_t slot = delay[output_rises].size() - 1;
        delay[output_rises][slot].at(job.i, job.j) = runs[k].delay * 1e9;
        transition[output_rises][slot].at(job.i, job.j) = runs[k].transition * 1e9;
        energy[output_rises][slot].at(job.i, job.j) = (runs[k].energy - own[job.input_rises][job.i]) * 1e12;
        ++result.transients;
      }

      ArcResult out;
      out.pin = arc.pin;
      out.sense = arc.sense;
      if (arc.sense == Sense::non_unate) out.when = when_condition(plans[c].inputs, arc);
      out.has_rise = !delay[1].empty();
      out.has_fall = !delay[0].empty();
      if (out.has_rise) {
        out.cell_rise = slowest(delay[1]);
        out.rise_transition = slowest(transition[1]);
        out.rise_power = slowest(energy[1]);
      }
      if (out.has_fall) {
        out.cell_fall = slowest(delay[0]);
        out.fall_transition = slowest(transition[0]);
        out.fall_power = slowest(energy[0]);
      }
      result.arcs.push_back(out);
      PinResult pin;
      pin.name = arc.pin;
      pin.rise_capacitance = capacitance[1] * 1e12;
      pin.fall_capacitance = capacitance[0] * 1e12;
      for (std::size_t i = 0; i < index.slew_ns.size(); ++i) {
        pin.rise_power.push_back(own[1][i] * 1e12);
        pin.fall_power.push_back(own[0][i] * 1e12);
      }

      // Edges that move no output, the mean over their side states
      if (!arc.quiet.empty()) {
        pin.when = when_condition(plans[c].inputs, arc);
        pin.quiet_when = when_condition(plans[c].inputs, arc.pin, arc.quiet);
        pin.quiet_rise_power.assign(index.slew_ns.size(), 0.0);
        pin.quiet_fall_power.assign(index.slew_ns.size(), 0.0);
        for (std::size_t k = 0; k < quiet_jobs.size(); ++k) {
          const QuietJob& job = quiet_jobs[k];
          if (job.cell != c || job.arc != a) continue;
          auto& power = job.input_rises ? pin.quiet_rise_power : pin.quiet_fall_power;
          power[job.i] += quiet_energy[k] * 1e12 / static_cast<double>(arc.quiet.size());
          ++result.transients;
        }
      }
      result.inputs.push_back(pin);
    }
  }
  return results;
}

}  // namespace luprox::characterise
