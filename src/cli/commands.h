#pragma once
// Each subcommand registers itself on the CLI11 app from its own file (cmd_<name>.cpp).
#include <CLI/CLI.hpp>

#include "study/context.h"

namespace ebcml::cli {

// Every command opens its context (kit, corners, cache, engine) from the global options.
using study::Context;
using study::GlobalOptions;
using study::open_context;

void add_run(CLI::App& app, GlobalOptions& g);
void add_corners(CLI::App& app, GlobalOptions& g);
void add_kitref(CLI::App& app, GlobalOptions& g);
void add_nm(CLI::App& app, GlobalOptions& g);
void add_libcheck(CLI::App& app, GlobalOptions& g);
void add_size(CLI::App& app, GlobalOptions& g);
void add_static_levels(CLI::App& app, GlobalOptions& g);
void add_fit(CLI::App& app, GlobalOptions& g);
void add_playback(CLI::App& app, GlobalOptions& g);
void add_predict(CLI::App& app, GlobalOptions& g);
void add_liberty(CLI::App& app, GlobalOptions& g);
void add_divider(CLI::App& app, GlobalOptions& g);
void add_design(CLI::App& app, GlobalOptions& g);
void add_faults(CLI::App& app, GlobalOptions& g);
void add_check(CLI::App& app, GlobalOptions& g);
void add_npn(CLI::App& app, GlobalOptions& g);
void add_keep_alive(CLI::App& app, GlobalOptions& g);
void add_collect(CLI::App& app, GlobalOptions& g);
void add_xcheck(CLI::App& app, GlobalOptions& g);

}  // namespace ebcml::cli
