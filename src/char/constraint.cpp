#include "char/constraint.h"

#include <algorithm>
#include <cmath>
#include <map>

#include <fmt/format.h>

#include "char/seq_layout.h"
#include "char/sweep_retry.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

namespace {

const cells::PinSpec* first_output(const cells::CellSpec& c) {
  for (auto& p : c.pins)
    if (!p.input) return &p;
  throw Error(2211, fmt::format("{}: cell {} has no output", c.netlist, c.name));
}

const char* check_name(Check c) { return c == Check::Setup ? "setup" : "hold"; }

}  // namespace

std::string timing_type_of(const cells::CellSpec& c, Check check) {
  // A flip-flop is checked against its rising capture edge; a latch transparent at 1 against its
  // falling (closing) edge.
  const bool latch = clock_polarity(c).l0;
  return fmt::format("{}_{}", check_name(check), latch ? "falling" : "rising");
}

std::vector<ConstraintJob> constraint_jobs(const CharOptions& o) {
  std::vector<ConstraintJob> jobs;
  for (Check ch : {Check::Setup, Check::Hold})
    for (bool rise : {true, false})
      for (size_t j = 0; j < o.constraint_data_s.size(); ++j) jobs.push_back({ch, rise, j});
  return jobs;
}

spice::SweepSpec constraint_spec(const cells::CellSpec& c, const ConstraintJob& job, const CharOptions& o,
                                 const std::string& body_path) {
  const bool latch = clock_polarity(c).l0;
  const std::string kind =
      fmt::format("{} of data {}", timing_type_of(c, job.check), job.data_rise ? "rising" : "falling");
  deck::Vars v = seq_deck_vars(c, o, kind);
  // Data levels da (stored by the first edge), db (held up to the edge under test), dc (after it).
  // Setup: the output goes from the old data to the new one, which arrives before the edge.
  // Hold: the edge stores db (the opposite of the old state), and dc arrives after the edge.
  const bool r = job.data_rise;
  const bool da = job.check == Check::Setup ? !r : r;
  const bool db = !r;
  const bool dc = r;
  v["da"] = da ? "1" : "0";
  v["db"] = db ? "1" : "0";
  v["dc"] = dc ? "1" : "0";
  // A latch passes data while transparent: its output follows the data edge, and the pushout is
  // counted from the data edge (book's latch: the output is the data through a transparent stage).
  v["data_trigger"] = latch ? "1" : "0";
  v["res_ps"] = format_double(o.resolution_s * 1e12);
  v["pushout"] = format_double(o.pushout);
  const cells::PinSpec* q = first_output(c);
  v["q_p"] = q->node_p;
  v["q_n"] = q->differential ? q->node_n : "ebc_ref_" + q->name;

  const std::string tpl = deck::decks_dir() + "/constraint.sp";
  spice::SweepSpec spec;
  spec.name = fmt::format("constraint_{}_{}_{}_{}_{}", c.name, check_name(job.check), r ? "rise" : "fall",
                          c.data_pin, job.data_index);
  spec.base_deck = deck::render_file(tpl, v);
  spec.body = deck::render_file(body_path, v);
  spec.outputs = {"ebc_pf_lo", "ebc_pf_hi", "ebc_po_lo", "ebc_po_hi", "ebc_ref_s",
                  "ebc_qold_v", "ebc_qnew_v", "ebc_ntran"};
  if (latch && job.check == Check::Hold) spec.outputs.insert(spec.outputs.end(), {"ebc_qhold_v", "ebc_uref_v"});
  else spec.outputs.push_back("ebc_u_fail");
  const double tdat = o.constraint_data_s.at(job.data_index);
  std::map<std::string, spice::SweepColumn> cols;
  const std::vector<std::string> alter = {"tck", "tdat", "cl", "tc0", "tr0", "trf", "tmid", "tc1", "tend", "tstep"};
  const std::vector<std::string> plain = {"pass_ps", "fail_ps", "tbefore"};
  for (double tck : o.constraint_clock_s) {
    SeqLayout l = seq_layout(tck, tdat, o.constraint_load_f, false, o);
    const double pass = (job.check == Check::Setup ? -l.span : l.span);
    double tbefore = l.tc1 - tck / 0.6 / 2;
    if (latch) tbefore = std::min(tbefore, l.tc1 + pass - tdat / 0.6 / 2);
    std::map<std::string, double> x = {{"tck", tck}, {"tdat", tdat}, {"cl", o.constraint_load_f}, {"tc0", l.tc0},
                                       {"tr0", l.tr0}, {"trf", l.trf}, {"tmid", l.tmid}, {"tc1", l.tc1},
                                       {"tend", l.tend},
                                       {"tstep", std::clamp(std::min(tck, tdat) * o.constraint_step_fraction,
                                                            o.min_step_s, o.constraint_max_step_s)},
                                       {"pass_ps", pass * 1e12},
                                       {"fail_ps", -pass * 1e12}, {"tbefore", tbefore - 1e-12}};
    for (auto& [k, val] : x) cols[k].values.push_back(val);
  }
  for (auto& n : alter) spec.columns.push_back({n, true, cols[n].values});
  for (auto& n : plain) spec.columns.push_back({n, false, cols[n].values});
  return spec;
}

std::string constraint_body(const cells::CellSpec& c, const ConstraintJob& job) {
  const bool latch_hold = clock_polarity(c).l0 && job.check == Check::Hold;
  return deck::decks_dir() + (latch_hold ? "/constraint_latch_hold.control" : "/constraint.control");
}

