#include "design/sta_design.h"

#include <filesystem>
#include <regex>

#include <fmt/format.h>

#include "deck/render.h"
#include "sta/spef_annotation.h"
#include "sta/tool_run.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::design {

namespace {

std::string section(const std::string& out, const std::string& mark, const std::string& next, const std::string& where) {
  auto a = out.find(mark + "\n");
  if (a == std::string::npos) throw Error(3028, fmt::format("{}: no {} section", where, mark));
  a += mark.size() + 1;
  auto b = next.empty() ? std::string::npos : out.find(next + "\n", a);
  return out.substr(a, b == std::string::npos ? std::string::npos : b - a);
}

double ps_value(const std::string& out, const std::regex& re, const std::string& what, const std::string& where) {
  std::smatch m;
  if (!std::regex_search(out, m, re)) throw Error(3029, fmt::format("{}: no {} line", where, what));
  return std::stod(m[1]) * 1e-12;
}

}  // namespace

StaPathReport parse_path_report(const std::string& text, double din_s, const std::string& where) {
  StaPathReport r;
  r.text = text;
  r.path = sta::parse_report_path(text, where);
  // A path from an input port starts "input external delay" after the clock edge at the source.
  r.launch_s = r.start().cell == "in" ? r.start().time_s - din_s : r.start().time_s;
  static const std::regex slack_re(R"(([-0-9.]+)\s+slack \((MET|VIOLATED)\))");
  r.slack_s = ps_value(text, slack_re, "slack", where);
  return r;
}

void parse_power(const std::string& text, StaDesign& r, const std::string& where) {
  static const std::regex re(R"(^Total\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+))");
  for (auto& l : split_lines(text)) {
    std::smatch m;
    if (!std::regex_search(l, m, re)) continue;
    r.internal_w = std::stod(m[1]);
    r.switching_w = std::stod(m[2]);
    r.leakage_w = std::stod(m[3]);
    r.power_w = std::stod(m[4]);
    return;
  }
  throw Error(3030, fmt::format("{}: no Total line in report_power", where));
}

namespace {

// What both design scripts read: the spec's SDC, the libraries, netlist, SPEF, clock, the report
// period and where OpenSTA writes the SDC it applied.
std::map<std::string, std::string> design_env(const StaInputs& in, const std::string& sdc_out) {
  std::string libs;
  for (auto& l : in.libs) libs += (libs.empty() ? "" : " ") + l;
  auto env = in.spec->tcl_env(in.spec->design);
  env.insert({{"EBCML_LIBS", libs},
              {"EBCML_NETLIST", in.verilog},
              {"EBCML_TOP", in.top},
              {"EBCML_SPEF", in.spef},
              {"EBCML_CLOCK", in.clock},
              {"EBCML_SDC_OUT", sdc_out},
              {"EBCML_TREPORT_PS", fmt::format("{:.4f}", in.treport_s * 1e12)}});
  return env;
}

}  // namespace

StaDesign run_sta_design(const StaInputs& in, const std::string& work_dir) {
  std::filesystem::create_directories(work_dir);
  const std::string script = deck::project_dir() + "/tcl/design.tcl";
  StaDesign r;
  r.sdc = work_dir + "/" + in.top + ".sdc";
  auto env = design_env(in, r.sdc);
  auto run = sta::run_sta(script, env);
  r.log = work_dir + "/sta.log";
  write_file_atomic(r.log, run.output);
  if (!run.ok()) throw Error(3031, fmt::format("{}: {} (log {})", script, run.first_problem(), r.log));
  sta::require_spef_annotated(run.output, r.log, in.spef);
  static const std::regex tmin_re(R"(EBC_TMIN ps=([-+0-9.eE]+))"), trep_re(R"(EBC_TREPORT ps=([-+0-9.eE]+))");
  static const std::regex cmp_re(R"(period_min = ([-+0-9.eE]+))");
  r.tmin_s = ps_value(run.output, tmin_re, "EBC_TMIN", r.log);
  r.treport_s = ps_value(run.output, trep_re, "EBC_TREPORT", r.log);
  std::smatch m;
  if (std::regex_search(run.output, m, cmp_re)) r.clock_min_period_s = std::stod(m[1]) * 1e-12;
  r.setup = parse_path_report(section(run.output, "EBC_SETUP_PATH", "EBC_HOLD_PATH", r.log), in.spec->design.input_delay_s, r.log);
  r.hold = parse_path_report(section(run.output, "EBC_HOLD_PATH", "EBC_POWER", r.log), in.spec->design.input_delay_s, r.log);
  parse_power(section(run.output, "EBC_POWER", "EBC_LIMITS", r.log), r, r.log);
  for (auto& l : split_lines(section(run.output, "EBC_LIMITS", "", r.log)))
    if (l.find("(VIOLATED)") != std::string::npos) ++r.limit_violations;
  return r;
}

StaPower parse_sta_power(const std::string& out, const std::vector<PinActivity>& activity, const std::string& where) {
  StaDesign d;
  parse_power(section(out, "EBC_POWER", "EBC_ACTIVITY", where), d, where);
  StaPower p{d.internal_w, d.switching_w, d.leakage_w, d.power_w, where};
  std::map<std::string, std::string> origin;  // instance pin -> the origin of the activity OpenSTA used
  for (auto& l : split_lines(section(out, "EBC_ACTIVITY", "", where))) {
    const auto t = split_ws(l);
    if (t.size() == 5 && t[0] == "EBC_ACT") origin[t[1]] = t[4];
  }
  for (auto& a : activity) {
    if (a.port) continue;
    auto it = origin.find(a.name);
    if (it == origin.end() || it->second != "user")
      throw Error(3063, fmt::format("{}: OpenSTA did not take the activity given for {} (origin {})", where, a.name,
                                    it == origin.end() ? "none" : it->second));
  }
  for (auto& [pin, o] : origin)
    if (o == "unknown")
      throw Error(3064, fmt::format("{}: OpenSTA's activity propagation did not reach {}", where, pin));
  return p;
}

StaPower run_sta_power(const StaInputs& in, const std::vector<PinActivity>& activity, const std::string& work_dir) {
  std::filesystem::create_directories(work_dir);
  const std::string script = deck::project_dir() + "/tcl/design_power.tcl";
  const std::string act = work_dir + "/activity.txt";
  std::string lines;
  for (auto& a : activity)
    lines += fmt::format("{} {} {} {}\n", a.port ? "port" : "pin", a.name, format_double(a.edges_per_cycle),
                         format_double(a.duty));
  write_file_atomic(act, lines);
  auto env = design_env(in, work_dir + "/" + in.top + ".sdc");
  env["EBCML_ACTIVITY"] = act;
  auto run = sta::run_sta(script, env);
  const std::string log = work_dir + "/sta_power.log";
  write_file_atomic(log, run.output);
  if (!run.ok()) throw Error(3065, fmt::format("{}: {} (log {})", script, run.first_problem(), log));
  sta::require_spef_annotated(run.output, log, in.spef);
  return parse_sta_power(run.output, activity, log);
}

}  // namespace ebcml::design
