# Divide-by-4: OpenSTA against ngspice

Source tree: `3cc9567` (the commit; -dirty when a tracked file outside reports/ and samples/ differs from it).

Written by `ebcml -j 2 divider --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --variant p --variant r` (src/divider/, tcl/divider.tcl, decks/divider*.{sp,control}, decks/latch_handoff.*). Errors are OpenSTA relative to ngspice; the acceptance is 10 % on both.

| corner        | latch        | worst path (OpenSTA)            | path STA ps | path ngspice ps | path err % | fmax STA GHz (Liberty alone) | fmax ngspice GHz | fmax err % | cross-check: hand-off GHz (err %) | borrowing without min_pulse_width GHz (err %) |  power STA / ngspice µW (err %) | wall s |
| ------------- | ------------ | ------------------------------- | ----------: | --------------: | ---------: | ---------------------------: | ---------------: | ---------: | --------------------------------: | --------------------------------------------: | ------------------------------: | -----: |
| tt_1p20V_25C  | scl_dlatch_p | l3/CK rise -> l3/Q -> l4/D fall |       169.7 |           159.6 |       +6.3 |                        2.486 |            2.483 |       +0.1 |                      2.524 (+1.6) |                                 4.176 (+68.2) |            961.9 / 957.4 (+0.5) |    942 |
| tt_1p20V_25C  | scl_dlatch_r | l3/CK rise -> l3/Q -> l4/D rise |       149.1 |           139.0 |       +7.3 |                        2.833 |            2.763 |       +2.5 |                      2.696 (-2.4) |                                 4.759 (+72.2) |            961.5 / 956.7 (+0.5) |    112 |
| ss_1p08V_125C | scl_dlatch_p | l3/CK rise -> l3/Q -> l4/D fall |       255.0 |           244.2 |       +4.4 |                        1.619 |            1.646 |       -1.7 |                      1.526 (-7.3) |                                 2.815 (+71.0) |            548.6 / 545.8 (+0.5) |   1144 |
| ss_1p08V_125C | scl_dlatch_r | l3/CK rise -> l3/Q -> l4/D rise |       159.5 |           149.5 |       +6.7 |                        2.628 |            2.562 |       +2.6 |                      2.510 (-2.0) |                                 4.474 (+74.6) |            865.1 / 857.4 (+0.9) |    122 |
| ff_1p32V_m40C | scl_dlatch_p | l3/CK rise -> l3/Q -> l4/D fall |       115.9 |           107.2 |       +8.1 |                        3.573 |            3.529 |       +1.2 |                      3.383 (-4.1) |                                 6.011 (+70.3) |          1666.3 / 1659.4 (+0.4) |    831 |
| ff_1p32V_m40C | scl_dlatch_r | l3/CK rise -> l3/Q -> l4/D rise |       141.9 |           132.2 |       +7.4 |                        2.931 |            2.864 |       +2.3 |                      2.798 (-2.3) |                                 4.976 (+73.7) |          1057.4 / 1053.2 (+0.4) |      0 |

## The circuit

A 2-bit Johnson (twisted-ring) counter: two master-slave flip-flops of SCL D latches, four latches
in a ring `l1 (CK = ckb) -> l2 (ck) -> l3 (ckb) -> l4 (ck)`, with the pair of `q4` swapped into `l1`.
A Johnson counter of N flip-flops walks 2N states (00, 10, 11, 01 for N = 2), so every latch output
has a period of four clock periods: a divide by 4 (q2 and q4 in quadrature). The clock is one ideal
differential source at the CK (lower) levels; `ckb` and the twist are pair swaps, no inverter. In
the Verilog a swap is `ebc_pair_swap` (zero delay, `!A`, output transition = input transition, its
input capacitance that of the pin behind it). Wires q1..q4: 2, 3, 4, 5 fF per side at the driver
and 10 ohm to the load pin, written once (`src/divider/divider_netlist.h`) into the SPEF OpenSTA
reads (every driver annotated, checked) and into the ngspice netlist. Both sides use the same
latch bias (`Sizer::library_bias`: the family's Iss, or the swing on PMOS loads), the same logic levels (the cell's measured swing,
CK 0.3 V lower) and the same clock transition (20 ps, 20-80 %).

## How fmax is defined on each side

- ngspice: bisection on the clock period (geometric, to 0.5 %) inside one session. A period passes
  when, after 8 periods of warm-up, every latch output q1..q4 crosses zero at least 17 times, each
  half period lies within 2 T +- 0.5 T (duty 50 +- 12.5 %), each full period within 4 T +- 2 %, and
  the outputs follow in Johnson order (q2 rises within one T after q1, q3 after q2, q4 after q3, q1
  falls within one T after q4 rises): 8 output periods of a correct divide-by-4. Start: the legal
  state q1 = 1, q2 = q3 = q4 = 0 (a symmetric ring otherwise sits at its balanced DC point).
