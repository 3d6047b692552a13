// Benchmark: one ngspice session looping over N points (alterparam + reset, models loaded once)
// against the same N points as N separate ngspice processes. Prints wall time per point for both and
// the session's wall time over the sum of ngspice's own "Total analysis time".
#include <cstdio>
#include <cstdlib>

#include <fmt/format.h>

#include "deck/render.h"
#include "defaults.h"
#include "kit/corner.h"
#include "kit/corner_vars.h"
#include "kit/kit.h"
#include "spice/runner.h"
#include "spice/sweep.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;

int main(int argc, char** argv) {
  try {
    int n = argc > 1 ? std::atoi(argv[1]) : 100;
    auto kit = kit::find_kit();
    auto corners = kit::load_corners(deck::project_dir() + "/corners.yaml");
    const auto& tt = kit::find_corner(corners, defaults::kCorner, "corners.yaml");
    spice::SweepSpec spec;
    spec.name = "bench_scl_pair";
    spec.base_deck = deck::render_file(deck::project_dir() + "/tests/cases/sweep_pair.sp",
                                       kit::corner_vars(tt));
    spice::SweepColumn bias{"iss_bias", true, {}}, cl{"cl", true, {}}, tstop{"tstop", false, {}};
    for (int i = 0; i < n; ++i) {
      bias.values.push_back(0.50 + 0.01 * (i % 10));
      cl.values.push_back(1e-15 * (1 + i / 10));
      tstop.values.push_back(2.1e-9);
    }
    spec.columns = {bias, cl, tstop};
    spec.body = deck::render_file(deck::project_dir() + "/bench/scl_pair_point.control", {});
    spec.outputs = {"tpd"};
    std::vector<size_t> all;
    for (int i = 0; i < n; ++i) all.push_back(static_cast<size_t>(i));

    auto session = spice::run_deck(kit, spice::sweep_deck(spec, all), spec.name);
    if (!session.ok) throw Error::passed(session.error);
    int bad = 0;
    for (auto& p : session.parsed.points) bad += !p.ok();
    if (static_cast<int>(session.parsed.points.size()) != n || bad)
      throw Error(3801, fmt::format("{}: {} of {} points failed", session.deck_path, bad, n));

    double sep_wall = 0, sep_analysis = 0;
    for (int i = 0; i < n; ++i) {
      auto r = spice::run_deck(kit, spice::sweep_deck(spec, {static_cast<size_t>(i)}), spec.name + "_single");
      if (!r.ok || r.parsed.points.size() != 1 || !r.parsed.points[0].ok())
        throw Error(3802, fmt::format("{}: single-point run failed: {}", r.deck_path, r.error));
      sep_wall += r.wall_s;
      sep_analysis += r.parsed.analysis_s;
    }
    double overhead = session.wall_s / session.parsed.analysis_s;
    double speedup = sep_wall / session.wall_s;
    fmt::print("points                         {}\n", n);
    fmt::print("session: wall per point        {:.4f} s  (analysis {:.4f} s)\n", session.wall_s / n,
               session.parsed.analysis_s / n);
    fmt::print("separate: wall per point       {:.4f} s  (analysis {:.4f} s)\n", sep_wall / n, sep_analysis / n);
    fmt::print("RESULT overhead={:.3f} speedup={:.2f}\n", overhead, speedup);
  } catch (const std::exception& e) {
    std::fprintf(stderr, "bench_sweep: %s\n", e.what());
    return 1;
  }
  return 0;
}
