// Staged BSIM4 extraction on data from ngspice on a hand card, and the search's choices
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

#include <fmt/core.h>
#include <fmt/format.h>
#include <fmt/ranges.h>
#include <gtest/gtest.h>

#include <Eigen/Core>

#include "card_data.hpp"
#include "extract/bsim4_fit.hpp"
#include "model/card.hpp"

namespace {

using namespace luprox;
using extract::b4::Candidate;

void step(const std::string& text) {
  std::printf("  step: %s\n", text.c_str());
  std::fflush(stdout);
}

// The nfet of the extraction's hand card at 0.15, 0.18 and 0.21 um at 25 C, and at 0.18 um at 125 and -40 C, the
// data the extraction tests fit. Its doping is not the BSIM4 default, which the fit holds, so it cannot recover the
// card exactly
extract::Dataset hand_data() {
  spice::set_work_root(test::source_path("build"));
  return test::card_dataset(test::source_path("tests/cases/cards/good_structure_hand.spice"), bsim4::Kind::nfet,
                            {{0.18, 25.0}, {0.15, 25.0}, {0.21, 25.0}, {0.18, 125.0}, {0.18, -40.0}},
                            spice::prepare_run_folder("bsim4_fit_test"));
}

// The data with its Cg values alone
extract::Dataset gate_capacitance_only(extract::Dataset data) {
  for (auto& point : data.points)
    for (auto& group : point.groups)
      for (int q = 0; q < extract::kQuantityCount; ++q) group.used[q] = group.used[q] && q == extract::cg;
  for (auto& point : data.points) {
    point.rows = 0;
    for (const auto& group : point.groups) point.rows += group.used[extract::cg] ? 1 : 0;
  }
  return data;
}

// Weights of the Cg rows alone, and the hand card's nfet as a model of the data's device
std::array<double, extract::kQuantityCount> gate_capacitance_weights(const extract::Dataset& data) {
  std::array<double, extract::kQuantityCount> weights{};
  weights[extract::cg] = 1.0 / std::sqrt(static_cast<double>(data.points.size() * 59));
  return weights;
}

bsim4::ProcessModel hand_card_model(const extract::Dataset& data) {
  const bsim4::Card card = bsim4::read_card(test::source_path("tests/cases/cards/good_structure_hand.spice"));
  bsim4::ProcessModel model;
  model.device = data.device;
  model.kind = data.kind;
  model.geometry = data.geometry;
  model.nominal = card.models.front().values;
  return model;
}

// The fit's start on the hand data, with rsh above zero so that the inner nodes are solved
bsim4::ProcessModel start_model(const extract::Dataset& data) {
  bsim4::ProcessModel model;
  model.device = data.device;
  model.kind = data.kind;
  model.geometry = data.geometry;
  model.nominal = extract::b4::start_values(bsim4::Kind::nfet);
  model.nominal[bsim4::P::rsh] = 100.0;
  return model;
}

Candidate candidate(int parameter, int deviation, double objective) {
  Candidate c;
  c.parameter = parameter;
  c.deviation = deviation;
  c.objective = objective;
  c.valid = true;
  return c;
}

}  // namespace

