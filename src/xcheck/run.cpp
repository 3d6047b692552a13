#include "xcheck/run.h"

#include <cmath>
#include <limits>
#include <set>

#include <fmt/format.h>

#include "spice/pool.h"
#include "util/error.h"
#include "xcheck/tolerance.h"

namespace ebcml::xcheck {

namespace {

ProbeResult run_probe(spice::Engine& eng, const Plan& plan, const Probe& p) {
  const Bench& b = plan.benches.at(p.bench);
  ProbeResult r;
  switch (p.kind) {
    case Probe::Kind::arc: r.edge = measure_arc_edge(eng, b, p.related, p.output, p.state, p.rise, p.pt); break;
    case Probe::Kind::clock_to_q: r.edge = measure_clock_to_q(eng, b, p.output, p.rise ? 1 : 0, p.pt); break;
    case Probe::Kind::constraint: r.constraint = measure_constraint(eng, b, p.setup, p.rise, p.pt.tin_s, p.t_data_s); break;
    case Probe::Kind::pulse_width: r.value = measure_min_pulse_width(eng, b, p.rise, p.pt.tin_s); break;
    case Probe::Kind::pin_cap: r.value = measure_pin_cap(eng, b, p.pin, p.rise, p.pt); break;
    case Probe::Kind::op: r.op = measure_op(eng, b, p.state); break;
  }
  return r;
}

}  // namespace

Results run_probes(spice::Engine& eng, const Plan& plan, int jobs) {
  std::vector<ProbeResult> out(plan.probes.size());
  std::vector<std::function<void()>> work;
  for (size_t i = 0; i < plan.probes.size(); ++i)
    work.push_back([&, i] {
      try {
        out[i] = run_probe(eng, plan, plan.probes[i]);
      } catch (const Error& e) {
        out[i].error = e.what();
        throw;
      }
    });
  spice::run_pool(work, jobs, "xcheck");
  Results r;
  for (size_t i = 0; i < plan.probes.size(); ++i) r[plan.probes[i].key()] = out[i];
  return r;
}

Outcome evaluate(const Plan& plan, const Results& results, const std::string& lib) {
  Outcome o;
  o.lib = lib;
  std::set<std::string> cells, types;
  for (auto& e : plan.entries) {
    Checked c;
    c.entry = &e;
    cells.insert(e.cell);
    types.insert(e.type);
    for (auto& k : e.probes)
      if (auto it = results.find(k); it == results.end() || !it->second.error.empty())
        c.error = it == results.end() ? "not run" : it->second.error;
    const auto& t = tolerance(e.type);
    if (c.error.empty()) {
      c.check = e.check(results);
      c.beside = e.beside ? e.beside(results) : std::numeric_limits<double>::quiet_NaN();
      c.err = e.library - c.check;
      c.err_pct = c.check != 0 ? 100.0 * c.err / std::abs(c.check) : std::numeric_limits<double>::quiet_NaN();
      c.rel_governs = t.rel > 0 && t.rel * std::abs(c.check) >= t.abs;
      c.mismatch = mismatch(t, e.library, c.check);
      if (std::isfinite(c.err_pct) && c.rel_governs) o.worst_pct = std::max(o.worst_pct, std::abs(c.err_pct));
      if (t.unit == "ps" && t.abs > 0 && !c.rel_governs && std::isfinite(c.err))
        o.worst_ps = std::max(o.worst_ps, std::abs(c.err) * 1e12);
    } else {
      c.mismatch = true;
    }
    o.mismatches += c.mismatch ? 1 : 0;
    o.rows.push_back(c);
  }
  cells.erase("(library)");
  o.cells = static_cast<int>(cells.size());
  o.types = static_cast<int>(types.size());
  return o;
}

std::string Outcome::result_line() const {
  return fmt::format("RESULT xcheck cells={} entries={} types={} worst_pct={:.3g} worst_ps={:.3g} mismatches={}", cells,
                     rows.size(), types, worst_pct, worst_ps, mismatches);
}

}  // namespace ebcml::xcheck
