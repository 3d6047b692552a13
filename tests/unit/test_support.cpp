#include "test_support.h"

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <unistd.h>

#include <fmt/format.h>
#include <regex>

#include "spice/runner.h"
#include "util/text.h"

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

std::vector<long> armed_tran_counts(const std::vector<std::string>& ebc_tran_args) {
  std::string deck = "* arming\nV1 a 0 1\nR1 a 0 1k\n.control\n";
  for (auto& a : ebc_tran_args) deck += "set ebc_tran = ( " + a + " )\n{{tran_bound}}\nstatus\ndelete all\n";
  deck += "quit\n.endc\n.end\n";
  spice::RunOptions opt;
  opt.work_root = fresh_dir("arming");
  ::setenv("EBCML_KEEP", "1", 1);  // keep the log of a run that succeeds
  auto r = spice::run_deck(kit::find_kit(), deck::render(deck, {}, "arming"), "arming", opt);
  ::unsetenv("EBCML_KEEP");
  if (!r.ok) throw std::runtime_error(r.error);
  const std::string log = read_file(r.deck_path.substr(0, r.deck_path.rfind('/')) + "/ngspice.log");
  if (log.find("Syntax error") != std::string::npos) throw std::runtime_error("arming: ngspice reported a syntax error: " + log);
  std::vector<long> armed;
  static const std::regex stop(R"(stop after (\S+))");
  for (std::sregex_iterator it(log.begin(), log.end(), stop), end; it != end; ++it) armed.push_back(std::stol((*it)[1]));
  return armed;
}

}  // namespace ebcml::test