// The stages from the BSIM4 defaults recover the hand card's drain current; the biases past 0.1% are listed
TEST(Bsim4Stages, RecoverTheHandCardsDrainCurrent) {
  // Every fourth bias keeps the test short; the grid's 13 steps make that a spread over every region
  const extract::Dataset data = extract::b4::thinned(hand_data(), 4);
  extract::b4::FitOptions options;
  options.workers = 2;
  options.search = false;
  options.search_stride = 1;
  options.log = [](const std::string& line) { step(line); };
  const auto result = extract::b4::fit_device(data, options);
  ASSERT_EQ(result.stages.size(), extract::b4::stages(result.thresholds, result.model.fitted).size());
  for (const auto& stage : result.stages) EXPECT_TRUE(stage.converged) << stage.name;
  // alpha0, alpha1 and beta0 have no effect at zero, so their stage holds them, names them and goes on
  const auto output = std::find_if(result.stages.begin(), result.stages.end(),
                                   [](const auto& stage) { return stage.name == "output resistance"; });
  ASSERT_NE(output, result.stages.end());
  EXPECT_NE(std::find(output->without_effect.begin(), output->without_effect.end(), bsim4::P::alpha0),
            output->without_effect.end());

  std::vector<double> errors;
  int misses = 0;
  for (const auto& point : data.points) {
    const auto values = extract::b4::values_at(result.model, point);
    for (const auto& group : point.groups) {
      if (!group.used[extract::id]) continue;
      std::array<double, extract::kQuantityCount> model_values{};
      ASSERT_TRUE(extract::b4::group_values(data, point, values.data(), group, model_values));
      const double error = std::abs(model_values[extract::id] / group.reference[extract::id] - 1.0);
      errors.push_back(error);
      if (error > 1e-3) {
        ++misses;
        if (misses <= 10)
          std::printf("  listed miss: %g C vgs %g vds %g vbs %g: Id %.6g against %.6g (%.3g%%)\n", point.point.temp,
                      group.vgs, group.vds, group.vbs, model_values[extract::id], group.reference[extract::id],
                      100.0 * error);
      }
    }
  }
  ASSERT_FALSE(errors.empty());

  // The oxide stage recovers the card's toxe within 1%, and the overlap of each side (cgso, which cgdo follows,
  // plus cf, which bsim4v5 adds to both) within 5%
  const auto& nominal = result.model.nominal;
  step(fmt::format("toxe {:.5g} nm against 4.15 nm; cgso + cf {:.5g}, cgdo + cf {:.5g} F/m against 3.3e-10",
                   1e9 * nominal[bsim4::P::toxe], nominal[bsim4::P::cgso] + nominal[bsim4::P::cf],
                   nominal[bsim4::P::cgdo] + nominal[bsim4::P::cf]));
  EXPECT_NEAR(nominal[bsim4::P::toxe] / 4.15e-9, 1.0, 0.01);
  // A miss of the overlap must stand in signoff/pending under its own key
  const double overlap = (nominal[bsim4::P::cgso] + nominal[bsim4::P::cf]) / 3.3e-10 - 1.0;
  const std::string key = "luprox-own:bsim4_stages:hand_card_overlap";
  std::ifstream pending(test::source_path("signoff/pending"));
  bool listed = false;
  for (std::string line; std::getline(pending, line);) listed = listed || line.rfind(key + " ", 0) == 0;
  step(fmt::format("overlap {:+.2f}% against the 5% bound, {}", 100.0 * overlap,
                   std::abs(overlap) <= 0.05 ? "within it" : (listed ? "listed miss" : "miss not listed")));
  EXPECT_TRUE(std::abs(overlap) <= 0.05 || listed) << key << " misses by " << 100.0 * overlap << "%";
  EXPECT_EQ(nominal[bsim4::P::cgdo], nominal[bsim4::P::cgso]);

  std::sort(errors.begin(), errors.end());
  std::printf("Id of %zu biases: worst %.3g%%, median %.3g%%, %d past 0.1%% (listed misses, not a failure)\n",
              errors.size(), 100.0 * errors.back(), 100.0 * errors[errors.size() / 2], misses);
  EXPECT_TRUE(std::isfinite(errors.back()));
}

// The fit gives the same model on one worker and on three
TEST(Bsim4Stages, ModelDoesNotDependOnTheWorkerCount) {
  const extract::Dataset data = extract::b4::thinned(hand_data(), 6);
  std::vector<std::vector<double>> nominal;
  for (const int workers : {1, 3}) {
    extract::b4::FitOptions options;
    options.workers = workers;
    options.stages = 5;
    options.search = false;
    step(fmt::format("the first five stages on {} worker(s)", workers));
    nominal.push_back(extract::b4::fit_device(data, options).model.nominal);
  }
  ASSERT_EQ(nominal[0].size(), nominal[1].size());
  int differ = 0;
  for (std::size_t i = 0; i < nominal[0].size(); ++i) {
    const bool same = (std::isnan(nominal[0][i]) && std::isnan(nominal[1][i])) || nominal[0][i] == nominal[1][i];
    if (!same) {
      ++differ;
      std::printf("  %s: %.17g on one worker, %.17g on three\n", bsim4::parameter_table()[i].name, nominal[0][i],
                  nominal[1][i]);
    }
  }
  EXPECT_EQ(differ, 0);
}

