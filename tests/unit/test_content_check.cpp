// ebcml libcheck's content checks (issue 11) on a committed sample library: each planted mutation
// makes libcheck fail with its own message naming the cell, arc and table point, and the unmutated
// sample does not raise that message. The mutations are made by position (cell, group, table point),
// not by value, so that they hold when the samples are regenerated. Also the parts the checks are
// built from: the boolean-expression parser, the smooth constraint surface and the ebcml_remeasured
// record.
#include <algorithm>
#include <filesystem>
#include <functional>
#include <regex>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "deck/render.h"
#include "liberty/arc_records.h"
#include "liberty/bool_expr.h"
#include "liberty/content_check.h"
#include "liberty/reader.h"
#include "liberty/smooth_surface.h"
#include "sta/libcheck.h"
#include "test_support.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;

namespace {

const std::string kSample = "samples/ebcml_tt_1p20V_25C.lib";

std::string sample_text() { return read_file(deck::project_dir() + "/" + kSample); }

// The sample without its ebcml_remeasured statements (the regenerated samples state their reproduced
// steps and re-measured constraint points): a mutation test states its own.
std::string sample_text_unstated() {
  return std::regex_replace(sample_text(), std::regex(R"( *ebcml_remeasured : "[^"]*";\n)"), "");
}

size_t find_or_fail(const std::string& text, const std::string& what, size_t from) {
  size_t at = text.find(what, from);
  if (at == std::string::npos) throw std::runtime_error(fmt::format("test: '{}' not found in {}", what, kSample));
  return at;
}

size_t cell_at(const std::string& text, const std::string& cell) {
  return find_or_fail(text, fmt::format("cell ({}) {{", cell), 0);
}

// Inserts `line` on the line after the first `marker` that follows cell's opening.
void insert_after(std::string& text, const std::string& cell, const std::string& marker, const std::string& line) {
  size_t at = find_or_fail(text, marker, cell_at(text, cell));
  at = text.find('\n', at) + 1;
  text.insert(at, "        " + line + "\n");
}

// Rewrites the values of the first `table` group after `marker` (after the cell's opening):
// f(i1, i2, value) -> new value, in library units.
void edit_table(std::string& text, const std::string& cell, const std::string& marker, const std::string& table,
                const std::function<double(size_t, size_t, double)>& f) {
  size_t g = find_or_fail(text, table + " (", find_or_fail(text, marker, cell_at(text, cell)));
  size_t v = find_or_fail(text, "values (", g) + 8;
  size_t e = find_or_fail(text, ");", v);
  std::string body = text.substr(v, e - v), out;
  static const std::regex row(R"x("([^"]*)")x");
  size_t i = 0;
  for (std::sregex_iterator it(body.begin(), body.end(), row), end; it != end; ++it, ++i) {
    std::string r;
    size_t j = 0;
    for (double x : liberty::number_list((*it)[1], "test")) {
      r += (j ? ", " : "") + fmt::format("{:g}", f(i, j, x));
      ++j;
    }
    out += (i ? ", \\\n          " : "") + ("\"" + r + "\"");
  }
  text.replace(v, e - v, out);
}

void add_defines(std::string& text) {
  for (auto& d : liberty::arc_record_defines())
    if (text.find(d) == std::string::npos)
      text.insert(find_or_fail(text, "delay_model : table_lookup;\n", 0), d + "\n  ");
}

// libcheck (content + OpenSTA + Yosys) on text written as <tag>.lib in a folder of its own.
sta::LibCheck libcheck(const std::string& tag, const std::string& text) {
  std::string dir = test::fresh_dir("content-" + tag);
  write_file_atomic(dir + "/" + tag + ".lib", text);
  auto s = sta::check_dir(dir, test::fresh_dir("content-work"));
  EXPECT_EQ(s.libs.size(), 1u);
  return s.libs.at(0);
}

// The content error lines of kind that contain every one of parts.
std::vector<std::string> errors_of(const sta::LibCheck& c, const std::string& kind,
                                   const std::vector<std::string>& parts = {}) {
  std::vector<std::string> out;
  for (auto& e : c.content.errors)
    if (e.kind == kind && std::all_of(parts.begin(), parts.end(), [&](auto& p) { return e.line.find(p) != std::string::npos; }))
      out.push_back(e.line);
  return out;
}

// The unmutated sample, checked once.
const sta::LibCheck& baseline() {
  static const sta::LibCheck c = libcheck("baseline", sample_text());
  return c;
}

const std::string kBufArc = "cell scl_buf_r pin Z arc A->Z combinational: ";

}  // namespace

TEST(ContentCheck, UnmutatedSampleReadsCleanInTheTools) {
  auto& c = baseline();
  EXPECT_TRUE(c.tools_ok()) << (c.errors.empty() ? "" : c.errors.front());
  EXPECT_EQ(c.sta_warnings, 0);
  // Every line names the file and its kind.
  for (auto& e : c.content.errors) EXPECT_EQ(e.line.rfind(fmt::format("{}: content {}: ", c.lib_path, e.kind), 0), 0u) << e.line;
}

TEST(ContentCheck, NegativeDelayWithoutReasonFails) {
  std::string t = sample_text();
  edit_table(t, "scl_buf_r", "related_pin : \"A\"", "cell_rise",
             [](size_t i, size_t j, double v) { return i == 0 && j == 0 ? -500.0 : v; });
  auto c = libcheck("negdelay", t);
  EXPECT_FALSE(c.ok());
  const std::vector<std::string> what = {kBufArc + "cell_rise[0][0] (input_net_transition=",
                                         "= -500 without ebcml_negative_delay_reason"};
  EXPECT_EQ(errors_of(c, "negative_delay", what).size(), 1u);
  EXPECT_TRUE(errors_of(baseline(), "negative_delay", {kBufArc}).empty());

  // The same value with a stated reason passes that check, and OpenSTA and Yosys read the defined
  // user attribute with no warning.
  add_defines(t);
  insert_after(t, "scl_buf_r", "related_pin : \"A\"",
               "ebcml_negative_delay_reason : \"planted by the test: no physical reason\";");
  auto r = libcheck("negdelay_reason", t);
  EXPECT_TRUE(r.tools_ok()) << (r.errors.empty() ? "" : r.errors.front());
  EXPECT_EQ(r.sta_warnings, 0);
  EXPECT_TRUE(r.yosys_ok);
  EXPECT_TRUE(errors_of(r, "negative_delay", {kBufArc}).empty());
}

TEST(ContentCheck, MissingClockAttributeFails) {
  std::string t = std::regex_replace(sample_text(), std::regex(R"( *clock : true;\n)"), "");
  auto c = libcheck("noclock", t);
  EXPECT_FALSE(c.ok());
  for (auto cell : {"scl_dlatch_r", "scl_dff_r", "cml_latch_r"})
    EXPECT_EQ(errors_of(c, "clock_pin", {fmt::format("cell {} pin CK: no `clock : true`", cell)}).size(), 1u) << cell;
  EXPECT_TRUE(errors_of(baseline(), "clock_pin").empty());
}

TEST(ContentCheck, DescendingIndexFails) {
  std::string t = sample_text();
  size_t at = find_or_fail(t, "index_1 (\"", find_or_fail(t, "cell_rise (", cell_at(t, "scl_buf_r"))) + 10;
  size_t end = t.find('"', at);
  auto ix = liberty::number_list(t.substr(at, end - at), "test");
  ASSERT_GE(ix.size(), 3u);
  std::swap(ix[1], ix[2]);
  std::string joined;
  for (double x : ix) joined += (joined.empty() ? "" : ", ") + fmt::format("{:g}", x);
  t.replace(at, end - at, joined);
  auto c = libcheck("descending", t);
  EXPECT_FALSE(c.ok());
  auto what = fmt::format("cell scl_buf_r pin Z arc A->Z combinational cell_rise index_1 position 2: {:g} after {:g}, "
                          "not strictly increasing", ix[2], ix[1]);
  EXPECT_EQ(errors_of(c, "index_order", {what}).size(), 1u) << what;
  EXPECT_TRUE(errors_of(baseline(), "index_order").empty());
}

TEST(ContentCheck, LoadRowFallingFails) {
  std::string t = sample_text();
  double v01 = 0;
  edit_table(t, "scl_buf_r", "related_pin : \"A\"", "cell_rise", [&](size_t i, size_t j, double v) {
    if (i == 0 && j == 1) v01 = v;
    return i == 0 && j == 2 ? v01 - 1.0 : v;
  });
  auto c = libcheck("loadrow", t);
  EXPECT_FALSE(c.ok());
  EXPECT_EQ(errors_of(c, "load_monotonic", {kBufArc + "cell_rise[0][1] (", "-> cell_rise[0][2] (", "as the load grows"}).size(), 1u);
  EXPECT_TRUE(errors_of(baseline(), "load_monotonic", {kBufArc + "cell_rise[0][1] ("}).empty());
}

TEST(ContentCheck, NegativeTransitionFails) {
  std::string t = sample_text();
  edit_table(t, "scl_buf_r", "related_pin : \"A\"", "rise_transition",
             [](size_t i, size_t j, double v) { return i == 0 && j == 0 ? -1.0 : v; });
  auto c = libcheck("negtran", t);
  EXPECT_FALSE(c.ok());
  EXPECT_EQ(errors_of(c, "negative_transition", {kBufArc + "rise_transition[0][0] (", "= -1"}).size(), 1u);
  EXPECT_TRUE(errors_of(baseline(), "negative_transition").empty());
}

TEST(ContentCheck, UnparseableFunctionFails) {
  std::string t = sample_text();
  size_t at = find_or_fail(t, "function : \"", cell_at(t, "scl_and2_r")) + 12;
  t.insert(at, "(");  // "(A&B" : the parenthesis is never closed
  auto c = libcheck("badfunction", t);
  EXPECT_FALSE(c.ok());
  EXPECT_EQ(errors_of(c, "expression", {"cell scl_and2_r pin ", " function \"(", "')' expected"}).size(), 1u);
  EXPECT_TRUE(errors_of(baseline(), "expression").empty());
}

TEST(ContentCheck, MissingLimitsFail) {
  // Every limit removed: each input lacks max_transition, each output both limits.
  std::string t = std::regex_replace(sample_text(), std::regex(R"( *(default_)?max_(transition|capacitance) : [^;]*;\n)"), "");
  auto c = libcheck("nolimits", t);
  EXPECT_FALSE(c.ok());
  EXPECT_EQ(errors_of(c, "limits", {"cell scl_buf_r pin A (input): no max_transition and no default_max_transition"}).size(), 1u);
  EXPECT_EQ(errors_of(c, "limits", {"cell scl_buf_r pin Z (output): no max_capacitance and no default_max_capacitance"}).size(), 1u);
  // The library defaults satisfy every pin; OpenSTA and Yosys read them with no warning.
  std::string with = t;
  with.insert(find_or_fail(with, "delay_model : table_lookup;\n", 0), "default_max_transition : 300;\n  ");
  auto half = libcheck("tranlimit", with);
  EXPECT_TRUE(errors_of(half, "limits", {"max_transition"}).empty());
  EXPECT_EQ(errors_of(half, "limits", {"cell scl_buf_r pin Z (output): no max_capacitance"}).size(), 1u);
  with.insert(find_or_fail(with, "delay_model : table_lookup;\n", 0), "default_max_capacitance : 120;\n  ");
  auto full = libcheck("limits", with);
  EXPECT_TRUE(full.tools_ok()) << (full.errors.empty() ? "" : full.errors.front());
  EXPECT_EQ(full.sta_warnings, 0);
  EXPECT_TRUE(errors_of(full, "limits").empty());
}

TEST(ContentCheck, SlewStepNeedsBothPointsStatedRemeasured) {
  // Column 0 of scl_buf_r cell_rise made 10, 5, 15, 20, 25 (library units, below any loaded value):
  // one reversal, at [1][0] -> [2][0] (down, then up); the other columns keep their sample values.
  std::string t = sample_text_unstated();
  edit_table(t, "scl_buf_r", "related_pin : \"A\"", "cell_rise", [](size_t i, size_t j, double v) {
    const double col[] = {10, 5, 15, 20, 25};
    return j == 0 && i < 5 ? col[i] : v;
  });
  const std::vector<std::string> step = {kBufArc + "cell_rise[1][0] (", "-> cell_rise[2][0] (",
                                         "goes up (5 to 15) after going down"};
  auto c = libcheck("slewstep", t);
  EXPECT_EQ(errors_of(c, "slew_step", step).size(), 1u);
  // One of the two points stated is not enough; both are.
  add_defines(t);
  std::string one = t, both = t;
  insert_after(one, "scl_buf_r", "related_pin : \"A\"", "ebcml_remeasured : \"cell_rise[2][0]\";");
  insert_after(both, "scl_buf_r", "related_pin : \"A\"", "ebcml_remeasured : \"cell_rise[1][0] cell_rise[2][0]\";");
  EXPECT_EQ(errors_of(libcheck("slewstep_one", one), "slew_step", step).size(), 1u);
  auto b = libcheck("slewstep_both", both);
  EXPECT_TRUE(errors_of(b, "slew_step", step).empty());
  EXPECT_EQ(b.content.slew_steps, c.content.slew_steps);
  EXPECT_EQ(b.content.slew_steps_reproduced, c.content.slew_steps_reproduced + 1);
  EXPECT_EQ(b.sta_warnings, 0);
  // A malformed entry, and one naming a point the group lacks.
  std::string bad = t;
  insert_after(bad, "scl_buf_r", "related_pin : \"A\"", "ebcml_remeasured : \"cell_rise[1] cell_rise[20][0]\";");
  auto m = libcheck("remeasured_bad", bad);
  EXPECT_EQ(errors_of(m, "remeasured_record", {"cell_rise[20][0]", "no such point"}).size(), 1u);
  bad = t;
  insert_after(bad, "scl_buf_r", "related_pin : \"A\"", "ebcml_remeasured : \"cell_rise(1)\";");
  EXPECT_EQ(errors_of(libcheck("remeasured_malformed", bad), "remeasured_record", {"'cell_rise(1)' is not TABLE[i]"}).size(), 1u);
}

TEST(ContentCheck, ConstraintJumpOffTheSmoothSurfaceFails) {
  // scl_dff_r setup_rising rise_constraint made a plane (smooth), then one point lifted by 30 ps.
  std::string t = sample_text_unstated();
  auto plane = [](size_t i, size_t j, double) { return 20.0 + 3.0 * i + 2.0 * j; };
  edit_table(t, "scl_dff_r", "timing_type : setup_rising;", "rise_constraint", plane);
  const std::vector<std::string> jump = {"cell scl_dff_r pin D arc CK->D setup_rising: rise_constraint[1][1] (",
                                         "not stated re-measured"};
  EXPECT_TRUE(errors_of(libcheck("plane", t), "constraint_smooth", {"setup_rising: rise_constraint"}).empty());
  std::string j = t;
  edit_table(j, "scl_dff_r", "timing_type : setup_rising;", "rise_constraint",
             [&](size_t i1, size_t i2, double v) { return i1 == 1 && i2 == 1 ? v + 30.0 : v; });
  auto c = libcheck("jump", j);
  EXPECT_FALSE(c.ok());
  EXPECT_EQ(errors_of(c, "constraint_smooth", jump).size(), 1u);
  // Stated re-measured: the point leaves the fit and the rest lie on the plane.
  add_defines(j);
  insert_after(j, "scl_dff_r", "timing_type : setup_rising;", "ebcml_remeasured : \"rise_constraint[1][1]\";");
  EXPECT_TRUE(errors_of(libcheck("jump_remeasured", j), "constraint_smooth", {"setup_rising: rise_constraint"}).empty());
  // Without the header's stated accuracy there is nothing to judge against.
  std::string na = std::regex_replace(t, std::regex("Constraint values are accurate to"), "Constraint values are near");
  EXPECT_EQ(errors_of(libcheck("noaccuracy", na), "constraint_accuracy").size(), 1u);
  EXPECT_TRUE(errors_of(baseline(), "constraint_accuracy").empty());
}

TEST(ContentCheck, UnreadableFileIsOneError) {
  std::string dir = test::fresh_dir("content-unreadable");
  write_file_atomic(dir + "/x.lib", "library (x) {\n  cell (a) {\n");
  auto r = liberty::check_content(dir + "/x.lib");
  ASSERT_EQ(r.errors.size(), 1u);
  EXPECT_EQ(r.errors[0].kind, "unreadable");
  EXPECT_NE(r.errors[0].line.find("x.lib"), std::string::npos);
}

TEST(BoolExpr, LibertySyntax) {
  const std::set<std::string> pins = {"A", "B", "S", "IQ", "D[1]"};
  for (auto ok : {"A", "!A", "A'", "A&B", "A*B", "A B", "(A&!S)|(B&S)", "A^B", "A+B'", "!(A|B) & 1", "0", "D[1]", "IQ"})
    EXPECT_TRUE(liberty::check_bool_expr(ok, pins).ok) << ok;
  EXPECT_EQ(liberty::check_bool_expr("(A&!S)|(B&S)", pins).operands, (std::set<std::string>{"A", "B", "S"}));
  for (auto bad : {"", "(A&B", "A&", "A|)", "A&&B", "A#B", "1A", "D[]"}) {
    auto e = liberty::check_bool_expr(bad, pins);
    EXPECT_FALSE(e.ok) << bad;
    EXPECT_FALSE(e.problem.empty()) << bad;
  }
  auto unknown = liberty::check_bool_expr("A&C", pins);
  EXPECT_FALSE(unknown.ok);
  EXPECT_EQ(unknown.problem, "'C' is not a pin of the cell");
}

TEST(SmoothSurface, QuadraticIsFollowedAJumpIsNot) {
  liberty::Table t{{10, 60, 200}, {10, 60, 200}, {}};
  for (double x : t.index_1) {
    t.values.emplace_back();
    for (double y : t.index_2) t.values.back().push_back(5 + 0.1 * x + 0.002 * x * x - 0.05 * y + 0.001 * x * y);
  }
  auto r = liberty::smooth_surface_residuals(t);
  ASSERT_TRUE(r);
  for (auto& row : *r)
    for (double v : row) EXPECT_LT(std::abs(v), 1e-9);
  t.values[2][1] += 40;  // the cml_latch_r pattern of issue 11: 38.1, -1.6, 15.2
  r = liberty::smooth_surface_residuals(t);
  EXPECT_GT(std::abs((*r)[2][1]), 10.0);
  // Leaving the confirmed point out of the fit, the others lie on the surface again.
  r = liberty::smooth_surface_residuals(t, {{2, 1}});
  EXPECT_LT(std::abs((*r)[0][0]), 1e-9);
  EXPECT_NEAR((*r)[2][1], 40.0, 1e-9);
  // A grid with no more points than terms has nothing to judge.
  EXPECT_FALSE(liberty::smooth_surface_residuals(liberty::Table{{1, 2}, {1, 2}, {{0, 1}, {1, 3}}}));
}

TEST(ArcRecords, RemeasuredRoundTrip) {
  auto p = liberty::parse_remeasured("cell_rise[3][0]  rise_constraint[2][1]", "x");
  EXPECT_EQ(p.size(), 2u);
  EXPECT_EQ(liberty::format_remeasured(p, true), "cell_rise[3][0] rise_constraint[2][1]");
  EXPECT_THROW(liberty::parse_remeasured("cell_rise[a]", "x"), Error);
}
