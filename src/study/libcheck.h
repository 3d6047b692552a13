#pragma once
// `ebcml libcheck DIR`: OpenSTA read check, Yosys mapping of a 4-bit counter and the OpenSTA timing +
// SDF round trip on every .lib in DIR (sta/libcheck.h), with the clock-to-Q model comparison of the
// <stem>.c2q sidecars. Any failure: an Error naming the file.
#include <string>

namespace ebcml::study {

// Prints one line per library and the RESULT line.
void check_libraries(const std::string& dir);

}  // namespace ebcml::study