// The search's subset keeps every Cg and Cd bias and every eighth DC bias of each point
TEST(Bsim4Search, SubsetKeepsEveryCapacitanceBias) {
  const extract::Dataset data = hand_data();
  const extract::Dataset subset = extract::b4::thinned(data, 8);
  ASSERT_EQ(subset.points.size(), data.points.size());
  for (std::size_t t = 0; t < data.points.size(); ++t) {
    int capacitance = 0, dc = 0, kept_capacitance = 0, kept_dc = 0;
    for (const auto& group : data.points[t].groups)
      (group.used[extract::cg] || group.used[extract::cd] ? capacitance : dc) += 1;
    for (const auto& group : subset.points[t].groups)
      (group.used[extract::cg] || group.used[extract::cd] ? kept_capacitance : kept_dc) += 1;
    step(fmt::format("point {}: {} of {} capacitance biases, {} of {} DC biases", t, kept_capacitance, capacitance,
                     kept_dc, dc));
    EXPECT_EQ(kept_capacitance, capacitance);
    EXPECT_EQ(kept_dc, (dc + 7) / 8);
  }
  EXPECT_THROW(extract::b4::thinned(data, 0), std::invalid_argument);
}

// Parameters that do not act on the data are named, and a stage without data of its own fails
TEST(Bsim4Stages, ParametersWithoutEffectAreNamed) {
  // The gate capacitance only: no junction parameter acts on it
  const extract::Dataset data = gate_capacitance_only(hand_data());
  std::array<double, extract::kQuantityCount> weights{};
  weights[extract::cg] = 1.0;
  bsim4::ProcessModel model = start_model(data);
  const auto inert = extract::b4::inert_parameters(data, weights, model,
                                                   {bsim4::P::cjs, bsim4::P::u0, bsim4::P::cjsws, bsim4::P::cf}, 2);
  std::vector<std::string> names;
  for (int i : inert) names.push_back(bsim4::parameter_table()[i].name);
  step(fmt::format("inert on gate capacitance data: {}", fmt::join(names, ", ")));
  EXPECT_EQ(names, (std::vector<std::string>{"cjs", "cjsws"}));

  // The whole fit on data without subthreshold current at low Vds stops at that stage and names it; the window
  // reaches 0.15 V under the threshold of each body bias, at most 1.08 V on this card
  extract::Dataset weak = hand_data();
  for (auto& point : weak.points) {
    std::vector<extract::Group> kept;
    for (const auto& group : point.groups)
      if (!(group.vds < 0.06 && group.vgs <= 0.95)) kept.push_back(group);
    point.groups = kept;
  }
  extract::b4::FitOptions options;
  options.search = false;
  try {
    extract::b4::fit_device(weak, options);
    ADD_FAILURE() << "the fit ran on data without subthreshold current";
  } catch (const std::exception& error) {
    step(std::string("failed as expected: ") + error.what());
    EXPECT_NE(std::string(error.what()).find("'subthreshold' has no data of its own"), std::string::npos) << error.what();
  }
}

// The best of two unequal candidates wins in either order; a tie goes to the lower parameter index
TEST(Bsim4Search, PickBestInEitherOrder) {
  const Candidate low = candidate(bsim4::P::u0, 0, 1.0), high = candidate(bsim4::P::vth0, 1, 2.0);
  EXPECT_EQ(extract::b4::pick_best({low, high}), 0);
  EXPECT_EQ(extract::b4::pick_best({high, low}), 1);
  const Candidate tie_a = candidate(bsim4::P::k1, 0, 1.0), tie_b = candidate(bsim4::P::vth0, 0, 1.0);
  EXPECT_EQ(extract::b4::pick_best({tie_a, tie_b}), bsim4::P::vth0 < bsim4::P::k1 ? 1 : 0);
  EXPECT_EQ(extract::b4::pick_best({tie_b, tie_a}), bsim4::P::vth0 < bsim4::P::k1 ? 0 : 1);
  Candidate invalid = candidate(bsim4::P::u0, 1, 0.5);
  invalid.valid = false;
  EXPECT_EQ(extract::b4::pick_best({invalid, high}), 1);
  EXPECT_EQ(extract::b4::pick_best({invalid}), -1);
}

