// Planted errors in a copy of the ff sample library, each caught by `ebcml xcheck` on its own entry
// (issue 21 item 3): every entry type x2, rise/fall swapped on the asymmetric entries (flip-flop CK
// capacitance, min_pulse_width high/low, setup/hold), timing_sense flipped, and a min written for a
// max (the pass-fail setup in place of the pushout one, the smallest index as max_transition). The
// unplanted copy must pass first; the planted copies then run from the same cache (same decks), so
// only the baseline simulates. Cells: scl_buf_r (combinational) and scl_dff_r (sequential).
#include <sys/wait.h>

#include <array>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <regex>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "deck/render.h"
#include "util/text.h"

using namespace ebcml;
namespace fs = std::filesystem;

namespace {

// Where an edit applies: the cell, then the pin (or "" for the cell's own attributes), then a group
// inside it selected by one attribute (timing_type, related_pin or when; "" for the pin itself), and
// the table (or attribute) under it.
struct Where {
  std::string cell, pin, group, attr, value, table;
};

// Walks the library's lines with the stack of open groups, and calls `f` on every line inside the
// group `w` names (the table's lines, or the group's own attribute lines when w.table names an
// attribute). f returns the new line.
std::string edit(const std::string& text, const Where& w, const std::function<std::string(const std::string&)>& f) {
  struct Open {
    std::string type, arg;
    std::map<std::string, std::string> attrs;
  };
  static const std::regex head(R"(^\s*(\w+)\s*\(([^)]*)\)\s*\{)"), attr(R"re(^\s*(\w+)\s*:\s*"?([^";]*)"?\s*;)re");
  std::vector<Open> stack;
  std::string out;
  for (auto& line : split_lines(text)) {
    std::smatch m;
    std::string l = line;
    auto in = [&](size_t depth, const std::string& type, const std::string& arg) {
      return stack.size() > depth && stack[depth].type == type && (arg.empty() || stack[depth].arg == arg);
    };
    const bool in_cell = in(1, "cell", w.cell);
    const bool in_pin = w.pin.empty() || in(2, "pin", w.pin);
    const size_t gdepth = w.pin.empty() ? 2 : 3;
    const bool in_group = w.group.empty() || (stack.size() > gdepth && stack[gdepth].type == w.group &&
                                               stack[gdepth].attrs[w.attr] == w.value);
    const size_t tdepth = gdepth + (w.group.empty() ? 0 : 1);
    if (std::regex_search(line, m, head)) {
      stack.push_back({m[1], m[2], {}});
    } else if (trim(line) == "}") {
      if (!stack.empty()) stack.pop_back();
    } else {
      if (std::regex_search(line, m, attr) && !stack.empty()) stack.back().attrs[m[1]] = m[2];
      const bool table_line = stack.size() == tdepth + 1 && stack.back().type == w.table;
      const bool attr_line = stack.size() == tdepth && std::regex_search(line, m, attr) && m[1] == w.table;
      if (in_cell && in_pin && in_group && (table_line || attr_line)) l = f(line);
    }
    out += l + "\n";
  }
  return out;
}

// Every number inside the quotes of a values line (not an index), or the value of an attribute line,
// through g.
std::string map_numbers(const std::string& line, const std::function<double(double)>& g) {
  if (line.find("index_") != std::string::npos) return line;
  static const std::regex num(R"(-?[0-9]+(\.[0-9]+)?(e[-+]?[0-9]+)?)");
  const bool quoted = line.find('"') != std::string::npos;
  const size_t from = quoted ? line.find('"') : line.find(':');
  std::string head = line.substr(0, from), tail = line.substr(from), out;
  auto end = std::sregex_iterator();
  size_t at = 0;
  for (auto it = std::sregex_iterator(tail.begin(), tail.end(), num); it != end; ++it) {
    out += tail.substr(at, it->position() - at) + fmt::format("{:.6g}", g(std::stod(it->str())));
    at = it->position() + it->length();
  }
  return head + out + tail.substr(at);
}

std::string scale(const std::string& text, const Where& w, double k) {
  return edit(text, w, [k](const std::string& l) { return map_numbers(l, [k](double x) { return x * k; }); });
}

// The lines `w` selects, in order.
std::vector<std::string> lines_of(const std::string& text, const Where& w) {
  std::vector<std::string> got;
  edit(text, w, [&](const std::string& l) {
    got.push_back(l);
    return l;
  });
  return got;
}

// `w`'s lines replaced, in order, by `with`.
std::string replace_lines(const std::string& text, const Where& w, const std::vector<std::string>& with) {
  size_t k = 0;
  return edit(text, w, [&](const std::string& l) { return k < with.size() ? with[k++] : l; });
}

// Swaps the lines two selections hold (equal in number).
std::string swap(const std::string& text, const Where& a, const Where& b) {
  auto la = lines_of(text, a), lb = lines_of(text, b);
  EXPECT_EQ(la.size(), lb.size());
  EXPECT_FALSE(la.empty());
  auto strip = [](std::vector<std::string> v, const std::vector<std::string>& like) {
    // keep each line's own attribute name, take the other's value
    for (size_t i = 0; i < v.size() && i < like.size(); ++i) {
      auto ca = v[i].find(':'), cb = like[i].find(':');
      if (ca != std::string::npos && cb != std::string::npos) v[i] = like[i].substr(0, cb) + v[i].substr(ca);
    }
    return v;
  };
  return replace_lines(replace_lines(text, a, strip(lb, la)), b, strip(la, lb));
}

struct CliRun {
  std::string out;
  int status = -1;
};

CliRun run_xcheck(const std::string& cache, const std::string& lib, const std::string& extra = "") {
  const std::string cmd = fmt::format("{} --cache {} xcheck {} --cells scl_buf_r scl_dff_r {} 2>&1", EBCML_BIN, cache, lib, extra);
  CliRun r;
  FILE* p = ::popen(cmd.c_str(), "r");
  if (!p) return r;
  std::array<char, 4096> buf{};
  while (std::fgets(buf.data(), buf.size(), p)) r.out += buf.data();
  const int st = ::pclose(p);
  r.status = WIFEXITED(st) ? WEXITSTATUS(st) : -1;
  return r;
}

// The pass-fail values the baseline printed beside the pushout ones, by table position: the report
// row "| scl_dff_r | setup | D CK setup_rising: rise_constraint[i][j] (...) | lib | check | pass-fail |".
std::map<std::pair<int, int>, double> passfail(const std::string& report, const std::string& table) {
  std::map<std::pair<int, int>, double> v;
  const std::regex row(R"(\|\s*scl_dff_r\s*\|\s*setup\s*\|\s*D CK setup_rising: )" + table +
                       R"(\[([0-9]+)\]\[([0-9]+)\][^|]*\|[^|]*\|[^|]*\|\s*(-?[0-9.e+-]+) ps)");
  for (auto& l : split_lines(report)) {
    std::smatch m;
    if (std::regex_search(l, m, row)) v[{std::stoi(m[1]), std::stoi(m[2])}] = std::stod(m[3]);
  }
  return v;
}

// The table's values with the positions of `at` replaced.
std::string set_values(const std::string& text, const Where& w, const std::map<std::pair<int, int>, double>& at) {
  int row = -1;
  return edit(text, w, [&](const std::string& l) {
    if (l.find('"') == std::string::npos || l.find("index_") != std::string::npos) return l;
    ++row;
    int col = -1;
    return map_numbers(l, [&](double x) {
      ++col;
      auto it = at.find({row, col});
      return it == at.end() ? x : it->second;
    });
  });
}

}  // namespace

TEST(XcheckPlanted, EachPlantedErrorIsCaughtOnItsEntry) {
  const fs::path dir = fs::temp_directory_path() / fmt::format("ebcml-xcheck-planted-{}", ::getpid());
  fs::create_directories(dir);
  const std::string cache = (dir / "cache").string();
  const std::string sample = read_file(deck::project_dir() + "/samples/ebcml_ff_1p32V_m40C.lib");
  const std::string base = (dir / "base.lib").string(), report = (dir / "base.md").string();
  write_file_atomic(base, sample);
  const CliRun b = run_xcheck(cache, base, "--report " + report);
  ASSERT_EQ(b.status, 0) << b.out;
  ASSERT_NE(b.out.find("mismatches=0"), std::string::npos) << b.out;

  const Where buf_rise{"scl_buf_r", "Z", "timing", "timing_type", "combinational", "cell_rise"};
  auto at = [](Where w, const std::string& table) {
    w.table = table;
    return w;
  };
  const Where setup{"scl_dff_r", "D", "timing", "timing_type", "setup_rising", "rise_constraint"};
  const Where hold{"scl_dff_r", "D", "timing", "timing_type", "hold_rising", "rise_constraint"};
  const Where mpw{"scl_dff_r", "CK", "timing", "timing_type", "min_pulse_width", "rise_constraint"};
  const Where ck{"scl_dff_r", "CK", "", "", "", "rise_capacitance"};
  const auto pf = passfail(read_file(report), "rise_constraint");
  ASSERT_FALSE(pf.empty()) << "no pass-fail values in " << report;

  struct Plant {
    std::string name, text;
    std::vector<std::string> expect;  // substrings of MISMATCH lines that must appear
  };
  std::vector<Plant> plants = {
      {"delay x2", scale(sample, buf_rise, 2), {"scl_buf_r delay Z A combinational: cell_rise"}},
      {"transition x2", scale(sample, at(buf_rise, "rise_transition"), 2),
       {"scl_buf_r transition Z A combinational: rise_transition"}},
      {"timing_sense flipped",
       // timing_sense comes before timing_type in the group: select it by its related pin
       edit(sample, {"scl_buf_r", "Z", "timing", "related_pin", "A", "timing_sense"}, [](const std::string& l) {
         return std::regex_replace(l, std::regex("positive_unate"), "negative_unate");
       }),
       {"scl_buf_r timing_sense Z A combinational: timing_sense"}},
      {"clock_to_q x2", scale(sample, {"scl_dff_r", "Q", "timing", "timing_type", "rising_edge", "cell_fall"}, 2),
       {"scl_dff_r clock_to_q Q CK rising_edge: cell_fall"}},
      {"setup x2", scale(sample, setup, 2), {"scl_dff_r setup D CK setup_rising: rise_constraint"}},
      {"hold x2", scale(sample, at(hold, "fall_constraint"), 2), {"scl_dff_r hold D CK hold_rising: fall_constraint"}},
      {"min_pulse_width x2", scale(sample, at(mpw, "fall_constraint"), 2),
       {"scl_dff_r min_pulse_width CK min_pulse_width: fall_constraint"}},
      {"internal_power x2", scale(sample, {"scl_buf_r", "Z", "internal_power", "related_pin", "A", "rise_power"}, 2),
       {"scl_buf_r internal_power Z A: rise_power"}},
      {"leakage_power x2", scale(sample, {"scl_dff_r", "", "leakage_power", "when", "!D&CK", "value"}, 2),
       {"scl_dff_r leakage_power leakage_power when !D&CK"}},
      {"cell_leakage_power x2", scale(sample, {"scl_dff_r", "", "", "", "", "cell_leakage_power"}, 2),
       {"scl_dff_r cell_leakage_power"}},
      {"capacitance x2", scale(sample, ck, 2), {"scl_dff_r capacitance CK: rise_capacitance"}},
      {"max_transition x2", scale(sample, {"scl_buf_r", "Z", "", "", "", "max_transition"}, 2),
       {"scl_buf_r max_transition Z: max_transition"}},
      {"max_capacitance x2", scale(sample, {"scl_buf_r", "Z", "", "", "", "max_capacitance"}, 2),
       {"scl_buf_r max_capacitance Z: max_capacitance"}},
      {"Iss x2", std::regex_replace(sample, std::regex("Iss = 200 uA measured"), "Iss = 400 uA measured"),
       {"scl_buf_r bias Iss"}},
      {"CK capacitance rise/fall swapped", swap(sample, ck, at(ck, "fall_capacitance")),
       {"scl_dff_r capacitance CK: rise_capacitance", "scl_dff_r capacitance CK: fall_capacitance"}},
      {"min_pulse_width high/low swapped", swap(sample, mpw, at(mpw, "fall_constraint")),
       {"scl_dff_r min_pulse_width CK min_pulse_width: rise_constraint",
        "scl_dff_r min_pulse_width CK min_pulse_width: fall_constraint"}},
      {"setup/hold swapped", swap(sample, setup, hold),
       {"scl_dff_r setup D CK setup_rising: rise_constraint", "scl_dff_r hold D CK hold_rising: rise_constraint"}},
      {"pass-fail setup for the pushout one", set_values(sample, setup, pf),
       {"scl_dff_r setup D CK setup_rising: rise_constraint"}},
      {"smallest index as max_transition",
       edit(sample, {"scl_buf_r", "A", "", "", "", "max_transition"},
            [](const std::string& l) { return map_numbers(l, [](double) { return 5.0; }); }),
       {"scl_buf_r max_transition A: max_transition"}},
  };
  for (auto& p : plants) {
    SCOPED_TRACE(p.name);
    if (p.text == sample) {
      ADD_FAILURE() << "the plant changed nothing";
      continue;
    }
    const std::string lib = (dir / "planted.lib").string();
    write_file_atomic(lib, p.text);
    const CliRun r = run_xcheck(cache, lib);
    EXPECT_NE(r.status, 0) << r.out;
    for (auto& e : p.expect) EXPECT_NE(r.out.find("MISMATCH " + e), std::string::npos) << "no MISMATCH " << e << "\n" << r.out;
  }
  fs::remove_all(dir);
}
