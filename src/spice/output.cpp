#include "spice/output.h"

#include <algorithm>
#include <regex>

#include <fmt/format.h>

#include "defaults.h"
#include "util/text.h"

namespace ebcml::spice {

namespace {

struct Rule {
  std::regex re;
  const char* cls;
};

const std::vector<Rule>& rules() {
  static const auto icase = std::regex::icase | std::regex::optimize;
  static const std::vector<Rule> r = {
      {std::regex("timestep too small", icase), "timestep too small"},
      {std::regex("unknown subckt", icase), "unknown subckt"},
      // A subcircuit instance with fewer or more nodes than the .subckt has pins.
      {std::regex("too (few|many) parameters for subcircuit", icase), "subckt pin count"},
      {std::regex("can't find model|could not find a valid modelname|unable to find definition of model", icase),
       "unknown model"},
      {std::regex("could not find include file|library file .* not found|could not find library file", icase),
       "missing include"},
      {std::regex("error opening osdi lib|couldn't be loaded", icase), "OSDI model not loaded"},
      // ngspice falls back from dynamic to true gmin stepping and then to source stepping: only the
      // last fallback failing ends the analysis.
      {std::regex("source stepping failed|no convergence|transient op failed|dc solution failed", icase),
       "no convergence"},
      {std::regex("out of interval|meas.*failed!|measure .*: no such vector|no such variable", icase),
       "measurement failed"},
      {std::regex("simulation\\(s\\) aborted|simulation interrupted", icase), "analysis aborted"},
      // The kit's devices report leaving their rating (e.g. rppd voltage) as a warning: a deck that
      // drives a device outside its rating gives no number.
      // Not "greater than specified by vmax" of r3_cmc: the kit leaves vmax at 9.9e9 V, so that
      // line only reports a NaN Newton iterate (VBIC self-heating) on the way to convergence.
      {std::regex("exceed|out of range|outside (the )?(valid|safe)|smaller than allowed", icase),
       "device outside its rating"},
      {std::regex("^\\s*error", icase), "error"},
  };
  return r;
}

// "name = value ..." as printed by .meas / meas / print.
const std::regex& meas_re() {
  // The tail, if any, is more "key= value" pairs (targ=, trig=, at=, from=, to=); rusage lines such
  // as "Stack = 0 bytes." are not measurements.
  static const std::regex re(
      R"(^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s+[a-z]+\s*=.*)?$)");
  return re;
}

const std::regex& analysis_re() {
  static const std::regex re(R"(Total analysis time \(seconds\)\s*=\s*([-+0-9.eE]+))");
  return re;
}

const Failure* best(const std::vector<Failure>& fs) {
  for (auto& f : fs)
    if (!f.generic()) return &f;
  return fs.empty() ? nullptr : &fs.front();
}

}  // namespace

const Failure* ParsedOutput::main_failure() const { return best(failures); }
const Failure& Point::main_failure() const { return *best(failures); }

std::optional<Failure> classify_line(const std::string& line) {
  // ngspice echoes the deck's title ("Circuit: * ...", "Reset re-loads circuit * ..."): the user's
  // words, never a diagnosis.
  if (line.rfind("Circuit:", 0) == 0 || line.rfind("Reset re-loads circuit", 0) == 0) return std::nullopt;
  // The timepoint bound (decks/tran_bound.control) reached: "12: condition met: stop  after 4000".
  // ngspice then goes on with the script, so what it measures after is on a cut-off transient.
  static const std::regex bound(R"(condition met: stop\s+after\s+([0-9]+))");
  std::smatch m;
  if (std::regex_search(line, m, bound))
    return Failure{"timepoint bound",
                   fmt::format("ngspice stopped the transient after {} timepoints ({} x tstop/tmax)", m[1].str(),
                               defaults::kTranPointsPerMaxStep)};
  for (const auto& r : rules())
    if (std::regex_search(line, r.re)) return Failure{r.cls, trim(line)};
  return std::nullopt;
}

std::optional<Point> OutputParser::feed(const std::string& raw) {
  std::string line = trim(raw);
  if (line.empty()) return std::nullopt;
  std::string prev = std::move(prev_line_);
  prev_line_ = line;
  auto toks = split_ws(line);
  if (toks[0] == "BEGIN" && toks.size() >= 2) {
    singular_.clear();
    Point p;
    p.index = static_cast<int>(parse_number(toks[1]).value_or(-1));
    open_ = p;
    return std::nullopt;
  }
  if (toks[0] == "POINT" && toks.size() >= 2) {
    Point p = open_.value_or(Point{});
    p.index = static_cast<int>(parse_number(toks[1]).value_or(-1));
    for (size_t i = 2; i < toks.size(); ++i) {
      auto eq = toks[i].find('=');
      if (eq == std::string::npos) continue;
      std::string key = toks[i].substr(0, eq);
      auto v = parse_number(toks[i].substr(eq + 1));
      if (v) {
        p.values[key] = *v;
      } else {
        p.failures.push_back({"measurement failed", "no value for " + key});
      }
    }
    open_.reset();
    out_.points.push_back(p);
    return p;
  }
  std::smatch m;
  if (std::regex_search(line, m, analysis_re())) {
    out_.analysis_s += parse_number(m[1].str()).value_or(0.0);
    return std::nullopt;
  }
  // A singular matrix during gmin stepping is often recovered from; it is the cause of a failure
  // only when the analysis then fails, so it is remembered until the analysis produced data.
  static const std::regex singular("singular matrix", std::regex::icase);
  if (std::regex_search(line, singular)) {
    singular_ = line;
    return std::nullopt;
  }
  if (line.rfind("No. of Data Rows", 0) == 0) singular_.clear();
  if (auto f = classify_line(line)) {
    if (f->cls != "timepoint bound") f->context = prev;  // ngspice's line before it is no clue there
    if (!singular_.empty() && (f->cls == "no convergence" || f->cls == "timestep too small")) {
      f->cls = "singular matrix";
      f->message = singular_ + " (then: " + f->message + ")";
    }
    if (open_) {
      open_->failures.push_back(*f);
    } else {
      out_.failures.push_back(*f);
    }
    return std::nullopt;
  }
  if (std::regex_match(line, m, meas_re())) {
    auto v = parse_number(m[2].str());
    if (v) out_.meas[to_lower(m[1].str())] = *v;
  }
  return std::nullopt;
}

ParsedOutput OutputParser::finish() {
  if (open_) {  // BEGIN without POINT: the session died inside this point
    Point p = *open_;
    if (p.failures.empty()) p.failures.push_back({"analysis aborted", "no result line for the point"});
    out_.points.push_back(p);
    open_.reset();
  }
  std::stable_sort(out_.points.begin(), out_.points.end(),
                   [](const Point& a, const Point& b) { return a.index < b.index; });
  return out_;
}

ParsedOutput parse_output(const std::string& text) {
  OutputParser p;
  for (auto& l : split_lines(text)) p.feed(l);
  return p.finish();
}

}  // namespace ebcml::spice
