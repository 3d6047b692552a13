#include "divider/sta_divider.h"

#include <filesystem>
#include <regex>

#include <fmt/format.h>

#include "deck/render.h"
#include "sta/report_path.h"
#include "sta/spef_annotation.h"
#include "sta/tool_run.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::divider {

StaPower parse_power(const std::string& out, const std::string& where) {
  static const std::regex re(
      R"(EBC_POWER internal=([-+0-9.eE]+) switching=([-+0-9.eE]+) leakage=([-+0-9.eE]+) total=([-+0-9.eE]+))");
  std::smatch m;
  if (!std::regex_search(out, m, re)) throw Error(3216, fmt::format("{}: no EBC_POWER line (report_power)", where));
  return {std::stod(m[1]), std::stod(m[2]), std::stod(m[3]), std::stod(m[4])};
}

double parse_tmin(const std::string& out, const std::string& model, const std::string& where) {
  const std::regex re("^EBC_TMIN model=" + model + R"( ps=([-+0-9.eE]+)\s*$)");
  for (auto& l : split_lines(out)) {
    std::smatch m;
    if (std::regex_match(l, m, re)) return std::stod(m[1]) * 1e-12;
  }
  throw Error(3217, fmt::format("{}: no EBC_TMIN line for model {}", where, model));
}

StaPath parse_path(const std::string& report, const std::string& where) {
  const auto rp = sta::parse_report_path(report, where);
  StaPath p;
  p.arrival_s = rp.arrival_s;
  auto inst_pin = [&](const std::string& full, const std::string& pin) {
    auto slash = full.rfind('/');
    if (slash == std::string::npos || full.substr(slash + 1) != pin)
      throw Error(3218, fmt::format("{}: the worst path {} at {}, expected a latch {} pin", where,
                              pin == "CK" ? "starts" : "ends", full, pin));
    return full.substr(0, slash);
  };
  const auto& first = rp.pins.front();
  const auto& last = rp.pins.back();
  p.ends.start_inst = inst_pin(first.pin, "CK");
  p.ends.ck_rise = first.rise;
  p.ends.end_inst = inst_pin(last.pin, "D");
  p.ends.d_rise = last.rise;
  p.launch_s = first.time_s;
  return p;
}

StaResult run_sta_divider(const DividerNetlist& d, const std::vector<std::string>& libs,
                          const std::vector<HandoffSetup>& handoff, const sta::TimingSpec& spec, double tpath_s,
                          const std::string& work_dir) {
  std::filesystem::create_directories(work_dir);
  StaResult r;
  r.work_dir = work_dir;
  const std::string v = work_dir + "/" + d.module + ".v", spef = work_dir + "/" + d.module + ".spef";
  write_file_atomic(v, verilog(d));
  write_file_atomic(spef, sta::write_spef(divider::spef(d)));
  std::string lib_list, hand, margin;
  for (auto& l : libs) lib_list += (lib_list.empty() ? "" : " ") + l;
  for (auto& h : handoff) {
    hand += fmt::format("{}{} {:.4f}", hand.empty() ? "" : " ", h.inst, h.setup_s * 1e12);
    margin += fmt::format("{}{} {:.4f}", margin.empty() ? "" : " ", h.inst, h.margin_s * 1e12);
  }
  const std::string script = deck::project_dir() + "/tcl/divider.tcl";
  r.sdc = work_dir + "/" + d.module + ".sdc";
  auto env = spec.tcl_env(spec.divider);
  env.insert({{"EBCML_LIBS", lib_list},
              {"EBCML_NETLIST", v},
              {"EBCML_SPEF", spef},
              {"EBCML_HANDOFF", hand},
              {"EBCML_HANDOFF_MARGIN", margin},
              {"EBCML_SDC_OUT", r.sdc},
              {"EBCML_TPATH_PS", fmt::format("{:.4f}", tpath_s * 1e12)}});
  auto run = sta::run_sta(script, env);
  const std::string log = work_dir + "/sta.log";
  write_file_atomic(log, run.output);
  r.log = run.output;
  if (!run.ok()) throw Error(3219, fmt::format("{}: {} (log {})", script, run.first_problem(), log));
  sta::require_spef_annotated(run.output, log, spef);
  r.tmin_borrow_s = parse_tmin(run.output, "opensta_borrow", log);
  r.tmin_borrow_pw_s = parse_tmin(run.output, "opensta_borrow_pw", log);
  r.tmin_handoff_s = parse_tmin(run.output, "handoff", log);
  r.tmin_margin_s = parse_tmin(run.output, "handoff_margin", log);
  static const std::regex tp_re(R"(EBC_TPATH ps=([-+0-9.eE]+))");
  std::smatch m;
  if (!std::regex_search(run.output, m, tp_re)) throw Error(3222, fmt::format("{}: no EBC_TPATH line", log));
  r.tpath_s = std::stod(m[1]) * 1e-12;
  auto pos = run.output.find("EBC_TPATH");
  r.path = parse_path(run.output.substr(pos), log);
  r.path.report = run.output.substr(run.output.find('\n', pos) + 1);
  r.power = parse_power(run.output, log);
  return r;
}

}  // namespace ebcml::divider
