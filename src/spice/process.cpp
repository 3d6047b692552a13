#include "spice/process.h"

#include <chrono>
#include <csignal>
#include <cstring>
#include <fcntl.h>
#include <poll.h>
#include <sys/wait.h>
#include <unistd.h>

#include <fmt/format.h>

#include "util/error.h"
#include "util/interrupt.h"

extern char** environ;

namespace ebcml::spice {

namespace {

// Reads the child's merged output until it closes, line by line to spec.on_line (the unfinished
// last line is left in `pending`), with a progress call every spec.progress_every_s.
void read_output(int fd, const ProcessSpec& spec, std::chrono::steady_clock::time_point t0, std::string& output,
                 std::string& pending) {
  char buf[65536];
  double next_progress_s = spec.progress_every_s;
  for (;;) {
    int wait_ms = -1;
    if (spec.on_progress && spec.progress_every_s > 0) {
      const double elapsed = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      if (elapsed >= next_progress_s) {
        spec.on_progress(elapsed);
        while (next_progress_s <= elapsed) next_progress_s += spec.progress_every_s;
      }
      wait_ms = static_cast<int>((next_progress_s - elapsed) * 1000) + 1;
    }
    pollfd p{fd, POLLIN, 0};
    int r = ::poll(&p, 1, wait_ms);
    if (r < 0 && errno == EINTR) continue;
    if (r == 0) continue;  // time for the next progress report
    ssize_t n = ::read(fd, buf, sizeof buf);
    if (n < 0 && errno == EINTR) continue;
    if (n <= 0) return;
    output.append(buf, static_cast<size_t>(n));
    if (spec.on_line) {
      pending.append(buf, static_cast<size_t>(n));
      size_t nl;
      while ((nl = pending.find('\n')) != std::string::npos) {
        spec.on_line(pending.substr(0, nl));
        pending.erase(0, nl + 1);
      }
    }
  }
}

}  // namespace

ProcessResult run_process(const ProcessSpec& spec) {
  if (spec.argv.empty()) throw Error(1009, "run_process: empty command");
  int fds[2];
  if (::pipe2(fds, O_CLOEXEC) != 0) throw Error(1010, fmt::format("{}: pipe failed: {}", spec.argv[0], std::strerror(errno)));

  // Build argv/envp before fork: only async-signal-safe calls after it.
  std::vector<char*> argv;
  for (auto& a : spec.argv) argv.push_back(const_cast<char*>(a.c_str()));
  argv.push_back(nullptr);
  std::vector<std::string> env_store;
  for (char** e = environ; *e; ++e) {
    std::string kv(*e);
    auto eq = kv.find('=');
    if (eq != std::string::npos && spec.env.count(kv.substr(0, eq))) continue;
    env_store.push_back(kv);
  }
  for (auto& [k, v] : spec.env) env_store.push_back(k + "=" + v);
  std::vector<char*> envp;
  for (auto& s : env_store) envp.push_back(const_cast<char*>(s.c_str()));
  envp.push_back(nullptr);

  auto t0 = std::chrono::steady_clock::now();
  pid_t pid;
  try {
    pid = fork_child_group([&] {
      ::dup2(fds[1], 1);
      ::dup2(fds[1], 2);
      int devnull = ::open("/dev/null", O_RDONLY);
      if (devnull >= 0) ::dup2(devnull, 0);
      if (!spec.cwd.empty() && ::chdir(spec.cwd.c_str()) != 0) _exit(126);
      ::execvpe(argv[0], argv.data(), envp.data());
      _exit(127);
    });
  } catch (const Error& e) {
    ::close(fds[0]);
    ::close(fds[1]);
    throw Error(1011, fmt::format("{}: {}", spec.argv[0], e.what()));
  }
  ::close(fds[1]);

  ProcessResult res;
  std::string pending;
  int status = 0;
  // However the reading ends, the child is reaped, what it left in its group (sta/yosys may spawn)
  // is killed, and the group is deregistered. After an exception from on_line (a cache write that
  // fails) the child is killed first: no child outlives its reader, and an interrupt waits only on
  // groups that end. After its output closed it is let exit on its own (its status is the result).
  auto end_group = [&](bool kill_first) {
    ::close(fds[0]);
    if (kill_first) ::kill(-pid, SIGKILL);
    while (::waitpid(pid, &status, 0) < 0 && errno == EINTR) {
    }
    ::kill(-pid, SIGKILL);
    child_group_ended(pid);
  };
  try {
    read_output(fds[0], spec, t0, res.output, pending);
    if (spec.on_line && !pending.empty()) spec.on_line(pending);
  } catch (...) {
    end_group(true);
    throw;
  }
  end_group(false);
  res.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  if (WIFSIGNALED(status)) {
    res.signal = WTERMSIG(status);
  } else if (WIFEXITED(status)) {
    res.exit_code = WEXITSTATUS(status);
  }
  return res;
}

}  // namespace ebcml::spice
