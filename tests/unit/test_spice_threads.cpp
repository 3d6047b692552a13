// One thread per ngspice run (issue 19): ngspice loads devices with two OpenMP threads unless told,
// and the pool already runs one ngspice per core. The thread count is read from the running child
// itself, through the project's runner (the .spiceinit it stages, the environment it gives).
#include <csignal>
#include <fstream>
#include <iterator>

#include <gtest/gtest.h>

#include "spice/runner.h"
#include "test_support.h"

using namespace ebcml;

TEST(SpiceThreads, TheRunningNgspiceHasOneThread) {
  auto kit = kit::find_kit();
  spice::RunOptions opt;
  opt.work_root = test::fresh_dir("threads");
  std::vector<int> pids;
  std::string threads, environ;
  // Called when the deck echoes its marker: after the operating point (the OpenMP threads exist
  // from the first device load on), while the transient after it runs.
  auto on_marker = [&](const spice::Point&, const std::string&) {
    pids = test::ngspice_children();
    if (pids.size() != 1) return;
    threads = test::proc_status(pids[0], "Threads");
    std::ifstream in("/proc/" + std::to_string(pids[0]) + "/environ");
    environ.assign(std::istreambuf_iterator<char>(in), {});
    ::kill(pids[0], SIGKILL);  // the rest of the transient is not needed
  };
  spice::run_deck(kit, test::render_case("threads_probe.sp"), "threads_probe", opt, on_marker);
  ASSERT_EQ(pids.size(), 1u) << "the marker came, but no running ngspice child was found";
  EXPECT_EQ(threads, "1");
  EXPECT_NE(environ.find(std::string("OMP_NUM_THREADS=1") + '\0'), std::string::npos);
}
