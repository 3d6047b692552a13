#pragma once
// Small text helpers shared by the parsers (SPICE output, cache entries, configs).
#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace ebcml {

std::string read_file(const std::string& path);  // throws Error naming the path
void write_file_atomic(const std::string& path, const std::string& text);  // temp file + rename
std::string trim(std::string_view s);
std::vector<std::string> split_ws(std::string_view s);
std::vector<std::string> split_lines(std::string_view s);
std::string to_lower(std::string s);
// Strict number parse (whole token, SPICE scale suffixes f p n u m k meg g t allowed); nullopt otherwise.
std::optional<double> parse_number(std::string_view token);
// Shortest text that reads back to the same double.
std::string format_double(double v);

}  // namespace ebcml
