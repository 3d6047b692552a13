#pragma once
// The tool checks every written library must pass (book-independent; DESIGN.md "Liberty groups"):
//  1. OpenSTA reads it and reports every cell (tcl/read_check.tcl),
//  2. Yosys maps tcl/designs/counter4.v onto it with dfflibmap + abc, only library cells remaining
//     (tcl/yosys_map.tcl),
//  3. OpenSTA times the mapped netlist, writes SDF and reads it back fully annotated (tcl/sta_sdf.tcl).
// A check passes when the tool exits 0 and prints no line matching ^(Warning|Error).
//  4. The content checks of liberty/content_check.h (monotonic tables, signs, smooth constraints,
//     limits, clock pins, indices, expressions): every finding is a content error.
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "liberty/content_check.h"
#include "sta/tool_run.h"

namespace ebcml::sta {

struct LibCheck {
  std::string lib_path;
  std::string work_dir;  // logs, mapped netlist and SDF are kept here
  int cells = 0;         // cells OpenSTA reports
  int arcs = 0;          // timing arc sets (Liberty timing groups) OpenSTA reports
  int sta_warnings = 0;  // problem lines of both OpenSTA runs
  bool yosys_ok = false;
  int mapped_cells = 0;  // instances in the mapped counter
  std::vector<std::string> errors;  // tool checks, one line each: "<lib>: <check>: <problem> (log <file>)"
  liberty::ContentReport content;    // content checks, one line per finding

  bool tools_ok() const { return errors.empty(); }
  bool ok() const { return tools_ok() && content.ok(); }
};

// Runs the content checks and the three tool checks on one .lib; work_dir is created (and cleared) for it.
LibCheck check_library(const std::string& lib_path, const std::string& work_dir);

struct LibcheckSummary {
  std::vector<LibCheck> libs;
  std::optional<double> c2q_model_worst_pct;  // worst |model - measured| / measured clock-to-Q, %

  // Hook for the clock-to-Q model comparison (book eq. 6.14 against ngspice): the RESULT line prints
  // `na` until this is called.
  void set_c2q_model_worst_pct(double pct) { c2q_model_worst_pct = pct; }

  bool ok() const;
  int content_errors() const;
  std::map<std::string, int> content_errors_by_kind() const;
  // "content_errors=<n> by kind: clock_pin=<a> limits=<b> ...; slew steps <s>, <r> stated re-measured"
  std::string content_summary() const;
  // RESULT libs=<n> cells=<k> arcs=<m> sta_warnings=<w> yosys_ok=<0|1> c2q_model_worst_pct=<x|na>
  //        content_errors=<c>
  std::string result_line() const;
};

// Every *.lib directly in dir (sorted); Error if dir holds none. Work files go to
// <work_root>/libcheck-<pid>/<lib stem>/ and are kept only for a library that fails a tool check.
LibcheckSummary check_dir(const std::string& dir, const std::string& work_root);

// Parsers of the tools' output, public for the tests.
int count_report_cells(const std::string& sta_output);  // "Cell <name>" lines of report_lib_cell
int count_report_arcs(const std::string& sta_output);    // " <from> -> <to>" arc-set lines
// Not-annotated totals of report_annotated_delay / report_annotated_check; nullopt if none found.
std::optional<int> not_annotated_total(const std::string& sta_output);

}  // namespace ebcml::sta