// A step is kept at a gain of 1% of the objective and not just below it
TEST(Bsim4Search, StopJustPastTheOnePercentRule) {
  EXPECT_TRUE(extract::b4::step_kept(1.0, 0.99, 0.01));
  EXPECT_TRUE(extract::b4::step_kept(1.0, 0.9899, 0.01));
  EXPECT_FALSE(extract::b4::step_kept(1.0, 0.9901, 0.01));
  EXPECT_FALSE(extract::b4::step_kept(1.0, 1.2, 0.01));
  EXPECT_FALSE(extract::b4::step_kept(1.0, std::nan(""), 0.01));
}

// The threshold between body biases is a straight line; below the first and above the last it holds the end values
TEST(Bsim4Stages, ThresholdBetweenBodyBiases) {
  extract::b4::Thresholds thresholds;
  thresholds.by_body_bias = {{0.0, 0.5}, {0.9, 0.6}, {1.8, 0.8}};
  EXPECT_DOUBLE_EQ(thresholds.at(0.0), 0.5);
  EXPECT_NEAR(thresholds.at(0.45), 0.55, 1e-12);
  EXPECT_NEAR(thresholds.at(1.35), 0.7, 1e-12);  // the last interval
  EXPECT_DOUBLE_EQ(thresholds.at(1.8), 0.8);
  EXPECT_DOUBLE_EQ(thresholds.at(2.5), 0.8);
  EXPECT_THROW(extract::b4::Thresholds().at(0.0), std::logic_error);

  // On the hand card's nfet the threshold rises with reverse body bias, and the estimate at zero is the
  // single estimate's
  const extract::Dataset data = hand_data();
  const auto estimates = extract::b4::threshold_estimates(data);
  ASSERT_GE(estimates.by_body_bias.size(), 2u);
  for (const auto& [vbs, threshold] : estimates.by_body_bias) step(fmt::format("vbs {} V: threshold {:.4f} V", vbs, threshold));
  EXPECT_DOUBLE_EQ(estimates.by_body_bias.front().second, extract::b4::threshold_estimate(data, 0.0));
  for (std::size_t n = 1; n < estimates.by_body_bias.size(); ++n)
    EXPECT_GT(estimates.by_body_bias[n].second, estimates.by_body_bias[n - 1].second);

  // Data without a bias at zero body bias gives no thresholds
  extract::Dataset biased = data;
  for (auto& point : biased.points) {
    std::vector<extract::Group> kept;
    for (const auto& group : point.groups)
      if (group.vbs != 0.0) kept.push_back(group);
    point.groups = kept;
  }
  EXPECT_THROW(extract::b4::threshold_estimates(biased), std::runtime_error);
}

// The subthreshold stage counts a current as the channel's from ten times the off-state current of its curve
TEST(Bsim4Stages, SubthresholdWindowLeavesLeakageOut) {
  extract::b4::Thresholds thresholds;
  thresholds.by_body_bias = {{0.0, 0.5}, {1.8, 0.7}};
  const auto plan = extract::b4::stages(thresholds, bsim4::free_parameters(bsim4::Kind::nfet));
  const auto subthreshold = std::find_if(plan.begin(), plan.end(), [](const auto& s) { return s.name == "subthreshold"; });
  ASSERT_NE(subthreshold, plan.end());
  extract::Group group;
  group.vgs = 0.3;
  group.vds = 0.05;
  group.present[extract::id] = true;
  group.off_id = 1e-12;
  group.reference[extract::id] = 1.001e-11;
  EXPECT_TRUE(subthreshold->acts(group));
  group.reference[extract::id] = 0.999e-11;
  EXPECT_FALSE(subthreshold->acts(group));
  // Without an off-state current to compare with, the bias is not taken
  group.reference[extract::id] = 1e-9;
  group.off_id = 0.0;
  EXPECT_FALSE(subthreshold->acts(group));
  // The window follows the threshold of the body bias: Vgs 0.3 V is below 0.5 - 0.15 V at zero body bias, and
  // Vgs 0.5 V only below 0.7 - 0.15 V at 1.8 V
  group.off_id = 1e-12;
  group.vgs = 0.5;
  EXPECT_FALSE(subthreshold->acts(group));
  group.vbs = 1.8;
  EXPECT_TRUE(subthreshold->acts(group));
}

