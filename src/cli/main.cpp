// ebcml: the ErrorBoundCML characterizer. Subcommands live in cmd_*.cpp.
#include <cstdio>

#include <CLI/CLI.hpp>

#include "cli/commands.h"
#include "util/error.h"

int main(int argc, char** argv) {
  CLI::App app{"ErrorBoundCML: characterize current-mode logic cells on IHP SG13G2 with ngspice"};
  app.require_subcommand(1);
  app.set_version_flag("--version", EBCML_VERSION);
  ebcml::cli::GlobalOptions g;
  app.add_option("--cache", g.cache_dir, "result cache folder (default $EBCML_CACHE or ~/.cache/ebcml)");
  app.add_option("--corners", g.corners_file, "corner table (default corners.yaml of the project)");
  app.add_option("-j,--jobs", g.jobs, "parallel ngspice processes (default: cores)");
  ebcml::cli::add_run(app, g);
  ebcml::cli::add_corners(app, g);
  ebcml::cli::add_kitref(app, g);
  ebcml::cli::add_nm(app, g);
  ebcml::cli::add_libcheck(app, g);
  ebcml::cli::add_size(app, g);
  ebcml::cli::add_static_levels(app, g);
  ebcml::cli::add_fit(app, g);
  ebcml::cli::add_playback(app, g);
  ebcml::cli::add_liberty(app, g);
  ebcml::cli::add_divider(app, g);
  ebcml::cli::add_design(app, g);
  ebcml::cli::add_faults(app, g);
  ebcml::cli::add_check(app, g);
  try {
    app.parse(argc, argv);
  } catch (const CLI::ParseError& e) {
    return app.exit(e);
  } catch (const ebcml::Error& e) {
    std::fflush(stdout);  // what was measured stays in front of the error
    std::fprintf(stderr, "ebcml: %s\n", e.what());
    return 1;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "ebcml: internal error: %s\n", e.what());
    return 2;
  }
  return 0;
}
