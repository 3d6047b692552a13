#include "deck/render.h"

#include <cctype>
#include <cstdlib>

#include <fmt/format.h>

#include "defaults.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::deck {

namespace {

int line_of(const std::string& text, size_t pos) {
  int line = 1;
  for (size_t i = 0; i < pos && i < text.size(); ++i)
    if (text[i] == '\n') ++line;
  return line;
}

bool valid_name(const std::string& n) {
  if (n.empty() || !(std::isalpha(static_cast<unsigned char>(n[0])) || n[0] == '_')) return false;
  for (char c : n)
    if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
  return true;
}

// {{tran_bound}}: the lines that arm the timepoint bound of the transient after them, offered to every
// template (decks/tran_bound.control; the runner refuses a transient without it, spice/tran_bound.h).
const std::string& tran_bound_snippet() {
  static const std::string text = [] {
    // The deck compares its count with max_points (`stop after`): the bound is set here.
    // gate: spice.tran_points_max
    std::string t = render_file(decks_dir() + "/tran_bound.control",
                                {{"points_per_tmax", fmt::format("{}", defaults::kTranPointsPerMaxStep)},
                                 {"max_points", std::to_string(defaults::kMaxTranPoints)}});
    while (!t.empty() && t.back() == '\n') t.pop_back();  // the placeholder's own line ends it
    return t;
  }();
  return text;
}

// {{max_probes}}: the transients after which a bisection inside one ngspice session gives up (an
// error naming the point, never a value), offered to every template like {{tran_bound}}.
const std::string& max_probes_text() {
  // The decks compare their count with it (`ebc_nv ge {{max_probes}}`): the bound is set here.
  // gate: spice.bisection_transients
  static const std::string text = std::to_string(defaults::kMaxBisectionTransients);
  return text;
}

}  // namespace

std::string render(const std::string& text, const Vars& vars, const std::string& name) {
  std::string out;
  out.reserve(text.size());
  size_t pos = 0;
  while (true) {
    size_t open = text.find("{{", pos);
    size_t stray_close = text.find("}}", pos);
    if (stray_close != std::string::npos && (open == std::string::npos || stray_close < open))
      throw Error(802, fmt::format("{}:{}: '}}}}' without '{{{{'", name, line_of(text, stray_close)));
    if (open == std::string::npos) {
      out.append(text, pos, std::string::npos);
      break;
    }
    out.append(text, pos, open - pos);
    size_t close = text.find("}}", open + 2);
    size_t nl = text.find('\n', open);
    if (close == std::string::npos || (nl != std::string::npos && nl < close))
      throw Error(803, fmt::format("{}:{}: unterminated placeholder", name, line_of(text, open)));
    std::string key = trim(std::string_view(text).substr(open + 2, close - open - 2));
    if (!valid_name(key))
      throw Error(804, fmt::format("{}:{}: malformed placeholder '{{{{{}}}}}'", name, line_of(text, open), key));
    auto it = vars.find(key);
    if (it != vars.end()) {
      out += it->second;
    } else if (key == kTranBound) {
      out += tran_bound_snippet();
    } else if (key == kMaxProbes) {
      out += max_probes_text();
    } else {
      throw Error(805, fmt::format("{}:{}: placeholder '{}' has no value", name, line_of(text, open), key));
    }
    pos = close + 2;
  }
  return out;
}

std::set<std::string> placeholders(const std::string& text) {
  std::set<std::string> out;
  for (size_t open = text.find("{{"); open != std::string::npos; open = text.find("{{", open + 2)) {
    size_t close = text.find("}}", open + 2);
    if (close == std::string::npos) break;
    std::string key = trim(std::string_view(text).substr(open + 2, close - open - 2));
    if (valid_name(key)) out.insert(key);
  }
  return out;
}

std::string render_file(const std::string& path, const Vars& vars) { return render(read_file(path), vars, path); }

std::string project_dir() {
  const char* home = std::getenv("EBCML_HOME");
  return (home && *home) ? std::string(home) : std::string(EBCML_SOURCE_DIR);
}

std::string decks_dir() { return project_dir() + "/decks"; }

}  // namespace ebcml::deck
