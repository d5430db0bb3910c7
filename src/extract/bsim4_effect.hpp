// Measured effect of a parameter on the training quantities
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "extract/data.hpp"
#include "model/bsim4_parameters.hpp"

namespace luprox::extract::b4 {

using bsim4::Kind;

// Where the largest relative change of one parameter's step lies, and how large it is
struct Effect {
  std::string name;
  int parameter = 0;
  double start = 0.0;              // value the step starts from
  double step = 0.0;               // signed step, the parameter's scale
  bool derived = false;            // start is what bsim4v5 derives, since the fit's start leaves it out
  std::vector<int> through;        // parameters moved by their own scale first
  double effect = 0.0;             // largest |change| over the reference value, 0 where nothing moved
  int quantity = -1;               // Quantity of the largest change, -1 where nothing moved
  int point = -1;                  // index of the training point
  double vgs = 0.0, vds = 0.0, vbs = 0.0;
};

// The parameters that one acts only through, each zero at the BSIM4 defaults (agidl for bgidl, cgidl and egidl;
// alpha0 and alpha1 for beta0 and beta0 for each of them; cgsl for ckappas and cgdl for ckappad; b0 for b1; up for
// lp; dvt0w for dvt1w and dvt2w; dvtp0 for dvtp1; pdits for pditsd and pditsl). Empty for the rest.
std::vector<int> enabling_parameters(int parameter);

// Value that bsim4v5 takes for a parameter not given, from the other values; throws for a parameter without a
// rule
double derived_value(int parameter, Kind kind, const std::vector<double>& values);

// Signed step of a parameter from a value: up by its scale, or down where up would leave its bounds
double effect_step(int parameter, Kind kind, double value, double scale);

// Effect of each named parameter from the start values over every used reference value of the data.
// Throws, naming the parameter, the point and the bias, for an unknown name, a model that does not solve or any
// other failure.
std::vector<Effect> measure_effects(const Dataset& data, const std::vector<double>& start,
                                    const std::vector<std::string>& names, int workers,
                                    const std::function<void(const std::string&)>& log = {});

}  // namespace luprox::extract::b4
