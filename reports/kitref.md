# Kit reference: IHP SG13G2 standard cells against the kit's Liberty

Cells: 73 characterised without failure; 10 without timing (listed below); 1 failed runs. Corners: ff_1p32V_m40C, ff_1p65V_m40C, ss_1p08V_125C, ss_1p35V_125C, tt_1p20V_25C, tt_1p50V_25C. Netlists: extracted, plain. Constraint resolution 0.5 ps.

## How each timing_type is measured

Every number is from this project's ngspice runs (`decks/`); the kit's Liberty gives only the cells'
logic, the index grids and the reference values compared against. Inputs ramp linearly; a 20-80 %
transition t is a full ramp of t/0.6. Delays run from the input's 50 % crossing to the output's
crossing of the middle of its own measured levels, transitions between 20 and 80 % of them. The
state of every test comes from a zero-delay model of the cell's Liberty logic (`ff`, `latch`,
`statetable`, `three_state`, `when`): the shortest sequence of fast (20 ps) edges from power-up to
it, each followed by a settle time (`src/char/kit_scenario.*`).

| timing_type | measured as |
|---|---|
| combinational | the related pin ramps up and down in one transient, the other inputs held in each sensitising state (the `when` state, or every state of an arc without `when`, the worst kept); `decks/tran_arc.sp`, the project's engine |
| rising_edge, falling_edge | the state set by fast edges, then the clock edge with the table's transition; one test per output direction, both in one transient (`decks/kit_seq.sp`, `decks/kit_delay.control`) |
| clear, preset | as above, the asynchronous pin's edge in the direction its `timing_sense` gives, in a state where it moves the output |
| three_state_enable(_rise) | the output floats at the opposite level (held by its load and 10 kOhm to that level); the enable edge drives it: delay to 50 %, transition 20-80 % |
| three_state_disable(_rise) | the driven output, 10 kOhm to the opposite level; delay until it has left its level by 10 % of VDD; its transition is that same time (a floating node has no slew of its own) |
| setup, hold, recovery, removal, non_seq_setup, non_seq_hold (rising/falling) | related edge (its transition) and constrained edge (its transition) at offset x; the order that passes comes from the logic model; per point a root search on x with both criteria: pushout (the output reaches 50 % of its new level within 1.1 x the reference delay, data far on the passing side, and 90 % by the end), which Liberty carries, and pass-fail (90 % by the end); for a check whose output must hold (removal, a latch's hold, non_seq_hold, a clock gate kept off) pass-fail is <= 10 % at the end and the glitch <= the reference's own + 10 % of VDD |
| min_pulse_width | a pulse of the pin, both ramps the table's transition and whole (width >= its full ramp t/0.6, so a pulse reaches the rail); its 50-50 % width is searched with the same criteria; a clock gate's GCLK must follow the pulse to 90 % |

The root search runs inside one ngspice session per table (`decks/kit_check_point.control`): the
pushout root by the Illinois method (regula falsi whose retained end is halved when kept twice), the
pass-fail root (a step in x) by bisection, each from a bracket grown around a guess from the
neighbouring points' roots, until the bracket is no wider than the resolution; the passing end is
the value. A constraint within 2 ps of the kit's counts as agreeing (its relative error is 0); the
absolute differences are listed beside.

## Run time per corner library

| corner        | netlist   | cells | failed | wall s | CPU s | constraint points | transients / point | pulse points at the ramp bound |
| ------------- | --------- | ----: | -----: | -----: | ----: | ----------------: | -----------------: | -----------------------------: |
| tt_1p20V_25C  | plain     |    73 |      1 |    0.3 |   0.0 |              2228 |              11.75 |                            111 |
| tt_1p20V_25C  | extracted |     5 |      0 |    0.3 |   0.0 |                 8 |               5.50 |                              6 |
| tt_1p50V_25C  | plain     |     5 |      0 |    0.0 |   0.0 |                 0 |                  - |                              0 |
| tt_1p50V_25C  | extracted |     5 |      0 |    0.0 |   0.0 |                 0 |                  - |                              0 |
| ss_1p08V_125C | plain     |     5 |      0 |    0.0 |   0.0 |                 0 |                  - |                              0 |
| ss_1p08V_125C | extracted |     5 |      0 |    0.0 |   0.0 |                 0 |                  - |                              0 |
| ss_1p35V_125C | plain     |     5 |      0 |    0.0 |   0.0 |                 0 |                  - |                              0 |
| ss_1p35V_125C | extracted |     5 |      0 |    0.0 |   0.0 |                 0 |                  - |                              0 |
| ff_1p32V_m40C | plain     |     5 |      0 |    0.0 |   0.0 |                 0 |                  - |                              0 |
| ff_1p32V_m40C | extracted |     5 |      0 |    0.0 |   0.0 |                 0 |                  - |                              0 |
| ff_1p65V_m40C | plain     |     5 |      0 |    0.0 |   0.0 |                 0 |                  - |                              0 |
| ff_1p65V_m40C | extracted |     5 |      0 |    0.0 |   0.0 |                 0 |                  - |                              0 |

Written under `ebcml plan` (results read from the cache): the times above are those of reading it, not of the runs that measured them.

## Summary per corner and netlist

`median %`: the median over all compared tables of each table's median relative error; `over bound`: tables whose median exceeds 25 % (plain) or 10 % (extracted).

| corner        | netlist   | cells | tables | median % | over bound | worst table median % | worst table                                                |
| ------------- | --------- | ----: | -----: | -------: | ---------: | -------------------: | ---------------------------------------------------------- |
| ff_1p32V_m40C | extracted |     5 |     52 |      3.6 |          1 |                 22.8 | sg13g2_ebufn_2 three_state_enable TE_B->Z cell_fall        |
| ff_1p32V_m40C | plain     |     5 |     52 |      3.7 |          1 |                 27.4 | sg13g2_ebufn_2 three_state_enable TE_B->Z cell_fall        |
| ff_1p65V_m40C | extracted |     5 |     52 |      3.4 |          0 |                  7.6 | sg13g2_ebufn_2 three_state_disable TE_B->Z rise_transition |
| ff_1p65V_m40C | plain     |     5 |     52 |      3.4 |          0 |                  9.9 | sg13g2_ebufn_2 three_state_disable TE_B->Z rise_transition |
| ss_1p08V_125C | extracted |     5 |     52 |      2.5 |          3 |                 35.8 | sg13g2_ebufn_2 three_state_enable TE_B->Z cell_fall        |
| ss_1p08V_125C | plain     |     5 |     52 |      2.6 |          1 |                 39.1 | sg13g2_ebufn_2 three_state_enable TE_B->Z cell_fall        |
| ss_1p35V_125C | extracted |     5 |     52 |      2.8 |          1 |                 21.6 | sg13g2_ebufn_2 three_state_enable TE_B->Z cell_fall        |
| ss_1p35V_125C | plain     |     5 |     52 |      2.7 |          1 |                 26.1 | sg13g2_ebufn_2 three_state_enable TE_B->Z cell_fall        |
| tt_1p20V_25C  | extracted |     6 |     54 |      3.3 |          1 |                 29.5 | sg13g2_ebufn_2 three_state_enable TE_B->Z cell_fall        |
| tt_1p20V_25C  | plain     |    73 |   1185 |      2.4 |         13 |                 52.4 | sg13g2_lgcp_1 hold_rising CLK->GATE fall_constraint        |
| tt_1p50V_25C  | extracted |     5 |     52 |      3.3 |          3 |                 13.1 | sg13g2_ebufn_2 three_state_disable TE_B->Z rise_transition |
| tt_1p50V_25C  | plain     |     5 |     52 |      3.3 |          0 |                 16.0 | sg13g2_ebufn_2 three_state_enable TE_B->Z cell_fall        |


## Agreement per cell kind, timing_type, corner and netlist

`median %`: median over the tables of each table's median relative error; `worst median %`: the largest table median (the acceptance figure: <= 25 % plain, <= 10 % extracted); `worst %`: the largest point error, named as cell related->pin table [index_1,index_2] ours/kit. Constraints: 2 ps rule, and the median absolute difference.

| kind                      | timing_type              | corner        | netlist   | tables | median % | worst median % | median abs ps | worst % | worst point                                                                |
| ------------------------- | ------------------------ | ------------- | --------- | -----: | -------: | -------------: | ------------: | ------: | -------------------------------------------------------------------------- |
| clock gate                | combinational            | tt_1p20V_25C  | plain     |      4 |      1.0 |            1.4 |             - |    10.7 | sg13g2_lgcp_1 CLK->GCLK fall_transition [1,0] 15.7/17.5 ps                 |
| clock gate                | hold_rising              | tt_1p20V_25C  | plain     |      2 |     41.7 |           52.4 |         37.38 |  1577.6 | sg13g2_lgcp_1 CLK->GATE fall_constraint [3,3] -50.6/-3.0 ps                |
| clock gate                | min_pulse_width          | tt_1p20V_25C  | plain     |      2 |      1.0 |            1.0 |         24.09 |    70.8 | sg13g2_lgcp_1 CLK->CLK rise_constraint [0,0] 67.2/230.4 ps                 |
| clock gate                | setup_rising             | tt_1p20V_25C  | plain     |      2 |     19.8 |           21.6 |         28.28 |   370.7 | sg13g2_lgcp_1 CLK->GATE fall_constraint [3,2] 13.9/-5.1 ps                 |
| complex gate              | combinational            | ff_1p32V_m40C | extracted |     24 |      3.8 |            7.0 |             - |    17.4 | sg13g2_a21oi_1 B1->Y when (!A1 * A2) fall_transition [5,6] 723.1/875.6 ps  |
| complex gate              | combinational            | ff_1p32V_m40C | plain     |     24 |      3.6 |            6.5 |             - |    17.5 | sg13g2_a21oi_1 B1->Y when (!A1 * A2) fall_transition [5,6] 722.6/875.6 ps  |
| complex gate              | combinational            | ff_1p65V_m40C | extracted |     24 |      3.7 |            6.0 |             - |   268.6 | sg13g2_a21oi_1 B1->Y when (!A1 * A2) cell_fall [6,0] -38.3/22.7 ps         |
| complex gate              | combinational            | ff_1p65V_m40C | plain     |     24 |      3.6 |            6.0 |             - |   296.2 | sg13g2_a21oi_1 B1->Y when (!A1 * A2) cell_fall [6,0] -44.6/22.7 ps         |
| complex gate              | combinational            | ss_1p08V_125C | extracted |     24 |      2.5 |            6.1 |             - |    19.5 | sg13g2_a21oi_1 B1->Y when (!A1 * A2) fall_transition [5,4] 645.7/802.4 ps  |
| complex gate              | combinational            | ss_1p08V_125C | plain     |     24 |      2.3 |            5.2 |             - |    19.6 | sg13g2_a21oi_1 B1->Y when (!A1 * A2) fall_transition [5,4] 644.8/802.4 ps  |
| complex gate              | combinational            | ss_1p35V_125C | extracted |     24 |      2.8 |            5.2 |             - |    17.4 | sg13g2_a21oi_1 B1->Y when (!A1 * !A2) cell_fall [6,0] 101.4/86.3 ps        |
| complex gate              | combinational            | ss_1p35V_125C | plain     |     24 |      2.7 |            5.4 |             - |    16.3 | sg13g2_a21oi_1 B1->Y when (!A1 * !A2) fall_transition [5,5] 729.5/872.0 ps |
| complex gate              | combinational            | tt_1p20V_25C  | extracted |     24 |      3.4 |            6.5 |             - |    18.9 | sg13g2_a21oi_1 B1->Y when (!A1 * A2) fall_transition [5,5] 651.0/802.6 ps  |
| complex gate              | combinational            | tt_1p20V_25C  | plain     |    352 |      2.1 |           19.7 |             - |    63.6 | sg13g2_o21ai_1 B1->Y cell_fall [6,0] 228.3/139.6 ps                        |
| complex gate              | combinational            | tt_1p50V_25C  | extracted |     24 |      3.4 |            6.8 |             - |    70.2 | sg13g2_a21oi_1 B1->Y when (!A1 * A2) cell_fall [6,0] 11.4/38.4 ps          |
| complex gate              | combinational            | tt_1p50V_25C  | plain     |     24 |      3.1 |            6.0 |             - |    92.2 | sg13g2_a21oi_1 B1->Y when (!A1 * A2) cell_fall [6,0] 3.0/38.4 ps           |
| delay cell                | combinational            | tt_1p20V_25C  | plain     |     12 |      1.8 |            3.5 |             - |    42.0 | sg13g2_dlygate4sd1_1 A->X rise_transition [5,0] 25.7/18.1 ps               |
| flip-flop with reset      | clear                    | tt_1p20V_25C  | plain     |      8 |      2.9 |            5.0 |             - |    54.5 | sg13g2_dfrbpq_1 RESET_B->Q fall_transition [6,0] 23.1/15.0 ps              |
| flip-flop with reset      | hold_rising              | tt_1p20V_25C  | plain     |      8 |      6.7 |           11.7 |          7.84 |   170.4 | sg13g2_dfrbp_2 CLK->D rise_constraint [1,0] 1.9/-2.7 ps                    |
| flip-flop with reset      | min_pulse_width          | tt_1p20V_25C  | extracted |      2 |      1.0 |            1.0 |         24.39 |    46.6 | sg13g2_dfrbp_1 CLK->CLK fall_constraint [0,0] 192.1/131.1 ps               |
| flip-flop with reset      | min_pulse_width          | tt_1p20V_25C  | plain     |     12 |      1.0 |            1.0 |         14.29 |    11.9 | sg13g2_dfrbpq_1 CLK->CLK rise_constraint [0,0] 81.6/92.6 ps                |
| flip-flop with reset      | preset                   | tt_1p20V_25C  | plain     |      4 |      2.5 |            4.0 |             - |    12.8 | sg13g2_dfrbp_1 RESET_B->Q_N rise_transition [5,0] 32.0/28.3 ps             |
| flip-flop with reset      | recovery_rising          | tt_1p20V_25C  | plain     |      4 |      5.3 |            5.7 |         11.02 |    27.6 | sg13g2_dfrbp_2 CLK->RESET_B rise_constraint [2,0] 15.1/11.9 ps             |
| flip-flop with reset      | removal_rising           | tt_1p20V_25C  | plain     |      4 |      3.1 |            3.4 |          5.12 |   165.7 | sg13g2_dfrbpq_1 CLK->RESET_B rise_constraint [2,0] -4.2/-1.6 ps            |
| flip-flop with reset      | rising_edge              | tt_1p20V_25C  | plain     |     24 |      2.4 |            5.0 |             - |    46.8 | sg13g2_dfrbpq_1 CLK->Q fall_transition [5,0] 21.4/14.6 ps                  |
| flip-flop with reset      | setup_rising             | tt_1p20V_25C  | plain     |      8 |      2.9 |            5.4 |          5.97 |   256.0 | sg13g2_dfrbpq_2 CLK->D rise_constraint [2,0] 5.6/1.6 ps                    |
| latch                     | combinational            | tt_1p20V_25C  | plain     |      4 |      1.4 |            2.9 |             - |    44.1 | sg13g2_dlhq_1 D->Q rise_transition [5,0] 25.3/17.6 ps                      |
| latch                     | hold_falling             | tt_1p20V_25C  | plain     |      2 |      0.6 |            1.1 |          1.79 |     4.9 | sg13g2_dlhq_1 GATE->D rise_constraint [0,0] -90.7/-95.4 ps                 |
| latch                     | min_pulse_width          | tt_1p20V_25C  | plain     |      1 |      1.0 |            1.0 |         14.29 |     4.8 | sg13g2_dlhq_1 GATE->GATE rise_constraint [0,0] 76.0/79.8 ps                |
| latch                     | rising_edge              | tt_1p20V_25C  | plain     |      4 |      1.0 |            2.3 |             - |    45.6 | sg13g2_dlhq_1 GATE->Q fall_transition [5,0] 23.2/15.9 ps                   |
| latch                     | setup_falling            | tt_1p20V_25C  | plain     |      2 |      3.3 |            6.7 |          7.19 |    96.0 | sg13g2_dlhq_1 GATE->D rise_constraint [3,0] 271.3/138.4 ps                 |
| latch with reset          | clear                    | tt_1p20V_25C  | plain     |      4 |      1.4 |            1.8 |             - |    12.3 | sg13g2_dlhrq_1 RESET_B->Q fall_transition [1,0] 16.0/18.3 ps               |
| latch with reset          | combinational            | tt_1p20V_25C  | plain     |     12 |      1.4 |            2.9 |             - |    42.3 | sg13g2_dlhrq_1 D->Q fall_transition [6,0] 24.4/17.2 ps                     |
| latch with reset          | hold_falling             | tt_1p20V_25C  | plain     |      4 |      8.0 |            8.8 |         10.75 |   534.5 | sg13g2_dlhr_1 GATE->D rise_constraint [3,0] -22.4/-3.5 ps                  |
| latch with reset          | min_pulse_width          | tt_1p20V_25C  | plain     |      4 |      1.0 |            1.0 |         22.36 |    57.7 | sg13g2_dlhrq_1 RESET_B->RESET_B fall_constraint [0,0] 75.7/179.1 ps        |
| latch with reset          | preset                   | tt_1p20V_25C  | plain     |      2 |      1.0 |            1.4 |             - |    17.7 | sg13g2_dlhr_1 RESET_B->Q_N rise_transition [4,0] 24.5/20.8 ps              |
| latch with reset          | recovery_falling         | tt_1p20V_25C  | plain     |      2 |     15.8 |           19.5 |         17.89 |   219.4 | sg13g2_dlhr_1 GATE->RESET_B rise_constraint [2,3] 31.2/9.8 ps              |
| latch with reset          | removal_falling          | tt_1p20V_25C  | plain     |      2 |     14.1 |           16.9 |         15.94 |  1452.8 | sg13g2_dlhr_1 GATE->RESET_B rise_constraint [1,2] -15.0/-1.0 ps            |
| latch with reset          | rising_edge              | tt_1p20V_25C  | plain     |     12 |      1.7 |            3.5 |             - |    47.5 | sg13g2_dlhr_1 GATE->Q_N fall_transition [5,0] 24.4/16.6 ps                 |
| latch with reset          | setup_falling            | tt_1p20V_25C  | plain     |      4 |      5.8 |            6.4 |          8.86 |   123.1 | sg13g2_dlhrq_1 GATE->D rise_constraint [3,0] 236.6/106.1 ps                |
| negative latch with reset | clear                    | tt_1p20V_25C  | plain     |      4 |      1.5 |            2.7 |             - |    15.4 | sg13g2_dllr_1 RESET_B->Q fall_transition [1,0] 17.5/20.7 ps                |
| negative latch with reset | combinational            | tt_1p20V_25C  | plain     |     12 |      1.2 |            2.2 |             - |    40.4 | sg13g2_dllr_1 D->Q_N fall_transition [5,0] 23.3/16.6 ps                    |
| negative latch with reset | falling_edge             | tt_1p20V_25C  | plain     |     12 |      1.4 |            3.8 |             - |    50.9 | sg13g2_dllr_1 GATE_N->Q_N rise_transition [6,0] 25.2/16.7 ps               |
| negative latch with reset | hold_rising              | tt_1p20V_25C  | plain     |      4 |      5.0 |            8.6 |          7.50 |    75.8 | sg13g2_dllrq_1 GATE_N->D rise_constraint [2,1] -21.4/-12.1 ps              |
| negative latch with reset | min_pulse_width          | tt_1p20V_25C  | plain     |      4 |      1.0 |            1.0 |         22.36 |    57.7 | sg13g2_dllrq_1 RESET_B->RESET_B fall_constraint [0,0] 75.7/179.1 ps        |
| negative latch with reset | preset                   | tt_1p20V_25C  | plain     |      4 |      1.5 |            1.9 |             - |    13.3 | sg13g2_dllrq_1 RESET_B->Q rise_transition [1,0] 20.0/23.1 ps               |
| negative latch with reset | recovery_rising          | tt_1p20V_25C  | plain     |      2 |     21.4 |           22.3 |         16.75 |   974.6 | sg13g2_dllr_1 GATE_N->RESET_B rise_constraint [1,2] 14.5/-1.7 ps           |
| negative latch with reset | removal_rising           | tt_1p20V_25C  | plain     |      2 |     18.3 |           18.8 |         17.05 |  1018.3 | sg13g2_dllrq_1 GATE_N->RESET_B rise_constraint [1,3] -19.8/2.2 ps          |
| negative latch with reset | setup_rising             | tt_1p20V_25C  | plain     |      4 |      3.1 |            5.6 |          6.58 |    82.6 | sg13g2_dllrq_1 GATE_N->D fall_constraint [3,0] 297.1/162.7 ps              |
| scan flip-flop            | clear                    | tt_1p20V_25C  | plain     |     12 |      2.9 |            8.1 |             - |    50.5 | sg13g2_sdfrbp_1 RESET_B->Q fall_transition [6,0] 24.8/16.5 ps              |
| scan flip-flop            | hold_rising              | tt_1p20V_25C  | plain     |     30 |      4.8 |           45.1 |          8.92 |  1432.2 | sg13g2_sdfbbp_1 CLK->SCE rise_constraint [2,0] 54.7/3.6 ps                 |
| scan flip-flop            | min_pulse_width          | tt_1p20V_25C  | plain     |     14 |      1.0 |            1.0 |         14.29 |    41.0 | sg13g2_sdfbbp_1 CLK->CLK fall_constraint [0,0] 180.3/127.9 ps              |
| scan flip-flop            | non_seq_hold_rising      | tt_1p20V_25C  | plain     |      1 |     11.8 |           11.8 |         25.30 |   103.0 | sg13g2_sdfbbp_1 RESET_B->SET_B rise_constraint [3,0] -94.8/-46.7 ps        |
| scan flip-flop            | non_seq_setup_rising     | tt_1p20V_25C  | plain     |      1 |     16.2 |           16.2 |         50.14 |   118.6 | sg13g2_sdfbbp_1 RESET_B->SET_B rise_constraint [3,0] 692.1/316.5 ps        |
| scan flip-flop            | preset                   | tt_1p20V_25C  | plain     |      8 |      1.8 |            5.9 |             - |    15.8 | sg13g2_sdfbbp_1 SET_B->Q rise_transition [5,0] 31.3/27.1 ps                |
| scan flip-flop            | recovery_rising          | tt_1p20V_25C  | plain     |      6 |      4.0 |           12.1 |          7.71 |    78.5 | sg13g2_sdfbbp_1 CLK->SET_B rise_constraint [1,1] 27.3/15.3 ps              |
| scan flip-flop            | removal_rising           | tt_1p20V_25C  | plain     |      6 |      3.3 |           13.5 |          4.45 |   132.5 | sg13g2_sdfrbpq_2 CLK->RESET_B rise_constraint [2,0] -3.7/-1.6 ps           |
| scan flip-flop            | rising_edge              | tt_1p20V_25C  | plain     |     72 |      2.5 |            5.6 |             - |    43.6 | sg13g2_sdfrbp_1 CLK->Q when SCE fall_transition [5,0] 23.3/16.3 ps         |
| scan flip-flop            | setup_rising             | tt_1p20V_25C  | plain     |     30 |      3.5 |            4.8 |          8.69 |   174.5 | sg13g2_sdfbbp_1 CLK->SCD rise_constraint [3,0] 5.4/-7.3 ps                 |
| simple gate               | combinational            | ff_1p32V_m40C | extracted |     16 |      3.6 |            7.1 |             - |    19.3 | sg13g2_nor2_1 B->Y cell_fall [6,0] 82.3/69.0 ps                            |
| simple gate               | combinational            | ff_1p32V_m40C | plain     |     16 |      4.1 |            6.5 |             - |    23.0 | sg13g2_buf_4 A->X rise_transition [1,0] 13.5/17.5 ps                       |
| simple gate               | combinational            | ff_1p65V_m40C | extracted |     16 |      3.3 |            5.0 |             - |   266.8 | sg13g2_nor2_1 B->Y cell_fall [6,0] -37.4/22.4 ps                           |
| simple gate               | combinational            | ff_1p65V_m40C | plain     |     16 |      3.3 |            6.3 |             - |   299.2 | sg13g2_nor2_1 B->Y cell_fall [6,0] -44.6/22.4 ps                           |
| simple gate               | combinational            | ss_1p08V_125C | extracted |     16 |      2.3 |            5.9 |             - |    19.5 | sg13g2_inv_1 A->Y fall_transition [5,4] 644.4/800.7 ps                     |
| simple gate               | combinational            | ss_1p08V_125C | plain     |     16 |      3.8 |            6.3 |             - |    29.4 | sg13g2_buf_4 A->X rise_transition [2,0] 26.0/36.9 ps                       |
| simple gate               | combinational            | ss_1p35V_125C | extracted |     16 |      2.6 |            5.1 |             - |    18.6 | sg13g2_nor2_1 B->Y cell_fall [5,0] 86.7/73.1 ps                            |
| simple gate               | combinational            | ss_1p35V_125C | plain     |     16 |      3.2 |            6.6 |             - |    26.6 | sg13g2_buf_4 A->X rise_transition [1,0] 17.7/24.1 ps                       |
| simple gate               | combinational            | tt_1p20V_25C  | extracted |     16 |      3.5 |            6.5 |             - |    18.7 | sg13g2_inv_1 A->Y fall_transition [5,5] 650.3/799.4 ps                     |
| simple gate               | combinational            | tt_1p20V_25C  | plain     |    344 |      2.5 |            8.9 |             - |    35.1 | sg13g2_inv_16 A->Y cell_rise [6,0] 45.8/70.6 ps                            |
| simple gate               | combinational            | tt_1p50V_25C  | extracted |     16 |      3.1 |            6.2 |             - |    66.8 | sg13g2_nor2_1 B->Y cell_fall [6,0] 12.6/38.1 ps                            |
| simple gate               | combinational            | tt_1p50V_25C  | plain     |     16 |      3.6 |            6.2 |             - |    92.1 | sg13g2_nor2_1 B->Y cell_fall [6,0] 3.0/38.1 ps                             |
| three-state               | combinational            | ff_1p32V_m40C | extracted |      4 |      2.3 |            2.9 |             - |    13.7 | sg13g2_ebufn_2 A->Z cell_fall [6,0] 238.5/209.9 ps                         |
| three-state               | combinational            | ff_1p32V_m40C | plain     |      4 |      2.3 |            3.8 |             - |    13.4 | sg13g2_ebufn_2 A->Z fall_transition [1,0] 14.0/16.1 ps                     |
| three-state               | combinational            | ff_1p65V_m40C | extracted |      4 |      2.5 |            3.0 |             - |    19.4 | sg13g2_ebufn_2 A->Z fall_transition [4,0] 31.9/26.7 ps                     |
| three-state               | combinational            | ff_1p65V_m40C | plain     |      4 |      3.0 |            3.4 |             - |    13.3 | sg13g2_ebufn_2 A->Z fall_transition [0,0] 8.5/9.8 ps                       |
| three-state               | combinational            | ss_1p08V_125C | extracted |      4 |      1.5 |            1.9 |             - |    12.4 | sg13g2_ebufn_2 A->Z cell_rise [6,0] 581.8/517.6 ps                         |
| three-state               | combinational            | ss_1p08V_125C | plain     |      4 |      1.8 |            3.5 |             - |    17.7 | sg13g2_ebufn_2 A->Z fall_transition [2,0] 28.2/34.3 ps                     |
| three-state               | combinational            | ss_1p35V_125C | extracted |      4 |      1.9 |            2.7 |             - |    13.5 | sg13g2_ebufn_2 A->Z cell_rise [6,0] 342.7/302.0 ps                         |
| three-state               | combinational            | ss_1p35V_125C | plain     |      4 |      1.9 |            3.9 |             - |    15.6 | sg13g2_ebufn_2 A->Z fall_transition [1,0] 18.7/22.1 ps                     |
| three-state               | combinational            | tt_1p20V_25C  | extracted |      4 |      2.0 |            2.5 |             - |    13.6 | sg13g2_ebufn_2 A->Z cell_rise [6,0] 411.8/362.6 ps                         |
| three-state               | combinational            | tt_1p20V_25C  | plain     |     24 |      4.3 |            7.4 |             - |    29.3 | sg13g2_einvn_8 A->Z fall_transition [0,0] 7.4/10.4 ps                      |
| three-state               | combinational            | tt_1p50V_25C  | extracted |      4 |      2.6 |            3.1 |             - |    16.0 | sg13g2_ebufn_2 A->Z cell_rise [6,0] 241.3/208.0 ps                         |
| three-state               | combinational            | tt_1p50V_25C  | plain     |      4 |      2.0 |            3.3 |             - |    12.9 | sg13g2_ebufn_2 A->Z cell_rise [0,0] 39.4/45.3 ps                           |
| three-state               | three_state_disable      | ff_1p32V_m40C | extracted |      4 |      6.1 |            8.5 |             - |    11.5 | sg13g2_ebufn_2 TE_B->Z cell_rise [5,0] 152.6/136.8 ps                      |
| three-state               | three_state_disable      | ff_1p32V_m40C | plain     |      4 |      6.3 |            7.8 |             - |    15.2 | sg13g2_ebufn_2 TE_B->Z cell_rise [0,6] 29.4/34.7 ps                        |
| three-state               | three_state_disable      | ff_1p65V_m40C | extracted |      4 |      4.4 |            7.6 |             - |     8.9 | sg13g2_ebufn_2 TE_B->Z cell_rise [1,0] 43.4/39.9 ps                        |
| three-state               | three_state_disable      | ff_1p65V_m40C | plain     |      4 |      5.6 |            9.9 |             - |    13.5 | sg13g2_ebufn_2 TE_B->Z cell_rise [0,6] 23.1/26.6 ps                        |
| three-state               | three_state_disable      | ss_1p08V_125C | extracted |      4 |      9.1 |           10.7 |             - |    12.2 | sg13g2_ebufn_2 TE_B->Z cell_fall [6,6] 35.2/40.1 ps                        |
| three-state               | three_state_disable      | ss_1p08V_125C | plain     |      4 |     16.8 |           23.7 |             - |    25.4 | sg13g2_ebufn_2 TE_B->Z cell_fall [6,6] 30.0/40.1 ps                        |
| three-state               | three_state_disable      | ss_1p35V_125C | extracted |      4 |      6.7 |            9.4 |             - |    12.3 | sg13g2_ebufn_2 TE_B->Z cell_rise [5,0] 180.4/160.7 ps                      |
| three-state               | three_state_disable      | ss_1p35V_125C | plain     |      4 |      6.8 |            9.2 |             - |    15.1 | sg13g2_ebufn_2 TE_B->Z cell_rise [0,6] 41.4/48.7 ps                        |
| three-state               | three_state_disable      | tt_1p20V_25C  | extracted |      4 |      7.2 |            9.5 |             - |    12.5 | sg13g2_ebufn_2 TE_B->Z cell_rise [6,0] 266.4/236.9 ps                      |
| three-state               | three_state_disable      | tt_1p20V_25C  | plain     |     12 |     11.1 |           18.4 |             - |    27.0 | sg13g2_ebufn_8 TE_B->Z cell_fall [1,6] 21.8/29.9 ps                        |
| three-state               | three_state_disable      | tt_1p50V_25C  | extracted |      4 |      9.4 |           13.1 |             - |    15.6 | sg13g2_ebufn_2 TE_B->Z cell_rise [6,0] 159.6/138.0 ps                      |
| three-state               | three_state_disable      | tt_1p50V_25C  | plain     |      4 |      4.9 |            5.5 |             - |    15.1 | sg13g2_ebufn_2 TE_B->Z cell_rise [0,6] 29.2/34.4 ps                        |
| three-state               | three_state_disable_rise | tt_1p20V_25C  | plain     |      6 |     11.6 |           13.6 |             - |    23.0 | sg13g2_einvn_8 TE_B->Z cell_rise [0,6] 49.6/64.4 ps                        |
| three-state               | three_state_enable       | ff_1p32V_m40C | extracted |      4 |      2.1 |           22.8 |             - |  1128.0 | sg13g2_ebufn_2 TE_B->Z cell_rise [6,0] -411.4/40.0 ps                      |
| three-state               | three_state_enable       | ff_1p32V_m40C | plain     |      4 |      2.7 |           27.4 |             - |  1218.3 | sg13g2_ebufn_2 TE_B->Z cell_rise [6,0] -447.6/40.0 ps                      |
| three-state               | three_state_enable       | ff_1p65V_m40C | extracted |      4 |      2.0 |            2.4 |             - |  3781.0 | sg13g2_ebufn_2 TE_B->Z cell_rise [6,0] -710.8/19.3 ps                      |
| three-state               | three_state_enable       | ff_1p65V_m40C | plain     |      4 |      3.0 |            4.4 |             - |  3944.5 | sg13g2_ebufn_2 TE_B->Z cell_rise [6,0] -742.4/19.3 ps                      |
| three-state               | three_state_enable       | ss_1p08V_125C | extracted |      4 |      1.5 |           35.8 |             - |    81.4 | sg13g2_ebufn_2 TE_B->Z cell_rise [6,0] 28.3/152.5 ps                       |
| three-state               | three_state_enable       | ss_1p08V_125C | plain     |      4 |      1.8 |           39.1 |             - |   114.6 | sg13g2_ebufn_2 TE_B->Z cell_rise [6,0] -22.2/152.5 ps                      |
| three-state               | three_state_enable       | ss_1p35V_125C | extracted |      4 |      1.4 |           21.6 |             - |   642.0 | sg13g2_ebufn_2 TE_B->Z cell_rise [6,0] -332.9/61.4 ps                      |
| three-state               | three_state_enable       | ss_1p35V_125C | plain     |      4 |      2.1 |           26.1 |             - |   714.2 | sg13g2_ebufn_2 TE_B->Z cell_rise [6,0] -377.3/61.4 ps                      |
| three-state               | three_state_enable       | tt_1p20V_25C  | extracted |      4 |      1.6 |           29.5 |             - |   298.3 | sg13g2_ebufn_2 TE_B->Z cell_rise [6,0] -157.2/79.3 ps                      |
| three-state               | three_state_enable       | tt_1p20V_25C  | plain     |     12 |      2.6 |           34.4 |             - |   456.5 | sg13g2_ebufn_8 TE_B->Z cell_rise [6,0] -261.8/73.4 ps                      |
| three-state               | three_state_enable       | tt_1p50V_25C  | extracted |      4 |      1.8 |           10.0 |             - |  1497.2 | sg13g2_ebufn_2 TE_B->Z cell_rise [6,0] -499.9/35.8 ps                      |
| three-state               | three_state_enable       | tt_1p50V_25C  | plain     |      4 |      2.3 |           16.0 |             - |  1599.2 | sg13g2_ebufn_2 TE_B->Z cell_rise [6,0] -536.3/35.8 ps                      |
| three-state               | three_state_enable_rise  | tt_1p20V_25C  | plain     |      6 |      2.7 |            4.3 |             - |   452.9 | sg13g2_einvn_8 TE_B->Z cell_rise [6,0] -262.0/74.2 ps                      |
| xor                       | combinational            | tt_1p20V_25C  | plain     |     48 |      2.2 |            5.4 |             - |   109.2 | sg13g2_xor2_1 B->X cell_rise [6,0] 351.1/167.8 ps                          |


## Pin capacitance of clock, reset, set and gate pins

Two readings of the same ramps (rise and fall apart), in a state where the pin's edge is sensitised: `ramp`: the charge the ideal source delivers over the whole input ramp / VDD (the engine's `pin_cap`), `to 50 %`: the charge up to the input's 50 % point / (VDD / 2), what a driver has delivered when its delay is read. Medians over the grid's transitions at the smallest, middle and largest load. Kit: `rise_capacitance` / `fall_capacitance`.

