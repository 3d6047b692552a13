#include "cache/cache.h"

#include <cerrno>
#include <cstdio>
#include <cstring>
#include <fcntl.h>
#include <unistd.h>
#include <cstdlib>
#include <filesystem>

#include <fmt/format.h>
#include <xxhash.h>

#include "util/error.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace ebcml::cache {

namespace {
constexpr const char* kMagic = "ebcml-cache 1";

std::string checksum(const std::string& body) { return fmt::format("{:016x}", XXH3_64bits(body.data(), body.size())); }

std::string one_line(std::string s) {
  for (auto& c : s)
    if (c == '\n' || c == '\r') c = ' ';
  return s;
}
}  // namespace

Cache::Cache(std::string dir) : dir_(std::move(dir)) {}

std::string Cache::default_dir() {
  if (const char* c = std::getenv("EBCML_CACHE"); c && *c) return c;
  if (const char* x = std::getenv("XDG_CACHE_HOME"); x && *x) return std::string(x) + "/ebcml";
  if (const char* h = std::getenv("HOME"); h && *h) return std::string(h) + "/.cache/ebcml";
  return ".ebcml-cache";
}

std::string Cache::path_of(const std::string& key) const {
  if (key.size() < 4) throw Error(1201, fmt::format("cache key '{}' too short", key));
  return fmt::format("{}/{}/{}.txt", dir_, key.substr(0, 2), key.substr(2));
}

std::string Cache::serialize(const Entry& e) {
  std::string body = std::string(kMagic) + "\n";
  if (e.ok) {
    body += "status ok\n";
    for (auto& [k, v] : e.values) body += fmt::format("v {} {}\n", k, format_double(v));
  } else {
    body += "status error\n";
    body += "error " + one_line(e.error) + "\n";
  }
  return body + "check " + checksum(body) + "\n";
}

Entry Cache::deserialize(const std::string& text, const std::string& where) {
  auto pos = text.rfind("check ");
  if (text.rfind(kMagic, 0) != 0 || pos == std::string::npos || text.back() != '\n')
    throw Error(1202, fmt::format("{}: corrupt cache entry (truncated or not an entry)", where));
  std::string body = text.substr(0, pos);
  if (trim(text.substr(pos + 6)) != checksum(body))
    throw Error(1203, fmt::format("{}: corrupt cache entry (checksum mismatch)", where));
  Entry e;
  bool status_seen = false;
  for (auto& line : split_lines(body)) {
    if (line == kMagic || line.empty()) continue;
    if (line == "status ok") {
      e.ok = true;
      status_seen = true;
    } else if (line == "status error") {
      e.ok = false;
      status_seen = true;
    } else if (line.rfind("error ", 0) == 0) {
      e.error = line.substr(6);
    } else if (line.rfind("v ", 0) == 0) {
      auto toks = split_ws(line);
      auto v = toks.size() == 3 ? parse_number(toks[2]) : std::nullopt;
      if (!v) throw Error(1204, fmt::format("{}: corrupt cache entry (bad value line '{}')", where, line));
      e.values[toks[1]] = *v;
    } else {
      throw Error(1205, fmt::format("{}: corrupt cache entry (unknown line '{}')", where, line));
    }
  }
  if (!status_seen) throw Error(1206, fmt::format("{}: corrupt cache entry (no status)", where));
  return e;
}

std::optional<Entry> Cache::get(const std::string& key) const {
  std::string p = path_of(key);
  if (!fs::exists(p)) return std::nullopt;
  try {
    return deserialize(read_file(p), p);
  } catch (const Error& err) {
    warn(1208, std::string(err.what()) + "; re-running");
    std::error_code ec;
    fs::remove(p, ec);
    return std::nullopt;
  }
}

void Cache::probe_writable() const {
  auto fail = [&](const std::string& cause) { return Error(1207, fmt::format("cache: {}: not writable ({})", dir_, cause)); };
  std::error_code ec;
  fs::create_directories(dir_, ec);
  if (ec) throw fail(ec.message());
  if (!fs::is_directory(dir_, ec)) throw fail("not a directory");
  std::string probe = fmt::format("{}/.probe.{}", dir_, ::getpid());
  int fd = ::open(probe.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
  if (fd < 0) throw fail(std::strerror(errno));
  ::close(fd);
  ::unlink(probe.c_str());
}

void Cache::put(const std::string& key, const Entry& e) const { write_file_atomic(path_of(key), serialize(e)); }

}  // namespace ebcml::cache
