# Divide-by-4: OpenSTA against ngspice

Source tree: `2a4b46b` (the commit; -dirty when a tracked file outside reports/ and samples/ differs from it).

Written by `ebcml -j 2 divider --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --variant p --variant r` (src/divider/, tcl/divider.tcl, decks/divider*.{sp,control}, decks/latch_handoff.*). Errors are OpenSTA relative to ngspice; the acceptance is 10 % on both.

| corner        | latch        | worst path (OpenSTA)            | path STA ps | path ngspice ps | path err % | fmax STA GHz (Liberty alone) | fmax ngspice GHz | fmax err % | cross-check: hand-off GHz (err %) | borrowing without min_pulse_width GHz (err %) |  power STA / ngspice µW (err %) | wall s |
| ------------- | ------------ | ------------------------------- | ----------: | --------------: | ---------: | ---------------------------: | ---------------: | ---------: | --------------------------------: | --------------------------------------------: | ------------------------------: | -----: |
| tt_1p20V_25C  | scl_dlatch_p | l3/CK rise -> l3/Q -> l4/D fall |       170.8 |           160.5 |       +6.4 |                        2.486 |            2.471 |       +0.6 |                      2.320 (-6.1) |                                 4.142 (+67.6) |            961.9 / 957.4 (+0.5) |    658 |
| tt_1p20V_25C  | scl_dlatch_r | l3/CK rise -> l3/Q -> l4/D rise |       150.0 |           139.8 |       +7.3 |                        2.833 |            2.758 |       +2.7 |                      2.681 (-2.8) |                                 4.732 (+71.6) |            961.5 / 956.7 (+0.5) |      0 |
| ss_1p08V_125C | scl_dlatch_p | l3/CK rise -> l3/Q -> l4/D fall |       255.7 |           244.9 |       +4.4 |                        1.619 |            1.642 |       -1.4 |                      1.523 (-7.3) |                                 2.806 (+70.9) |            548.6 / 545.8 (+0.5) |    647 |
| ss_1p08V_125C | scl_dlatch_r | l3/CK rise -> l3/Q -> l4/D rise |       160.3 |           150.2 |       +6.8 |                        2.628 |            2.556 |       +2.8 |                      2.493 (-2.5) |                                 4.454 (+74.2) |            865.1 / 857.4 (+0.9) |      0 |
| ff_1p32V_m40C | scl_dlatch_p | l3/CK rise -> l3/Q -> l4/D fall |       117.2 |           108.3 |       +8.2 |                        3.573 |            3.508 |       +1.9 |                      3.339 (-4.8) |                                 5.924 (+68.9) |          1666.3 / 1659.4 (+0.4) |    638 |
| ff_1p32V_m40C | scl_dlatch_r | l3/CK rise -> l3/Q -> l4/D rise |       143.0 |           133.0 |       +7.5 |                        2.931 |            2.848 |       +2.9 |                      2.771 (-2.7) |                                 4.931 (+73.1) |          1057.4 / 1053.2 (+0.4) |      0 |

## The circuit

A 2-bit Johnson (twisted-ring) counter: two master-slave flip-flops of SCL D latches, four latches
in a ring `l1 (CK = ckb) -> l2 (ck) -> l3 (ckb) -> l4 (ck)`, with the pair of `q4` swapped into `l1`.
A Johnson counter of N flip-flops walks 2N states (00, 10, 11, 01 for N = 2), so every latch output
has a period of four clock periods: a divide by 4 (q2 and q4 in quadrature). The clock is one ideal
differential source at the CK (lower) levels; `ckb` and the twist are pair swaps, no inverter. In
the Verilog a swap is `ebc_pair_swap` (zero delay, `!A`, output transition = input transition, its
input capacitance that of the pin behind it). Wires q1..q4 (below), written once
(`src/divider/divider_netlist.h`) into the SPEF OpenSTA reads (every driver annotated, checked) and
into the ngspice netlist. Both sides use the same latch bias (`Sizer::library_bias`: the family's
Iss, or the swing on PMOS loads), the same logic levels (the cell's measured swing, CK 0.3 V lower)
and the same clock transition.

From `spec/timing.yaml`: clock transition 20 ps (20-80 %), q4 loaded with 0 fF per side (set_load), derates early 1 / late 1, OpenSTA's minimum period bisected to 0.05 ps. Wires per side: Metal2 0.2 um wide (the kit's tech LEF), C at the driver and R to the load pin (with 2 vias of 20 ohm):

