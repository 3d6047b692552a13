## Findings (written by hand; the tables above are generated)

**Pin capacitance of clock and reset pins.** `sg13g2_dfrbp_1` CLK drives one inverter (N 0.74 um,
P 1.12 um: the input stage of `sg13g2_inv_1`), RESET_B six gates of three NANDs. Measured in every
state the cell can reach (table above, `--cap-states`):
- CLK: ours 3.74 fF rise and fall in all six states (no state dependence); the kit 2.97 / 2.54 fF,
  range 2.72-3.17 / 2.54-3.08. Read up to the input's 50 % point (charge / (VDD/2)) ours is
  2.85 / 2.75 fF (-4 % / +9 %), inside the kit's ranges: the +26..+48 % of the whole-ramp reading is
  the Miller charge of the internal clock inverter, which switches while the input passes 50 % and
  which the kit's values leave out. The kit's own `sg13g2_inv_1` A (same transistors) reads
  2.92 / 2.82 fF; ours over its grid: 2.71-3.75 fF whole ramp, 2.50-3.18 fF to 50 %.
- RESET_B: ours 3.81-4.42 fF over all states (schematic netlist), 6.84-7.47 fF on the netlist Magic
  extracts (wiring: RESET_B-VDD 1.12 fF, RESET_B-VSS 0.50 fF and 1.6 fF to internal nodes); the
  kit 5.22 / 5.08 fF, range 4.49-6.45 / 4.73-5.27, between the two. No state of the schematic
  netlist reaches the kit's lowest value: the difference (-25 %) is layout wiring, of which the
  kit's netlist held part (the kit's delays sit the same way: our extracted clock-to-Q is 8 %
  slower than the kit, the schematic one 3 % faster).

**Three-state disable.** The kit's disable tables repeat one value along the load (a driver that
lets go does not depend on what it drove). The definition that reproduces them: the output held at
the other rail, the delay until the driver's current has fallen to 10 % (ours on `sg13g2_ebufn_2`:
38.7 / 101.8 / 224.7 ps 0->Z and 24.6 / 30.3 / 103 ps 1->Z at 18.6 / 329 / 2507 ps inputs, kit
46.1 / 109.7 / 236.9 and 27.6 / 31.9 / 95.6 ps). A 10 kOhm pull with a 10 %-of-VDD criterion gives
35 / 154 and 18.7 / -802 ps (a slow enable weakens the driver before its 50 % point).

**Three-state enable, output falling (`sg13g2_ebufn_2/4/8`: median 34 %).** The kit's enable-fall
delay is its own A->Z fall delay plus 2.87 ps per fF of load (+861 ps at 300 fF) with the same
transition; enable-rise equals A->Z rise. Ours equals A->Z in both directions. A load-proportional
delay with an unchanged slew is not a property of the cell (no netlist element adds it); unmet,
unexplained.

**Clock gate hold (`sg13g2_lgcp_1` GATE hold_rising: median 52 %).** Ours (10 % pushout of the
CLK->GCLK delay) lies 15-50 ps before the kit's. At 18.6 ps edges GCLK's delay is +12 % at
x = -39 ps (ours: -39.2 ps) and +0.25 % at -20 ps (kit: -19.7 ps): the kit judges a clock gate by a
much stricter criterion than 10 % pushout (not inferred further); unmet.

**Scan enable.** SCE can move Q either way (D or SCD selected); the kit's tables are those where Q
moves the same way as SCE (`sg13g2_sdfrbpq_2` SCE setup fall_constraint: ours with Q falling
225.5 / 100.3 / 21.3 / -59.1 ps against the kit's 220.1 / 95.1 / 17.0 / -58.5 ps; with Q rising
off by up to 108 ps). The planner prefers that state.

**min_pulse_width.** A pulse is two whole ramps (width >= its full ramp t/0.6): at the three slow
transitions the cells work with the narrowest whole pulse, so ours is the ramp (860.6 / 2105 / 4179
ps); the kit's is 1-2 % less (852 / 2085 / 4138 ps), a pulse whose peak stops short of the rail.

**Constraint search.** Per table one ngspice session; per point the reference run is shared by
the points with the same trigger transition, and each root starts from its neighbours' roots
(bilinear in the grid): 11.75 transients per point over the library's 2364 points (from ~22 of the
bisection), each bracket <= 0.5 ps. The pushout root costs 4-6 (Illinois on a smooth function), the
pass-fail root 4-7 (a step in the offset: bisection from a guessed bracket). A Newton step with the
previous point's slope saved nothing (13.6 against 13.4 per point on `sg13g2_dfrbp_1`).

## The runs behind this report (16 Dec 2026, -j 3 on a shared 8-core machine)

This report is written from the cache by the last command below; its run-time table shows only the
time to read the cache. The measured runs, in order (all `build/ebcml -j 3 kitref ...`):
- `--all --netlist both --corner tt_1p20V_25C` (stopped after the plain library): typ plain, 73 of
  74 timed cells, 2228 constraint points at 11.75 transients each; wall 6590 s, CPU 18435 s (one
  `sg13g2_ebufn_8` enable session ran about 25 min alone at the tail); `sg13g2_slgcp_1` failed,
  named (`tran_arc` CLK->GCLK with GATE=1: the output edge is not inside the measurement window).
- `sg13g2_inv_1 sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_buf_4 sg13g2_ebufn_2 --netlist both --corner`
  the five other corners: 5 cells each, 0 failed, 58-97 s wall per corner and netlist.
- `--all --netlist both --no-constraints --cap-states --corner tt_1p20V_25C`: the extracted
  delays, stopped at the deadline (the cells it did not reach are listed under Not measured).
- Report: `build/ebcml plan DIR kitref --all --netlist both --cap-states --corner tt_1p20V_25C
  tt_1p50V_25C ss_1p08V_125C ss_1p35V_125C ff_1p32V_m40C ff_1p65V_m40C --corner-subset sg13g2_inv_1
  sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_buf_4 sg13g2_ebufn_2 --report reports/kitref.md`.
  The corners after typ_1p20V run the five-cell subset only (`--corner-subset`); their sequential
  cells, and the extracted constraints at typ, are not measured.
