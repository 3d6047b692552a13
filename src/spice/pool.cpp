#include "spice/pool.h"

#include <atomic>
#include <cerrno>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <mutex>
#include <thread>
#include <unistd.h>

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::spice {

int default_workers() {
  // Checked like -j: a positive whole number, else an error (not silently "all cores").
  if (const char* j = std::getenv("EBCML_JOBS"); j && *j) {
    char* end = nullptr;
    errno = 0;
    long n = std::strtol(j, &end, 10);
    if (errno != 0 || *end != '\0' || n < 1 || n > (1 << 20))
      throw Error(1008, fmt::format("EBCML_JOBS='{}': expected a positive whole number of ngspice processes", j));
    return static_cast<int>(n);
  }
  unsigned n = std::thread::hardware_concurrency();
  return n ? static_cast<int>(n) : 2;
}

PoolReport run_pool(const std::vector<std::function<void()>>& jobs, int workers, const std::string& label) {
  PoolReport rep;
  const int total = static_cast<int>(jobs.size());
  if (total == 0) return rep;
  std::atomic<int> next{0};
  std::mutex mu;
  const bool tty = ::isatty(2);
  auto t0 = std::chrono::steady_clock::now();
  auto progress = [&](bool final) {
    double el = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    double eta = rep.done ? el / rep.done * (total - rep.done) : 0.0;
    std::string line = fmt::format("{} {}/{} failed={} elapsed={:.0f}s eta={:.0f}s", label, rep.done, total,
                                   rep.errors.size(), el, eta);
    if (tty) {
      std::fprintf(stderr, "\r%-78s%s", line.c_str(), final ? "\n" : "");
    } else if (final) {
      std::fprintf(stderr, "%s\n", line.c_str());
    }
  };
  auto worker = [&] {
    for (int i; (i = next.fetch_add(1)) < total;) {
      std::string err;
      try {
        jobs[static_cast<size_t>(i)]();
      } catch (const std::exception& e) {
        err = e.what();
      }
      std::lock_guard<std::mutex> lock(mu);
      ++rep.done;
      if (!err.empty()) rep.errors.push_back(err);
      progress(false);
    }
  };
  int n = std::max(1, std::min(workers, total));
  std::vector<std::thread> threads;
  for (int w = 0; w < n; ++w) threads.emplace_back(worker);
  for (auto& t : threads) t.join();
  progress(true);
  return rep;
}

}  // namespace ebcml::spice
