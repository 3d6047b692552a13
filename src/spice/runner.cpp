#include "spice/runner.h"

#include <algorithm>
#include <atomic>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <unistd.h>

#include <fmt/format.h>

#include "deck/deck_hash.h"
#include "spice/process.h"
#include "spice/tran_bound.h"
#include "util/error.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace ebcml::spice {

std::string work_root_default() {
  const char* w = std::getenv("EBCML_WORK");
  if (w && *w) return w;
  return fmt::format("/tmp/ebcml-work-{}", ::getuid());
}

namespace {

std::string safe_name(const std::string& s) {
  std::string out;
  for (char c : s) out += (std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '-') ? c : '_';
  return out.substr(0, 80);
}

// Words in a failure message worth looking for in the deck.
std::vector<std::string> clues(const Failure& f) {
  std::vector<std::string> out;
  std::smatch m;
  static const std::regex quoted(R"(['"]([^'"]+)['"])");
  static const std::regex after_colon(R"(unknown subckt:\s*(\S+))", std::regex::icase);
  static const std::regex meas_name(R"(^\.?meas\w*\s+\w+\s+(\S+))", std::regex::icase);
  static const std::regex measure_name(R"(measure\s+(\S+))", std::regex::icase);
  static const std::regex include(R"(file\s+(\S+))", std::regex::icase);
  static const std::regex var(R"(&(\w+): no such variable)", std::regex::icase);
  if (std::regex_search(f.message, m, after_colon)) out.push_back(m[1]);
  if (std::regex_search(f.message, m, meas_name)) out.push_back(m[1]);
  if (std::regex_search(f.message, m, measure_name)) out.push_back(m[1]);
  if (std::regex_search(f.message, m, var)) out.push_back(m[1]);
  if (std::regex_search(f.message, m, include)) out.push_back(m[1]);
  if (std::regex_search(f.message, m, quoted)) out.push_back(m[1]);
  // "could not find a valid modelname" follows the offending element line.
  auto ctx = split_ws(f.context);
  if (!ctx.empty() && ctx.size() >= 3) out.push_back(ctx[0]);
  return out;
}

}  // namespace

int locate_failure_line(const std::string& deck_text, const Failure& f) {
  auto lines = split_lines(deck_text);
  // The first line is the title and '*' lines are comments: words there are not the cause.
  for (size_t i = 0; i < lines.size(); ++i)
    if (i == 0 || trim(lines[i]).rfind('*', 0) == 0) lines[i].clear();
  for (const auto& clue : clues(f)) {
    std::string c = to_lower(clue);
    if (c.size() < 2) continue;
    // Prefer a line whose first token is the clue (an element or a .meas of that name), then any
    // line with the clue as a whole token.
    for (size_t i = 0; i < lines.size(); ++i) {
      auto toks = split_ws(to_lower(lines[i]));
      if (!toks.empty() && toks[0] == c) return static_cast<int>(i + 1);
    }
    for (size_t i = 0; i < lines.size(); ++i) {
      auto toks = split_ws(to_lower(lines[i]));
      for (auto& t : toks)
        if (t == c || t == "v(" + c + ")") return static_cast<int>(i + 1);
    }
    for (size_t i = 0; i < lines.size(); ++i)
      if (to_lower(lines[i]).find(c) != std::string::npos)
        return static_cast<int>(i + 1);
  }
  return 0;
}

std::string describe_failure(const std::string& deck_text, const std::string& deck_path, const Failure& fail) {
  Failure f = fail;
  // "Simulation interrupted due to error!" says nothing: the line before it is ngspice's cause, and
  // the deck line is found from that.
  if (f.generic() && !f.context.empty() && f.context.rfind("Circuit:", 0) != 0 && f.context.rfind("Note:", 0) != 0) {
    f.message = f.context + " (then: " + fail.message + ")";
    f.context.clear();
  }
  int line = locate_failure_line(deck_text, f);
  if (line <= 0) {
    // "could not find a valid modelname" follows the element line ngspice echoed.
    if (f.cls == "unknown model" && !f.context.empty()) f.message += " (" + f.context + ")";
    return numbered(1016, fmt::format("{}: {}: {}", deck_path, f.cls, f.message));
  }
  std::string text = trim(split_lines(deck_text)[static_cast<size_t>(line - 1)]);
  if (text.size() > 60) text = text.substr(0, 57) + "...";
  return numbered(1018, fmt::format("{}:{}: {}: {} [deck line: {}]", deck_path, line, f.cls, f.message, text));
}

RunOutcome run_deck(const kit::Kit& kit, const std::string& deck_text, const std::string& deck_name,
                    const RunOptions& opt,
                    const std::function<void(const Point&, const std::string&)>& on_point) {
  std::string root = opt.work_root.empty() ? work_root_default() : opt.work_root;
  // pid + a per-process sequence: the same deck run by two threads at once gets two folders.
  static std::atomic<unsigned long> seq{0};
  std::string dir = fmt::format("{}/{}-{}-{}-{}", root, safe_name(deck_name), deck::text_hash(deck_text).substr(0, 12),
                                ::getpid(), seq++);
  fs::create_directories(dir);
  kit::stage_spiceinit(kit, dir);
  RunOutcome out;
  out.deck_path = dir + "/deck.sp";
  std::string text;
  try {
    text = bound_transients(deck_text, out.deck_path);
  } catch (const Error&) {
    write_file_atomic(out.deck_path, deck_text);  // kept for the user to open
    throw;
  }
  write_file_atomic(out.deck_path, text);

  OutputParser parser;
  ProcessSpec spec;
  // Line-buffered stdout: ngspice's echo lines (stdout) and its notes and warnings (stderr) share one
  // pipe; with a block-buffered stdout a note could land inside a POINT line.
  spec.argv = {"stdbuf", "-oL", "-eL", "ngspice", "-b", "deck.sp"};
  spec.cwd = dir;
  spec.env = kit::child_env(kit);
  // A long run says it is still going, naming its deck (defaults.h: how often). A report, not a
  // limit: what ends a run is a count (spice/tran_bound.h).
  const bool tty = ::isatty(2);
  spec.progress_every_s = tty ? defaults::kProgressEveryTty_s : defaults::kProgressEveryLog_s;
  spec.on_progress = [&](double elapsed_s) {
    std::string line = fmt::format("ebcml: still running {} ({:.0f} s)", out.deck_path, elapsed_s);
    std::fprintf(stderr, tty ? "\r%-78s\n" : "%s\n", line.c_str());
  };
  spec.on_line = [&](const std::string& line) {
    auto p = parser.feed(line);
    if (p && on_point) on_point(*p, out.deck_path);
  };
  ProcessResult pr;
  try {
    pr = run_process(spec);
  } catch (const Error& e) {
    throw Error(1012, fmt::format("{}: {}", out.deck_path, e.what()));
  }
  out.wall_s = pr.wall_s;
  out.parsed = parser.finish();

  std::optional<Failure> fail;
  if (auto* f = out.parsed.main_failure()) fail = *f;
  if (pr.signal) {
    fail = Failure{"killed", fmt::format("ngspice killed by signal {}", pr.signal)};
  } else if (pr.exit_code == 127) {
    fail = Failure{"not run", "ngspice not found on PATH"};
  } else if (!fail && pr.exit_code != 0 &&
             std::all_of(out.parsed.points.begin(), out.parsed.points.end(), [](const Point& p) { return p.ok(); })) {
    fail = Failure{"error", fmt::format("ngspice exited with code {}", pr.exit_code)};
  }
  if (fail) {
    out.error = describe_failure(text, out.deck_path, *fail);
    write_file_atomic(dir + "/ngspice.log", pr.output);
    return out;
  }
  out.ok = true;
  bool point_failed = std::any_of(out.parsed.points.begin(), out.parsed.points.end(),
                                  [](const Point& p) { return !p.ok(); });
  // EBCML_KEEP=1 keeps every deck and log, for looking at what ran.
  const char* keep = std::getenv("EBCML_KEEP");
  if (point_failed || (keep && *keep == '1')) {
    write_file_atomic(dir + "/ngspice.log", pr.output);
  } else {
    std::error_code ec;
    fs::remove_all(dir, ec);
  }
  return out;
}

}  // namespace ebcml::spice
