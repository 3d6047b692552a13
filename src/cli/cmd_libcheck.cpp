// ebcml libcheck DIR: the content checks, then OpenSTA read check, Yosys mapping of a 4-bit counter
// and the OpenSTA timing + SDF round trip on every .lib in DIR (src/study/libcheck.h). A tool failure:
// one line naming the file. Content errors: one line each, the summary and RESULT, then exit non-zero.
#include "cli/commands.h"
#include "study/libcheck.h"

namespace ebcml::cli {

void add_libcheck(CLI::App& app, GlobalOptions&) {
  auto dir = std::make_shared<std::string>();
  auto* cmd = app.add_subcommand("libcheck", "check the content of every .lib in DIR, and read it with OpenSTA "
                                             "(read, time, SDF) and Yosys (map)");
  cmd->add_option("dir", *dir, "folder of Liberty files")->required();
  cmd->callback([dir] { study::check_libraries(*dir); });
}

}  // namespace ebcml::cli