| cell             | pin     | corner       | netlist |  rise ramp fF | rise to 50 % fF | kit rise fF |  fall ramp fF | fall to 50 % fF | kit fall fF |
| ---------------- | ------- | ------------ | ------- | ------------: | --------------: | ----------: | ------------: | --------------: | ----------: |
| sg13g2_dfrbp_1   | CLK     | tt_1p20V_25C | plain   | 3.745 (+26 %) |    2.853 (-4 %) |       2.970 | 3.741 (+48 %) |    2.752 (+9 %) |       2.536 |
| sg13g2_dfrbp_1   | RESET_B | tt_1p20V_25C | plain   | 3.929 (-25 %) |   3.727 (-29 %) |       5.215 | 3.811 (-25 %) |   3.955 (-22 %) |       5.075 |
| sg13g2_dfrbp_2   | CLK     | tt_1p20V_25C | plain   | 3.744 (+26 %) |    2.854 (-4 %) |       2.980 | 3.737 (+47 %) |    2.748 (+8 %) |       2.545 |
| sg13g2_dfrbp_2   | RESET_B | tt_1p20V_25C | plain   | 3.929 (-25 %) |   3.727 (-29 %) |       5.266 | 3.808 (-26 %) |   3.948 (-23 %) |       5.125 |
| sg13g2_dfrbpq_1  | CLK     | tt_1p20V_25C | plain   | 3.741 (+26 %) |    2.853 (-4 %) |       2.969 | 3.741 (+47 %) |    2.752 (+8 %) |       2.537 |
| sg13g2_dfrbpq_1  | RESET_B | tt_1p20V_25C | plain   | 3.929 (-23 %) |   3.727 (-27 %) |       5.097 | 3.811 (-25 %) |   3.955 (-22 %) |       5.079 |
| sg13g2_dfrbpq_2  | CLK     | tt_1p20V_25C | plain   | 3.744 (+26 %) |    2.854 (-4 %) |       2.979 | 3.737 (+47 %) |    2.749 (+8 %) |       2.546 |
| sg13g2_dfrbpq_2  | RESET_B | tt_1p20V_25C | plain   | 3.929 (-24 %) |   3.727 (-28 %) |       5.141 | 3.808 (-26 %) |   3.948 (-23 %) |       5.122 |
| sg13g2_dlhq_1    | GATE    | tt_1p20V_25C | plain   | 3.217 (+25 %) |    2.406 (-7 %) |       2.581 | 3.217 (+91 %) |   2.419 (+43 %) |       1.688 |
| sg13g2_dlhr_1    | GATE    | tt_1p20V_25C | plain   | 3.218 (+26 %) |    2.407 (-6 %) |       2.564 | 3.217 (+93 %) |   2.419 (+45 %) |       1.670 |
| sg13g2_dlhr_1    | RESET_B | tt_1p20V_25C | plain   | 2.864 (-12 %) |   2.830 (-13 %) |       3.237 |  2.790 (-8 %) |    2.799 (-8 %) |       3.037 |
| sg13g2_dlhrq_1   | GATE    | tt_1p20V_25C | plain   | 3.218 (+24 %) |    2.407 (-7 %) |       2.587 | 3.217 (+90 %) |   2.419 (+43 %) |       1.692 |
| sg13g2_dlhrq_1   | RESET_B | tt_1p20V_25C | plain   | 2.691 (-11 %) |   2.634 (-13 %) |       3.029 |  2.617 (-9 %) |    2.650 (-8 %) |       2.884 |
| sg13g2_dllr_1    | GATE_N  | tt_1p20V_25C | plain   | 3.218 (+85 %) |   2.413 (+39 %) |       1.738 | 3.217 (+22 %) |    2.423 (-8 %) |       2.628 |
| sg13g2_dllr_1    | RESET_B | tt_1p20V_25C | plain   | 2.864 (-10 %) |   2.830 (-12 %) |       3.200 |  2.790 (-7 %) |    2.799 (-7 %) |       2.999 |
| sg13g2_dllrq_1   | GATE_N  | tt_1p20V_25C | plain   | 3.218 (+25 %) |    2.413 (-6 %) |       2.567 | 3.217 (+63 %) |   2.423 (+23 %) |       1.973 |
| sg13g2_dllrq_1   | RESET_B | tt_1p20V_25C | plain   | 2.691 (-13 %) |   2.634 (-15 %) |       3.100 |  2.617 (-9 %) |    2.650 (-8 %) |       2.869 |
| sg13g2_lgcp_1    | CLK     | tt_1p20V_25C | plain   | 6.164 (+24 %) |    4.733 (-5 %) |       4.978 | 6.060 (+24 %) |    4.644 (-5 %) |       4.900 |
| sg13g2_lgcp_1    | GATE    | tt_1p20V_25C | plain   | 3.072 (+20 %) |    2.581 (+1 %) |       2.558 | 3.012 (+48 %) |   2.477 (+22 %) |       2.038 |
| sg13g2_sdfbbp_1  | CLK     | tt_1p20V_25C | plain   | 3.744 (+22 %) |    2.853 (-7 %) |       3.063 | 3.743 (+26 %) |    2.751 (-7 %) |       2.969 |
| sg13g2_sdfbbp_1  | RESET_B | tt_1p20V_25C | plain   | 2.130 (+22 %) |    1.611 (-7 %) |       1.739 | 2.127 (+22 %) |   1.556 (-11 %) |       1.739 |
| sg13g2_sdfbbp_1  | SET_B   | tt_1p20V_25C | plain   |  5.448 (+4 %) |    4.785 (-9 %) |       5.246 |  5.300 (+1 %) |   4.688 (-11 %) |       5.246 |
| sg13g2_sdfrbp_1  | CLK     | tt_1p20V_25C | plain   | 3.744 (+26 %) |    2.853 (-4 %) |       2.979 | 3.741 (+30 %) |    2.752 (-5 %) |       2.886 |
| sg13g2_sdfrbp_1  | RESET_B | tt_1p20V_25C | plain   | 3.929 (-23 %) |   3.727 (-27 %) |       5.109 | 3.811 (-25 %) |   3.955 (-23 %) |       5.109 |
| sg13g2_sdfrbp_2  | CLK     | tt_1p20V_25C | plain   | 3.744 (+26 %) |    2.854 (-4 %) |       2.979 | 3.737 (+30 %) |    2.748 (-5 %) |       2.886 |
| sg13g2_sdfrbp_2  | RESET_B | tt_1p20V_25C | plain   | 3.929 (-23 %) |   3.727 (-27 %) |       5.108 | 3.808 (-25 %) |   3.948 (-23 %) |       5.108 |
| sg13g2_sdfrbpq_1 | CLK     | tt_1p20V_25C | plain   | 3.744 (+26 %) |    2.853 (-4 %) |       2.978 | 3.740 (+30 %) |    2.752 (-5 %) |       2.886 |
| sg13g2_sdfrbpq_1 | RESET_B | tt_1p20V_25C | plain   | 3.929 (-23 %) |   3.727 (-27 %) |       5.096 | 3.811 (-25 %) |   3.955 (-22 %) |       5.096 |
| sg13g2_sdfrbpq_2 | CLK     | tt_1p20V_25C | plain   | 3.748 (+26 %) |    2.854 (-4 %) |       2.979 | 3.737 (+29 %) |    2.749 (-5 %) |       2.886 |
| sg13g2_sdfrbpq_2 | RESET_B | tt_1p20V_25C | plain   | 3.929 (-23 %) |   3.727 (-27 %) |       5.106 | 3.808 (-25 %) |   3.948 (-23 %) |       5.106 |


