#include "sta/libcheck.h"

#include <algorithm>
#include <filesystem>
#include <regex>
#include <set>
#include <unistd.h>

#include <fmt/format.h>

#include "deck/render.h"
#include "liberty/reader.h"
#include "util/error.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace ebcml::sta {

int count_report_cells(const std::string& out) {
  static const std::regex re(R"(^Cell \S+$)");
  int n = 0;
  for (auto& l : split_lines(out)) n += std::regex_match(l, re);
  return n;
}

int count_report_arcs(const std::string& out) {
  // report_lib_cell prints one " FROM -> TO" line per timing arc set, then "  ^ -> v" per edge.
  static const std::regex re(R"(^ [^ ^]\S* -> \S+$)");
  int n = 0;
  for (auto& l : split_lines(out)) n += std::regex_match(l, re);
  return n;
}

std::optional<int> not_annotated_total(const std::string& out) {
  // The totals row of each report_annotated_* table: "<total> <annotated> <not annotated>".
  static const std::regex re(R"(^\s*(\d+)\s+(\d+)\s+(\d+)\s*$)");
  std::optional<int> sum;
  std::smatch m;
  for (auto& l : split_lines(out))
    if (std::regex_match(l, m, re)) sum = sum.value_or(0) + std::stoi(m[3]);
  return sum;
}

namespace {

std::set<std::string> report_cell_names(const std::string& out) {
  std::set<std::string> s;
  for (auto& l : split_lines(out))
    if (l.rfind("Cell ", 0) == 0) s.insert(trim(l.substr(5)));
  return s;
}

// Instance types of a Yosys write_verilog netlist ("  <type> <name> (").
std::vector<std::string> instance_types(const std::string& netlist) {
  static const std::regex re(R"(^\s+(\\?\S+)\s+\S+\s+\($)");
  std::vector<std::string> out;
  std::smatch m;
  for (auto& l : split_lines(netlist))
    if (std::regex_match(l, m, re)) out.push_back(m[1]);
  return out;
}

std::string save_log(const std::string& dir, const std::string& name, const ToolRun& r) {
  std::string path = dir + "/" + name;
  write_file_atomic(path, r.output);
  return path;
}

}  // namespace

LibCheck check_library(const std::string& lib_path, const std::string& work_dir) {
  LibCheck c;
  c.lib_path = lib_path;
  c.work_dir = work_dir;
  c.content = liberty::check_content(lib_path);
  fs::remove_all(work_dir);
  fs::create_directories(work_dir + "/tmp");
  std::string tcl = deck::project_dir() + "/tcl";
  std::string lib = fs::absolute(lib_path).string();
  auto fail = [&](const std::string& check, const std::string& problem, const std::string& log) {
    c.errors.push_back(numbered(2609, fmt::format("{}: {}: {} (log {})", lib_path, check, problem, log)));
  };

  // 1. OpenSTA read check.
  auto rd = run_sta(tcl + "/read_check.tcl", {{"EBCML_LIB", lib}});
  std::string rd_log = save_log(work_dir, "read_check.log", rd);
  c.sta_warnings += static_cast<int>(rd.problems.size());
  c.cells = count_report_cells(rd.output);
  c.arcs = count_report_arcs(rd.output);
  if (!rd.ok()) fail("OpenSTA read check", rd.first_problem(), rd_log);
  else if (c.cells == 0) fail("OpenSTA read check", "no cell in the library", rd_log);
  if (!c.tools_ok()) return c;
  auto lib_cells = report_cell_names(rd.output);

  // 2. Yosys maps the counter. A private TMPDIR: ABC's temp files and Yosys' merged-SCL cache stay
  // inside this check's folder, so parallel checks cannot trip over each other's cache files.
  std::string netlist = work_dir + "/counter4_mapped.v";
  auto ys = run_yosys(tcl + "/yosys_map.tcl",
                      {{"EBCML_LIB", lib}, {"EBCML_NETLIST", netlist}, {"TMPDIR", work_dir + "/tmp"}});
  std::string ys_log = save_log(work_dir, "yosys.log", ys);
  if (!ys.ok()) {
    fail("Yosys mapping", ys.first_problem(), ys_log);
    return c;
  }
  auto types = instance_types(read_file(netlist));
  c.mapped_cells = static_cast<int>(types.size());
  for (auto& t : types)
    if (!lib_cells.count(t)) fail("Yosys mapping", fmt::format("netlist instantiates '{}', not a library cell", t), netlist);
  if (types.empty()) fail("Yosys mapping", "mapped netlist has no cell", netlist);
  // 2b. A design with latches maps onto a latch the library allows (issue 11: never a dont_use cell,
  //     such as the npn13G2 latch on VCC), when the library has one.
  std::set<std::string> dont_use, latches;
  const auto parsed = liberty::LibertyFile::read(lib_path);
  for (auto* g : parsed.library().children("cell")) {
    const std::string name = g->args.empty() ? "" : g->args[0];
    if (g->attr("dont_use").value_or("") == "true") dont_use.insert(name);
    else if (!g->children("latch").empty()) latches.insert(name);
  }
  for (auto& t : types)
    if (dont_use.count(t)) fail("Yosys mapping", fmt::format("counter instantiates dont_use cell '{}'", t), netlist);
  if (!latches.empty()) {
    std::string lnet = work_dir + "/latch2_mapped.v";
    auto yl = run_yosys(tcl + "/yosys_map.tcl", {{"EBCML_LIB", lib},
                                                  {"EBCML_NETLIST", lnet},
                                                  {"EBCML_DESIGN", tcl + "/designs/latch2.v"},
                                                  {"EBCML_TOP", "latch2"},
                                                  {"TMPDIR", work_dir + "/tmp"}});
    std::string yl_log = save_log(work_dir, "yosys_latch2.log", yl);
    if (!yl.ok()) {
      fail("Yosys mapping (latch2)", yl.first_problem(), yl_log);
    } else {
      for (auto& t : instance_types(read_file(lnet))) {
        if (dont_use.count(t)) fail("Yosys mapping (latch2)", fmt::format("latch mapped onto dont_use cell '{}'", t), lnet);
        if (latches.count(t)) c.mapped_latches.insert(t);
      }
      if (c.mapped_latches.empty()) fail("Yosys mapping (latch2)", "no latch cell of the library in the netlist", lnet);
    }
  }
  c.yosys_ok = c.tools_ok();
  if (!c.tools_ok()) return c;

  // 3. OpenSTA times the mapped netlist, writes SDF and reads it back.
  auto st = run_sta(tcl + "/sta_sdf.tcl",
                    {{"EBCML_LIB", lib}, {"EBCML_NETLIST", netlist}, {"EBCML_SDF", work_dir + "/counter4.sdf"}});
  std::string st_log = save_log(work_dir, "sta_sdf.log", st);
  c.sta_warnings += static_cast<int>(st.problems.size());
  if (!st.ok()) {
    fail("OpenSTA timing + SDF", st.first_problem(), st_log);
  } else if (st.output.find("slack") == std::string::npos) {
    fail("OpenSTA timing + SDF", "report_checks printed no path", st_log);
  } else {
    auto na = not_annotated_total(st.output);
    if (!na) fail("OpenSTA timing + SDF", "no report_annotated_* totals after read_sdf", st_log);
    else if (*na != 0) fail("OpenSTA timing + SDF", fmt::format("{} arcs not annotated from the SDF", *na), st_log);
  }
  return c;
}

