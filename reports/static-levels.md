# Static levels of the cell set

Written by `ebcml static-levels` (src/study/static_levels_report.cpp); every number is from ngspice on the IHP SG13G2 kit (corners.yaml) unless marked as a model parameter or a book value.

## Cells at tt_1p20V_25C

Sized by `ebcml size` (book §7.3, Table 7.1) at the family's nominal point (cells.yaml: SCL Iss = 200 µA, V_SWING = 0.60 V, A_V = 2; CML Iss = 1 mA, V_SWING = 0.5 V), then verified by ngspice: V_SWING and A_V from `op` at the probe input's logic levels and ±1 mV (the latch's D with CK = 1, the flip-flop's master), NM from a differential DC sweep (both slope -1 points) against eq. 2.47 at the sweep's swing and gain (MOS) or eq. 2.14 (bipolar). I_LOW (eq. 7.21): below it the pair is minimum width; I_HIGH (eq. 7.16): above it the load is minimum length and grows in width (region L/M/H of Table 7.1). Inverter entries are the buffer with swapped outputs.

| cell         | region | sizes W/L (µm), fingers                                                           | bias (mV)        |  Iss (µA) | V_SWING (mV) | err % |   A_V | err % / eq. 2.10 | NM meas (mV) | NM formula (mV) | err % |  I_LOW (µA) |  I_HIGH (µA) |
| ------------ | ------ | --------------------------------------------------------------------------------- | ---------------- | --------: | -----------: | ----: | ----: | ---------------: | -----------: | --------------: | ----: | ----------: | -----------: |
| scl_buf_p    | H      | pair 24.5/0.13 (1f); load PMOS 1.69/0.13 (1f); tail 13.3/0.26                     | VBN 448          |     200.1 |        598.6 | -0.23 | 1.997 |            -0.16 |         98.0 |           129.0 | -24.0 |        3.45 |           27 |
| scl_buf_r    | M      | pair 20.3/0.13 (1f); load rppd 0.5/2.68; tail 13.3/0.26                           | VBN 449          |     199.9 |        598.6 | -0.23 | 2.003 |            +0.14 |         98.3 |           129.3 | -24.0 |        3.81 |          764 |
| scl_inv_p    | H      | pair 24.5/0.13 (1f); load PMOS 1.69/0.13 (1f); tail 13.3/0.26                     | VBN 448          |     200.1 |        598.6 | -0.23 | 1.997 |            -0.16 |         98.0 |           129.0 | -24.0 |        3.45 |           27 |
| scl_inv_r    | M      | pair 20.3/0.13 (1f); load rppd 0.5/2.68; tail 13.3/0.26                           | VBN 449          |     199.9 |        598.6 | -0.23 | 2.003 |            +0.14 |         98.3 |           129.3 | -24.0 |        3.81 |          764 |
| scl_buf_sf_p | H      | pair 29.5/0.13 (1f); load PMOS 1.52/0.13 (1f); tail 13.3/0.26; follower 29.5/0.13 | VBN 448, VBS 454 |     199.9 |        601.1 | +0.18 | 2.001 |            +0.04 |         98.6 |           129.7 | -24.0 |        2.88 |           32 |
| scl_buf_sf_r | M      | pair 22.1/0.13 (1f); load rppd 0.5/3.21; tail 13.3/0.26; follower 22.1/0.13       | VBN 449, VBS 455 |     200.1 |        601.3 | +0.22 | 1.997 |            -0.16 |         98.7 |           129.5 | -23.8 |        3.49 |          897 |
| scl_mux2_p   | H      | pair 21.7/0.13 (1f); load PMOS 1.69/0.13 (1f); tail 13.3/0.26                     | VBN 462          |     199.7 |        598.9 | -0.18 | 1.988 |            -0.58 |        100.8 |           128.5 | -21.6 |        3.65 |           27 |
| scl_mux2_r   | M      | pair 18.5/0.13 (1f); load rppd 0.5/2.7; tail 13.3/0.26                            | VBN 463          |     199.9 |        601.0 | +0.17 | 1.999 |            -0.06 |        100.1 |           129.6 | -22.8 |        3.98 |          766 |
| scl_xor2_p   | H      | pair 21.8/0.13 (1f); load PMOS 1.68/0.13 (1f); tail 13.3/0.26                     | VBN 462          |     199.6 |        598.7 | -0.22 | 1.985 |            -0.75 |        101.2 |           128.2 | -21.1 |        3.65 |           27 |
| scl_xor2_r   | M      | pair 18.6/0.13 (1f); load rppd 0.5/2.7; tail 13.3/0.26                            | VBN 463          |     199.9 |        600.9 | +0.15 | 1.999 |            -0.05 |        100.9 |           129.6 | -22.2 |        3.98 |          768 |
| scl_and2_p   | H      | pair 21.7/0.13 (1f); load PMOS 1.68/0.13 (1f); tail 13.3/0.26                     | VBN 462          |     199.7 |        598.8 | -0.20 | 1.986 |            -0.68 |        100.3 |           128.3 | -21.8 |     failed* |      failed* |
| scl_and2_r   | M      | pair 18.5/0.13 (1f); load rppd 0.5/2.7; tail 13.3/0.26                            | VBN 463          |     199.9 |        601.1 | +0.18 | 1.999 |            -0.06 |         99.8 |           129.6 | -23.0 |        3.98 |          767 |
| scl_dlatch_p | H      | pair 21.6/0.13 (1f); load PMOS 1.69/0.13 (1f); tail 13.3/0.26                     | VBN 462          |     199.8 |        599.2 | -0.14 | 1.991 |            -0.45 |        101.2 |           128.7 | -21.4 |        3.81 |           27 |
| scl_dlatch_r | M      | pair 18.2/0.13 (1f); load rppd 0.5/2.69; tail 13.3/0.26                           | VBN 463          |     199.9 |        600.2 | +0.04 | 1.998 |            -0.08 |        100.0 |           129.4 | -22.7 |        4.15 |          765 |
| scl_dff_p    | H      | pair 21.6/0.13 (1f); load PMOS 1.69/0.13 (1f); tail 13.3/0.26                     | VBN 462          |     199.8 |        599.2 | -0.14 | 1.991 |            -0.45 |        101.2 |           128.7 | -21.4 |        3.81 |           27 |
| scl_dff_r    | M      | pair 18.2/0.13 (1f); load rppd 0.5/2.69; tail 13.3/0.26                           | VBN 463          |     199.9 |        600.2 | +0.04 | 1.998 |            -0.08 |        100.0 |           129.4 | -22.7 |        4.15 |          765 |
| cml_latch_p  | H      | npn Nx=1; load PMOS 9.92/0.13 (1f)                                                | VBN 880          |     998.3 |        501.0 | +0.19 | 2.901 |   eq. 2.10: 4.87 |        119.1 |           177.0 | -32.7 |           - |           26 |
| cml_latch_r  | H      | npn Nx=1; load rppd 0.788/0.5                                                     | VBN 880          |     998.3 |        500.0 | +0.00 | 2.998 |   eq. 2.10: 4.87 |        120.6 |           176.5 | -31.7 |           - |          638 |

