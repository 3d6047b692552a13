// report::provenance_line: every report names the commit it was written at. Checked on a throw-away
// git repository (clean, then with a tracked file changed), on a folder that is no repository, and on
// the project itself against `git rev-parse HEAD`.
#include <filesystem>

#include <gtest/gtest.h>

#include "deck/render.h"
#include "report/provenance.h"
#include "spice/process.h"
#include "test_support.h"
#include "util/text.h"

using namespace ebcml;

namespace {

// First line of a git command's output in `dir` ("" when it fails). The identity is given on the
// command line so that the test needs no git configuration in HOME.
std::string git(const std::string& dir, std::vector<std::string> args) {
  spice::ProcessSpec ps;
  ps.argv = {"git", "-C", dir, "-c", "user.name=ebcml test", "-c", "user.email=test@ebcml.invalid",
             "-c", "commit.gpgsign=false"};
  ps.argv.insert(ps.argv.end(), args.begin(), args.end());
  const auto r = spice::run_process(ps);
  const auto lines = split_lines(r.output);
  return r.exit_code == 0 && r.signal == 0 && !lines.empty() ? trim(lines.front()) : std::string();
}

bool starts_with(const std::string& s, const std::string& prefix) { return s.rfind(prefix, 0) == 0; }

}  // namespace

TEST(ReportProvenance, NamesTheCommitAndSaysDirtyForAChangedTree) {
  const std::string dir = test::fresh_dir("provenance_git");
  git(dir, {"init", "-q"});
  write_file_atomic(dir + "/a.txt", "one\n");
  git(dir, {"add", "a.txt"});
  git(dir, {"commit", "-q", "-m", "first"});
  const std::string head = git(dir, {"rev-parse", "HEAD"});
  ASSERT_EQ(head.size(), 40u) << "git could not commit in " << dir;

  const std::string clean = report::source_revision(dir);
  EXPECT_GE(clean.size(), 7u) << clean;
  EXPECT_TRUE(starts_with(head, clean)) << clean << " is not a prefix of " << head;

  // A report rewritten (the output of the runs that name the commit) leaves the source clean.
  std::filesystem::create_directories(dir + "/reports");
  write_file_atomic(dir + "/reports/r.md", "old\n");
  git(dir, {"add", "reports/r.md"});
  git(dir, {"commit", "-q", "-m", "report"});
  const std::string with_report = report::source_revision(dir);
  write_file_atomic(dir + "/reports/r.md", "new\n");
  EXPECT_EQ(report::source_revision(dir), with_report);

  write_file_atomic(dir + "/a.txt", "two\n");
  const std::string dirty = report::source_revision(dir);
  EXPECT_EQ(dirty, with_report + "-dirty");
}

TEST(ReportProvenance, AFolderOutsideGitIsSaidToBeSo) {
  EXPECT_EQ(report::source_revision(test::fresh_dir("provenance_plain")), "not a git tree");
}

TEST(ReportProvenance, TheHeaderLineNamesTheProjectsCommit) {
  const std::string line = report::provenance_line();
  const std::string head = git(deck::project_dir(), {"rev-parse", "HEAD"});
  if (head.empty()) {
    EXPECT_NE(line.find("not a git tree"), std::string::npos) << line;
    return;
  }
  const std::string rev = report::source_revision(deck::project_dir());
  EXPECT_TRUE(starts_with(head, rev.substr(0, rev.find("-dirty")))) << rev << " vs " << head;
  EXPECT_NE(line.find("`" + rev + "`"), std::string::npos) << line;
  EXPECT_EQ(line.find('\n'), std::string::npos) << "one line";
}
