// BSIM4 v4.5 parameter table
#pragma once

#include <string_view>
#include <vector>

#include "model/device.hpp"

namespace luprox::bsim4 {

using model::Kind;

struct Bound {
  double low = 0.0, high = 0.0;
};

// One model parameter as ngspice's bsim4v5 device reads it from a card
struct ParameterInfo {
  const char* name;   // card name, lower case
  const char* unit;   // SI unit, "-" for none
  double nmos_default, pmos_default;  // NaN where bsim4v5 derives the value from others when not given
  Bound nmos_bound, pmos_bound;       // physical bounds; a card value outside them is refused
  const char* group;  // the fit's group ("threshold", "mobility", ...) where it can free it, "" otherwise
};

// Every parameter the model reads, in the order of the value vectors
const std::vector<ParameterInfo>& parameter_table();
int parameter_count();

// Index in the table, or -1 for a name the model does not read
int find_parameter(std::string_view name);

// Index in the table; throws naming `where` for an unknown name
int parameter_index(std::string_view name, std::string_view where = "");

// Defaults of one type; NaN marks "not given"
std::vector<double> default_values(Kind kind);

double default_value(const ParameterInfo& info, Kind kind);
const Bound& bound(const ParameterInfo& info, Kind kind);

// --- Additions to the lead's API -------------------------------------------

// The table's order as named indices, so that the model reads values[P::vth0].
// parameter_table() lists the same names in the same order (checked when the table is built).
#define LUPROX_BSIM4_PARAMETER_NAMES(X)                                                                     \
  /* process and geometry */                                                                                \
  X(tnom) X(toxe) X(toxp) X(toxm) X(dtox) X(epsrox) X(xj) X(ndep) X(nsub) X(nsd) X(ngate) X(phin)            \
  X(gamma1) X(gamma2) X(vbx) X(vbm) X(xt) X(binunit)                                                        \
  X(lint) X(ll) X(lln) X(lw) X(lwn) X(lwl) X(llc) X(lwc) X(lwlc)                                             \
  X(wint) X(wl) X(wln) X(ww) X(wwn) X(wwl) X(wlc) X(wwc) X(wwlc) X(xl) X(xw) X(dlc) X(dwc) X(dwj)            \
  /* threshold and body effect */                                                                           \
  X(vth0) X(vfb) X(k1) X(k2) X(k3) X(k3b) X(w0) X(lpe0) X(lpeb) X(dvt0) X(dvt1) X(dvt2) X(dvt0w) X(dvt1w)   \
  X(dvt2w) X(dvtp0) X(dvtp1) X(dsub) X(drout) X(eta0) X(etab)                                               \
  /* subthreshold */                                                                                        \
  X(voff) X(voffl) X(nfactor) X(cdsc) X(cdscb) X(cdscd) X(cit) X(minv) X(tvoff)                             \
  /* mobility */                                                                                            \
  X(u0) X(ua) X(ub) X(uc) X(ud) X(up) X(lp) X(eu)                                                           \
  /* saturation, bulk charge, output resistance */                                                          \
  X(vsat) X(a0) X(ags) X(a1) X(a2) X(b0) X(b1) X(keta) X(dwg) X(dwb) X(delta) X(pclm) X(pdiblc1) X(pdiblc2) \
  X(pdiblcb) X(fprout) X(pdits) X(pditsd) X(pditsl) X(pscbe1) X(pscbe2) X(pvag) X(lambda) X(vtl) X(lc) X(xn) \
  /* series resistance */                                                                                   \
  X(rdsw) X(rdswmin) X(prwg) X(prwb) X(wr) X(rsh)                                                           \
  /* substrate current and GIDL/GISL (bsim4v5 has one set for both sides) */                                \
  X(alpha0) X(alpha1) X(beta0) X(agidl) X(bgidl) X(cgidl) X(egidl)                                          \
  /* temperature */                                                                                         \
  X(kt1) X(kt1l) X(kt2) X(ute) X(ua1) X(ub1) X(uc1) X(ud1) X(at) X(prt)                                     \
  /* charge and overlap */                                                                                  \
  X(cgso) X(cgdo) X(cgbo) X(cgsl) X(cgdl) X(ckappas) X(ckappad) X(cf) X(clc) X(cle) X(xpart) X(voffcv)      \
  X(noff) X(acde) X(moin)                                                                                   \
  /* source junction */                                                                                     \
  X(cjs) X(mjs) X(pbs) X(cjsws) X(mjsws) X(pbsws) X(cjswgs) X(mjswgs) X(pbswgs) X(jss) X(jsws) X(jswgs)     \
  X(njs) X(xtis) X(ijthsfwd) X(ijthsrev) X(xjbvs) X(bvs)                                                    \
  /* drain junction, each defaulting to its source twin */                                                  \
  X(cjd) X(mjd) X(pbd) X(cjswd) X(mjswd) X(pbswd) X(cjswgd) X(mjswgd) X(pbswgd) X(jsd) X(jswd) X(jswgd)     \
  X(njd) X(xtid) X(ijthdfwd) X(ijthdrev) X(xjbvd) X(bvd)                                                    \
  /* junction temperature */                                                                                \
  X(tpb) X(tcj) X(tpbsw) X(tcjsw) X(tpbswg) X(tcjswg)                                                       \
  /* trap-assisted tunnelling leakage */                                                                    \
  X(jtss) X(jtsd) X(jtssws) X(jtsswd) X(jtsswgs) X(jtsswgd) X(njts) X(njtssw) X(njtsswg) X(xtss) X(xtsd)    \
  X(xtssws) X(xtsswd) X(xtsswgs) X(xtsswgd) X(tnjts) X(tnjtssw) X(tnjtsswg) X(vtss) X(vtsd) X(vtssws)       \
  X(vtsswd) X(vtsswgs) X(vtsswgd)

namespace P {
#define LUPROX_BSIM4_ENUM_ENTRY(name) name,
enum Index : int { LUPROX_BSIM4_PARAMETER_NAMES(LUPROX_BSIM4_ENUM_ENTRY) count };
#undef LUPROX_BSIM4_ENUM_ENTRY
}  // namespace P

// Indices of the parameters the fit frees for a type, in table order: the kit's structure as
// scripts/kit_structure.py measures it (config/free_parameters.toml)
const std::vector<int>& free_parameters(Kind kind);
bool is_free(int parameter, Kind kind);

// Model selectors that luprox fixes; a card must give these values or leave them out.
// level 54 and version 4.5 are required as well; binunit is in the table.
struct Selector {
  const char* name;
  int value;
};
const std::vector<Selector>& fixed_selectors();

}  // namespace luprox::bsim4
