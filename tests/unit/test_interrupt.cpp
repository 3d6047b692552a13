// SIGTERM in the middle of a run: `ebcml liberty` (a latch with setup/hold, from an empty cache) is
// killed while its ngspice children run; afterwards no ngspice of that run is alive, every cache
// entry is whole (parses and passes its checksum), no temporary file is left, every entry that was
// there before the signal still is, and ebcml said so in one line and exited 128 + SIGTERM.
#include <gtest/gtest.h>

#include <chrono>
#include <csignal>
#include <filesystem>
#include <set>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

#include "cache/cache.h"
#include "test_support.h"
#include "util/text.h"

using namespace ebcml;
namespace fs = std::filesystem;

namespace {

std::set<std::string> entries(const std::string& cache) {
  std::set<std::string> out;
  if (!fs::exists(cache)) return out;
  for (auto& e : fs::recursive_directory_iterator(cache))
    if (e.is_regular_file()) out.insert(e.path().string());
  return out;
}

// ngspice processes whose working folder is under `work` (each run has its own folder there).
int ngspice_under(const std::string& work) {
  int n = 0;
  for (auto& p : fs::directory_iterator("/proc")) {
    std::error_code ec;
    std::string comm;
    try {
      comm = trim(read_file(p.path().string() + "/comm"));
    } catch (...) {
      continue;
    }
    if (comm != "ngspice") continue;
    auto cwd = fs::read_symlink(p.path() / "cwd", ec).string();
    if (!ec && cwd.rfind(work, 0) == 0) ++n;
  }
  return n;
}

}  // namespace

TEST(Interrupt, SigtermKillsNgspiceAndLeavesTheCacheWhole) {
  const std::string dir = test::fresh_dir("interrupt");
  const std::string cache = dir + "/cache", work = dir + "/work", err = dir + "/stderr";
  pid_t pid = ::fork();
  ASSERT_GE(pid, 0);
  if (pid == 0) {
    ::setenv("EBCML_WORK", work.c_str(), 1);
    std::freopen("/dev/null", "w", stdout);
    std::freopen(err.c_str(), "w", stderr);
    ::execl(EBCML_BIN, "ebcml", "--cache", cache.c_str(), "-j", "2", "liberty", "--cells", "scl_dlatch_r", "-o",
            (dir + "/lib").c_str(), "--no-report", "--no-c2q-model", "--no-step-check", static_cast<char*>(nullptr));
    ::_exit(127);
  }
  // Wait until something is cached and ngspice runs.
  std::set<std::string> before;
  auto t0 = std::chrono::steady_clock::now();
  bool running = false;
  while (std::chrono::steady_clock::now() - t0 < std::chrono::seconds(120)) {
    before = entries(cache);
    if (!before.empty() && ngspice_under(work) > 0) {
      running = true;
      break;
    }
    int st;
    if (::waitpid(pid, &st, WNOHANG) == pid) FAIL() << "ebcml ended before it was signalled: " << read_file(err);
    std::this_thread::sleep_for(std::chrono::milliseconds(100));
  }
  if (!running) ::kill(pid, SIGKILL);
  ASSERT_TRUE(running) << "no ngspice and cache entry within 120 s";

  ASSERT_EQ(::kill(pid, SIGTERM), 0);
  int status = 0;
  ASSERT_EQ(::waitpid(pid, &status, 0), pid);
  ASSERT_TRUE(WIFEXITED(status));
  EXPECT_EQ(WEXITSTATUS(status), 128 + SIGTERM);

  auto lines = split_lines(read_file(err));
  ASSERT_FALSE(lines.empty());
  EXPECT_NE(lines.back().find("ebcml: interrupted by SIGTERM:"), std::string::npos) << lines.back();
  EXPECT_EQ(ngspice_under(work), 0);

  auto after = entries(cache);
  for (auto& p : before) EXPECT_TRUE(after.count(p)) << "lost: " << p;
  int whole = 0;
  for (auto& p : after) {
    EXPECT_EQ(p.find(".tmp."), std::string::npos) << "temporary file left: " << p;
    EXPECT_NO_THROW(cache::Cache::deserialize(read_file(p), p));
    ++whole;
  }
  EXPECT_GE(whole, static_cast<int>(before.size()));
}
