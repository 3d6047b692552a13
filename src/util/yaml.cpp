#include "util/yaml.h"

#include <fmt/format.h>

#include "util/error.h"
#include "util/number_check.h"

namespace ebcml {

YAML::Node load_yaml(const std::string& path, const std::string& what) {
  try {
    return YAML::LoadFile(path);
  } catch (const YAML::BadFile&) {
    throw Error(408, fmt::format("{}: cannot open {}", path, what));
  } catch (const YAML::Exception& e) {
    throw Error(409, fmt::format("{}:{}: {}", path, e.mark.line + 1, e.msg));
  }
}

std::string yaml_string(const YAML::Node& n, const char* key, const std::string& where) {
  if (!n[key]) throw Error(410, fmt::format("{}: missing '{}'", where, key));
  return n[key].as<std::string>();
}

double yaml_number(const YAML::Node& n, const char* key, const std::string& where, const defaults::Magnitude& m) {
  if (!n[key]) throw Error(411, fmt::format("{}: missing '{}'", where, key));
  const std::string text = n[key].IsScalar() ? n[key].Scalar() : "";
  double v = 0;
  try {
    v = n[key].as<double>();
  } catch (const YAML::Exception&) {
    // YAML spells infinity .inf; a plain inf, nan or 1e400 is no YAML number, but is named as what it is.
    auto plain = read_number(text);
    if (!plain) throw Error(412, fmt::format("{}: '{}' is not a number", where, key));
    v = *plain;
  }
  check_number(v, text, m, fmt::format("{}: {}", where, key));
  return v;
}

}  // namespace ebcml
