#include "util/interrupt.h"

#include <atomic>
#include <condition_variable>
#include <csignal>
#include <cstdio>
#include <cstring>
#include <mutex>
#include <pthread.h>
#include <set>
#include <shared_mutex>
#include <thread>
#include <unistd.h>

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml {

namespace {

std::mutex g_children_mu;
std::condition_variable g_children_cv;
std::set<pid_t> g_children;  // process group ids of live children
std::atomic<bool> g_interrupted{false};
std::shared_mutex g_write_mu;

sigset_t interrupt_signals() {
  sigset_t s;
  sigemptyset(&s);
  sigaddset(&s, SIGINT);
  sigaddset(&s, SIGTERM);
  return s;
}

[[noreturn]] void wind_down(int sig) {
  size_t killed = 0;
  {
    std::unique_lock<std::mutex> lock(g_children_mu);
    g_interrupted = true;
    killed = g_children.size();
    for (pid_t pg : g_children) ::kill(-pg, SIGKILL);
    // The children's readers store what their pipes still hold (points already printed) and then
    // deregister: SIGKILL closes every pipe at once, and a reader deregisters however it ends
    // (spice/process.cpp), so this wait ends without a limit in seconds.
    g_children_cv.wait(lock, [] { return g_children.empty(); });
  }
  // No atomic write is in flight once this is held, and none starts after.
  std::unique_lock<std::shared_mutex> writes(g_write_mu);
  std::fflush(stdout);
  std::string line = fmt::format("ebcml: interrupted by {}: {} child process group(s) killed; results measured so far stay cached\n",
                                 sig == SIGINT ? "SIGINT" : "SIGTERM", killed);
  if (::isatty(2)) line = "\n" + line;  // after the pool's progress line
  (void)!::write(2, line.data(), line.size());
  ::_exit(128 + sig);
}

}  // namespace

void install_interrupt_handling() {
  sigset_t s = interrupt_signals();
  if (int rc = ::pthread_sigmask(SIG_BLOCK, &s, nullptr); rc != 0)
    throw Error(401, fmt::format("cannot block SIGINT/SIGTERM: {}", std::strerror(rc)));
  std::thread([s] {
    int sig = 0;
    while (::sigwait(&s, &sig) != 0) {
    }
    wind_down(sig);
  }).detach();
}

bool interrupted() { return g_interrupted; }

pid_t fork_child_group(const std::function<void()>& in_child) {
  std::lock_guard<std::mutex> lock(g_children_mu);
  if (g_interrupted) throw Error(402, "interrupted: no new process is started");
  pid_t pid = ::fork();
  if (pid < 0) throw Error(403, fmt::format("fork failed: {}", std::strerror(errno)));
  if (pid == 0) {
    sigset_t s = interrupt_signals();
    ::sigprocmask(SIG_UNBLOCK, &s, nullptr);
    ::setpgid(0, 0);
    in_child();
    ::_exit(127);
  }
  // Also here: the group must exist before an interrupt may kill it, whichever side runs first.
  ::setpgid(pid, pid);
  g_children.insert(pid);
  return pid;
}

void child_group_ended(pid_t pgid) {
  std::lock_guard<std::mutex> lock(g_children_mu);
  g_children.erase(pgid);
  g_children_cv.notify_all();
}

AtomicWriteScope::AtomicWriteScope() { g_write_mu.lock_shared(); }
AtomicWriteScope::~AtomicWriteScope() { g_write_mu.unlock_shared(); }

}  // namespace ebcml
