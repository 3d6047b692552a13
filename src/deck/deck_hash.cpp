#include "deck/deck_hash.h"

#include <filesystem>
#include <mutex>
#include <set>
#include <unordered_map>

#include <fmt/format.h>
#include <xxhash.h>

#include "spice/process.h"
#include "spice/tran_bound.h"
#include "util/error.h"
#include "deck/render.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace ebcml::deck {

std::string text_hash(const std::string& text) {
  XXH128_hash_t h = XXH3_128bits(text.data(), text.size());
  return fmt::format("{:016x}{:016x}", h.high64, h.low64);
}

const std::string& ngspice_version() {
  static std::once_flag once;
  static std::string version;
  std::call_once(once, [] {
    spice::ProcessSpec spec;
    spec.argv = {"ngspice", "--version"};
    auto r = spice::run_process(spec);
    if (r.exit_code != 0) throw Error(801, "ngspice: not found on PATH or `ngspice --version` failed");
    for (auto& line : split_lines(r.output))
      if (line.find("ngspice-") != std::string::npos) version += trim(line);
    if (version.empty()) version = r.output;
  });
  return version;
}

namespace {

// .lib/.include targets of one SPICE text ("file" or file; .lib may carry a section name).
std::vector<std::string> loaded_files(const std::string& text) {
  std::vector<std::string> out;
  for (auto& raw : split_lines(text)) {
    auto toks = split_ws(raw);
    if (toks.size() < 2) continue;
    std::string kw = to_lower(toks[0]);
    if (kw == ".include" || kw == ".inc" || kw == ".lib" || kw == "osdi") {
      std::string f = toks[1];
      if (f.size() >= 2 && (f.front() == '"' || f.front() == '\'')) f = f.substr(1, f.size() - 2);
      out.push_back(f);
    }
  }
  return out;
}

std::string expand_kit_vars(std::string s, const kit::Kit& kit) {
  for (auto [var, val] : {std::pair<std::string, std::string>{"$PDK_ROOT", kit.pdk_root}, {"$PDK", kit::kPdkName}}) {
    for (size_t p; (p = s.find(var)) != std::string::npos;) s.replace(p, var.size(), val);
  }
  return s;
}

}  // namespace

std::string portable(std::string s, const kit::Kit& kit) {
  for (auto [dir, name] : {std::pair<std::string, std::string>{project_dir(), "@PROJECT@"}, {kit.root, "@KIT@"}}) {
    if (dir.empty()) continue;
    for (size_t p = 0; (p = s.find(dir, p)) != std::string::npos;) {
      s.replace(p, dir.size(), name);
      p += name.size();
    }
  }
  return s;
}

namespace {

class FileHasher {
 public:
  explicit FileHasher(const kit::Kit& kit) : kit_(kit) {
    search_ = {kit.models_dir(), kit.root + "/libs.ref/sg13g2_stdcell/spice", kit.root + "/libs.ref/sg13g2_io/spice"};
  }

  // Adds the digest of `name` (and what it loads) to `acc`; unresolvable names are hashed as names so
  // that ngspice, not the hasher, reports them.
  void add(const std::string& name, const std::string& base_dir, std::string& acc, std::set<std::string>& seen) {
    std::string path = resolve(expand_kit_vars(name, kit_), base_dir);
    if (path.empty()) {
      acc += "missing:" + name + "\n";
      return;
    }
    if (!seen.insert(path).second) return;
    const auto& entry = digest(path);
    acc += portable(path, kit_) + ":" + entry.hash + "\n";
    for (auto& child : entry.children) add(child, fs::path(path).parent_path().string(), acc, seen);
  }

 private:
  struct Entry {
    std::string hash;
    std::vector<std::string> children;
  };

  std::string resolve(const std::string& name, const std::string& base_dir) const {
    fs::path p(name);
    if (p.is_absolute()) return fs::exists(p) ? p.string() : "";
    if (!base_dir.empty() && fs::exists(fs::path(base_dir) / p)) return (fs::path(base_dir) / p).string();
    for (auto& d : search_)
      if (fs::exists(fs::path(d) / p)) return (fs::path(d) / p).string();
    return "";
  }

  const Entry& digest(const std::string& path) {
    std::lock_guard<std::mutex> lock(mu_);
    // Memo by path, size and modification time: a file edited during the process is hashed again.
    std::error_code ec;
    auto stamp = fmt::format("{}|{}|{}", path, fs::file_size(path, ec),
                             fs::last_write_time(path, ec).time_since_epoch().count());
    auto it = memo_.find(stamp);
    if (it != memo_.end()) return it->second;
    Entry e;
    std::string text = read_file(path);
    e.hash = text_hash(portable(text, kit_));
    bool binary = path.size() > 5 && path.substr(path.size() - 5) == ".osdi";
    if (!binary) e.children = loaded_files(text);
    return memo_.emplace(stamp, std::move(e)).first->second;
  }

  // A copy: the hasher is kept per kit root for the whole process, past the Engine whose Kit
  // first made it (two engines in one test binary read a dangling reference).
  const kit::Kit kit_;
  std::vector<std::string> search_;
  std::mutex mu_;
  std::unordered_map<std::string, Entry> memo_;
};

}  // namespace

std::string deck_hash(const kit::Kit& kit, const std::string& deck_text, const std::string& deck_dir) {
  static std::mutex mu;
  static std::unordered_map<std::string, std::unique_ptr<FileHasher>> hashers;
  FileHasher* hasher;
  {
    std::lock_guard<std::mutex> lock(mu);
    auto& h = hashers[kit.root];
    if (!h) h = std::make_unique<FileHasher>(kit);
    hasher = h.get();
  }
  // The engine's own version: a change to how output is read or classified is a different key.
  std::string acc = std::string("engine:") + kEngineVersion + "\ndeck:" + text_hash(portable(deck_text, kit)) + "\n";
  // What the runner adds to a deck (the timepoint bound: its count, and the block a deck without a
  // control block gets) and to the kit's .spiceinit; the kit's own file, with what it loads, follows.
  static const std::string added = text_hash(spice::tran_bound_text()) + " " + text_hash(kit::kSpiceinitAddition);
  acc += "added:" + added + "\n";
  std::set<std::string> seen;
  hasher->add(kit.spiceinit(), "", acc, seen);
  for (auto& f : loaded_files(deck_text)) hasher->add(f, deck_dir, acc, seen);
  acc += "ngspice:" + ngspice_version() + "\n";
  return text_hash(acc);
}

}  // namespace ebcml::deck