bool LibcheckSummary::ok() const {
  return !libs.empty() && std::all_of(libs.begin(), libs.end(), [](auto& l) { return l.ok(); });
}

int LibcheckSummary::content_errors() const {
  int n = 0;
  for (auto& l : libs) n += static_cast<int>(l.content.errors.size());
  return n;
}

std::map<std::string, int> LibcheckSummary::content_errors_by_kind() const {
  std::map<std::string, int> n;
  for (auto& l : libs)
    for (auto& [k, v] : l.content.count_by_kind()) n[k] += v;
  return n;
}

std::string LibcheckSummary::content_summary() const {
  std::string kinds;
  for (auto& [k, v] : content_errors_by_kind()) kinds += fmt::format(" {}={}", k, v);
  int steps = 0, reproduced = 0;
  for (auto& l : libs) {
    steps += l.content.slew_steps;
    reproduced += l.content.slew_steps_reproduced;
  }
  return fmt::format("content_errors={} by kind:{}; non-monotonic steps in input transition {}, {} stated "
                     "re-measured",
                     content_errors(), kinds.empty() ? " none" : kinds, steps, reproduced);
}

std::string LibcheckSummary::result_line() const {
  int cells = 0, arcs = 0, warnings = 0;
  bool yosys = !libs.empty();
  for (auto& l : libs) {
    cells += l.cells;
    arcs += l.arcs;
    warnings += l.sta_warnings;
    yosys = yosys && l.yosys_ok;
  }
  return fmt::format("RESULT libs={} cells={} arcs={} sta_warnings={} yosys_ok={} c2q_model_worst_pct={} "
                     "content_errors={}",
                     libs.size(), cells, arcs, warnings, yosys ? 1 : 0,
                     c2q_model_worst_pct ? fmt::format("{:.3g}", *c2q_model_worst_pct) : std::string("na"),
                     content_errors());
}

LibcheckSummary check_dir(const std::string& dir, const std::string& work_root) {
  if (!fs::is_directory(dir)) throw Error(2604, fmt::format("{}: not a directory", dir));
  std::vector<std::string> files;
  for (auto& e : fs::directory_iterator(dir))
    if (e.is_regular_file() && e.path().extension() == ".lib") files.push_back(e.path().string());
  std::sort(files.begin(), files.end());
  if (files.empty()) throw Error(2605, fmt::format("{}: no .lib file in the folder", dir));
  LibcheckSummary s;
  // One folder per process: tests and users may run several libchecks at once. Kept only on failure.
  std::string root = fmt::format("{}/libcheck-{}", work_root, ::getpid());
  for (auto& f : files) {
    s.libs.push_back(check_library(f, root + "/" + fs::path(f).stem().string()));
    if (s.libs.back().tools_ok()) fs::remove_all(s.libs.back().work_dir);
  }
  std::error_code ec;
  fs::remove(root, ec);  // only succeeds when empty, i.e. every library passed the tool checks
  return s;
}

}  // namespace ebcml::sta