The same pins in every state the cell can reach (other inputs, stored bit): our lowest and highest value against the kit's `rise_capacitance_range` / `fall_capacitance_range`.

| cell            | pin     | netlist | states | rise ramp fF | rise to 50 % fF | kit rise range fF | fall ramp fF | fall to 50 % fF | kit fall range fF |
| --------------- | ------- | ------- | -----: | -----------: | --------------: | ----------------: | -----------: | --------------: | ----------------: |
| sg13g2_dfrbp_1  | RESET_B | plain   |      4 |  3.929-4.418 |     3.727-3.779 |       4.488-6.449 |  3.812-4.285 |     3.902-3.957 |       4.730-5.269 |
| sg13g2_dfrbp_2  | RESET_B | plain   |      4 |  3.929-4.418 |     3.727-3.779 |       4.534-6.501 |  3.808-4.285 |     3.895-3.950 |       4.775-5.317 |
| sg13g2_dfrbpq_2 | RESET_B | plain   |      4 |  3.929-4.418 |     3.727-3.779 |       4.520-6.050 |  3.808-4.285 |     3.895-3.950 |       4.764-5.298 |
| sg13g2_dfrbpq_1 | RESET_B | plain   |      4 |  3.929-4.418 |     3.727-3.779 |       4.482-6.005 |  3.812-4.285 |     3.902-3.957 |       4.728-5.254 |
| sg13g2_dfrbpq_1 | CLK     | plain   |      6 |  3.739-3.744 |     2.850-2.859 |       2.722-3.169 |  3.740-3.741 |     2.747-2.754 |       2.537-3.075 |
| sg13g2_dfrbp_2  | CLK     | plain   |      6 |  3.738-3.746 |     2.851-2.859 |       2.730-3.178 |  3.737-3.740 |     2.747-2.749 |       2.545-3.084 |
| sg13g2_dfrbp_1  | CLK     | plain   |      6 |  3.740-3.744 |     2.850-2.859 |       2.717-3.169 |  3.740-3.741 |     2.747-2.754 |       2.536-3.075 |
| sg13g2_dfrbpq_2 | CLK     | plain   |      6 |  3.738-3.744 |     2.852-2.859 |       2.729-3.178 |  3.737-3.740 |     2.747-2.749 |       2.546-3.084 |
| sg13g2_dlhr_1   | GATE    | plain   |      6 |  3.213-3.219 |     2.406-2.416 |       2.316-2.791 |  3.215-3.218 |     2.416-2.421 |       1.670-2.702 |
| sg13g2_dlhq_1   | GATE    | plain   |      4 |  3.213-3.221 |     2.406-2.416 |       2.330-2.814 |  3.215-3.217 |     2.413-2.419 |       1.688-2.718 |
| sg13g2_dlhr_1   | RESET_B | plain   |      4 |  2.864-3.679 |     2.830-2.938 |       2.843-3.596 |  2.791-3.571 |     2.733-2.799 |       2.824-3.197 |
| sg13g2_dllr_1   | GATE_N  | plain   |      4 |  3.218-3.219 |     2.413-2.420 |       1.738-2.858 |  3.218-3.221 |     2.423-2.424 |       2.444-2.769 |
| sg13g2_dlhrq_1  | RESET_B | plain   |      4 |  2.691-3.460 |     2.634-2.742 |       2.639-3.392 |  2.618-3.346 |     2.599-2.650 |       2.669-3.030 |
| sg13g2_dlhrq_1  | GATE    | plain   |      6 |  3.213-3.219 |     2.406-2.416 |       2.342-2.812 |  3.215-3.218 |     2.416-2.421 |       1.692-2.725 |
| sg13g2_lgcp_1   | GATE    | plain   |      3 |  2.373-3.072 |     2.359-2.581 |       2.300-2.823 |  2.400-3.012 |     2.322-2.477 |       2.038-2.317 |
| sg13g2_dllrq_1  | GATE_N  | plain   |      4 |  3.218-3.219 |     2.413-2.420 |       2.322-2.803 |  3.218-3.220 |     2.423-2.424 |       1.973-2.713 |
| sg13g2_lgcp_1   | CLK     | plain   |      2 |  5.509-6.164 |     4.652-4.733 |       4.378-5.764 |  5.447-6.064 |     4.644-4.683 |       4.524-5.175 |
| sg13g2_dllr_1   | RESET_B | plain   |      4 |  2.864-3.679 |     2.830-2.938 |       2.808-3.563 |  2.791-3.571 |     2.733-2.799 |       2.784-3.159 |
| sg13g2_dllrq_1  | RESET_B | plain   |      4 |  2.691-3.460 |     2.634-2.742 |       2.582-3.688 |  2.618-3.346 |     2.599-2.650 |       2.655-3.016 |


