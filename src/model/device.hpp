// Device type and drawn geometry
#pragma once

namespace luprox::model {

enum class Kind { nfet, pfet };

// Drawn geometry in metres and square metres
struct Geometry {
  double w = 0.0, l = 0.0;
  double ad = 0.0, as = 0.0;
  double pd = 0.0, ps = 0.0;
};

}  // namespace luprox::model
