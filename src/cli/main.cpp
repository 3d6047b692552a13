// ebcml: the ErrorBoundCML characterizer. Subcommands live in cmd_*.cpp.
#include <cstdio>
#include <string>
#include <vector>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "cli/commands.h"
#include "spice/plan.h"
#include "cli/validators.h"
#include "util/error.h"
#include "util/interrupt.h"

namespace {

// The first word on the command line that is neither an option nor an option's value, checked
// against the subcommands before CLI11 parses (which would only say "A subcommand is required").
void check_subcommand_name(const CLI::App& app, int argc, char** argv) {
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a.empty() || a[0] == '-') {
      const CLI::Option* opt = nullptr;
      if (a.find('=') == std::string::npos) {
        try {
          opt = app.get_option(a);
        } catch (const CLI::OptionNotFound&) {
          // Before the subcommand only global options stand; the value of an unknown one would pass
          // for a subcommand. (A short option may carry its value: -j2.)
          if (a.rfind("--", 0) == 0)
            throw ebcml::Error(205, fmt::format("unknown global option '{}' (see ebcml --help)", a));
        }
      }
      if (opt && opt->get_type_size() > 0) ++i;  // skip its value
      continue;
    }
    std::string known;
    for (const auto* sub : app.get_subcommands({})) {
      if (sub->get_name() == a) return;
      known += (known.empty() ? "" : ", ") + sub->get_name();
    }
    throw ebcml::Error(202, fmt::format("unknown subcommand '{}' (known: {})", a, known));
  }
}

}  // namespace

int main(int argc, char** argv) {
  // `ebcml [global options] plan DIR <command> ...` is `ebcml --plan DIR <command> ...` (spice/plan.h).
  std::vector<std::string> args(argv, argv + argc);
  for (size_t i = 1; i < args.size(); ++i) {
    const std::string& a = args[i];
    if (a == "-j" || a == "--jobs" || a == "--cache" || a == "--corners" || a == "--plan") {
      ++i;  // its value
      continue;
    }
    if (!a.empty() && a[0] == '-') continue;
    if (a == "plan" && i + 1 < args.size()) {
      args[i] = "--plan";  // the next argument, DIR, becomes its value
    }
    break;  // the first positional argument is the subcommand
  }
  std::vector<char*> av;
  for (auto& a : args) av.push_back(a.data());
  argc = static_cast<int>(av.size());
  argv = av.data();
  CLI::App app{"ErrorBoundCML: characterize current-mode logic cells on IHP SG13G2 with ngspice"};
  app.require_subcommand(1);
  app.set_version_flag("--version", EBCML_VERSION);
  ebcml::cli::GlobalOptions g;
  app.add_option("--cache", g.cache_dir, "result cache folder (default $EBCML_CACHE or ~/.cache/ebcml)");
  app.add_option("--corners", g.corners_file, "corner table (default corners.yaml of the project)");
  app.add_option("-j,--jobs", g.jobs, "parallel ngspice processes (default: $EBCML_JOBS, else cores)")
      ->check(ebcml::cli::positive("a positive whole number of ngspice processes"));
  app.add_option("--plan", g.plan_dir, "write the runs that are not cached as jobs into this folder "
                                       "(`ebcml plan DIR <command>`; then GNU parallel or slurm.sh, then `ebcml collect DIR`)");
  ebcml::cli::add_run(app, g);
  ebcml::cli::add_corners(app, g);
  ebcml::cli::add_kitref(app, g);
  ebcml::cli::add_nm(app, g);
  ebcml::cli::add_libcheck(app, g);
  ebcml::cli::add_size(app, g);
  ebcml::cli::add_static_levels(app, g);
  ebcml::cli::add_fit(app, g);
  ebcml::cli::add_playback(app, g);
  ebcml::cli::add_predict(app, g);
  ebcml::cli::add_liberty(app, g);
  ebcml::cli::add_divider(app, g);
  ebcml::cli::add_design(app, g);
  ebcml::cli::add_faults(app, g);
  ebcml::cli::add_check(app, g);
  ebcml::cli::add_npn(app, g);
  ebcml::cli::add_keep_alive(app, g);
  ebcml::cli::add_collect(app, g);
  ebcml::cli::add_xcheck(app, g);
  try {
    // SIGINT/SIGTERM kill every ngspice child and leave the cache whole (util/interrupt.h).
    ebcml::install_interrupt_handling();
    check_subcommand_name(app, argc, argv);
    app.parse(argc, argv);
    if (!g.plan_dir.empty())
      std::printf("PLAN %d jobs written to %s/jobs.txt: cd %s && parallel -j8 < jobs.txt (or sbatch "
                  "--array=1-N slurm.sh), then ebcml collect %s and run the command again\n",
                  ebcml::spice::planned_jobs_written(), g.plan_dir.c_str(), g.plan_dir.c_str(), g.plan_dir.c_str());
  } catch (const CLI::ParseError& e) {
    if (e.get_exit_code() == 0) return app.exit(e);  // --help, --version
    std::fprintf(stderr, "ebcml: %s\n", ebcml::numbered(203, e.what()).c_str());  // one line, numbered like every other
    return e.get_exit_code();
  } catch (const ebcml::Error& e) {
    std::fflush(stdout);  // what was measured stays in front of the error
    std::fprintf(stderr, "ebcml: %s\n", e.what());
    return 1;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "ebcml: %s\n", ebcml::numbered(204, std::string("internal error: ") + e.what()).c_str());
    return 2;
  }
  return 0;
}
