#pragma once
// A sweep whose points that failed with "timestep too small" are re-run once with their largest
// time step (the `tstep` column) scaled by 1/sqrt(2). Event times and step caps are round numbers of
// picoseconds: when the run's end lies a whole number of capped steps after the last breakpoint, the
// accumulated time stops ~1e-24 s short of the end and ngspice gives up on that remainder ("Timestep
// too small; time = <the end>, timestep = 2.5e-24", seen on cml_latch_p at a 2 ps cap). An
// irrational step ratio cannot land there; the re-run of that point gave the same constraint to
// 0.01 ps. A point that fails again keeps its error (named deck): no value is invented.
#include <atomic>

#include "spice/engine.h"

namespace ebcml::chr {

// step_column: the column holding the largest step (the kit decks read theirs from the plain column
// tstep_s); a sweep without it is run as it is.
spice::SweepResult sweep_with_step_retry(spice::Engine& eng, const spice::SweepSpec& spec,
                                         const std::string& step_column = "tstep");

// Points re-run so far in this process (for reports), and how many of them still failed.
int step_retries();
int step_retries_failed();

}  // namespace ebcml::chr
