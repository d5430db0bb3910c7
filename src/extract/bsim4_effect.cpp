// Measured effect of a parameter on the training quantities
#include "extract/bsim4_effect.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <exception>
#include <stdexcept>

#include <fmt/core.h>

#include "extract/bsim4_objective.hpp"
#include "extract/bsim4_terminal.hpp"
#include "extract/objective.hpp"
#include "spice/sweep.hpp"

namespace luprox::extract::b4 {

namespace {

using Values = std::array<double, kQuantityCount>;

// Largest relative change found at one point
struct Largest {
  double effect = 0.0;
  int quantity = -1, group = -1;
};

Kind kind_of(const Dataset& data) { return data.kind == model::Kind::nfet ? Kind::nfet : Kind::pfet; }

const char* name_of(int parameter) { return bsim4::parameter_table().at(parameter).name; }

bool wanted(const Group& group) {
  return std::any_of(group.used.begin(), group.used.end(), [](bool used) { return used; });
}

std::string bias_text(const Group& group) {
  return fmt::format("Vgs {} V, Vds {} V, Vbs {} V", group.vgs, group.vds, group.vbs);
}

// Evaluate one point at every bias where a value is used, passing each to `use`
template <typename Use>
void evaluate_point(const Dataset& data, const PointData& point, const std::vector<double>& values,
                    const std::string& what, Use&& use) {
  const double frequency = spice::sweep_grid().frequency;
  bsim4::Device<double> device;
  try {
    device = bsim4::prepare<double>(kind_of(data), values.data(), instance_of(data, point), point.point.temp);
  } catch (const std::exception& error) {
    throw std::runtime_error(
        fmt::format("{}: {}: {} at training point {}", data.short_name, what, error.what(), point.index));
  }
  for (std::size_t g = 0; g < point.groups.size(); ++g) {
    const Group& group = point.groups[g];
    if (!wanted(group)) continue;
    Values out{};
    bool solved = false;
    try {
      solved = bsim4_terminal::values(device, device, group, frequency, out);
    } catch (const std::exception& error) {
      throw std::runtime_error(fmt::format("{}: {}: {} at training point {}, {}", data.short_name, what, error.what(),
                                           point.index, bias_text(group)));
    }
    if (!solved)
      throw std::runtime_error(fmt::format("{}: {}: the model does not solve at training point {}, {}", data.short_name,
                                           what, point.index, bias_text(group)));
    use(g, out);
  }
}

// Values of every point at every used bias, unused ones left as NaN
std::vector<std::vector<Values>> evaluate_all(const Dataset& data, const std::vector<double>& values,
                                              const std::string& what, int workers) {
  std::vector<std::vector<Values>> all(data.points.size());
  parallel_for(static_cast<int>(data.points.size()), workers, [&](int t) {
    const PointData& point = data.points[t];
    Values empty;
    empty.fill(std::nan(""));
    all[t].assign(point.groups.size(), empty);
    evaluate_point(data, point, values, what, [&](std::size_t g, const Values& out) { all[t][g] = out; });
  });
  return all;
}

}  // namespace

// Each of these acts only through a product with, or a switch on, another whose default is zero, so at the BSIM4
// defaults its effect is zero by the equations: the GIDL current scales with agidl, the substrate current needs
// alpha0 / Leff + alpha1 and beta0 above zero, the overlap charge's bias-dependent part scales with cgsl or cgdl,
// the bulk-charge width term with b0, the length dependence of the mobility with up, the narrow-width short-channel
// term with dvt0w, the pocket implant term needs dvtp0 above zero, and the drain-induced threshold shift pdits. The
// other is moved by its own scale first.
std::vector<int> enabling_parameters(int parameter) {
  using namespace bsim4::P;
  switch (parameter) {
    case bgidl:
    case cgidl:
    case egidl:
      return {agidl};
    case beta0:
      return {alpha0, alpha1};
    case alpha0:
    case alpha1:
      return {beta0};
    case ckappas:
      return {cgsl};
    case ckappad:
      return {cgdl};
    case b1:
      return {b0};
    case lp:
      return {up};
    case dvt1w:
    case dvt2w:
      return {dvt0w};
    case dvtp1:
      return {dvtp0};
    case pditsd:
    case pditsl:
      return {pdits};
    default:
      return {};
  }
}

double derived_value(int parameter, Kind kind, const std::vector<double>& values) {
  using namespace bsim4::P;
  if (values.size() != static_cast<std::size_t>(bsim4::parameter_count()))
    throw std::invalid_argument("derived_value needs one value per table entry");
  auto value = [&](int i) { return std::isnan(values[i]) ? derived_value(i, kind, values) : values[i]; };
  const double eps0 = 8.85418e-12;
  auto coxe = [&] { return value(epsrox) * eps0 / value(toxe); };
  // phi and vfb come from the model's own set-up; the instance does not enter either
  auto prepared = [&] {
    bsim4::Instance instance;
    instance.l = instance.w = 1e-6;
    return bsim4::prepare<double>(kind, values.data(), instance, 27.0);
  };
  switch (parameter) {
    case toxm:
      return value(toxe);
    case toxp:
      return value(toxe) - value(dtox);
    case gamma1:
      return 5.753e-12 * std::sqrt(value(ndep)) / coxe();
    case gamma2:
      return 5.753e-12 * std::sqrt(value(nsub)) / coxe();
    case vbx:
      return prepared().phi - 7.7348e-4 * value(ndep) * value(xt) * value(xt);
    case vfb:
      return prepared().vfb;
    case llc:
      return value(ll);
    case lwc:
      return value(lw);
    case lwlc:
      return value(lwl);
    case wlc:
      return value(wl);
    case wwc:
      return value(ww);
    case wwlc:
      return value(wwl);
    case dlc:
      return value(lint);
    case dwc:
      return value(wint);
    case dwj:
      return value(dwc);
    case dsub:
      return value(drout);
    // Not given means off, as is any value that is not positive
    case lambda:
    case vtl:
      return 0.0;
    case ckappad:
      return value(ckappas);
    case cjswgs:
      return value(cjsws);
    case mjswgs:
      return value(mjsws);
    case pbswgs:
      return value(pbsws);
    case cgbo:
      return 2.0 * value(dwc) * coxe();
    case cf:
      return 2.0 * value(epsrox) * eps0 / 3.141592654 * std::log(1.0 + 0.4e-6 / value(toxe));
    // The drain side takes its source twin
    case cjd:
      return value(cjs);
    case mjd:
      return value(mjs);
    case pbd:
      return value(pbs);
    case cjswd:
      return value(cjsws);
    case mjswd:
      return value(mjsws);
    case pbswd:
      return value(pbsws);
    case cjswgd:
      return value(cjswgs);
    case mjswgd:
      return value(mjswgs);
    case pbswgd:
      return value(pbswgs);
    case jsd:
      return value(jss);
    case jswd:
      return value(jsws);
    case jswgd:
      return value(jswgs);
    case njd:
      return value(njs);
    case xtid:
      return value(xtis);
    case ijthdfwd:
      return value(ijthsfwd);
    case ijthdrev:
      return value(ijthsrev);
    case xjbvd:
      return value(xjbvs);
    case bvd:
      return value(bvs);
    case jtsd:
      return value(jtss);
    case jtsswd:
      return value(jtssws);
    case jtsswgd:
      return value(jtsswgs);
    case xtsd:
      return value(xtss);
    case xtsswd:
      return value(xtssws);
    case xtsswgd:
      return value(xtsswgs);
    case vtsd:
      return value(vtss);
    case vtsswd:
      return value(vtssws);
    case vtsswgd:
      return value(vtsswgs);
    default:
      throw std::invalid_argument(fmt::format("no rule for the value bsim4v5 derives for {}", name_of(parameter)));
  }
}

double effect_step(int parameter, Kind kind, double value, double scale) {
  const auto& range = bsim4::bound(bsim4::parameter_table().at(parameter), kind);
  return value + scale > range.high ? -scale : scale;
}

std::vector<Effect> measure_effects(const Dataset& data, const std::vector<double>& start,
                                    const std::vector<std::string>& names, int workers,
                                    const std::function<void(const std::string&)>& log) {
  const Kind kind = kind_of(data);
  const auto& table = bsim4::parameter_table();
  if (start.size() != table.size())
    throw std::invalid_argument(fmt::format("{} start values for a table of {}", start.size(), table.size()));

  // Resolve every name before the first evaluation
  std::vector<int> parameters;
  for (const std::string& name : names) {
    const int index = bsim4::find_parameter(name);
    if (index < 0)
      throw std::runtime_error(fmt::format("{}: '{}' is not a parameter of the BSIM4 table", data.short_name, name));
    parameters.push_back(index);
  }

  const auto at_start = evaluate_all(data, start, "the start values", workers);

  std::vector<Effect> effects;
  for (std::size_t n = 0; n < parameters.size(); ++n) {
    const int parameter = parameters[n];
    Effect effect;
    effect.name = table[parameter].name;
    effect.parameter = parameter;

    // Move the enabling parameters first
    std::vector<double> base = start;
    effect.through = enabling_parameters(parameter);
    for (int other : effect.through) {
      if (std::isnan(start[other]))
        throw std::runtime_error(fmt::format("{}: {} acts through {}, which has no start value", data.short_name,
                                             effect.name, name_of(other)));
      base[other] = start[other] + effect_step(other, kind, start[other], parameter_scale(other, kind));
    }

    // A parameter the start leaves out steps from the value bsim4v5 derives, with the scale that value gives
    double scale = parameter_scale(parameter, kind);
    if (std::isnan(base[parameter])) {
      effect.derived = true;
      base[parameter] = derived_value(parameter, kind, base);
      const auto& range = bsim4::bound(table[parameter], kind);
      scale = std::max(std::abs(base[parameter]), 1e-2 * (range.high - range.low));
    }
    effect.start = base[parameter];
    effect.step = effect_step(parameter, kind, effect.start, scale);
    std::vector<double> moved = base;
    moved[parameter] = effect.start + effect.step;

    const std::string what = effect.name;
    const bool plain = effect.through.empty() && !effect.derived;
    const auto reference = plain ? at_start : evaluate_all(data, base, what + " (before its step)", workers);

    // Largest change over the reference value at each point
    std::vector<Largest> largest(data.points.size());
    parallel_for(static_cast<int>(data.points.size()), workers, [&](int t) {
      const PointData& point = data.points[t];
      evaluate_point(data, point, moved, what, [&](std::size_t g, const Values& out) {
        const Group& group = point.groups[g];
        for (int q = 0; q < kQuantityCount; ++q) {
          if (!group.used[q]) continue;
          const double change = std::abs(out[q] - reference[t][g][q]) / std::abs(group.reference[q]);
          if (!std::isfinite(change))
            throw std::runtime_error(fmt::format("{}: {}: {} is not finite at training point {}, {}", data.short_name,
                                                 what, kQuantityNames[q], point.index, bias_text(group)));
          if (change > largest[t].effect) largest[t] = {change, q, static_cast<int>(g)};
        }
      });
    });
    for (std::size_t t = 0; t < largest.size(); ++t) {
      if (largest[t].quantity < 0 || largest[t].effect <= effect.effect) continue;
      const Group& group = data.points[t].groups[largest[t].group];
      effect.effect = largest[t].effect;
      effect.quantity = largest[t].quantity;
      effect.point = data.points[t].index;
      effect.vgs = group.vgs;
      effect.vds = group.vds;
      effect.vbs = group.vbs;
    }

    if (log) {
      std::string where = "nothing moves";
      if (effect.quantity >= 0)
        where = fmt::format("{} at training point {}, Vgs {} V, Vds {} V, Vbs {} V", kQuantityNames[effect.quantity],
                            effect.point, effect.vgs, effect.vds, effect.vbs);
      log(fmt::format("effect: {} {}/{} {}: {:.4g}% ({})", data.short_name, n + 1, parameters.size(), effect.name,
                      100.0 * effect.effect, where));
    }
    effects.push_back(effect);
  }
  return effects;
}

}  // namespace luprox::extract::b4