\* the region limits could not be found:
- scl_and2_p: /work/main/cells/scl_and2_p.sp: sizing did not converge in 20 op sessions at Iss=5.385615158490849e-06 A Vswing=0.6 V Av=2 (last: swing 0.608197 V, Av 2.00996, Iss 5.39873e-06 A)


## Gain of the npn13G2 latch

The bipolar gain is not a sizing variable: eq. 2.10 gives A_V = V_SWING/(4 V_T) for an ideal switch. Measured three ways at the threshold (D with CK = 1): `op` at ±1 mV (the sizer), the slope of the DC transfer sweep, and an `ac` analysis. All are below eq. 2.10: each pair transistor carries Iss/2 = 0.5 mA through the kit's emitter resistance (npn13G2 at Nx = 1: re = 28.5 Ω at 27 °C, a model parameter of sg13g2_hbt_mod.lib, gm·re ≈ 0.55) and near the model's high-injection knee (ikf = 2.25 mA at Nx = 1). R_E,eq is the emitter resistance that explains the ac gain. The two DC gains are higher than the ac gain because the model's self-heating (selft = 1) feeds back at DC: the transistor that takes more current heats and its V_BE falls; ngspice's VBIC ac analysis leaves that feedback out (with selft = 0 on every instance the DC slope equals the ac gain). The static noise margin is a DC property, so the DC gain is the one that shapes it. The lower gain moves the slope -1 points outwards: NM falls below eq. 2.14; eq. 2.14 evaluated with V_T,eff = V_SWING/(4 A_V,DC) (the ideal curve with the measured gain) accounts for part of the gap, the rest is the degenerated curve's shape.

