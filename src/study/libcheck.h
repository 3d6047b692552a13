#pragma once
// `ebcml libcheck DIR`: the content checks (liberty/content_check.h), then the OpenSTA read check, the
// Yosys mapping of a 4-bit counter and the OpenSTA timing + SDF round trip on every .lib in DIR
// (sta/libcheck.h), with the clock-to-Q model comparison of the <stem>.c2q sidecars. A tool failure:
// an Error naming the file, nothing else printed. Content errors: one line each, then the summary and
// the RESULT line, then an Error.
#include <string>

namespace ebcml::study {

// Prints one line per library and the RESULT line.
void check_libraries(const std::string& dir);

}  // namespace ebcml::study