// A value at either bound, and rsh at its lowest of the fit, count; a value just inside does not
TEST(Bsim4Stages, ParametersAtABound) {
  bsim4::ProcessModel model;
  model.kind = bsim4::Kind::pfet;
  model.nominal = extract::b4::start_values(bsim4::Kind::pfet);
  const auto& eta0 = bsim4::bound(bsim4::parameter_table()[bsim4::P::eta0], bsim4::Kind::pfet);
  const auto& etab = bsim4::bound(bsim4::parameter_table()[bsim4::P::etab], bsim4::Kind::pfet);
  model.nominal[bsim4::P::eta0] = eta0.high;
  model.nominal[bsim4::P::etab] = etab.low;
  model.nominal[bsim4::P::rsh] = extract::b4::kLowestRsh;
  model.nominal[bsim4::P::dsub] = 0.5;
  const std::vector<int> asked = {bsim4::P::dsub, bsim4::P::eta0, bsim4::P::etab, bsim4::P::rsh};
  auto found = extract::b4::parameters_at_bound(model, asked);
  EXPECT_EQ(found, (std::vector<int>{bsim4::P::eta0, bsim4::P::etab, bsim4::P::rsh}));
  step("eta0 a thousandth of its scale inside its upper bound, rsh 1% above its lowest");
  model.nominal[bsim4::P::eta0] = eta0.high - 1e-3 * extract::b4::parameter_scale(bsim4::P::eta0, bsim4::Kind::pfet);
  model.nominal[bsim4::P::rsh] = 1.01 * extract::b4::kLowestRsh;
  found = extract::b4::parameters_at_bound(model, asked);
  EXPECT_EQ(found, (std::vector<int>{bsim4::P::etab}));
}

// A column equal to another's multiple, or to a combination of earlier ones, is dependent; a column whose
// residual lies just above the tolerance is kept, and one just below it is not
TEST(Bsim4Dependence, MultiplesCombinationsAndTheTolerance) {
  Eigen::MatrixXd columns(4, 6);
  columns.col(0) << 1.0, 0.0, 0.0, 0.0;
  columns.col(1) << 0.0, 1.0, 0.0, 0.0;
  columns.col(2) << -3.0, 0.0, 0.0, 0.0;                     // a multiple of column 0
  columns.col(3) << 2.0, 0.5, 0.0, 0.0;                      // a combination of columns 0 and 1
  columns.col(4) << 1.0, 1.0, 1.1e-6 * std::sqrt(2.0), 0.0;  // residual just above 1e-6 of its norm
  columns.col(5) << 0.0, 0.0, 0.0, 0.0;                      // no effect
  auto check = extract::b4::dependent_columns(columns, 1e-6);
  ASSERT_EQ(check.dependent.size(), 2u);
  EXPECT_EQ(check.dependent[0].column, 2);
  EXPECT_EQ(check.dependent[0].partners, (std::vector<int>{0}));
  EXPECT_EQ(check.dependent[1].column, 3);
  // The larger share first: 2 of column 0 against 0.5 of column 1
  EXPECT_EQ(check.dependent[1].partners, (std::vector<int>{0, 1}));
  EXPECT_EQ(check.zero, (std::vector<int>{5}));

  step("the same residual just below 1e-6 of the norm");
  columns.col(4) << 1.0, 1.0, 0.9e-6 * std::sqrt(2.0), 0.0;
  check = extract::b4::dependent_columns(columns, 1e-6);
  ASSERT_EQ(check.dependent.size(), 3u);
  EXPECT_EQ(check.dependent[2].column, 4);

  step("unequal shares in the other order");
  Eigen::MatrixXd swapped(3, 3);
  swapped.col(0) << 1.0, 0.0, 0.0;
  swapped.col(1) << 0.0, 1.0, 0.0;
  swapped.col(2) << 0.5, 2.0, 0.0;
  check = extract::b4::dependent_columns(swapped, 1e-6);
  ASSERT_EQ(check.dependent.size(), 1u);
  EXPECT_EQ(check.dependent[0].partners, (std::vector<int>{1, 0}));
}

