#include "test_support.h"

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <unistd.h>

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::test {

std::string error_of(const std::function<void()>& f) {
  try {
    f();
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

std::string fresh_dir(const std::string& tag) {
  auto d = std::filesystem::temp_directory_path() / fmt::format("ebcml-test-{}-{}", tag, ::getpid());
  std::filesystem::remove_all(d);
  std::filesystem::create_directories(d);
  return d.string();
}

std::vector<int> ngspice_children() {
  std::vector<int> out;
  for (auto& e : std::filesystem::directory_iterator("/proc")) {
    const std::string pid = e.path().filename().string();
    if (pid.find_first_not_of("0123456789") != std::string::npos) continue;
    std::ifstream in(e.path() / "stat");
    std::string stat;
    std::getline(in, stat);
    // "pid (comm) state ppid ...": comm may hold spaces, so split at its closing parenthesis.
    const auto open = stat.find('('), close = stat.rfind(')');
    if (open == std::string::npos || close == std::string::npos) continue;
    int ppid = 0;
    char state = 0;
    if (std::sscanf(stat.c_str() + close + 1, " %c %d", &state, &ppid) != 2) continue;
    if (ppid == ::getpid() && stat.substr(open + 1, close - open - 1) == "ngspice") out.push_back(std::stoi(pid));
  }
  return out;
}

std::string proc_status(int pid, const std::string& key) {
  std::ifstream in(fmt::format("/proc/{}/status", pid));
  for (std::string line; std::getline(in, line);) {
    if (line.rfind(key + ":", 0) != 0) continue;
    const auto v = line.find_first_not_of(" \t", key.size() + 1);
    return v == std::string::npos ? "" : line.substr(v);
  }
  return "";
}

}  // namespace ebcml::test
