// BSIM4 model against ngspice's bsim4v5
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <future>
#include <map>
#include <string>
#include <tuple>
#include <vector>

#include <ceres/jet.h>
#include <fmt/core.h>
#include <gtest/gtest.h>

#include "model/bsim4.hpp"
#include "ngspice_reference.hpp"

namespace {

using namespace luprox;
using bsim4::Kind;

constexpr double kTolerance = 1e-6;

// Newton tolerances of the reference deck, which bound ngspice's own branch currents
constexpr double kDeckReltol = 1e-9;
constexpr double kDeckAbstol = 1e-18;

// ngspice runs at a time, so that the test leaves cores to the rest of the machine
constexpr std::size_t kConcurrentRuns = 4;

std::string source_path(const std::string& relative) { return std::string(LUPROX_SOURCE_DIR) + "/" + relative; }

std::string point_key(const std::string& model, double l, const test::ReferencePoint& p, const std::string& quantity) {
  return fmt::format("{} l={:.2f}u T={:g} vd={:+.2f} vg={:+.2f} vb={:+.2f} {}", model, l * 1e6, p.temp_c, p.vd, p.vg,
                     p.vb, quantity);
}

struct Case {
  std::string card;
  std::string model;
  bool inner_nodes;
};

struct Quantity {
  const char* name;
  double floor;
};

// What is compared at each bias, C++ against ngspice (both types, true signs unless said):
//   id, is, ib      terminal currents. ngspice prints the device's id, ibd, ibs, isub, igidl and
//                   igisl; the reference adds them as bsim4v5's load code stamps them for the
//                   mode (the sign of Vds) and the type.
//   qg, qd, qs, qb  terminal charges. ngspice prints only the intrinsic charges (qg, qb, qd, qs,
//                   for Vds < 0 in the frame with source and drain exchanged). The reference maps
//                   them to the terminals as bsim4v5 does and adds the overlap and junction
//                   charges, whose values ngspice does not print; those two are compared through
//                   the capacitances it does print (below).
//   qg_i ... qb_i   the intrinsic charges as printed, in bsim4v5's frame.
//   capbd, capbs    junction capacitances against d/dV of the C++ junction charges (Jets).
//   cgdo, cgso      bias-dependent overlap capacitances against d/dV of the C++ overlap charges.
//   cgbo            gate-body overlap capacitance.
//   vth, vdsat      bsim4v5's vth (its von) and vdsat.
//   vgsteff, vdseff as ngspice-45 prints them for bsim4v5.
//   qinv            the inversion charge bsim4v5 forms from Vgsteff and a Vdseff of its own with
//                   delta 0.02: Coxeff Weff,cv Leff,cv (Vgsteff - Abulk Vdseff / 2 + ...). At Vds = 0
//                   Vdseff is 0 and qinv is Coxeff Weff,cv Leff,cv Vgsteff.
// A value agrees when |C++ - ngspice| <= 1e-6 max(|ngspice|, floor), with floors 1e-15 A,
// 1e-21 C, 1e-21 F and 1e-12 V. On card A (no inner nodes) the terminal currents are also held to
// ngspice's source branch currents (id_branch ...), which differ from the device's currents by
// the deck's Newton residue, so that check allows the deck's reltol and abstol instead.
// The C++ runs at the voltages ngspice reports for the device (@m1[vds], [vgs], [vbs]), the
// limited ones of its last load between the inner nodes, so neither the Newton residue nor the
// inner nodes of card B enter the main comparison.
TEST(Bsim4Ngspice, HandCardsAgreeWithBsim4v5) {
  const std::vector<Case> cases = {
      {"hand_a", "hand_a_n", false},
      {"hand_a", "hand_a_p", false},
      {"hand_b", "hand_b_n", true},
      {"hand_b", "hand_b_p", true},
  };
  const std::vector<double> temps = {-40.0, 25.0, 125.0};
  const std::vector<std::pair<double, double>> lengths = {{0.15e-6, 0.0}, {0.18e-6, 0.03}, {0.21e-6, -0.02}};

  struct Job {
    Case c;
    Kind kind;
    std::vector<double> values;
    bsim4::Instance instance;
    test::ReferenceDevice device;
    std::vector<test::ReferenceSweep> sweeps;
    std::string run;
  };
  std::vector<Job> jobs;
  for (const auto& c : cases) {
    Kind kind;
    std::string path = source_path("tests/cases/cards/" + c.card + ".spice");
    auto values = test::read_card_model(path, c.model, kind);
    const double s = kind == Kind::nfet ? 1.0 : -1.0;
    for (const auto& [l, delvto] : lengths) {
      Job job{c, kind, values, test::cell_instance(kind, l, delvto), {}, {}, fmt::format("bsim4_ngspice_{}_{:.0f}", c.model, l * 1e9)};
      job.device.card_file = path;
      job.device.model = c.model;
      job.device.kind = kind;
      job.device.instance = job.instance;

      // Drain sweeps inside gate sweeps at zero, reverse and forward body bias
      for (double vb : {0.0, -0.9, 0.3}) {
        test::ReferenceSweep sw;
        sw.vb = s * vb;
        sw.vd_start = s * -0.2;
        sw.vd_stop = s * 1.8;
        sw.vd_step = s * 0.1;
        sw.vg_start = s * -0.6;
        sw.vg_stop = s * 1.8;
        sw.vg_step = s * 0.3;
        job.sweeps.push_back(sw);
      }

      // Reverse Vds to -1.8 V with the body at -1.8 V: a transmission gate whose outer terminal sits at the
      // supply, seen from that terminal, so that no junction is forward biased
      test::ReferenceSweep reverse;
      reverse.vb = s * -1.8;
      reverse.vd_start = s * -1.8;
      reverse.vd_stop = s * 0.0;
      reverse.vd_step = s * 0.1;
      reverse.vg_start = s * -1.8;
      reverse.vg_stop = s * 1.8;
      reverse.vg_step = s * 0.3;
      job.sweeps.push_back(reverse);
      jobs.push_back(std::move(job));
    }
  }

  // Run ngspice, a few decks at a time
  std::vector<std::vector<test::ReferencePoint>> results(jobs.size());
  for (std::size_t first = 0; first < jobs.size(); first += kConcurrentRuns) {
    std::vector<std::future<std::vector<test::ReferencePoint>>> running;
    std::size_t last = std::min(jobs.size(), first + kConcurrentRuns);
    for (std::size_t j = first; j < last; ++j) {
      std::printf("  ngspice %s\n", jobs[j].run.c_str());
      running.push_back(std::async(std::launch::async, [&job = jobs[j], &temps] {
        return test::run_reference_sweeps(job.device, temps, job.sweeps, job.run);
      }));
    }
    for (std::size_t j = first; j < last; ++j) results[j] = running[j - first].get();
  }

  const std::vector<Quantity> quantities = {
      {"id", 1e-15},    {"is", 1e-15},      {"ib", 1e-15},     {"qg", 1e-21},     {"qd", 1e-21},
      {"qs", 1e-21},    {"qb", 1e-21},      {"qg_i", 1e-21},   {"qd_i", 1e-21},   {"qs_i", 1e-21},
      {"qb_i", 1e-21},  {"capbd", 1e-21},   {"capbs", 1e-21},  {"cgdo", 1e-21},   {"cgso", 1e-21},
      {"cgbo", 1e-21},  {"vth", 1e-12},     {"vdsat", 1e-12},  {"vgsteff", 1e-12}, {"vdseff", 1e-12},
      {"qinv", 1e-21},
  };
  const std::vector<std::string> branch_quantities = {"id_branch", "is_branch", "ib_branch"};

  std::map<std::string, std::map<std::string, test::WorstError>> worst;  // type, quantity
  std::map<std::string, int> counts;                                    // card, type and temperature
  std::vector<std::pair<std::string, double>> misses;
  int vds_zero = 0, vds_negative = 0, forward = 0, accumulation = 0;

  using J1 = ceres::Jet<double, 1>;
  for (std::size_t j = 0; j < jobs.size(); ++j) {
    const Job& job = jobs[j];
    const std::string type = job.kind == Kind::nfet ? "nfet" : "pfet";
    const double sign = job.kind == Kind::nfet ? 1.0 : -1.0;
    std::map<double, bsim4::Device<double>> devices;
    for (double t : temps) devices[t] = bsim4::prepare(job.kind, job.values.data(), job.instance, t);
    EXPECT_EQ(devices.begin()->second.drain_resistance > 0.0, job.c.inner_nodes) << job.c.model;

    for (const auto& p : results[j]) {
      const auto& dev = devices.at(p.temp_c);
      counts[fmt::format("{} {} {:g}", job.c.card, type, p.temp_c)]++;
      if (p.vds == 0.0) vds_zero++;
      if (p.vds < 0.0) vds_negative++;
      if (p.vbs > 0.0) forward++;
      if (p.vgs < 0.0) accumulation++;

      bsim4::Bias<double> bias{sign * p.vds, sign * p.vgs, 0.0, sign * p.vbs};
      auto parts = bsim4::detail::evaluate_parts(dev, bias);
      auto r = bsim4::evaluate(dev, bias);

      // Terminal currents from ngspice's reported currents
      const int mode = p.vds >= 0.0 ? 1 : -1;
      double id_ref, is_ref;
      if (mode > 0) {
        id_ref = sign * (p.id + p.isub + p.igidl - p.ibd);
        is_ref = sign * (-p.id + p.igisl - p.ibs);
      } else {
        id_ref = sign * (-p.id + p.igidl - p.ibd);
        is_ref = sign * (p.id + p.isub + p.igisl - p.ibs);
      }
      const double ib_ref = sign * (p.ibd + p.ibs - p.isub - p.igidl - p.igisl);

      // Terminal charges from ngspice's intrinsic ones, with the overlap and junction charges
      const double qgate = p.qg + parts.qgdo + parts.qgso + parts.qgb;
      const double qbulk = p.qb - parts.qgb;
      double qdrn, qsrc;
      if (mode > 0) {
        qdrn = p.qd - parts.qgdo;
        qsrc = -(qgate + qbulk + qdrn);
      } else {
        qsrc = p.qd - parts.qgso;
        qdrn = -(qgate + qbulk + qsrc);
      }

      // Capacitances of the junction and overlap charges
      const double vbd = p.vbs - p.vds, vgd = p.vgs - p.vds;
      const double capbd = bsim4::detail::drain_junction_charge(dev, J1(vbd, 0)).v[0];
      const double capbs = bsim4::detail::source_junction_charge(dev, J1(p.vbs, 0)).v[0];
      const double cgdo = bsim4::detail::drain_overlap_charge(dev, J1(vgd, 0)).v[0];
      const double cgso = bsim4::detail::source_overlap_charge(dev, J1(p.vgs, 0)).v[0];

      const std::map<std::string, std::pair<double, double>> compared = {
          {"id", {r.id, id_ref}},
          {"is", {r.is, is_ref}},
          {"ib", {r.ib, ib_ref}},
          {"qg", {r.qg, sign * qgate}},
          {"qd", {r.qd, sign * (qdrn - parts.qbd)}},
          {"qs", {r.qs, sign * (qsrc - parts.qbs)}},
          {"qb", {r.qb, sign * (qbulk + parts.qbd + parts.qbs)}},
          {"qg_i", {parts.qgate, p.qg}},
          {"qd_i", {parts.qdrn, p.qd}},
          {"qs_i", {parts.qsrc, p.qs}},
          {"qb_i", {parts.qbulk, p.qb}},
          {"capbd", {capbd, p.capbd}},
          {"capbs", {capbs, p.capbs}},
          {"cgdo", {cgdo, p.cgdo}},
          {"cgso", {cgso, p.cgso}},
          {"cgbo", {dev.cgbo, p.cgbo}},
          {"vth", {r.vth, p.vth}},
          {"vdsat", {r.vdsat, p.vdsat}},
          {"vgsteff", {r.vgsteff, p.vgsteff}},
          {"vdseff", {r.vdseff, p.vdseff}},
          {"qinv", {parts.qinv, p.qinv}},
      };
      for (const auto& q : quantities) {
        const auto& [mine, ref] = compared.at(q.name);
        double error = test::relative_error(mine, ref, q.floor);
        worst[type][q.name].take(
            error, point_key(job.c.model, job.instance.l, p, fmt::format("C++ {:.10g} ngspice {:.10g}", mine, ref)));
        if (error > kTolerance) misses.emplace_back(point_key(job.c.model, job.instance.l, p, q.name), error);
      }

      // Source branch currents, within the deck's own Newton tolerances
      if (!job.c.inner_nodes) {
        const double branch[] = {-p.i_vd, -p.i_vs, -p.i_vb};
        const double mine[] = {r.id, r.is, r.ib};
        for (int k = 0; k < 3; ++k) {
          double allowed = kDeckReltol * std::abs(branch[k]) + kDeckAbstol;
          double ratio = std::abs(mine[k] - branch[k]) / allowed;
          worst[type][branch_quantities[k]].take(
              ratio, point_key(job.c.model, job.instance.l, p,
                               fmt::format("C++ {:.10g} ngspice {:.10g}", mine[k], branch[k])));
          if (ratio > 1.0) misses.emplace_back(point_key(job.c.model, job.instance.l, p, branch_quantities[k]), ratio);
        }
      }
    }
  }

  // Report
  std::printf("BSIM4 v4.5 against %s bsim4v5\n", spice::ngspice_version().c_str());
  for (const auto& [key, n] : counts) std::printf("  biases %-18s %d\n", key.c_str(), n);
  std::printf("  of them Vds = 0: %d, Vds < 0: %d, forward body bias: %d, Vgs < 0: %d\n", vds_zero, vds_negative,
              forward, accumulation);
  for (const auto& [type, table] : worst) {
    std::printf("  worst relative error, %s:\n", type.c_str());
    for (const auto& q : quantities) {
      const auto& w = table.at(q.name);
      std::printf("    %-9s %.3e  at %s\n", q.name, w.error, w.where.c_str());
    }
    for (const auto& name : branch_quantities) {
      auto it = table.find(name);
      if (it == table.end()) continue;
      std::printf("    %-9s %.3f of the deck's tolerance  at %s\n", name.c_str(), it->second.error,
                  it->second.where.c_str());
    }
  }
  for (const auto& [key, n] : counts) EXPECT_GE(n, 200) << key;
  EXPECT_EQ(counts.size(), 12u);
  EXPECT_GT(vds_zero, 0);
  EXPECT_GT(vds_negative, 0);
  EXPECT_GT(forward, 0);
  EXPECT_GT(accumulation, 0);

  // Misses against the list
  const std::string list_path = source_path("tests/cases/cards/bsim4_ngspice_misses.txt");
  auto judgement = test::judge_misses(misses, test::read_miss_list(list_path));
  std::printf("  misses: %zu measured, %zu listed and still missing\n", misses.size(), judgement.listed.size());
  for (const auto& [key, measured, listed] : judgement.listed) {
    std::printf("  listed miss: %s | measured %.3e (listed %.3e)\n", key.c_str(), measured, listed);
  }
  for (const auto& [key, error] : judgement.unlisted) ADD_FAILURE() << "miss not listed: " << key << " | " << error;
  for (const auto& key : judgement.no_longer_missing) ADD_FAILURE() << "listed miss no longer misses: " << key;
}

// The points form of the harness: a few operating points, compared the same way
TEST(Bsim4Ngspice, OperatingPointsAgree) {
  Kind kind;
  const std::string path = source_path("tests/cases/cards/hand_b.spice");
  auto values = test::read_card_model(path, "hand_b_p", kind);
  test::ReferenceDevice device;
  device.card_file = path;
  device.model = "hand_b_p";
  device.kind = kind;
  device.instance = test::cell_instance(kind, 0.15e-6, 0.0);
  const std::vector<test::ReferenceBias> biases = {
      {-1.8, -1.8, 0.0, 0.0}, {-0.05, -1.2, 0.0, 0.3}, {0.0, -0.9, 0.0, 0.0}, {0.1, -1.8, 0.0, -0.3}, {-1.8, 0.5, 0.0, 0.0}};
  std::printf("  ngspice bsim4_ngspice_points\n");
  auto points = test::run_reference_points(device, {60.0}, biases, "bsim4_ngspice_points");
  ASSERT_EQ(points.size(), biases.size());
  auto dev = bsim4::prepare(kind, values.data(), device.instance, 60.0);
  for (std::size_t k = 0; k < points.size(); ++k) {
    const auto& p = points[k];
    EXPECT_NEAR(p.vd, biases[k].vd, 1e-12);
    EXPECT_NEAR(p.vg, biases[k].vg, 1e-12);
    auto parts = bsim4::detail::evaluate_parts(dev, bsim4::Bias<double>{-p.vds, -p.vgs, 0.0, -p.vbs});
    EXPECT_LE(test::relative_error(parts.cd, p.id, 1e-15), kTolerance) << k;
    EXPECT_LE(test::relative_error(parts.cbd, p.ibd, 1e-15), kTolerance) << k;
    EXPECT_LE(test::relative_error(parts.igidl, p.igidl, 1e-15), kTolerance) << k;
    EXPECT_LE(test::relative_error(parts.qgate, p.qg, 1e-21), kTolerance) << k;
    EXPECT_LE(test::relative_error(parts.qdrn, p.qd, 1e-21), kTolerance) << k;
    EXPECT_LE(test::relative_error(parts.von, p.vth, 1e-12), kTolerance) << k;
    EXPECT_LE(test::relative_error(parts.vdsat, p.vdsat, 1e-12), kTolerance) << k;
    EXPECT_LE(test::relative_error(parts.qinv, p.qinv, 1e-21), kTolerance) << k;
  }
}

}  // namespace
