#include "util/yaml.h"

#include <fmt/format.h>

#include "util/error.h"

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

double yaml_number(const YAML::Node& n, const char* key, const std::string& where) {
  if (!n[key]) throw Error(411, fmt::format("{}: missing '{}'", where, key));
  try {
    return n[key].as<double>();
  } catch (const YAML::Exception&) {
    throw Error(412, fmt::format("{}: '{}' is not a number", where, key));
  }
}

}  // namespace ebcml
