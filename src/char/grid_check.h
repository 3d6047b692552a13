#pragma once
// Index grids are checked before anything runs: every value finite and within its unit's magnitude
// (defaults::Magnitude), positive (a load may be 0: an unloaded output is a point Liberty tables
// carry), strictly increasing (a Liberty index must be, and a duplicate is a wasted run), at most
// defaults::kMaxIndexValues values. Errors name the option or field and the offending value.
#include <string>
#include <vector>

#include "char/char_options.h"
#include "defaults.h"

namespace ebcml::chr {

// `name` is what the user wrote (an option such as --loads-ff) or the field's name; values are in
// the unit of that name, which `m` bounds.
void check_index(const std::vector<double>& values, const std::string& name, bool zero_ok, const defaults::Magnitude& m);
void check_value(double value, const std::string& name, bool zero_ok, const defaults::Magnitude& m);

// Every grid and scalar bound of a characterisation run (s and F); `where` names the cell. The
// constraint grid is checked on sequential cells only (the others have no setup/hold).
void check_char_grids(const CharOptions& o, const std::string& where, bool sequential);

}  // namespace ebcml::chr
