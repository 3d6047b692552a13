#pragma once
// SPICE deck templates are files under decks/; rendering fills {{name}} placeholders and nothing
// else (no logic in templates). A placeholder with no value, or a malformed one, is an error that
// names the template. Every template may use {{tran_bound}} without a value from its caller: the
// lines of decks/tran_bound.control that arm the timepoint bound of the `tran $ebc_tran` after them,
// and {{max_probes}}: the transients after which a bisection inside one session gives up
// (defaults::kMaxBisectionTransients).
#include <map>
#include <set>
#include <string>

namespace ebcml::deck {

using Vars = std::map<std::string, std::string>;

inline constexpr const char* kTranBound = "tran_bound";
inline constexpr const char* kMaxProbes = "max_probes";

std::string render(const std::string& template_text, const Vars& vars, const std::string& template_name);
// The placeholder names a template uses (malformed ones are left to render to report).
std::set<std::string> placeholders(const std::string& template_text);

std::string render_file(const std::string& template_path, const Vars& vars);

// decks/ of the source tree (or $EBCML_HOME/decks).
std::string decks_dir();
std::string project_dir();

}  // namespace ebcml::deck
