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

**Scan enable.** SCE can move Q either way (D or SCD selected). Measured on `sg13g2_sdfrbpq_1`'s
2 x 2 corner (`--max-grid 2`) in all four states per check (Q switching up or down, Q held at 1 or
0), table medians setup rise / setup fall / hold rise / hold fall: passing Q rises 3.4 / 15.8 /
14.4 / 6.2 %, passing Q falls 8.8 / 3.4 / 4.3 / 23.7 %, Q held at 1 14.6 / 14.1 / 20.5 / 28.0 %, Q
held at 0 10.5 / 16.2 / 12.3 / 42.2 %. The kit's tables follow one state in all four checks: D=0
SCD=1, where the value SCE's edge selects moves Q the same way as SCE (a setup's passing order
captures it, a hold's failing order does). The planner takes that state (before, the hold took the
passing Q moving with SCE: 14.4 / 23.7 % here, 25-45 % over the five scan flip-flops' full tables).
Full tables at typ (`build/ebcml -j 1 kitref CELL --corner tt_1p20V_25C`), SCE hold_rising rise /
fall medians: `sdfbbp_1` 9.4 / 4.9 % (was 45.1 / 33.9 %), `sdfrbp_1` 3.1 / 3.0 %, `sdfrbp_2` 3.7 /
2.9 %, `sdfrbpq_1` 2.9 / 1.9 %, `sdfrbpq_2` 3.4 / 2.1 % (the library run had them at 25-45 %);
worst table median per cell now 16.1 % (`sdfbbp_1`, non_seq_setup), 7.1, 6.9, 5.8, 8.1 %.

**min_pulse_width.** A pulse is two whole ramps (width >= its full ramp t/0.6): at the three slow
transitions the cells work with the narrowest whole pulse, so ours is the ramp (860.6 / 2105 / 4179
ps); the kit's is 1-2 % less (852 / 2085 / 4138 ps), a pulse whose peak stops short of the rail.