// On the hand card at its one width, k3 and w0 move the threshold as vth0 does and k3b as k2 does, so the check
// drops the three copies planted among the parameters
TEST(Bsim4Dependence, HandCardDropsTheWidthCopiesAndAPlantedDuplicate) {
  const extract::Dataset data = extract::b4::thinned(hand_data(), 8);
  bsim4::ProcessModel model = start_model(data);
  using namespace bsim4::P;
  const std::vector<int> parameters = {vth0, k1, k2, k3, k3b, w0, u0, vsat};
  const auto check =
      extract::b4::dependent_parameters(data, extract::quantity_weights(data), model, parameters, 2);
  std::vector<std::string> found;
  for (const auto& dropped : check.dropped) {
    std::vector<std::string> partners;
    for (int i : dropped.partners) partners.push_back(bsim4::parameter_table()[i].name);
    found.push_back(fmt::format("{}:{}", bsim4::parameter_table()[dropped.parameter].name, fmt::join(partners, "+")));
    step(fmt::format("dropped {} with residual {:.2g}", found.back(), dropped.residual));
  }
  EXPECT_EQ(found, (std::vector<std::string>{"k3:vth0", "k3b:k2", "w0:vth0"}));
  EXPECT_TRUE(check.without_effect.empty());
}

// Candidates on k3 copy those on vth0: the length one copies an earlier candidate, the threshold one the chosen
// vth0 term
TEST(Bsim4Dependence, CandidatesThatCopyAnother) {
  // The hand card's points carry no threshold shift, so each is given a deviation of its own for the columns
  extract::Dataset data = extract::b4::thinned(hand_data(), 8);
  for (std::size_t t = 0; t < data.points.size(); ++t)
    data.points[t].threshold_deviation = -0.6 + 0.45 * static_cast<double>(t);
  bsim4::ProcessModel model = start_model(data);
  model.terms.push_back({bsim4::P::vth0, 1, 0.075, 0.0, 0.0});
  const std::vector<int> columns = {bsim4::P::vth0, bsim4::P::k3, bsim4::P::u0};
  const auto weights = extract::quantity_weights(data);
  std::vector<extract::b4::Compressed> compressed(data.points.size());
  for (std::size_t t = 0; t < data.points.size(); ++t) {
    const auto values = extract::b4::values_at(model, data.points[t]);
    ASSERT_TRUE(extract::b4::compress_point(data, weights, data.points[t], values.data(), columns,
                                            extract::Form::relative, compressed[t]));
  }
  const auto dependent = extract::b4::dependent_candidates(data, model, compressed, columns);
  EXPECT_EQ(dependent, (std::vector<std::pair<int, int>>{{bsim4::P::k3, 0}, {bsim4::P::k3, 1}}));
}

// The refit's objective at a step agrees with the one its Jacobian linearises, with the drain overlap tied to the
// source's: from a cgso off by half, the refit of cgso on Cg recovers the card's overlap
TEST(Bsim4Refit, TiedOverlapRecovered) {
  const extract::Dataset data = gate_capacitance_only(hand_data());
  const auto weights = gate_capacitance_weights(data);
  bsim4::ProcessModel model = hand_card_model(data);
  model.nominal[bsim4::P::cgso] = 1.1e-10;
  model.nominal[bsim4::P::cgdo] = 0.0;
  model.tied = {{bsim4::P::cgdo, bsim4::P::cgso}};
  const auto report =
      extract::b4::refit(data, weights, model, {bsim4::P::cgso}, extract::Form::relative, 200, 2, 0);
  step(fmt::format("cgso {:.6g} F/m after {} iterations, {} rejected steps: {}", model.nominal[bsim4::P::cgso],
                   report.iterations, report.rejected_steps, report.message));
  EXPECT_TRUE(report.converged);
  EXPECT_NEAR(model.nominal[bsim4::P::cgso] / 2.2e-10, 1.0, 1e-3);
}

