#include "divider/handoff.h"

#include <algorithm>
#include <cmath>
#include <functional>

#include <fmt/format.h>

#include "spice/pool.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::divider {

namespace {

// Time layout (s): ck rises at kT1 (B takes A's old value), A's D turns at kTd, A opens at
// kTopen - w; the reference w lets A settle for ~7 output time constants (R_D C ~ 150 ps).
constexpr double kT1 = 50e-12, kTd = 350e-12, kWref = 1.0e-9, kWfail = 20e-12;
constexpr double kTopen = kTd + 100e-12 + kWref;
constexpr double kTafter = 1.0e-9;  // B's output settles after topen

}  // namespace

std::vector<HandoffSetup> measure_handoff(spice::Engine& eng, const DividerNetlist& d, const DividerSetup& s,
                                          int jobs) {
  deck::Vars v = setup_vars(s);
  v["t1"] = format_double(kT1);
  v["td"] = format_double(kTd);
  v["topen"] = format_double(kTopen);
  v["w_ref"] = format_double(kWref);
  v["w_ref_ps"] = format_double(kWref * 1e12);
  v["w_fail_ps"] = format_double(kWfail * 1e12);
  v["t_a_open_ref"] = format_double(kTopen - kWref);
  v["pushout"] = format_double(s.pushout);
  v["res_ps"] = format_double(s.resolution_s * 1e12);
  const std::string tpl = deck::decks_dir() + "/latch_handoff.sp";
  const std::string base = deck::render_file(tpl, v);
  const std::string body = deck::render_file(deck::decks_dir() + "/latch_handoff.control", v);

  // One sweep per data direction; a point per receiving latch.
  std::vector<HandoffSetup> out(d.latches.size());
  std::vector<spice::SweepResult> res(2);
  std::vector<spice::SweepSpec> specs(2);
  for (int dir = 0; dir < 2; ++dir) {
    auto& sp = specs[dir];
    sp.name = fmt::format("latch_handoff_{}_{}_{}", s.cell->name, s.corner.name, dir ? "rise" : "fall");
    sp.base_deck = base;
    sp.body = body;
    sp.outputs = {"ebc_setup_s", "ebc_c2q_hi_s", "ebc_ref_s", "ebc_c2qa_s", "ebc_whi_ps", "ebc_wlo_ps", "ebc_u_fail",
                  "ebc_fail_passes", "ebc_ntran"};
    spice::SweepColumn cdir{"dir"}, cwa{"cwa"}, rwa{"rwa"}, cwb{"cwb"}, rwb{"rwb"}, tstep{"tstep", false},
        tend{"tend", false};
    for (auto& b : d.latches) {
      // A drives B's D (through a swap or not: both directions are measured), B drives C.
      std::string a_net = b.d_net;
      for (auto& [sw, of] : d.swaps)
        if (sw == a_net) a_net = of;
      const Wire& wa = d.wire(a_net);
      const Wire& wb = d.wire(b.q_net);
      cdir.values.push_back(dir);
      cwa.values.push_back(wa.cap_f);
      rwa.values.push_back(std::max(wa.res_ohm, 1e-3));
      cwb.values.push_back(wb.cap_f);
      rwb.values.push_back(std::max(wb.res_ohm, 1e-3));
      tstep.values.push_back(s.max_step_s);
      tend.values.push_back(kTopen + kTafter);
    }
    sp.columns = {cdir, cwa, rwa, cwb, rwb, tstep, tend};
  }
  std::vector<std::function<void()>> work;
  for (int dir = 0; dir < 2; ++dir) work.push_back([&, dir] { res[dir] = eng.sweep(specs[dir]); });
  auto rep = spice::run_pool(work, std::min(jobs, 2), "latch hand-off " + s.corner.name);
  if (!rep.errors.empty()) throw Error::passed(rep.errors.front());

  for (size_t k = 0; k < d.latches.size(); ++k) {
    auto& h = out[k];
    h.inst = d.latches[k].inst;
    for (int dir = 0; dir < 2; ++dir) {
      const auto& p = res[dir].points[k];
      const std::string where =
          fmt::format("{} [{}]: point {} ({})", tpl, specs[dir].name, k, spice::point_label(specs[dir], k));
      if (!p.ok) throw Error::passed(p.error);
      if (spice::point_value(p, "ebc_fail_passes", where) > 0.5)
        throw Error(3210, fmt::format("{}: the failing end w = {} ps still passes: the bracket holds no boundary", where,
                                format_double(kWfail * 1e12)));
      const double margin = spice::point_value(p, "ebc_setup_s", where), c2q = spice::point_value(p, "ebc_c2q_hi_s", where);
      const double ref = spice::point_value(p, "ebc_ref_s", where);
      const double setup = margin + (c2q - ref);
      (dir ? h.setup_rise_s : h.setup_fall_s) = setup;
      if (dir == 0 || setup > h.setup_s) {
        h.setup_s = setup;
        h.margin_s = margin;
        h.c2q_boundary_s = c2q;
      }
      h.c2q_ref_s = std::max(h.c2q_ref_s, ref);
      h.driver_c2q_s = std::max(h.driver_c2q_s, spice::point_value(p, "ebc_c2qa_s", where));
      h.width_s = std::max(h.width_s, (spice::point_value(p, "ebc_whi_ps", where) - spice::point_value(p, "ebc_wlo_ps", where)) * 1e-12);
      h.transients += static_cast<int>(std::lround(spice::point_value(p, "ebc_ntran", where)));
    }
  }
  return out;
}

}  // namespace ebcml::divider
