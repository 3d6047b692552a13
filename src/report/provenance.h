#pragma once
// The commit a report was written at: one header line for every reports/*.md writer, so that a
// committed report that no longer matches the code says so by itself (issue 19).
#include <string>

namespace ebcml::report {

// The abbreviated hash of `dir`'s commit, with "-dirty" when a tracked file outside reports/ and
// samples/ (the outputs) differs from it; "not a git tree" when git finds no repository there or is
// not installed.
std::string source_revision(const std::string& dir);

// "Source tree: `<source_revision(project_dir)>` (...)." for a report header.
std::string provenance_line();

}  // namespace ebcml::report
