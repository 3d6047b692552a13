#pragma once
// yaml-cpp with errors that name the file (and line) and the key: one line each.
#include <string>

#include <yaml-cpp/yaml.h>

#include "defaults.h"

namespace ebcml {

// `what` names the kind of file in the error ("corners file", "cell catalog").
YAML::Node load_yaml(const std::string& path, const std::string& what);
// A required key; `where` is "<file>: <entry>".
std::string yaml_string(const YAML::Node& n, const char* key, const std::string& where);
// A required number, finite and within m (util/number_check.h): `.inf`, `.nan`, `1e300` are refused.
double yaml_number(const YAML::Node& n, const char* key, const std::string& where, const defaults::Magnitude& m);

}  // namespace ebcml
