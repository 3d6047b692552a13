#include "report/provenance.h"

#include <optional>
#include <vector>

#include <fmt/format.h>

#include "deck/render.h"
#include "spice/process.h"
#include "util/text.h"

namespace ebcml::report {

namespace {

// A git command's output in `dir`; nullopt when it fails. --no-optional-locks: other runs in the
// same tree must never meet an index lock that a status refresh took.
std::optional<std::string> git(const std::string& dir, std::vector<std::string> args) {
  spice::ProcessSpec ps;
  ps.argv = {"git", "--no-optional-locks", "-C", dir};
  ps.argv.insert(ps.argv.end(), args.begin(), args.end());
  const auto r = spice::run_process(ps);
  if (r.signal != 0 || r.exit_code != 0) return std::nullopt;
  return r.output;
}

}  // namespace

std::string source_revision(const std::string& dir) {
  const auto head = git(dir, {"rev-parse", "--short", "HEAD"});
  if (!head || trim(*head).empty()) return "not a git tree";
  // What the reports and samples hold is output, rewritten by the very runs that name the commit
  // (several reports are written at once): only a change elsewhere makes the source dirty.
  const auto changed = git(dir, {"status", "--porcelain", "--untracked-files=no", "--", ".",
                                 ":(exclude)reports", ":(exclude)samples"});
  const bool dirty = !changed || !trim(*changed).empty();
  return trim(*head) + (dirty ? "-dirty" : "");
}

std::string provenance_line() {
  return fmt::format("Source tree: `{}` (the commit; -dirty when a tracked file outside reports/ and samples/ "
                     "differs from it).",
                     source_revision(deck::project_dir()));
}

}  // namespace ebcml::report
