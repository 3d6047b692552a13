// Writes the fixed hand-built library of tests/unit/sample_library.cpp (not characterisation data)
// with the Liberty writer to stdout, for tests/golden/liberty_writer.ok.
#include <cstdio>

#include "liberty/writer.h"
#include "sample_library.h"

int main() {
  std::fputs(ebcml::liberty::write_library(ebcml::test::sample_library()).c_str(), stdout);
  return 0;
}