| cell        |  A_V op ±1 mV | A_V DC sweep | A_V ac | A_V eq. 2.10 | ac / eq. 2.10 |  R_E,eq (Ω) | NM meas (mV) | NM eq. 2.14 (mV) | NM eq. 2.14 at V_T,eff (mV) |
| ----------- | ------------: | -----------: | -----: | -----------: | ------------: | ----------: | -----------: | ---------------: | --------------------------: |
| cml_latch_p |         2.901 |        2.902 |  2.484 |        4.875 |         0.510 |        49.5 |        119.1 |            177.0 |                       152.8 |
| cml_latch_r |         2.998 |        2.999 |  2.577 |        4.865 |         0.530 |        45.7 |        120.6 |            176.5 |                       154.0 |


## Gain limit of the kit

A_V = gm R_D with gm = (gm/Id) Iss/2 and R_D = V_SWING/(2 Iss) (eq. 2.44, 7.15): A_V = (gm/Id) V_SWING/4, so A_V ≤ (gm/Id)max V_SWING/4. sg13_lv_nmos at L = 0.13 µm, one finger, source 0.5 V above the bulk, V_DS = 0.55 V, gate swept from 0.2 V below the source (decks/gmid_limit.sp). gm/Id max = 29.67 /V, at Id/W = 4.30e-05 – 9.52e-02 µA/µm (within 1 % of the maximum: deep weak inversion): A_V max = 4.45 at V_SWING = 0.60 V, reached only at those densities. The book's A_V ≈ 4 (§7.3.1) needs gm/Id = 26.7 /V, on the 300 µm device at Id/W = 0.509 µA/µm: W = 197 µm per pair device at Id = Iss/2 = 100 µA, against 9 µm for A_V = 2 (W for A_V = (Iss/2)/(Id/W of that row's device); the row whose W is near its answer is the self-consistent one). Input capacitance and the pair's drain capacitance grow with W, so A_V = 4 costs about 21x the width of A_V = 2. Assigned: A_V = 2 (cells.yaml reason: "Av <= (gm/Id)max*Vswing/4 on sg13_lv_nmos (gm/Id tops out near 28/V only in weak inversion at huge W), so the book's Av = 4 is out of reach; Av = 2 at Vswing = 0.6 V (gm/Id 13.3/V, ~9 uA/um) keeps the pair small and NM = 0.13 V by eq. 2.47; 0.6 V is the largest swing whose two-level stack still fits 1.2 V with a 0.3 V level shift.").

|  W (µm) | gm/Id max (1/V) |   Id/W within 1 % of max (µA/µm) | A_V max |   Id/W for A_V 4 (µA/µm) |  W for A_V 4 (µm) |  W for A_V 3 (µm) |  W for A_V 2 (µm) |
| ------: | --------------: | -------------------------------: | ------: | -----------------------: | ----------------: | ----------------: | ----------------: |
|    0.15 |           29.67 |              4.30e-05 – 9.52e-02 |    4.45 |                    0.829 |               121 |              21.5 |              5.54 |
|       1 |           28.59 |              1.89e-05 – 6.05e-02 |    4.29 |                    0.331 |               302 |              51.7 |              13.7 |
|      10 |           28.97 |              1.83e-05 – 6.88e-02 |    4.35 |                    0.455 |               220 |              42.5 |              11.4 |
|     100 |           29.30 |              1.90e-05 – 6.44e-02 |    4.40 |                    0.499 |               200 |              39.5 |              9.64 |
|     300 |           29.38 |              1.92e-05 – 6.33e-02 |    4.41 |                    0.509 |               197 |              38.7 |              9.25 |


