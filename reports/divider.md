# Divide-by-4: OpenSTA against ngspice

Written by `ebcml -j 5 divider --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --variant p --variant r` (src/divider/, tcl/divider.tcl, decks/divider*.{sp,control}, decks/latch_handoff.*). Errors are OpenSTA relative to ngspice; the acceptance is 10 % on both.

| corner        | latch        | worst path (OpenSTA)            | path STA ps | path ngspice ps | path err % | fmax STA GHz | fmax ngspice GHz | fmax err % | fmax STA with borrowing GHz (err %) | wall s |
| ------------- | ------------ | ------------------------------- | ----------: | --------------: | ---------: | -----------: | ---------------: | ---------: | ----------------------------------: | -----: |
| tt_1p20V_25C  | scl_dlatch_p | l4/CK rise -> l4/Q -> l1/D rise |       162.5 |           160.7 |       +1.1 |        2.609 |            2.485 |       +5.0 |                       4.391 (+76.7) |      0 |
| tt_1p20V_25C  | scl_dlatch_r | l4/CK rise -> l4/Q -> l1/D rise |       142.7 |           140.0 |       +1.9 |        2.777 |            2.767 |       +0.4 |                       4.936 (+78.4) |      0 |
| ss_1p08V_125C | scl_dlatch_p | l4/CK rise -> l4/Q -> l1/D rise |       248.2 |           245.9 |       +0.9 |        1.549 |            1.642 |       -5.6 |                       2.900 (+76.6) |      0 |
| ss_1p08V_125C | scl_dlatch_r | l4/CK rise -> l4/Q -> l1/D rise |       153.7 |           150.6 |       +2.1 |        2.572 |            2.562 |       +0.4 |                       4.617 (+80.2) |      0 |
| ff_1p32V_m40C | scl_dlatch_p | l4/CK rise -> l4/Q -> l1/D rise |       109.4 |           107.9 |       +1.5 |        3.521 |            3.525 |       -0.1 |                       6.413 (+81.9) |      0 |
| ff_1p32V_m40C | scl_dlatch_r | l4/CK rise -> l4/Q -> l1/D rise |       135.0 |           133.1 |       +1.4 |        2.893 |            2.857 |       +1.2 |                       5.241 (+83.4) |      0 |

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
  the period (to 0.05 ps) on "worst setup slack >= 0". Two readings of the latches:
  - *with borrowing*, OpenSTA as it is: a D may arrive after the opening edge and borrow up to the
    closing edge minus `setup_falling`; the borrowed time goes on through the D->Q arc. The limit it
    finds is about CK->Q + setup_falling (two latch delays would fit in one period).
  - *hand-off* (the fmax reported): `set_max_time_borrow 0` on every latch and, as setup
    uncertainty on each latch's CK pin, its opening-edge setup measured in ngspice
    (`src/divider/handoff.h`): the time the driving latch's output must cross before the receiving
    latch opens for the receiver's CK->Q to stay within 10 % (the criterion of every setup in our
    Liberty), plus that pushout, so that a D arriving right at the limit gets the same D-to-Q time
    in OpenSTA as in the circuit. The limit is then 2 x (CK->Q + opening-edge setup).

## Findings

1. OpenSTA's borrowing reading overestimates fmax (+76.6 to +83.4 %). In this ring each latch opens
   exactly when the latch feeding it closes. A D that crosses just before the opening edge comes
   from a driver that has only just crossed and continues by the slow regeneration of its hold pair;
   the receiver's CK->Q then grows (table below: CK->Q with D long settled against CK->Q at the
   limit); a D arriving after the opening edge is later still at Q. The Liberty D->Q arc
   (the latch transparent long before D moves, its output following D's ramp from its start) is
   much faster than that, and NLDM CK->Q assumes a settled D. Neither a Liberty `setup_rising` on a
   latch (OpenSTA then takes the latch for a negative-level one) nor `non_seq_setup_rising` (checked
   against the same-cycle edge) expresses a check at the opening edge, hence the hand-off reading.
2. With the margin alone as opening-edge setup (no pushout) OpenSTA's fmax comes out +2.0 to +14.4 %: the ring
   runs right at the setup boundary, where the real CK->Q is 10 % above the Liberty's.
3. The Liberty's D capacitance is measured on a transparent latch (its pair switching, Miller
   charge): tt scl_dlatch_p 29 fF per side. In the divider D switches only while its latch holds
   (pair without current): ~20 fF. With the engine's (transparent) value the path error is +3.8 to +7.0 % and the
   fmax error -7.6 to +1.3 %; the divider's library carries the closed-latch value.

## Opening-edge setups (hand-off) per run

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

| corner        | latch        | D pin fF (closed / transparent) | STA Tmin borrow ps | STA Tmin hand-off ps | ngspice Tmin ps (fails at) | ngspice transients | smallest output peak V | path period ps | ngspice runs |
| ------------- | ------------ | ------------------------------: | -----------------: | -------------------: | -------------------------: | -----------------: | ---------------------: | -------------: | -----------: |
| tt_1p20V_25C  | scl_dlatch_p |                   22.67 / 29.04 |              227.7 |                383.3 |              402.5 (401.0) |                 11 |                  0.301 |          766.6 |            0 |
| tt_1p20V_25C  | scl_dlatch_r |                   19.44 / 25.27 |              202.6 |                360.1 |              361.4 (360.0) |                 11 |                  0.303 |          720.2 |            0 |
| ss_1p08V_125C | scl_dlatch_p |                   21.95 / 25.99 |              344.8 |                645.4 |              609.1 (606.7) |                 11 |                  0.297 |         1290.8 |            0 |
| ss_1p08V_125C | scl_dlatch_r |                   18.79 / 23.80 |              216.6 |                388.8 |              390.4 (388.9) |                 11 |                  0.331 |          777.6 |            0 |
| ff_1p32V_m40C | scl_dlatch_p |                   24.19 / 32.91 |              155.9 |                284.0 |              283.7 (282.6) |                 11 |                  0.305 |          568.0 |            0 |
| ff_1p32V_m40C | scl_dlatch_r |                   20.31 / 27.03 |              190.8 |                345.7 |              350.0 (348.6) |                 11 |                  0.278 |          691.4 |            0 |

The path is compared at twice OpenSTA's hand-off minimum period (a clock where no latch runs at its limit),
ngspice measuring the launching CK crossing to the endpoint's D crossing over 4 output periods.
