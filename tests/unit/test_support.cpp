#include "test_support.h"

#include <filesystem>
#include <unistd.h>

#include <fmt/format.h>

namespace ebcml::test {

std::string fresh_dir(const std::string& tag) {
  auto d = std::filesystem::temp_directory_path() / fmt::format("ebcml-test-{}-{}", tag, ::getpid());
  std::filesystem::remove_all(d);
  std::filesystem::create_directories(d);
  return d.string();
}

}  // namespace ebcml::test