ConstraintColumn measure_constraint(spice::Engine& eng, const cells::CellSpec& c, const ConstraintJob& job,
                                    const CharOptions& o) {
  auto spec = constraint_spec(c, job, o, constraint_body(c, job));
  const bool latch_hold = clock_polarity(c).l0 && job.check == Check::Hold;
  const std::string tpl = deck::decks_dir() + "/constraint.sp";
  const bool r = job.data_rise;
  const bool db = !r, dc = r;  // as in constraint_spec
  const cells::PinSpec* q = first_output(c);
  std::vector<double> fail_ps;
  for (auto& col : spec.columns)
    if (col.name == "fail_ps") fail_ps = col.values;
  auto res = sweep_with_step_retry(eng, spec);

  ConstraintColumn col;
  col.job = job;
  const double nominal = (c.out_levels.high_v - c.out_levels.low_v) * (q->differential ? 2.0 : 1.0);
  const bool stored = job.check == Check::Setup ? dc : db;
  const bool expect_rise = stored == output_follows_state(c, q->name);
  const double sign = job.check == Check::Setup ? -1.0 : 1.0;  // setup = clock - data; hold = data - clock
  for (size_t k = 0; k < res.points.size(); ++k) {
    const auto& p = res.points[k];
    const std::string where = fmt::format("{} [{}]: point {} ({})", tpl, spec.name, k, spice::point_label(spec, k));
    if (!p.ok) throw Error::passed(p.error);
    double qo = spice::point_value(p, "ebc_qold_v", where), qn = spice::point_value(p, "ebc_qnew_v", where);
    if (latch_hold) {
      // A latch holds db through its closing edge (no output transition): the far passing run must
      // end where it started, the far failing run at the opposite level (dc while transparent).
      const double qh = spice::point_value(p, "ebc_qhold_v", where);
      const bool flip_rises = dc == output_follows_state(c, q->name);
      if (std::abs(qh - qo) > 0.1 * nominal)
        throw Error(2212, fmt::format("{}: reference run: output {} moved {} -> {} V through the closing edge with the data "
                                "{} ps after it: the bracket holds no boundary",
                                where, q->name, format_double(qo), format_double(qh), format_double(-fail_ps[k])));
      // The closing edge alone (data far away) must not push the held output half way over: then
      // there is no hold to bound.
      if (spice::point_value(p, "ebc_uref_v", where) >= 0.5)
        throw Error(2213, fmt::format("{}: with the data {} ps after the closing edge, output {} still moves {} of the way "
                                "to the flipped level",
                                where, format_double(-fail_ps[k]), q->name, format_double(spice::point_value(p, "ebc_uref_v", where))));
      if (std::abs(qn - qh) < 0.3 * nominal || (qn > qh) != flip_rises)
        throw Error(2214, fmt::format("{}: the far failing offset {} ps left output {} at {} V (held {} V): expected a full "
                                "{}; the bracket holds no boundary",
                                where, format_double(fail_ps[k]), q->name, format_double(qn), format_double(qh),
                                flip_rises ? "rise" : "fall"));
    } else if (std::abs(qn - qo) < 0.3 * nominal || (qn > qo) != expect_rise)
      throw Error(2215, fmt::format("{}: reference run: output {} went {} -> {} V, expected a full {}", where, q->name,
                              format_double(qo), format_double(qn), expect_rise ? "rise" : "fall"));
    if (!latch_hold && spice::point_value(p, "ebc_u_fail", where) >= 0.9)
      throw Error(2216, fmt::format("{}: the far failing offset {} ps still passes: the bracket holds no boundary", where,
                              format_double(fail_ps[k])));
    double pf_lo = spice::point_value(p, "ebc_pf_lo", where), pf_hi = spice::point_value(p, "ebc_pf_hi", where);
    double po_lo = spice::point_value(p, "ebc_po_lo", where), po_hi = spice::point_value(p, "ebc_po_hi", where);
    col.passfail.push_back(sign * pf_hi * 1e-12);
    col.pushout.push_back(sign * po_hi * 1e-12);
    col.passfail_width.push_back(std::abs(pf_hi - pf_lo) * 1e-12);
    col.pushout_width.push_back(std::abs(po_hi - po_lo) * 1e-12);
    col.ref_c2q.push_back(spice::point_value(p, "ebc_ref_s", where));
    col.transients += static_cast<int>(std::lround(spice::point_value(p, "ebc_ntran", where)));
  }
  return col;
}

std::vector<ConstraintTable> assemble_constraints(const cells::CellSpec& c, const std::vector<ConstraintColumn>& cols,
                                                  const CharOptions& o) {
  std::vector<ConstraintTable> out;
  if (cols.empty()) return out;
  for (Check ch : {Check::Setup, Check::Hold})
    for (bool rise : {true, false}) {
      ConstraintTable t;
      t.pin = c.data_pin;
      t.related_pin = c.clock_pin;
      t.timing_type = timing_type_of(c, ch);
      t.data_rise = rise;
      liberty::Table e;
      e.index_1 = o.constraint_clock_s;
      e.index_2 = o.constraint_data_s;
      e.values.assign(e.index_1.size(), std::vector<double>(e.index_2.size(), 0.0));
      t.pushout = t.passfail = t.pushout_width = t.passfail_width = t.ref_clock_to_q = e;
      bool any = false;
      for (auto& col : cols) {
        if (col.job.check != ch || col.job.data_rise != rise) continue;
        any = true;
        size_t j = col.job.data_index;
        for (size_t i = 0; i < e.index_1.size(); ++i) {
          t.pushout.values[i][j] = col.pushout[i];
          t.passfail.values[i][j] = col.passfail[i];
          t.pushout_width.values[i][j] = col.pushout_width[i];
          t.passfail_width.values[i][j] = col.passfail_width[i];
          t.ref_clock_to_q.values[i][j] = col.ref_c2q[i];
        }
        t.transients += col.transients;
      }
      if (any) out.push_back(t);
    }
  return out;
}

}  // namespace ebcml::chr