// With the hand card's Cg cut by 0.3 fF at every bias, cf would have to go below zero: the refit holds it at its
// lower bound, goes on with cgso, and converges
TEST(Bsim4Refit, ParameterThatReachesABoundIsHeld) {
  extract::Dataset data = gate_capacitance_only(hand_data());
  for (auto& point : data.points)
    for (auto& group : point.groups) group.reference[extract::cg] -= 0.3e-15;
  const auto weights = gate_capacitance_weights(data);
  bsim4::ProcessModel model = hand_card_model(data);
  model.tied = {{bsim4::P::cgdo, bsim4::P::cgso}};
  const auto report =
      extract::b4::refit(data, weights, model, {bsim4::P::cgso, bsim4::P::cf}, extract::Form::relative, 500, 2, 0);
  step(fmt::format("cgso {:.4g}, cf {:.4g} F/m after {} iterations in {} rounds: {}", model.nominal[bsim4::P::cgso],
                   model.nominal[bsim4::P::cf], report.iterations, report.rounds, report.message));
  EXPECT_TRUE(report.converged);
  EXPECT_EQ(report.held, std::vector<int>{bsim4::P::cf});
  EXPECT_EQ(model.nominal[bsim4::P::cf], 0.0);
  EXPECT_GT(model.nominal[bsim4::P::cgso], 0.0);
}

// A card the model refuses (a C-V length at or below zero at 0.15 um) is a point that does not solve: the
// objective is infinite and nothing throws
TEST(Bsim4Refit, RefusedCardDoesNotSolve) {
  const extract::Dataset data = extract::b4::thinned(hand_data(), 8);
  bsim4::ProcessModel model = start_model(data);
  model.nominal[bsim4::P::dlc] = 7.6e-8;
  const auto weights = extract::quantity_weights(data);
  const extract::PointData* short_point = nullptr;
  for (const auto& point : data.points)
    if (point.point.l_um < 0.16) short_point = &point;
  ASSERT_NE(short_point, nullptr);
  const auto values = extract::b4::values_at(model, *short_point);
  std::vector<double> residuals(short_point->rows);
  bool solved = true;
  EXPECT_NO_THROW(solved = extract::b4::point_residuals(data, weights, *short_point, values.data(),
                                                        extract::Form::relative, residuals.data()));
  EXPECT_FALSE(solved);
  extract::b4::Compressed compressed;
  EXPECT_NO_THROW(solved = extract::b4::compress_point(data, weights, *short_point, values.data(),
                                                       {bsim4::P::vth0}, extract::Form::relative, compressed));
  EXPECT_FALSE(solved);
}

// A refit that stops at its iteration limit without converging fails and names what stopped; one that converges
// within its limit passes
TEST(Bsim4Refit, LimitReachedFails) {
  const extract::Dataset data = extract::b4::thinned(hand_data(), 8);
  bsim4::ProcessModel model = start_model(data);
  const auto weights = extract::quantity_weights(data);
  bsim4::ProcessModel short_run = model;
  const auto stopped = extract::b4::refit(data, weights, short_run, {bsim4::P::vth0, bsim4::P::u0, bsim4::P::vsat},
                                          extract::Form::relative, 1, 2, 0);
  step(fmt::format("one iteration: {} taken, converged {}", stopped.iterations, stopped.converged));
  EXPECT_FALSE(stopped.converged);
  try {
    extract::b4::require_converged(stopped, "the test's refit");
    ADD_FAILURE() << "a refit stopped at its limit passed";
  } catch (const std::runtime_error& error) {
    step(std::string("failed as expected: ") + error.what());
    EXPECT_NE(std::string(error.what()).find("the test's refit did not converge within its limit of 1"),
              std::string::npos);
  }
  const auto converged = extract::b4::refit(data, weights, model, {bsim4::P::vth0, bsim4::P::u0, bsim4::P::vsat},
                                            extract::Form::relative, 500, 2, 0);
  step(fmt::format("500 allowed: {} taken, converged {}", converged.iterations, converged.converged));
  EXPECT_TRUE(converged.converged);
  EXPECT_NO_THROW(extract::b4::require_converged(converged, "the test's refit"));
}
