#pragma once
// `ebcml playback CELL...`: the fitted delay model as a delay element in ngspice, against the
// transistor netlist on points the fit never saw (fit/playback.h), for several cells on the pool.
#include <string>
#include <vector>

#include "cells/catalog.h"
#include "defaults.h"
#include "fit/playback.h"
#include "study/context.h"

namespace ebcml::study {

struct PlaybackOptions {
  std::vector<std::string> cells;
  std::string corner = defaults::kCorner;
  std::string arc;                  // input pin or IN->OUT (fit::delay_arc); "" -> each cell's default
  std::vector<double> swings, cls;  // V, F; empty -> the fitted swings, defaults::kPlaybackLoads_ff
};

// Fits (on `arc`) and plays back each cell at `corner` (at `swings` x `cls`, see fit::playback), in
// the context's pool; the first error is thrown.
std::vector<fit::PlaybackResult> playback_cells(Context& ctx, const kit::Corner& corner, const cells::Catalog& cat,
                                                const std::vector<std::string>& names, const std::string& arc = "",
                                                const std::vector<double>& swings = {},
                                                const std::vector<double>& cls = {});

// Prints every point and the RESULT line:
// RESULT playback_cells= points= playback_worst_pct= bound_pct= within_bound=yes|no
void playback_report(Context& ctx, const PlaybackOptions& o);

}  // namespace ebcml::study