## Stack headroom at every corner

tail/lower/upper in mV, on the conducting path with the probe input high (the sized nominal point of each corner): V_DS - V_DSAT of the tail, the lower (clock/select) and the upper (data) NMOS for SCL; V_CE of the tail, the clock and the data transistor for the npn13G2 latch (saturation below ~0.3 V). "-": one-level cell. Smallest SCL tail headroom: 50 mV (scl_dlatch_r at ss_1p08V_125C). Tail headroom below 30 mV (the tail leaves saturation, Iss then follows the supply and the input common mode): none. Switching devices below V_DSAT (the conducting transistor's drain sits at the output low level, V_SWING/2 below its gate, so it enters triode when its threshold (with body effect) falls below about V_SWING/2, i.e. hot): scl_buf_p upper at tt_1p20V_125C (-29 mV); scl_buf_r upper at tt_1p20V_125C (-17 mV); scl_buf_sf_p upper at ss_1p08V_125C (-41 mV); scl_buf_sf_p upper at tt_1p20V_125C (-94 mV); scl_buf_sf_r upper at ss_1p08V_125C (-15 mV); scl_buf_sf_r upper at tt_1p20V_125C (-78 mV); scl_mux2_p upper at tt_1p20V_125C (-22 mV); scl_mux2_r upper at tt_1p20V_125C (-12 mV); scl_xor2_p upper at tt_1p20V_125C (-25 mV); scl_xor2_r upper at tt_1p20V_125C (-14 mV); scl_and2_p upper at tt_1p20V_125C (-23 mV); scl_and2_r upper at tt_1p20V_125C (-12 mV); scl_dlatch_p upper at tt_1p20V_125C (-20 mV); scl_dlatch_r upper at tt_1p20V_125C (-10 mV); scl_dff_p upper at tt_1p20V_125C (-20 mV); scl_dff_r upper at tt_1p20V_125C (-10 mV).

| cell         | tt_1p20V_25C | ss_1p08V_125C | ff_1p32V_m40C | sf_1p20V_25C | fs_1p20V_25C | tt_1p20V_m40C | tt_1p20V_125C |
| ------------ | -----------: | ------------: | ------------: | -----------: | -----------: | ------------: | ------------: |
| scl_buf_p    |     477/-/91 |      370/-/24 |     607/-/110 |    447/-/122 |     503/-/63 |     449/-/148 |     535/-/-29 |
| scl_buf_r    |    461/-/101 |      339/-/46 |     593/-/118 |    431/-/133 |     484/-/76 |     428/-/160 |     519/-/-17 |
| scl_buf_sf_p |     488/-/31 |     387/-/-41 |      615/-/56 |     458/-/66 |      515/-/4 |      458/-/93 |     550/-/-94 |
| scl_buf_sf_r |     464/-/45 |     349/-/-15 |      599/-/64 |     435/-/79 |     489/-/19 |     431/-/107 |     530/-/-78 |
| scl_mux2_p   |   185/115/97 |     80/101/32 |   316/120/115 |  154/118/127 |   216/113/69 |   153/123/155 |    258/89/-22 |
| scl_mux2_r   |  170/110/105 |      52/96/51 |   303/115/122 |  138/113/137 |   198/108/80 |   134/116/165 |    241/87/-12 |
| scl_xor2_p   |   185/115/97 |     81/101/31 |   316/120/115 |  155/118/127 |   216/113/69 |   154/124/155 |    260/89/-25 |
| scl_xor2_r   |  171/110/104 |      54/96/49 |   304/115/121 |  138/113/136 |   197/108/79 |   134/116/165 |    242/87/-14 |
| scl_and2_p   |   185/115/97 |     80/101/32 |   316/120/115 |  154/118/127 |   216/113/69 |   153/123/155 |    259/89/-23 |
| scl_and2_r   |  170/110/105 |      52/96/51 |   303/115/122 |  138/113/137 |   197/108/80 |   134/116/165 |    241/87/-12 |
| scl_dlatch_p |   185/115/97 |     78/101/34 |   315/119/116 |  153/118/129 |   214/113/70 |   153/123/156 |    254/89/-20 |
| scl_dlatch_r |  168/110/107 |      50/96/52 |   302/114/122 |  137/113/138 |   196/108/81 |   133/115/166 |    237/87/-10 |
| scl_dff_p    |   185/115/97 |     78/101/34 |   315/119/116 |  153/118/129 |   214/113/70 |   153/123/156 |    254/89/-20 |
| scl_dff_r    |  168/110/107 |      50/96/52 |   302/114/122 |  137/113/138 |   196/108/81 |   133/115/166 |    237/87/-10 |
| cml_latch_p  |  746/873/631 |   637/795/567 |   916/918/666 |  746/873/631 |  746/873/631 |   650/920/679 |   906/794/550 |
| cml_latch_r  |  746/873/631 |   637/795/567 |   916/918/666 |  746/873/631 |  746/873/631 |   650/920/679 |   906/794/549 |


## Level shift of the lower-level inputs

Series-gated cells (MUX2 S, XOR2/AND2 B, latch/flip-flop CK) take their lower-pair inputs 300 mV below the upper ones (cells.yaml level_shift_v), produced by a common-mode resistor above the driving cell's loads (R_CM·Iss = V_LS). The source-follower buffer (book §2.4.5, eq. 7.43) shifts by its V_GS, measured at the sized point:

| cell         | corner        | V_SHIFT = v(X) - v(Z) (mV) |
| ------------ | ------------- | -------------------------: |
| scl_buf_sf_r | tt_1p20V_25C  |                      515.2 |
| scl_buf_sf_r | tt_1p20V_m40C |                      578.3 |
| scl_buf_sf_r | tt_1p20V_125C |                      391.4 |
| scl_buf_sf_p | tt_1p20V_25C  |                      495.8 |
| scl_buf_sf_p | tt_1p20V_m40C |                      555.5 |
| scl_buf_sf_p | tt_1p20V_125C |                      373.2 |

scl_mux2_r sized at its nominal point with its lower inputs shifted by the chosen V_LS and by the follower's shift measured at tt_1p20V_25C (headroom as in the table above):

| lower-input shift            | VDD (V) | V_LS (mV) | result | tail (mV) | lower (mV) | upper (mV) | V_SWING (mV) |   A_V |
| ---------------------------- | ------: | --------: | ------ | --------: | ---------: | ---------: | -----------: | ----: |
| chosen: common-mode resistor |    1.20 |       300 | sized  |     169.7 |      110.2 |      105.4 |        601.0 | 1.999 |
| source follower              |    1.20 |       515 | sized  |     -22.1 |      300.6 |      105.0 |        599.7 | 2.000 |
| source follower              |    1.50 |       515 | sized  |     270.4 |      306.7 |      122.2 |        600.6 | 1.998 |


## Noise margin: DC sweeps vs the book

| cell         | corner        | mode         | Iss (mA) | V_SWING (mV) |   A_V | A_V eq. 2.10 | V_IL (mV) | V_IH (mV) | NM_H (mV) | NM_L (mV) | NM meas (mV) | NM formula (mV) | formula  | error % |
| ------------ | ------------- | ------------ | -------: | -----------: | ----: | -----------: | --------: | --------: | --------: | --------: | -----------: | --------------: | -------- | ------: |
| cml_latch_r  | tt_1p20V_25C  | single-ended |   0.9983 |        237.3 | 1.499 |        2.309 |     -62.8 |      62.4 |      20.9 |      20.0 |         20.0 |            67.8 | eq. 2.24 |   -70.4 |
| cml_latch_r  | tt_1p20V_25C  | differential |   0.9983 |        500.0 | 2.999 |        4.865 |     -97.4 |      97.4 |     120.6 |     120.6 |        120.6 |           176.5 | eq. 2.14 |   -31.7 |
| cml_latch_r  | tt_1p20V_m40C | single-ended |   0.9985 |        245.4 | 1.731 |        3.053 |     -63.6 |      63.5 |      30.8 |      30.3 |         30.3 |            76.0 | eq. 2.24 |   -60.1 |
| cml_latch_r  | tt_1p20V_m40C | differential |   0.9985 |        500.5 | 3.461 |        6.228 |     -88.8 |      88.9 |     136.9 |     136.9 |        136.9 |           187.3 | eq. 2.14 |   -26.9 |
| cml_latch_r  | tt_1p20V_125C | single-ended |   0.9992 |        220.9 | 1.233 |        1.609 |     -54.3 |      53.5 |       9.0 |       7.4 |          7.4 |            59.3 | eq. 2.24 |   -87.6 |
| cml_latch_r  | tt_1p20V_125C | differential |   0.9992 |        501.1 | 2.466 |        3.651 |    -108.7 |     108.7 |      98.1 |      98.1 |         98.1 |           163.6 | eq. 2.14 |   -40.1 |
| cml_latch_p  | tt_1p20V_25C  | single-ended |   0.9983 |        236.8 | 1.451 |        2.304 |     -51.4 |      74.2 |       4.2 |      35.5 |          4.2 |            67.6 | eq. 2.24 |   -93.8 |
| cml_latch_p  | tt_1p20V_25C  | differential |   0.9983 |        501.0 | 2.902 |        4.875 |     -99.3 |      99.3 |     119.1 |     119.1 |        119.1 |           177.0 | eq. 2.14 |   -32.7 |
| cml_latch_p  | tt_1p20V_m40C | single-ended |   0.9985 |        245.3 | 1.670 |        3.052 |     -54.5 |      73.2 |      17.8 |      42.1 |         17.8 |            76.0 | eq. 2.24 |   -76.6 |
| cml_latch_p  | tt_1p20V_m40C | differential |   0.9985 |        501.2 | 3.340 |        6.236 |     -90.5 |      90.5 |     135.5 |     135.5 |        135.5 |           187.6 | eq. 2.14 |   -27.8 |
| cml_latch_p  | tt_1p20V_125C | single-ended |   0.9983 |        218.8 | 1.194 |        1.594 |     -38.7 |      67.1 |     -13.5 |      28.2 |        -13.5 |            58.7 | eq. 2.24 |  -123.0 |
| cml_latch_p  | tt_1p20V_125C | differential |   0.9983 |        500.1 | 2.388 |        3.644 |    -110.4 |     110.4 |      95.6 |      95.6 |         95.6 |           163.2 | eq. 2.14 |   -41.4 |
| scl_buf_r    | tt_1p20V_25C  | differential |   0.1999 |        598.6 | 2.003 |            - |    -145.7 |     145.7 |      98.3 |      98.3 |         98.3 |           129.3 | eq. 2.47 |   -24.0 |
| scl_buf_r    | tt_1p20V_m40C | differential |   0.2001 |        601.4 | 2.008 |            - |    -149.4 |     149.4 |     100.2 |     100.2 |        100.2 |           130.2 | eq. 2.47 |   -23.1 |
| scl_buf_r    | tt_1p20V_125C | differential |   0.2000 |        600.5 | 2.001 |            - |    -143.6 |     143.6 |      93.3 |      93.3 |         93.3 |           129.6 | eq. 2.47 |   -28.0 |
| scl_buf_p    | tt_1p20V_25C  | differential |   0.2001 |        598.6 | 1.997 |            - |    -144.2 |     144.2 |      98.0 |      98.0 |         98.0 |           129.0 | eq. 2.47 |   -24.0 |
| scl_buf_p    | tt_1p20V_m40C | differential |   0.2000 |        600.9 | 2.001 |            - |    -146.7 |     146.7 |     101.8 |     101.8 |        101.8 |           129.7 | eq. 2.47 |   -21.5 |
| scl_buf_p    | tt_1p20V_125C | differential |   0.2001 |        600.6 | 1.997 |            - |    -143.0 |     143.0 |      92.2 |      92.2 |         92.2 |           129.4 | eq. 2.47 |   -28.7 |
| scl_buf_sf_r | tt_1p20V_25C  | differential |   0.2001 |        601.3 | 1.997 |            - |    -146.6 |     146.6 |      98.7 |      98.7 |         98.7 |           129.5 | eq. 2.47 |   -23.8 |
| scl_buf_sf_r | tt_1p20V_m40C | differential |   0.2001 |        600.0 | 1.997 |            - |    -149.4 |     149.4 |      99.5 |      99.5 |         99.5 |           129.2 | eq. 2.47 |   -23.0 |
| scl_buf_sf_r | tt_1p20V_125C | differential |   0.1999 |        599.0 | 1.996 |            - |    -143.3 |     143.3 |      92.5 |      92.5 |         92.5 |           128.9 | eq. 2.47 |   -28.2 |
| scl_buf_sf_p | tt_1p20V_25C  | differential |   0.1999 |        600.9 | 2.001 |            - |    -144.1 |     144.1 |      98.6 |      98.6 |         98.6 |           129.7 | eq. 2.47 |   -24.0 |
| scl_buf_sf_p | tt_1p20V_m40C | differential |   0.2000 |        599.8 | 1.994 |            - |    -145.7 |     145.7 |     101.9 |     101.9 |        101.9 |           129.0 | eq. 2.47 |   -21.0 |
| scl_buf_sf_p | tt_1p20V_125C | differential |   0.2001 |        600.3 | 1.992 |            - |    -143.0 |     143.0 |      91.3 |      91.3 |         91.3 |           129.0 | eq. 2.47 |   -29.2 |

Each cell sized by `ebcml size` at its family's nominal point (cells.yaml) at that corner, then one DC sweep of its probe input (the latch's D with CK = 1, the buffer's A), other inputs held. Differential: v_i = v(P)-v(N), v_o = falling output minus the other; single-ended: v_i = v(D_P)-V_REF with D_N at V_REF, v_o = v(Q_N)-V_REF, V_REF = the mid-swing of the cell's own output levels. V_OH, V_OL at the input's logic levels (v_i = ±V_SWING/2 differential, ±V_SWING/4 single-ended); NM_H = V_OHmin-V_IHmin, NM_L = V_ILmax-V_OLmax at the slope -1 points; V_T = kT/q at the corner; eq. 2.47 at the measured differential swing and gain. A_V = measured |slope| at v_i = 0; A_V eq. 2.10 = V_SWING/(4 V_T), the ideal switch: the npn13G2's emitter resistance lowers the real gain, and with it the NM below eq. 2.14. error % = (NM meas - NM formula)/NM formula.

## Noise margin: book Table 2.3 vs eq. (2.24)

| R_C*I_SS (mV) | V_SWING (mV) | NM book (mV) | NM eq. 2.24 (mV) | diff (mV) | book line |
| ------------: | -----------: | -----------: | ---------------: | --------: | --------: |
|           200 |          200 |           55 |            55.21 |     +0.21 |      1131 |
|           250 |          250 |           73 |            73.01 |     +0.01 |      1132 |
|           300 |          300 |           92 |            92.44 |     +0.44 |      1133 |
|           350 |          350 |          113 |           112.88 |     -0.12 |      1134 |
|           400 |          400 |          134 |           134.02 |     +0.02 |      1135 |
|           450 |          450 |          156 |           155.69 |     -0.31 |      1136 |
|           500 |          500 |          178 |           177.74 |     -0.26 |      1137 |

V_T = 25.0 mV: the book's room temperature (§2.2.1: "room temperature (i.e., by assuming V_T ≈ 25 mV)"), kT/q at 290.1 K. Worst row V_SWING = 300 mV: +0.44 mV. Every row rounds to the book's value for V_T in [24.942, 25.112] mV; with kT/q at 300 K (25.85 mV) the worst row is off by 1.76 mV.