## Cells without timing

- `sg13g2_antennanp`: no output pin (fill, decap, antenna diode)
- `sg13g2_decap_4`: no output pin (fill, decap, antenna diode)
- `sg13g2_decap_8`: no output pin (fill, decap, antenna diode)
- `sg13g2_fill_1`: no output pin (fill, decap, antenna diode)
- `sg13g2_fill_2`: no output pin (fill, decap, antenna diode)
- `sg13g2_fill_4`: no output pin (fill, decap, antenna diode)
- `sg13g2_fill_8`: no output pin (fill, decap, antenna diode)
- `sg13g2_sighold`: pins without timing groups
- `sg13g2_tiehi`: constant output (tie cell)
- `sg13g2_tielo`: constant output (tie cell)

## Not measured

Runs whose ngspice sessions were not in the cache when this report was written (left as jobs by `ebcml plan`): the tables of theirs that were in the cache are compared above, the rest is not measured, and the cell is not counted as characterised:

- `tt_1p20V_25C plain sg13g2_sdfrbp_1 pin capacitance states of CLK`
- `tt_1p20V_25C plain sg13g2_sdfrbp_2 pin capacitance states of CLK`
- `tt_1p20V_25C plain sg13g2_sdfrbp_1 pin capacitance states of RESET_B`
- `tt_1p20V_25C plain sg13g2_sdfrbp_2 pin capacitance states of RESET_B`
- `tt_1p20V_25C plain sg13g2_sdfrbpq_1 pin capacitance states of CLK`
- `tt_1p20V_25C plain sg13g2_sdfrbpq_1 pin capacitance states of RESET_B`
- `tt_1p20V_25C plain sg13g2_sdfrbpq_2 pin capacitance states of CLK`
- `tt_1p20V_25C plain sg13g2_slgcp_1 pin capacitance states of CLK`
- `tt_1p20V_25C plain sg13g2_slgcp_1 pin capacitance states of GATE`
- `tt_1p20V_25C plain sg13g2_sdfrbpq_2 pin capacitance states of RESET_B`
- `tt_1p20V_25C plain sg13g2_sdfbbp_1 pin capacitance states of CLK`
- `tt_1p20V_25C plain sg13g2_sdfbbp_1 pin capacitance states of RESET_B`
- `tt_1p20V_25C plain sg13g2_sdfbbp_1 pin capacitance states of SET_B`
- `tt_1p20V_25C extracted sg13g2_a21o_1 (11 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_a21o_2 (11 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_a21oi_2 (9 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_a221oi_1 (27 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_a22oi_1 (14 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_and2_1 (4 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_and2_2 (4 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_and3_1 (6 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_and3_2 (6 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_and4_1 (8 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_and4_2 (8 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_buf_1 (2 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_buf_16 (2 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_buf_2 (2 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_buf_8 (2 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_dfrbp_1 (14 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_dfrbp_2 (16 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_dfrbpq_1 (14 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_dfrbpq_2 (14 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_dlhq_1 (9 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_dlhr_1 (17 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_dlhrq_1 (14 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_dllr_1 (17 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_dllrq_1 (15 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_dlygate4sd1_1 (2 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_dlygate4sd2_1 (2 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_dlygate4sd3_1 (2 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_ebufn_4 (8 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_ebufn_8 (8 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_einvn_2 (6 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_einvn_4 (6 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_einvn_8 (6 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_inv_16 (2 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_inv_2 (2 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_inv_4 (2 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_inv_8 (2 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_lgcp_1 (9 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_mux2_1 (8 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_mux2_2 (8 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_mux4_1 (20 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_nand2_1 (4 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_nand2_2 (4 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_nand2b_1 (4 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_nand2b_2 (4 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_nand3_1 (6 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_nand3b_1 (6 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_nand4_1 (8 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_nor2_2 (4 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_nor2b_1 (4 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_nor2b_2 (4 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_nor3_1 (6 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_nor3_2 (6 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_nor4_1 (8 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_nor4_2 (8 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_o21ai_1 (7 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_or2_1 (4 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_or2_2 (4 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_or3_1 (6 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_or3_2 (6 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_or4_1 (8 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_or4_2 (8 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_sdfbbp_1 (36 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_sdfrbp_1 (27 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_sdfrbp_2 (27 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_sdfrbpq_1 (26 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_sdfrbpq_2 (26 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_slgcp_1 (14 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_xnor2_1 (8 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_xor2_1 (8 session(s) not in the cache)`
- `tt_1p20V_25C extracted sg13g2_dfrbpq_1 pin capacitance states of RESET_B`
- `tt_1p20V_25C extracted sg13g2_dfrbp_1 pin capacitance states of CLK`
- `tt_1p20V_25C extracted sg13g2_dfrbpq_1 pin capacitance states of CLK`
- `tt_1p20V_25C extracted sg13g2_dfrbp_2 pin capacitance states of RESET_B`
- `tt_1p20V_25C extracted sg13g2_dfrbp_1 pin capacitance states of RESET_B`
- `tt_1p20V_25C extracted sg13g2_dfrbpq_2 pin capacitance states of RESET_B`
- `tt_1p20V_25C extracted sg13g2_dlhq_1 pin capacitance states of GATE`
- `tt_1p20V_25C extracted sg13g2_dfrbp_2 pin capacitance states of CLK`
- `tt_1p20V_25C extracted sg13g2_dlhrq_1 pin capacitance states of GATE`
- `tt_1p20V_25C extracted sg13g2_dfrbpq_2 pin capacitance states of CLK`
- `tt_1p20V_25C extracted sg13g2_dlhrq_1 pin capacitance states of RESET_B`
- `tt_1p20V_25C extracted sg13g2_dllr_1 pin capacitance states of GATE_N`
- `tt_1p20V_25C extracted sg13g2_dllr_1 pin capacitance states of RESET_B`
- `tt_1p20V_25C extracted sg13g2_dlhr_1 pin capacitance states of GATE`
- `tt_1p20V_25C extracted sg13g2_dlhr_1 pin capacitance states of RESET_B`
- `tt_1p20V_25C extracted sg13g2_dllrq_1 pin capacitance states of GATE_N`
- `tt_1p20V_25C extracted sg13g2_lgcp_1 pin capacitance states of GATE`
- `tt_1p20V_25C extracted sg13g2_lgcp_1 pin capacitance states of CLK`
- `tt_1p20V_25C extracted sg13g2_sdfrbp_1 pin capacitance states of CLK`
- `tt_1p20V_25C extracted sg13g2_sdfrbp_1 pin capacitance states of RESET_B`
- `tt_1p20V_25C extracted sg13g2_dllrq_1 pin capacitance states of RESET_B`
- `tt_1p20V_25C extracted sg13g2_sdfrbp_2 pin capacitance states of RESET_B`
- `tt_1p20V_25C extracted sg13g2_sdfbbp_1 pin capacitance states of CLK`
- `tt_1p20V_25C extracted sg13g2_sdfbbp_1 pin capacitance states of RESET_B`
- `tt_1p20V_25C extracted sg13g2_sdfrbp_2 pin capacitance states of CLK`
- `tt_1p20V_25C extracted sg13g2_sdfrbpq_1 pin capacitance states of RESET_B`
- `tt_1p20V_25C extracted sg13g2_sdfbbp_1 pin capacitance states of SET_B`
- `tt_1p20V_25C extracted sg13g2_sdfrbpq_2 pin capacitance states of CLK`
- `tt_1p20V_25C extracted sg13g2_slgcp_1 pin capacitance states of CLK`
- `tt_1p20V_25C extracted sg13g2_sdfrbpq_1 pin capacitance states of CLK`
- `tt_1p20V_25C extracted sg13g2_sdfrbpq_2 pin capacitance states of RESET_B`
- `tt_1p20V_25C extracted sg13g2_slgcp_1 pin capacitance states of GATE`

## Failed

- `tt_1p20V_25C plain sg13g2_slgcp_1`: /tmp/ebcml-work-kitref/tran_arc_sg13g2_slgcp_1_CLK_GCLK_GATE_1_SCE_0-b549d0d8c1d9-31672-883/deck.sp: point 0 (tin=1.86e-11 cl=1e-15 tset=3.4e-10 t2=3.91e-10 tstop=7.620000000000001e-10 tstep=1e-12): measurement failed: Error: measure  ebc_d2  trig(TARG) : out of interval (1 failing job)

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

RESULT kitref_cells=73 timing_types=20 tables=1759 corners=6 plain_median_pct=52.4 extracted_median_pct=35.8 worst_pct=3944.5 transients_per_constraint_point=11.72
