#include "report/provenance.h"

#include <fmt/format.h>

#include "deck/render.h"
#include "spice/process.h"
#include "util/text.h"

namespace ebcml::report {

std::string source_revision(const std::string& dir) {
  spice::ProcessSpec ps;
  // --no-optional-locks: --dirty refreshes the index; other runs in the same tree must not meet its lock.
  // --exclude=*: the commit's own hash, never a tag's name (a release tag would hide the hash).
  ps.argv = {"git", "--no-optional-locks", "-C", dir, "describe", "--always", "--dirty", "--exclude=*"};
  const auto r = spice::run_process(ps);
  const auto lines = split_lines(r.output);
  if (r.signal != 0 || r.exit_code != 0 || lines.empty()) return "not a git tree";
  return trim(lines.front());
}

std::string provenance_line() {
  return fmt::format("Source tree: `{}` (git describe --always --dirty --exclude=*).",
                     source_revision(deck::project_dir()));
}

}  // namespace ebcml::report
