#include "util/text.h"

#include <atomic>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <unistd.h>

#include <fmt/format.h>

#include "util/error.h"
#include "util/interrupt.h"

namespace ebcml {

std::string read_file(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error(404, fmt::format("{}: cannot open for reading", path));
  std::ostringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

void write_file_atomic(const std::string& path, const std::string& text) {
  namespace fs = std::filesystem;
  fs::path p(path);
  if (p.has_parent_path()) fs::create_directories(p.parent_path());
  // pid + a per-process sequence: two threads writing the same path (one deck run twice at once by
  // a pool) must not share a temporary file.
  static std::atomic<unsigned long> seq{0};
  AtomicWriteScope scope;  // an interrupt waits for this write to end (util/interrupt.h)
  std::string tmp = fmt::format("{}.tmp.{}.{}", path, ::getpid(), seq++);
  {
    std::ofstream out(tmp, std::ios::binary | std::ios::trunc);
    if (!out) throw Error(405, fmt::format("{}: cannot open for writing", tmp));
    out << text;
    out.flush();
    if (!out) throw Error(406, fmt::format("{}: write failed", tmp));
  }
  std::error_code ec;
  fs::rename(tmp, p, ec);
  if (ec) throw Error(407, fmt::format("{}: rename from {} failed: {}", path, tmp, ec.message()));
}

std::string trim(std::string_view s) {
  size_t b = 0, e = s.size();
  while (b < e && std::isspace(static_cast<unsigned char>(s[b]))) ++b;
  while (e > b && std::isspace(static_cast<unsigned char>(s[e - 1]))) --e;
  return std::string(s.substr(b, e - b));
}

std::vector<std::string> split_ws(std::string_view s) {
  std::vector<std::string> out;
  std::istringstream ss{std::string(s)};
  std::string tok;
  while (ss >> tok) out.push_back(tok);
  return out;
}

std::vector<std::string> split_lines(std::string_view s) {
  std::vector<std::string> out;
  size_t start = 0;
  while (start <= s.size()) {
    size_t nl = s.find('\n', start);
    if (nl == std::string_view::npos) {
      if (start < s.size()) out.emplace_back(s.substr(start));
      break;
    }
    std::string_view line = s.substr(start, nl - start);
    if (!line.empty() && line.back() == '\r') line.remove_suffix(1);
    out.emplace_back(line);
    start = nl + 1;
  }
  return out;
}

std::string to_lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::optional<double> parse_number(std::string_view token) {
  std::string t = to_lower(trim(token));
  if (t.empty()) return std::nullopt;
  errno = 0;
  char* end = nullptr;
  double v = std::strtod(t.c_str(), &end);
  if (end == t.c_str() || errno == ERANGE) return std::nullopt;
  std::string suffix(end);
  static const std::pair<const char*, double> scales[] = {
      {"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
      {"m", 1e-3},  {"k", 1e3},   {"g", 1e9},   {"t", 1e12}};
  if (!suffix.empty()) {
    bool matched = false;
    for (auto& [s, f] : scales) {
      if (suffix == s) {
        v *= f;
        matched = true;
        break;
      }
    }
    if (!matched) return std::nullopt;
  }
  if (!std::isfinite(v)) return std::nullopt;
  return v;
}

std::string format_double(double v) { return fmt::format("{}", v); }

}  // namespace ebcml
