#pragma once
// Arithmetic of the kit's SPICE parameter expressions, as they stand in its model files:
// '8.418E-15*(Nx*0.25)**0.975*vbic_cje' or '2.08E-13*vbic_tf*((temper+273)/300)**0.7'.
// Numbers (with SPICE scale suffixes), names looked up in a table, + - * / ** ^, unary minus,
// parentheses and the few functions the kit uses (sqrt, exp, log, ln, pow, abs, min, max).
// Anything else is an Error naming `where` (the file and line) and the expression.
#include <map>
#include <string>

namespace ebcml::kit {

using ParamTable = std::map<std::string, double>;  // names lower-case

double eval_spice_expr(const std::string& expr, const ParamTable& vars, const std::string& where);

}  // namespace ebcml::kit