- tt_1p20V_25C (RC corner typ): q1 20 um 1.86 fF / 50.3 ohm; q2 30 um 2.79 fF / 55.4 ohm; q3 40 um 3.72 fF / 60.6 ohm; q4 50 um 4.65 fF / 65.8 ohm
- ss_1p08V_125C (RC corner typ): q1 20 um 1.86 fF / 50.3 ohm; q2 30 um 2.79 fF / 55.4 ohm; q3 40 um 3.72 fF / 60.6 ohm; q4 50 um 4.65 fF / 65.8 ohm
- ff_1p32V_m40C (RC corner typ): q1 20 um 1.86 fF / 50.3 ohm; q2 30 um 2.79 fF / 55.4 ohm; q3 40 um 3.72 fF / 60.6 ohm; q4 50 um 4.65 fF / 65.8 ohm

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

1. The borrowing reading alone overestimates fmax (+67.6 to +74.2 %). In this ring each latch opens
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
   of at least that width: fmax from the Liberty alone -1.4 to +2.9 % against ngspice.
   (The library's earlier min_pulse_width, a single latch with D long settled, is the pulse a latch
   needs alone; with it this reading was +42.2 to +54.2 %, reports/divider.md before the chain.)
3. The hand-off cross-check lands at -7.3 to -2.5 %; with the margin alone as opening-edge setup
   (no pushout) at +0.2 to +5.8 %: the ring runs right at the setup boundary,
   where the real CK->Q is 10 % above the Liberty's.
