#include "util/error.h"

#include <cstdio>

namespace ebcml {

void warn(int code, const std::string& text) {
  std::fflush(stdout);  // the warning stands after what was printed before it
  std::fprintf(stderr, "ebcml: W%04d %s\n", code, text.c_str());
}

}  // namespace ebcml
