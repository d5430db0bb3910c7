// ngspice reference runs of one arc on the kit's BSIM4 models
#pragma once

#include <map>
#include <string>

#include "characterise/characterise.hpp"
#include "spice/kit.hpp"

namespace luprox::characterise {

// Fields of a cell bench that every transient deck shares: cell, arc, sources,
// nodes, output, load, input and input_source
std::map<std::string, std::string> bench_fields(const solver::CellNetlist& cell, const EdgeCase& edge);

// decks/cell_transient.sp filled for one edge; `netlist` is the corner netlist of the cell
std::string cell_transient_deck(const std::string& template_text, const spice::Kit& kit,
                                const solver::CellNetlist& cell, const Point& point, const std::string& label,
                                const std::string& netlist, const EdgeCase& edge, double stop);

// Delay and transition of the wrdata output of that deck, measured as run_edge measures;
// energy and input charge are over the whole run, without the leakage correction
EdgeRun measure_transient(const std::string& wrdata_text, const EdgeCase& edge, const std::string& name);

// Renders, runs in `folder` and measures; throws on any failed run
EdgeRun run_reference(const std::string& template_path, const spice::Kit& kit, const solver::CellNetlist& cell,
                      const Point& point, const std::string& label, const std::string& netlist, const EdgeCase& edge,
                      double stop, const std::string& folder);

}  // namespace luprox::characterise
