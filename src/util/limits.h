#pragma once
// Limits on what a user may ask for, and the run-time defaults they bound, in one place. Each says
// why it is where it is.
namespace ebcml::limits {

// Per-run wall-clock limit of one ngspice process (--timeout overrides it). The longest sessions of
// `ebcml liberty` (a flip-flop's constraint bisection at ss) take a few minutes; 900 s leaves room
// for a loaded machine and still ends a hopeless deck.
inline constexpr double kRunTimeout_s = 900.0;

// While one run is waited on, a progress line every this many seconds: often on a terminal, rarely
// in a log (CI) so that a long run does not fill it.
inline constexpr double kProgressEveryTty_s = 30.0;
inline constexpr double kProgressEveryLog_s = 300.0;

// Most values in one index of an NLDM or constraint table (--transitions-ps, --loads-ff,
// --constraint-ps, and grids read from a Liberty file). Liberty libraries use 5 to 8 (the kit's
// sg13g2 tables are 7 x 7, ours 5 x 5); a sweep deck holds one point per grid cell, so its size and
// ngspice's memory grow with the product: a 1000 x 1000 grid built a 222 MB deck and an ngspice
// past 2 GB. 16 x 16 = 256 points per arc is over 5 times a usual table and stays small.
inline constexpr int kMaxIndexValues = 16;

}  // namespace ebcml::limits