4. The Liberty's D capacitance is measured on a transparent latch (its pair switching, Miller
   charge): tt scl_dlatch_p 29 fF per side. In the divider D switches only while its latch holds
   (pair without current): ~20 fF. With the engine's (transparent) value the path error is +4.4 to +8.2 % and the
   fmax error (Liberty alone) -1.4 to +2.9 % (the same: the min_pulse_width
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
| tt_1p20V_25C  | scl_dlatch_p | l1   |     28.9 |      13.0 |        160.5 |             176.4 |         26 |
| tt_1p20V_25C  | scl_dlatch_p | l2   |     43.7 |      27.7 |        161.6 |             177.5 |         26 |
| tt_1p20V_25C  | scl_dlatch_p | l3   |     44.2 |      28.1 |        162.5 |             178.6 |         26 |
| tt_1p20V_25C  | scl_dlatch_p | l4   |     44.8 |      28.5 |        163.4 |             179.7 |         26 |
| tt_1p20V_25C  | scl_dlatch_r | l1   |     37.3 |      23.1 |        142.9 |             157.1 |         26 |
| tt_1p20V_25C  | scl_dlatch_r | l2   |     35.0 |      20.9 |        143.9 |             158.1 |         26 |
| tt_1p20V_25C  | scl_dlatch_r | l3   |     35.6 |      21.3 |        144.8 |             159.2 |         26 |
| tt_1p20V_25C  | scl_dlatch_r | l4   |     36.4 |      22.2 |        145.7 |             160.0 |         26 |
| ss_1p08V_125C | scl_dlatch_p | l1   |     73.9 |      49.7 |        242.2 |             266.3 |         26 |
| ss_1p08V_125C | scl_dlatch_p | l2   |     70.7 |      46.7 |        242.1 |             266.1 |         26 |
| ss_1p08V_125C | scl_dlatch_p | l3   |     71.7 |      47.4 |        243.5 |             267.8 |         26 |
| ss_1p08V_125C | scl_dlatch_p | l4   |     72.6 |      48.2 |        246.7 |             269.4 |         26 |
| ss_1p08V_125C | scl_dlatch_r | l1   |     40.6 |      25.4 |        153.5 |             168.8 |         26 |
| ss_1p08V_125C | scl_dlatch_r | l2   |     38.8 |      23.5 |        154.7 |             169.9 |         26 |
| ss_1p08V_125C | scl_dlatch_r | l3   |     38.8 |      23.3 |        155.6 |             171.1 |         26 |
| ss_1p08V_125C | scl_dlatch_r | l4   |     40.3 |      24.6 |        156.6 |             172.2 |         26 |
| ff_1p32V_m40C | scl_dlatch_p | l1   |     32.9 |      22.1 |        109.5 |             120.3 |         26 |
| ff_1p32V_m40C | scl_dlatch_p | l2   |     31.5 |      20.5 |        110.1 |             121.1 |         26 |
| ff_1p32V_m40C | scl_dlatch_p | l3   |     32.1 |      21.2 |        110.7 |             121.6 |         26 |
| ff_1p32V_m40C | scl_dlatch_p | l4   |     32.5 |      21.4 |        111.3 |             122.3 |         26 |
| ff_1p32V_m40C | scl_dlatch_r | l1   |     37.7 |      24.2 |        135.9 |             149.5 |         26 |
| ff_1p32V_m40C | scl_dlatch_r | l2   |     35.7 |      22.2 |        136.8 |             150.3 |         26 |
| ff_1p32V_m40C | scl_dlatch_r | l3   |     36.3 |      22.7 |        137.6 |             151.2 |         26 |
| ff_1p32V_m40C | scl_dlatch_r | l4   |     37.5 |      23.7 |        138.4 |             152.2 |         26 |

## Details per run

| corner        | latch        | D pin fF (closed / transparent) | STA Tmin Liberty alone ps | STA Tmin borrowing alone ps | STA Tmin hand-off ps | ngspice Tmin ps (fails at) | ngspice transients | smallest output peak V | path period ps | ngspice runs |
| ------------- | ------------ | ------------------------------: | ------------------------: | --------------------------: | -------------------: | -------------------------: | -----------------: | ---------------------: | -------------: | -----------: |
| tt_1p20V_25C  | scl_dlatch_p |                   22.75 / 30.21 |                     402.2 |                       241.4 |                431.1 |              404.6 (403.1) |                 11 |                  0.302 |          804.4 |           48 |
| tt_1p20V_25C  | scl_dlatch_r |                   19.38 / 26.18 |                     353.0 |                       211.3 |                373.0 |              362.6 (361.2) |                 11 |                  0.304 |          705.9 |            0 |
| ss_1p08V_125C | scl_dlatch_p |                   22.27 / 26.80 |                     617.8 |                       356.3 |                656.6 |              608.9 (606.5) |                 11 |                  0.297 |         1235.7 |           48 |
| ss_1p08V_125C | scl_dlatch_r |                   18.97 / 24.62 |                     380.5 |                       224.5 |                401.1 |              391.2 (389.7) |                 11 |                  0.331 |          761.1 |            0 |
| ff_1p32V_m40C | scl_dlatch_p |                   24.51 / 34.49 |                     279.8 |                       168.8 |                299.4 |              285.0 (283.9) |                 11 |                  0.306 |          559.7 |           48 |
| ff_1p32V_m40C | scl_dlatch_r |                   20.31 / 28.05 |                     341.2 |                       202.8 |                360.9 |              351.1 (349.7) |                 11 |                  0.278 |          682.4 |            0 |

The path is compared at twice OpenSTA's minimum period from the Liberty alone (a clock where no latch runs at its limit),
ngspice measuring the launching CK crossing to the endpoint's D crossing over 4 output periods.
