#pragma once
// Measured numbers by deck hash. An entry is written to a temporary file and renamed; it ends with a
// checksum of its own text, so a truncated or altered entry is detected on read and re-run instead
// of trusted. A failed run stores its error, never a number.
#include <map>
#include <optional>
#include <string>

namespace ebcml::cache {

struct Entry {
  bool ok = true;
  std::string error;                     // when !ok
  std::map<std::string, double> values;  // when ok
};

class Cache {
 public:
  explicit Cache(std::string dir);
  static std::string default_dir();  // $EBCML_CACHE, else $XDG_CACHE_HOME/ebcml, else ~/.cache/ebcml

  // nullopt when absent or corrupt (a corrupt entry is reported once on stderr and removed).
  std::optional<Entry> get(const std::string& key) const;
  void put(const std::string& key, const Entry& e) const;
  std::string path_of(const std::string& key) const;
  // Throws Error "cache: <dir>: not writable (<cause>)" unless the folder exists or can be made and
  // a file can be created in it; run before any simulation, so a bad path costs no run.
  void probe_writable() const;
  const std::string& dir() const { return dir_; }

  static std::string serialize(const Entry& e);
  // Throws Error naming `where` when the text is not a whole, intact entry.
  static Entry deserialize(const std::string& text, const std::string& where);

 private:
  std::string dir_;
};

}  // namespace ebcml::cache
