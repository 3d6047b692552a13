#pragma once
// The commit a report was written at: one header line for every reports/*.md writer, so that a
// committed report that no longer matches the code says so by itself (issue 19).
#include <string>

namespace ebcml::report {

// `git describe --always --dirty --exclude=*` of `dir`: the commit's abbreviated hash, with "-dirty"
// when tracked files differ from it; "not a git tree" when git finds no repository there or is not
// installed.
std::string source_revision(const std::string& dir);

// "Source tree: `<source_revision(project_dir)>` (git describe ...)." for a report header.
std::string provenance_line();

}  // namespace ebcml::report