- OpenSTA: `report_clock_min_period` gives 0 for a design of latches, so `tcl/divider.tcl` bisects
  the period (to 0.05 ps) on "worst setup slack >= 0". Three readings of the latches:
  - *Liberty alone* (the fmax reported): OpenSTA as it is, time borrowing at every latch, with the
    clock pins' `min_pulse_width` checked at every trial period (`report_check_types
    -min_pulse_width`). A latch's min_pulse_width (high) in our Liberty is the phase width of a
    two-phase chain of the latch itself (`src/char/latch_chain.h`, `decks/pulse_width_chain.*`): six
    like latches in a row on complementary phases, each loaded by the next one's D pin, bisection on
    the half period until a stage's CK->Q exceeds 1.1 x its own at a wide phase (the 10 % criterion
    of every constraint in the library) or the data does not get through. Nothing measured outside
    the Liberty enters the Tcl: Liberty + SPEF + `create_clock`, `set_clock_transition`, `set_load`.
  - *borrowing without min_pulse_width*: a D may arrive after the opening edge and borrow up to the
    closing edge minus `setup_falling`; the borrowed time goes on through the D->Q arc. The limit it
    finds is about CK->Q + setup_falling (two latch delays would fit in one period).
  - *hand-off* (a cross-check only): `set_max_time_borrow 0` on every latch and, as setup
    uncertainty on each latch's CK pin, its opening-edge setup measured in ngspice on the divider's
    own wires (`src/divider/handoff.h`): the time the driving latch's output must cross before the
    receiving latch opens for the receiver's CK->Q to stay within 10 %, plus that pushout. The limit
    is then 2 x (CK->Q + opening-edge setup).

## Findings

1. The borrowing reading alone overestimates fmax (+68.2 to +74.6 %). In this ring each latch opens
   exactly when the latch feeding it closes. A D that crosses just before the opening edge comes
   from a driver that has only just crossed and continues by the slow regeneration of its hold pair;
   the receiver's CK->Q then grows (table below: CK->Q with D long settled against CK->Q at the
   limit); a D arriving after the opening edge is later still at Q. The Liberty D->Q arc
   (the latch transparent long before D moves, its output following D's ramp from its start) is
   much faster than that, and NLDM CK->Q assumes a settled D. Neither a Liberty `setup_rising` on a
   latch (OpenSTA then takes the latch for a negative-level one) nor `non_seq_setup_rising` (checked
   against the same-cycle edge) expresses a check at the opening edge, and OpenSTA reads no Liberty
   attribute that limits borrowing (only `set_max_time_borrow`).
2. What Liberty can carry is the phase width. The ring is a two-phase chain closed on itself: each
   half period must hold one latch's CK->Q plus the margin the next latch needs, and that margin
   grows as the driver's own output comes later (a pushed-out CK->Q hands a later D to the next
   stage: the chain settles on a steady margin for a wide enough phase and runs away below it). That
   is a property of the latch alone, measured on a chain of itself without the divider's wires, and
   the CK pin's min_pulse_width (high) carries it. OpenSTA's own check then asks for a half period
   of at least that width: fmax from the Liberty alone -1.7 to +2.6 % against ngspice.
   (The library's earlier min_pulse_width, a single latch with D long settled, is the pulse a latch
   needs alone; with it this reading was +42.2 to +54.2 %, reports/divider.md before the chain.)
3. The hand-off cross-check lands at -7.3 to +1.6 %; with the margin alone as opening-edge setup
   (no pushout) at +0.2 to +10.7 %: the ring runs right at the setup boundary,
   where the real CK->Q is 10 % above the Liberty's.
4. The Liberty's D capacitance is measured on a transparent latch (its pair switching, Miller
   charge): tt scl_dlatch_p 29 fF per side. In the divider D switches only while its latch holds
   (pair without current): ~20 fF. With the engine's (transparent) value the path error is +4.3 to +8.0 % and the
   fmax error (Liberty alone) -1.7 to +2.6 % (the same: the min_pulse_width
   sets it, and the chain measures it with a like latch's D pin as load); the divider's library
   carries the closed-latch value.
5. Power (issue 11): `report_power` at the path period with each latch output toggling twice in four
   clock periods, against the average supply power of the same netlist in ngspice over 4 output
   periods (`decks/divider_power.control`): +0.4 to +0.9 %. A current-mode latch draws its tail
   current in every state; the Liberty's internal_power removes the 1/2 C V^2 OpenSTA adds as switching
   power (the pair swap too), so internal + switching is the small dynamic part the supply really gives.

## Opening-edge setups (hand-off cross-check) per run

| corner        | latch        | into | setup ps | margin ps | CK->Q ref ps | CK->Q at limit ps | transients |
| ------------- | ------------ | ---- | -------: | --------: | -----------: | ----------------: | ---------: |
| tt_1p20V_25C  | scl_dlatch_p | l1   |     29.2 |      13.4 |        160.6 |             176.4 |         26 |
| tt_1p20V_25C  | scl_dlatch_p | l2   |     27.4 |      11.4 |        161.7 |             177.6 |         26 |
| tt_1p20V_25C  | scl_dlatch_p | l3   |     27.9 |      11.8 |        162.7 |             178.8 |         26 |
| tt_1p20V_25C  | scl_dlatch_p | l4   |     28.4 |      12.1 |        163.6 |             179.9 |         26 |
| tt_1p20V_25C  | scl_dlatch_r | l1   |     37.3 |      23.2 |        143.0 |             157.1 |         26 |
| tt_1p20V_25C  | scl_dlatch_r | l2   |     34.9 |      20.5 |        144.1 |             158.5 |         26 |
| tt_1p20V_25C  | scl_dlatch_r | l3   |     35.7 |      21.4 |        145.1 |             159.4 |         26 |
| tt_1p20V_25C  | scl_dlatch_r | l4   |     36.3 |      21.8 |        146.0 |             160.5 |         26 |
| ss_1p08V_125C | scl_dlatch_p | l1   |     74.5 |      50.4 |        240.8 |             264.9 |         26 |
| ss_1p08V_125C | scl_dlatch_p | l2   |     70.5 |      46.3 |        242.5 |             266.6 |         26 |
| ss_1p08V_125C | scl_dlatch_p | l3   |     71.4 |      47.0 |        244.0 |             268.4 |         26 |
| ss_1p08V_125C | scl_dlatch_p | l4   |     72.7 |      48.3 |        245.5 |             269.9 |         26 |
| ss_1p08V_125C | scl_dlatch_r | l1   |     40.7 |      25.5 |        153.6 |             168.8 |         26 |
| ss_1p08V_125C | scl_dlatch_r | l2   |     38.0 |      22.6 |        154.9 |             170.3 |         26 |
| ss_1p08V_125C | scl_dlatch_r | l3   |     38.8 |      23.4 |        155.9 |             171.4 |         26 |
| ss_1p08V_125C | scl_dlatch_r | l4   |     39.7 |      24.2 |        156.9 |             172.5 |         26 |
| ff_1p32V_m40C | scl_dlatch_p | l1   |     32.5 |      21.7 |        109.6 |             120.4 |         26 |
| ff_1p32V_m40C | scl_dlatch_p | l2   |     31.1 |      20.3 |        110.3 |             121.1 |         26 |
| ff_1p32V_m40C | scl_dlatch_p | l3   |     31.5 |      20.6 |        110.9 |             121.8 |         26 |
| ff_1p32V_m40C | scl_dlatch_p | l4   |     31.9 |      20.9 |        111.5 |             122.5 |         26 |
| ff_1p32V_m40C | scl_dlatch_r | l1   |     37.8 |      24.4 |        136.0 |             149.4 |         26 |
| ff_1p32V_m40C | scl_dlatch_r | l2   |     35.5 |      21.9 |        137.0 |             150.6 |         26 |
| ff_1p32V_m40C | scl_dlatch_r | l3   |     36.1 |      22.4 |        137.9 |             151.6 |         26 |
| ff_1p32V_m40C | scl_dlatch_r | l4   |     36.8 |      22.9 |        138.7 |             152.6 |         26 |

## Details per run

| corner        | latch        | D pin fF (closed / transparent) | STA Tmin Liberty alone ps | STA Tmin borrowing alone ps | STA Tmin hand-off ps | ngspice Tmin ps (fails at) | ngspice transients | smallest output peak V | path period ps | ngspice runs |
| ------------- | ------------ | ------------------------------: | ------------------------: | --------------------------: | -------------------: | -------------------------: | -----------------: | ---------------------: | -------------: | -----------: |
| tt_1p20V_25C  | scl_dlatch_p |                   22.75 / 30.21 |                     402.2 |                       239.4 |                396.2 |              402.7 (401.2) |                 11 |                  0.301 |          804.4 |          107 |
| tt_1p20V_25C  | scl_dlatch_r |                   19.38 / 26.18 |                     353.0 |                       210.1 |                370.9 |              361.9 (360.5) |                 11 |                  0.304 |          705.9 |            7 |
| ss_1p08V_125C | scl_dlatch_p |                   22.27 / 26.80 |                     617.8 |                       355.3 |                655.3 |              607.5 (605.1) |                 11 |                  0.296 |         1235.7 |          116 |
| ss_1p08V_125C | scl_dlatch_r |                   18.97 / 24.62 |                     380.5 |                       223.5 |                398.4 |              390.3 (388.8) |                 11 |                  0.331 |          761.1 |            7 |
| ff_1p32V_m40C | scl_dlatch_p |                   24.51 / 34.49 |                     279.8 |                       166.4 |                295.6 |              283.3 (282.3) |                 11 |                  0.305 |          559.7 |          109 |
| ff_1p32V_m40C | scl_dlatch_r |                   20.31 / 28.05 |                     341.2 |                       201.0 |                357.4 |              349.1 (347.8) |                 11 |                  0.277 |          682.4 |            0 |

The path is compared at twice OpenSTA's minimum period from the Liberty alone (a clock where no latch runs at its limit),
ngspice measuring the launching CK crossing to the endpoint's D crossing over 4 output periods.
