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
};

// Fits and plays back each cell at `corner`, in the context's pool; the first error is thrown.
std::vector<fit::PlaybackResult> playback_cells(Context& ctx, const kit::Corner& corner, const cells::Catalog& cat,
                                                const std::vector<std::string>& names);

// Prints every point and the RESULT line: RESULT playback_cells= points= playback_worst_pct=
void playback_report(Context& ctx, const PlaybackOptions& o);

}  // namespace ebcml::study
