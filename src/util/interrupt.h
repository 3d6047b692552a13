#pragma once
// SIGINT / SIGTERM: every live child process group (ngspice, sta, yosys) is killed, the atomic
// writes in flight (cache entries, reports) finish, and ebcml exits 128 + signal with one line.
// Cache entries are whole files renamed into place (write_file_atomic), and a sweep stores each
// point as its line arrives, so what was measured before the signal stays cached and nothing
// half-written is left.
#include <functional>
#include <sys/types.h>

namespace ebcml {

// Call once from main before any other thread starts: blocks SIGINT/SIGTERM in every thread and
// waits for them on a thread of its own.
void install_interrupt_handling();

// True once an interrupt began; no new child is started after that.
bool interrupted();

// Forks a child in a process group of its own, registered so that an interrupt kills it. The child
// gets SIGINT/SIGTERM unblocked and runs in_child (async-signal-safe calls only), which must not
// return. Throws Error when an interrupt has begun. Call child_group_ended after reaping it.
pid_t fork_child_group(const std::function<void()>& in_child);
void child_group_ended(pid_t pgid);

// Held (shared) for the whole of one atomic file write; an interrupt waits for every such write to
// end before it exits.
class AtomicWriteScope {
 public:
  AtomicWriteScope();
  ~AtomicWriteScope();
  AtomicWriteScope(const AtomicWriteScope&) = delete;
  AtomicWriteScope& operator=(const AtomicWriteScope&) = delete;
};

}  // namespace ebcml
