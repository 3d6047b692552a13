#include "design/design_flow.h"

#include <functional>

#include <fmt/format.h>

#include "defaults.h"
#include "design/design_library.h"
#include "design/levels.h"
#include "design/output_period.h"
#include "design/rtl_sim.h"
#include "design/stimulus.h"
#include "design/synth.h"
#include "spice/pool.h"
#include "util/error.h"

namespace ebcml::design {

FlowResult run_design_flow(spice::Engine& eng, const cells::Catalog& cat, const FlowOptions& o) {
  if (o.corners.empty()) throw Error(3001, "design: no corner");
  FlowResult f;
  const std::string top = o.top.empty() ? first_module(o.rtl) : o.top;
  const std::string work = o.work_dir + "/" + top;
  auto& in = f.input;
  in.rtl = o.rtl;
  if (!o.netlist.empty()) {  // as it is: checked before anything is characterised, timed or simulated
    in.netlist = read_netlist(o.netlist, top, work + "/synth").netlist;
    check_levels(in.netlist, cat, o.design.clock);
  }
  for (auto& c : o.corners)
    f.libs.push_back(design_library(eng, c, cat, o.lib_dir, work + "/lib", o.jobs));
  if (o.netlist.empty()) {
    auto s = synthesize(o.rtl, top, f.libs.front(), work + "/synth");
    in.netlist = std::move(s.netlist);
    in.mapped_v = s.mapped_v;
    in.shifters = insert_level_shifters(in.netlist, cat, o.design.clock);
  }
  if (!in.netlist.port_of_net(o.design.clock))
    throw Error(3002, fmt::format("{}: no clock port {} (--clock)", in.netlist.source, o.design.clock));
  in.stim = make_stimulus(in.netlist, o.design.clock, o.cycles);
  if (in.stim.inputs.empty()) {
    // No data input: how many cycles the outputs' whole sequence takes (output_period.h), for the report.
    auto probe = make_stimulus(in.netlist, o.design.clock, defaults::kMaxDesignCycles);
    in.sequence_cycles = cycles_to_repeat(simulate_rtl(o.rtl, in.netlist, o.design.clock, probe, work + "/rtl_period").values);
  }
  in.expected = simulate_rtl(o.rtl, in.netlist, o.design.clock, in.stim, work + "/rtl");

  f.runs.resize(o.corners.size());
  std::vector<std::function<void()>> jobs;
  for (size_t i = 0; i < o.corners.size(); ++i)
    jobs.push_back([&, i] {
      auto& c = o.corners[i];
      DesignOptions d = o.design;
      try {
        f.runs[i] = run_design(eng, c, cat, in, f.libs[i], d, work + "/" + c.name);
      } catch (const Error& e) {
        f.runs[i].top = top;
        f.runs[i].corner = c.name;
        f.runs[i].error = e.what();
        throw;
      }
    });
  spice::run_pool(jobs, std::max(1, std::min<int>(o.jobs, static_cast<int>(jobs.size()))), "design " + top);
  return f;
}

}  // namespace ebcml::design
