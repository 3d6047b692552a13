# Divide-by-4: OpenSTA against ngspice

Written by `ebcml -j 2 divider --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C --variant p --variant r` (src/divider/, tcl/divider.tcl, decks/divider*.{sp,control}, decks/latch_handoff.*). Errors are OpenSTA relative to ngspice; the acceptance is 10 % on both.

| corner        | latch        | worst path (OpenSTA)            | path STA ps | path ngspice ps | path err % | fmax STA GHz | fmax ngspice GHz | fmax err % | fmax STA with borrowing GHz (err %) | wall s |
| ------------- | ------------ | ------------------------------- | ----------: | --------------: | ---------: | -----------: | ---------------: | ---------: | ----------------------------------: | -----: |
| tt_1p20V_25C  | scl_dlatch_p | l4/CK rise -> l4/Q -> l1/D rise |       163.8 |           160.7 |       +1.9 |        2.591 |            2.483 |       +4.4 |                       4.392 (+76.9) |    213 |
| tt_1p20V_25C  | scl_dlatch_r | l4/CK rise -> l4/Q -> l1/D rise |       143.9 |           140.0 |       +2.8 |        2.759 |            2.764 |       -0.2 |                       4.928 (+78.3) |    169 |
| ss_1p08V_125C | scl_dlatch_r | l4/CK rise -> l4/Q -> l1/D rise |       154.9 |           150.6 |       +2.9 |        2.556 |            2.569 |       -0.5 |                       4.606 (+79.3) |    167 |
| ff_1p32V_m40C | scl_dlatch_r | l4/CK rise -> l4/Q -> l1/D rise |       136.1 |           133.1 |       +2.3 |        2.875 |            2.866 |       +0.3 |                       5.230 (+82.5) |    172 |

Not run to the end (no Liberty for the latch at that corner, see below):

- ss_1p08V_125C scl_dlatch_p: /work/main/decks/tran_arc.sp [tran_arc_scl_dlatch_p_D_Q_CK=1]: point 0 (tin=5e-12 cl=0 tset=2e-09 t2=2.0283333333333335e-09 tstop=4.036666666666667e-09 tstep=1e-12): output Q still moves at the end of its settle time
- ff_1p32V_m40C scl_dlatch_p: /work/main/decks/constraint.sp [clock_to_q_scl_dlatch_p_0]: point 0 (tck=5e-12 tdat=5e-12 cl=0 tc0=4e-11 tr0=2.0441666666666667e-09 trf=8.333333333333334e-12 tmid=1.0400000000000001e-09 tc1=4.0525e-09 tend=8.065e-09 tstep=1e-12 toff_ps=-2008.3333333333335 tedge=2.0441666666666667e-09 tsettle=7.565e-09): output Q has not settled (before the edge or at the end of the run) (and 4 more failures)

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
latch bias (`Sizer::bias` at the family's Iss), the same logic levels (the cell's measured swing,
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

1. OpenSTA's borrowing reading overestimates fmax (+76.9 to +82.5 %). In this ring each latch opens
   exactly when the latch feeding it closes. A D that crosses just before the opening edge comes
   from a driver that has only just crossed and continues by the slow regeneration of its hold pair;
   the receiver's CK->Q then grows (table below: CK->Q with D long settled against CK->Q at the
   limit); a D arriving after the opening edge is later still at Q. The Liberty D->Q arc
   (the latch transparent long before D moves, its output following D's ramp from its start) is
   much faster than that, and NLDM CK->Q assumes a settled D. Neither a Liberty `setup_rising` on a
   latch (OpenSTA then takes the latch for a negative-level one) nor `non_seq_setup_rising` (checked
   against the same-cycle edge) expresses a check at the opening edge, hence the hand-off reading.
2. With the margin alone as opening-edge setup (no pushout) OpenSTA's fmax comes out +7.9 to +13.7 %: the ring
   runs right at the setup boundary, where the real CK->Q is 10 % above the Liberty's.
3. The Liberty's D capacitance is measured on a transparent latch (its pair switching, Miller
   charge): tt scl_dlatch_p 29 fF per side. In the divider D switches only while its latch holds
   (pair without current): ~20 fF. With the engine's (transparent) value the path error is +6.2 to +7.3 % and the
   fmax error -3.6 to +0.7 %; the divider's library carries the closed-latch value.
4. Runs that stopped: the characterisation engine rejects scl_dlatch_p (netlist sized at tt) at
   ss_1p08V_125C and ff_1p32V_m40C (errors above). At ss its PMOS loads are weak (`ebcml size
   scl_dlatch_p --as-is --corner ss_1p08V_125C`: swing 1.29 V for 0.6 V) and its D->Q output still
   moves at the end of the 2 ns settle time; at ff (swing 0.34 V, Av 1.35) the level it holds differs
   from the level it passes by more than the clock-to-Q settle check allows. That is the cell at
   those corners (the rppd-load latch is characterised there), not the divider: no Liberty, no
   OpenSTA number, so no comparison.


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
| ss_1p08V_125C | scl_dlatch_r | l1   |     40.7 |      25.5 |        153.6 |             168.8 |         26 |
| ss_1p08V_125C | scl_dlatch_r | l2   |     38.0 |      22.6 |        154.9 |             170.3 |         26 |
| ss_1p08V_125C | scl_dlatch_r | l3   |     38.8 |      23.4 |        155.9 |             171.4 |         26 |
| ss_1p08V_125C | scl_dlatch_r | l4   |     39.7 |      24.2 |        156.9 |             172.5 |         26 |
| ff_1p32V_m40C | scl_dlatch_r | l1   |     37.8 |      24.4 |        136.0 |             149.4 |         26 |
| ff_1p32V_m40C | scl_dlatch_r | l2   |     35.5 |      21.9 |        137.0 |             150.6 |         26 |
| ff_1p32V_m40C | scl_dlatch_r | l3   |     36.1 |      22.4 |        137.9 |             151.6 |         26 |
| ff_1p32V_m40C | scl_dlatch_r | l4   |     36.8 |      22.9 |        138.7 |             152.6 |         26 |

## Details per run

| corner        | latch        | D pin fF (closed / transparent) | STA Tmin borrow ps | STA Tmin hand-off ps | ngspice Tmin ps (fails at) | ngspice transients | smallest output peak V | path period ps | ngspice runs |
| ------------- | ------------ | ------------------------------: | -----------------: | -------------------: | -------------------------: | -----------------: | ---------------------: | -------------: | -----------: |
| tt_1p20V_25C  | scl_dlatch_p |                   22.66 / 29.03 |              227.7 |                385.9 |              402.8 (401.3) |                 11 |                  0.301 |          771.8 |           27 |
| tt_1p20V_25C  | scl_dlatch_r |                   19.42 / 25.27 |              202.9 |                362.5 |              361.7 (360.4) |                 11 |                  0.304 |          725.0 |           26 |
| ss_1p08V_125C | scl_dlatch_r |                   18.76 / 23.79 |              217.1 |                391.2 |              389.2 (387.7) |                 11 |                  0.330 |          782.4 |           26 |
| ff_1p32V_m40C | scl_dlatch_r |                   20.29 / 27.03 |              191.2 |                347.9 |              348.9 (347.6) |                 11 |                  0.277 |          695.7 |           26 |

The path is compared at twice OpenSTA's hand-off minimum period (a clock where no latch runs at its limit),
ngspice measuring the launching CK crossing to the endpoint's D crossing over 4 output periods.
