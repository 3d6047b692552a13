#pragma once
// Liberty boolean expressions (`function`, ff `next_state`/`clocked_on`, latch `enable`/`data_in`,
// `clear`, `preset`, timing `when`), as the Liberty reference defines them: operands are pin names
// (a bus bit as NAME[n]) and the constants 0 and 1; `!` prefix and `'` postfix negate; `&`, `*` or
// plain juxtaposition is AND; `^` is XOR; `|` or `+` is OR; parentheses group. Only the syntax and
// the operand names are checked here: libcheck needs to know that OpenSTA and Yosys will read the
// same logic the characterizer meant, not the logic itself.
#include <set>
#include <string>

namespace ebcml::liberty {

struct ExprCheck {
  bool ok = false;
  std::string problem;            // empty when ok: "unexpected ')' at column 4", "unknown pin 'X'"
  std::set<std::string> operands;  // names used, constants excluded
};

// Parses text; every operand must be in `names` (pass an empty set to accept any name).
ExprCheck check_bool_expr(const std::string& text, const std::set<std::string>& names);

}  // namespace ebcml::liberty