**Constraint search (G16).** Per table one ngspice session; the reference run is shared by the
points with the same trigger transition. Only the signs of the two criteria (10 % pushout, pass-fail)
decide; where to probe next comes from F = -ln(1 - margin / allowance), the pushout margin (the
output's delay, or its glitch, over the reference) against its 10 % allowance. The excess grows
about exponentially as the offset nears the pass-fail root (on `sg13g2_dfrbp_1` D setup at 18.6 ps
edges the clock-to-Q excess is 0.03 / 0.18 / 1.6 / 8 % of the reference at 180 / 125 / 70 / 32 ps
before it), so F is nearly linear in x where u at a fixed time is stuck at 0 or 1: a Newton step
from the first probe with the neighbour's slope of F, then inverse quadratic interpolation, Illinois
or the secant, and a step of 0.9 x the resolution past a probe that landed on the root. The
pass-fail root (a step: the output never moves on its failing side, so no F there) starts at the
geometric mean of the neighbours' distance between the two roots and tau / slope, tau = slope of F
at the pushout root x that distance (the regeneration constant; with the slope of u it ran 0.64-1.54
over `dfrbp_1`'s 64 D points, while the distance ran 3.7-181 ps), then steps of the resolution x 2^k and bisection. A
Newton step on u itself had saved nothing (13.6 against 13.4 per point on `dfrbp_1`).
Measured on five sequential cells at typ (`dfrbp_1 dllrq_1 sdfbbp_1 dlhq_1 lgcp_1`, 110 tables, 656
constraint points, `build/ebcml -j 1 kitref CELLS --corner tt_1p20V_25C --dump F`): 12.27 transients
per point with the previous search, 10.49 with this one (-14.5 %), 10.54 with the scan-enable state
below (`sdfbbp_1`'s SCE hold tables cost more in their new state), each bracket <= 0.5 ps; 10.46 on
`slgcp_1` (136 points), 10.33 on `sdfrbpq_1` (236). Of the 1248 values (pushout and pass-fail) whose
definition did not change, the largest change is 0.506 ps (pushout, `sdfbbp_1` SET_B recovery
[2][2]) and 0.567 ps (pass-fail, `dfrbp_1` RESET_B recovery [1][2]), the median 0.12 ps; both where
the criterion itself is not monotone below the resolution: the old search failed at -110.607 ps (g =
-0.031) where the new one passes at -110.473 (g = +0.003), and pass-fail passed at -308.233 ps in
one session and failed at -308.3 in the other. The other 1246 moved less than 0.5 ps. The
remaining cost is the pass-fail step (about 4 probes: the first guess is off by a median 19 % of the
distance between the roots) and the first row and column of each table (no slope to start from).
The five cells' constraint tables took 1661 s of CPU (-j 1, delays from the cache): 0.24 s a
transient. The typ library was not re-run: its 2228 points at this rate are ~5600 s of CPU, and the whole
library took 18435 s of CPU before (6590 s wall at -j 3), more than the two cores of this run had
left; with the old search the library's 11.75 was 4 % under these five cells' 12.27.

**Clock gate CLK->GCLK (`sg13g2_slgcp_1` failed at typ).** tran_arc starts each edge from the DC
point at the level before it; with CLK high the gate's latch holds, and its DC point is whichever
the solver finds: `slgcp_1` with CLK=1, GATE=1, SCE=0 solves to int_GATE = 0 V (GCLK 0 V), so the
falling CLK edge never moved GCLK. A combinational arc now takes tran_arc only where the inputs set
the state at both levels of the related pin; the clock gates' CLK->GCLK take event sequences (the
latch set by edges first). `slgcp_1` CLK->GCLK: medians 1.1 / 1.5 / 1.0 / 0.7 % (cell_fall /
cell_rise / fall_transition / rise_transition); `lgcp_1` unchanged (1.1 / 1.4 / 1.0 / 0.6 %).

**Clock gate hold (`sg13g2_lgcp_1` GATE hold_rising: medians 52 / 31 %).** Swept
the offset x of GATE's fall against CLK's rise and read GCLK and the gate's latch node int_GATE:
at 18.6 / 18.6 ps edges GCLK's delay is 70.9 ps at x = -19.7 (the kit's value) against 71.7 in
the reference (no pushout at all), +3.6 % at -35, +9.2 % at -39 (ours, 10 %: -39.2); int_GATE
dips to 1.087 V at -19.7 against 1.132 V in the reference (a further 44 mV, 3.7 % of VDD), to 1.005
V at -25 and 0.58 V at -39.3, and always recovers. With CLK at 516 ps the kit's 78.6 ps is where
int_GATE dips a further 61 mV (5.1 %) while GCLK's delay is unchanged; ours (65.3 ps) is where
pass-fail fails (GCLK's delay moves by less than 1 ps before it). The kit's values sit where the
internal latch node starts to be disturbed (4-5 % of VDD), which no criterion on GCLK reproduces;
our definition (pushout and pass-fail on the output) is kept, and the table stays over the bound.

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

## Later runs, not in the tables above (16 Dec 2026, -j 1 each, two at a time on the shared machine)

The report above was not regenerated: its command reads the cache, and the cache these runs had
holds only the cells below (the rest would show as not measured). Each `build/ebcml -j 1 kitref CELL
... --corner tt_1p20V_25C`, plain netlists, wall / CPU:
- `sg13g2_dfrbp_1 sg13g2_dllrq_1 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_lgcp_1` with the previous
  search: 2904 / 2778 s (part of the delay tables from the cache); with this one: 1685 / 1661 s
  (delay tables from the cache): 0 failed, 110 tables, 656 constraint points.
- `sg13g2_slgcp_1`: 289 / 282 s, 14 tables, worst table median 24.2 % (GATE/SCE hold 11.7-24.2 %).
- `sg13g2_sdfrbpq_1` 1552 / 1528 s, `sg13g2_sdfrbp_1` 1618 / 1595 s, `sg13g2_sdfrbpq_2` 1301 / 1255
  s, `sg13g2_sdfrbp_2` 1537 / 1508 s; `sg13g2_sdfbbp_1` again after the scan-enable change 767 /
  752 s (part from the cache).
- The sequential cells at the five other corners and the extracted constraint tables were not run:
  at the typ rate (18435 s of CPU for the plain library) the five corners plain and extracted are
  at least 10 x 18435 s = 51 h of CPU (extracted netlists run slower), 6.4 h on all 8 cores.
