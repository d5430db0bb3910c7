// Library stage: index, characterisation and files
#pragma once

#include <string>
#include <vector>

#include "characterise/characterise.hpp"
#include "liberty/liberty.hpp"

namespace luprox::liberty {

// Paths relative to the repository root, where luprox runs
struct FlowPaths {
  std::string process = "config/process.toml";
  std::string limits = "signoff/luprox.limits.toml";
  std::string cells = "cells";
  std::string verilog = "cells/verilog";
  std::string exclusions = "config/exclusions.toml";  // empty: every cell is kept
  std::string nfet_model = "build/model/nfet_01v8.json";
  std::string pfet_model = "build/model/pfet_01v8.json";
  std::string libraries = "build/lib";
};

class LibraryFlow {
 public:
  LibraryFlow(const FlowPaths& paths, int workers);

  const ProcessSpace& space() const { return space_; }
  std::vector<Point> corners() const;
  Point corner(const std::string& name) const;

  // Index of build/lib/index.json; characterised on the dense grid at the nominal corner when missing or asked
  characterise::Index index(bool dense);

  // Characterises every cell not excluded at the point and writes its library; returns the path,
  // or an empty string when every cell is left out and no library is written
  std::string write(const Point& point, const characterise::Index& index);

  // Cells that the library of the point leaves out, with their reasons
  std::vector<LeftOut> left_out_at(const Point& point) const;
  std::size_t cell_count() const { return cells_.size(); }

  // Cell results of the last write, for tests
  const std::vector<characterise::CellResult>& last_cells() const { return last_cells_; }

 private:
  characterise::Setup setup(const Point& point) const;

  FlowPaths paths_;
  int workers_;
  ProcessSpace space_;
  bsim4::ProcessModel nfet_, pfet_;
  std::vector<solver::CellNetlist> cells_;
  std::vector<Exclusion> exclusions_;
  std::string measured_on_;  // device model of the exclusions
  std::vector<characterise::CellResult> last_cells_;
};

// "l=0.165,dvtn=0.04,dvtp=0.02,temp=85", every key once
Point parse_point(const std::string& text);

}  // namespace luprox::liberty
