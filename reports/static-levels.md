# Static levels of the cell set

Written by `ebcml static-levels` (src/study/static_levels_report.cpp); every number is from ngspice on the IHP SG13G2 kit (corners.yaml) unless marked as a model parameter or a book value.

## Cells at tt_1p20V_25C

Sized by `ebcml size` (book §7.3, Table 7.1) at the family's nominal point (cells.yaml: SCL Iss = 200 µA, V_SWING = 0.60 V, A_V = 2; CML Iss = 1 mA, V_SWING = 0.5 V), then verified by ngspice: V_SWING and A_V from `op` at the probe input's logic levels and ±1 mV (the latch's D with CK = 1, the flip-flop's master), NM from a differential DC sweep (both slope -1 points) against eq. 2.47 at the sweep's swing and gain (MOS) or eq. 2.14 (bipolar). I_LOW (eq. 7.21): below it the pair is minimum width; I_HIGH (eq. 7.16): above it the load is minimum length and grows in width (region L/M/H of Table 7.1). Inverter entries are the buffer with swapped outputs.

| cell         | region | sizes W/L (µm), fingers                                                           | bias (mV)        |  Iss (µA) | V_SWING (mV) | err % |   A_V | err % / eq. 2.10 | NM meas (mV) | NM formula (mV) | err % |  I_LOW (µA) |  I_HIGH (µA) |
| ------------ | ------ | --------------------------------------------------------------------------------- | ---------------- | --------: | -----------: | ----: | ----: | ---------------: | -----------: | --------------: | ----: | ----------: | -----------: |
| scl_buf_p    | H      | pair 25/0.13 (1f); load PMOS 1.68/0.13 (1f); tail 13.3/0.26                       | VBN 448          |     200.0 |        602.0 | +0.33 | 2.016 |            +0.79 |         99.8 |           130.8 | -23.7 |        3.20 |           30 |
| scl_buf_r    | M      | pair 20.2/0.13 (1f); load rppd 0.5/2.69; tail 13.3/0.26                           | VBN 449          |     200.0 |        601.1 | +0.18 | 2.008 |            +0.40 |         99.1 |           130.2 | -23.9 |        3.20 |          767 |
| scl_ls_r     | M      | pair 7.73/0.13 (1f); load rppd 0.5/2.8; tail 13.3/0.26                            | VBN 455          |     200.0 |        602.6 | +0.44 | 1.607 |            +0.44 |         61.6 |           102.9 | -40.1 |        5.70 |          822 |
| scl_inv_p    | H      | pair 25/0.13 (1f); load PMOS 1.68/0.13 (1f); tail 13.3/0.26                       | VBN 448          |     200.0 |        602.0 | +0.33 | 2.016 |            +0.79 |         99.8 |           130.8 | -23.7 |        3.20 |           30 |
| scl_inv_r    | M      | pair 20.2/0.13 (1f); load rppd 0.5/2.69; tail 13.3/0.26                           | VBN 449          |     200.0 |        601.1 | +0.18 | 2.008 |            +0.40 |         99.1 |           130.2 | -23.9 |        3.20 |          767 |
| scl_buf_sf_p | H      | pair 30.9/0.13 (1f); load PMOS 1.53/0.13 (1f); tail 13.3/0.26; follower 30.9/0.13 | VBN 448, VBS 454 |     200.0 |        597.8 | -0.36 | 2.016 |            +0.81 |         98.7 |           129.9 | -24.0 |        2.08 |           32 |
| scl_buf_sf_r | M      | pair 22.6/0.13 (1f); load rppd 0.5/3.22; tail 13.3/0.26; follower 22.6/0.13       | VBN 449, VBS 455 |     200.0 |        602.8 | +0.46 | 2.012 |            +0.59 |         99.9 |           130.8 | -23.6 |        3.20 |          960 |
| scl_mux2_p   | H      | pair 22.9/0.13 (1f); load PMOS 1.68/0.13 (1f); tail 13.3/0.26                     | VBN 462          |     200.0 |        602.8 | +0.46 | 2.023 |            +1.16 |        103.7 |           131.5 | -21.1 |        3.20 |           30 |
| scl_mux2_r   | M      | pair 18.8/0.13 (1f); load rppd 0.5/2.7; tail 13.3/0.26                            | VBN 463          |     200.0 |        601.5 | +0.25 | 2.010 |            +0.51 |        101.0 |           130.4 | -22.6 |        3.20 |          770 |
| scl_xor2_p   | H      | pair 22.4/0.13 (1f); load PMOS 1.69/0.13 (1f); tail 13.3/0.26                     | VBN 462          |     200.0 |        598.2 | -0.30 | 1.999 |            -0.03 |        102.0 |           129.0 | -21.0 |        3.20 |           30 |
| scl_xor2_r   | M      | pair 18.9/0.13 (1f); load rppd 0.5/2.71; tail 13.3/0.26                           | VBN 463          |     200.0 |        602.0 | +0.33 | 2.011 |            +0.55 |        101.9 |           130.6 | -22.0 |        3.20 |          772 |
| scl_and2_p   | H      | pair 22.3/0.13 (1f); load PMOS 1.69/0.13 (1f); tail 13.3/0.26                     | VBN 462          |     200.0 |        598.3 | -0.28 | 1.999 |            -0.04 |        101.0 |           129.0 | -21.7 |        3.20 |           30 |
| scl_and2_r   | M      | pair 18.9/0.13 (1f); load rppd 0.5/2.7; tail 13.3/0.26                            | VBN 463          |     200.0 |        601.8 | +0.30 | 2.012 |            +0.59 |        100.8 |           130.6 | -22.8 |        3.20 |          771 |
| scl_dlatch_p | H      | pair 22.5/0.13 (1f); load PMOS 1.68/0.13 (1f); tail 13.3/0.26                     | VBN 462          |     200.0 |        601.9 | +0.31 | 2.020 |            +1.01 |        103.6 |           131.1 | -21.0 |        3.20 |           30 |
| scl_dlatch_r | M      | pair 18.6/0.13 (1f); load rppd 0.5/2.69; tail 13.3/0.26                           | VBN 463          |     200.0 |        601.0 | +0.16 | 2.010 |            +0.50 |        101.0 |           130.3 | -22.5 |        3.20 |          767 |
| scl_dff_p    | H      | pair 22.5/0.13 (1f); load PMOS 1.68/0.13 (1f); tail 13.3/0.26                     | VBN 462          |     200.0 |        601.9 | +0.31 | 2.020 |            +1.01 |        103.6 |           131.1 | -21.0 |        3.20 |           30 |
| scl_dff_r    | M      | pair 18.6/0.13 (1f); load rppd 0.5/2.69; tail 13.3/0.26                           | VBN 463          |     200.0 |        601.0 | +0.16 | 2.010 |            +0.50 |        101.0 |           130.3 | -22.5 |        3.20 |          767 |
| cml_latch_p  | H      | npn Nx=1; load PMOS 9.92/0.13 (1f)                                                | VBN 880          |    1000.0 |        502.4 | +0.49 | 2.907 |   eq. 2.10: 4.89 |        119.7 |           177.6 | -32.6 |           - |           26 |
| cml_latch_r  | H      | npn Nx=1; load rppd 0.788/0.5                                                     | VBN 880          |     999.7 |        500.8 | +0.17 | 3.001 |   eq. 2.10: 4.87 |        120.9 |           176.9 | -31.6 |           - |          634 |

\* the region limits could not be found:
Cells with their own gain target (cells.yaml av, err % against it):
- scl_ls_r: A_V = 1.6 (Its pair's drains sit the 0.3 V shift below those of a buffer: at the threshold the conducting device's drain is V_SWING/4 + 0.3 V = 0.45 V below its gate, in triode where the threshold falls (hot). Measured with `ebcml size scl_ls_r --corner tt_1p20V_125C --av A` (shift 0.3 V, swing 0.6 V): Av = 1.6 sizes, 1.7 and 1.8 do not (the gain peaks and the loop runs the pair wide until the tail leaves its range); ss_1p08V_125C sizes at 2.0. The gates it drives restore the level.)



## Gain of the npn13G2 latch

The bipolar gain is not a sizing variable: eq. 2.10 gives A_V = V_SWING/(4 V_T) for an ideal switch. Measured three ways at the threshold (D with CK = 1): `op` at ±1 mV (the sizer), the slope of the DC transfer sweep, and an `ac` analysis. All are below eq. 2.10: each pair transistor carries Iss/2 = 0.5 mA through the kit's emitter resistance (npn13G2 at Nx = 1: re = 28.5 Ω at 27 °C, a model parameter of sg13g2_hbt_mod.lib, gm·re ≈ 0.55) and near the model's high-injection knee (ikf = 2.25 mA at Nx = 1). R_E,eq is the emitter resistance that explains the ac gain. The two DC gains are higher than the ac gain because the model's self-heating (selft = 1) feeds back at DC: the transistor that takes more current heats and its V_BE falls; ngspice's VBIC ac analysis leaves that feedback out (with selft = 0 on every instance the DC slope equals the ac gain). The static noise margin is a DC property, so the DC gain is the one that shapes it. The lower gain moves the slope -1 points outwards: NM falls below eq. 2.14; eq. 2.14 evaluated with V_T,eff = V_SWING/(4 A_V,DC) (the ideal curve with the measured gain) accounts for part of the gap, the rest is the degenerated curve's shape.

| cell        |  A_V op ±1 mV | A_V DC sweep | A_V ac | A_V eq. 2.10 | ac / eq. 2.10 |  R_E,eq (Ω) | NM meas (mV) | NM eq. 2.14 (mV) | NM eq. 2.14 at V_T,eff (mV) |
| ----------- | ------------: | -----------: | -----: | -----------: | ------------: | ----------: | -----------: | ---------------: | --------------------------: |
| cml_latch_p |         2.907 |        2.908 |  2.489 |        4.889 |         0.509 |        49.6 |        119.7 |            177.6 |                       153.4 |
| cml_latch_r |         3.001 |        3.002 |  2.580 |        4.873 |         0.529 |        45.7 |        120.9 |            176.9 |                       154.3 |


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

tail/lower/upper in mV, on the conducting path with the probe input high (the sized nominal point of each corner): V_DS - V_DSAT of the tail, the lower (clock/select) and the upper (data) NMOS for SCL; V_CE of the tail, the clock and the data transistor for the npn13G2 latch (saturation below ~0.3 V). "-": one-level cell. Smallest SCL tail headroom: 50 mV (scl_dlatch_r at ss_1p08V_125C). Tail headroom below 30 mV (the tail leaves saturation, Iss then follows the supply and the input common mode): none. Switching devices below V_DSAT (the conducting transistor's drain sits at the output low level, V_SWING/2 below its gate, so it enters triode when its threshold (with body effect) falls below about V_SWING/2, i.e. hot): scl_buf_p upper at tt_1p20V_125C (-29 mV); scl_buf_r upper at tt_1p20V_125C (-15 mV); scl_ls_r upper at tt_1p20V_25C (-130 mV); scl_ls_r upper at ss_1p08V_125C (-166 mV); scl_ls_r upper at ff_1p32V_m40C (-125 mV); scl_ls_r upper at sf_1p20V_25C (-102 mV); scl_ls_r upper at fs_1p20V_25C (-152 mV); scl_ls_r upper at tt_1p20V_m40C (-85 mV); scl_ls_r upper at tt_1p20V_125C (-218 mV); scl_buf_sf_p upper at ss_1p08V_125C (-40 mV); scl_buf_sf_p upper at tt_1p20V_125C (-92 mV); scl_buf_sf_r upper at ss_1p08V_125C (-17 mV); scl_buf_sf_r upper at tt_1p20V_125C (-79 mV); scl_mux2_p upper at tt_1p20V_125C (-23 mV); scl_mux2_r upper at tt_1p20V_125C (-13 mV); scl_xor2_p upper at tt_1p20V_125C (-25 mV); scl_xor2_r upper at tt_1p20V_125C (-15 mV); scl_and2_p upper at tt_1p20V_125C (-23 mV); scl_and2_r upper at tt_1p20V_125C (-13 mV); scl_dlatch_p upper at tt_1p20V_125C (-20 mV); scl_dlatch_r upper at tt_1p20V_125C (-10 mV); scl_dff_p upper at tt_1p20V_125C (-20 mV); scl_dff_r upper at tt_1p20V_125C (-10 mV).

| cell         | tt_1p20V_25C | ss_1p08V_125C | ff_1p32V_m40C | sf_1p20V_25C | fs_1p20V_25C | tt_1p20V_m40C | tt_1p20V_125C |
| ------------ | -----------: | ------------: | ------------: | -----------: | -----------: | ------------: | ------------: |
| scl_buf_p    |     479/-/88 |      375/-/20 |     608/-/109 |    449/-/120 |     505/-/61 |     450/-/147 |     536/-/-29 |
| scl_buf_r    |    461/-/100 |      339/-/46 |     593/-/117 |    431/-/132 |     485/-/75 |     428/-/161 |     516/-/-15 |
| scl_ls_r     |   316/-/-130 |    171/-/-166 |    454/-/-125 |   300/-/-102 |   325/-/-152 |     305/-/-85 |    297/-/-218 |
| scl_buf_sf_p |     492/-/30 |     384/-/-40 |      612/-/57 |     456/-/67 |      511/-/6 |      463/-/92 |     551/-/-92 |
| scl_buf_sf_r |     466/-/43 |     348/-/-17 |      597/-/65 |     436/-/76 |     491/-/17 |     432/-/105 |     532/-/-79 |
| scl_mux2_p   |   190/116/93 |     80/101/33 |   318/120/114 |  156/119/125 |   216/113/69 |   155/124/153 |    258/89/-23 |
| scl_mux2_r   |  172/111/104 |      53/96/49 |   303/115/121 |  139/114/136 |   198/108/78 |   134/115/165 |    242/87/-13 |
| scl_xor2_p   |   188/116/95 |     79/101/33 |   318/121/114 |  155/119/128 |   217/114/69 |   155/124/153 |    259/89/-25 |
| scl_xor2_r   |  172/111/103 |      54/97/48 |   303/115/120 |  140/114/135 |   199/109/77 |   134/116/164 |    244/87/-15 |
| scl_and2_p   |   188/115/96 |     80/101/33 |   318/120/114 |  157/119/125 |   216/114/69 |   155/124/153 |    259/89/-23 |
| scl_and2_r   |  172/111/104 |      53/96/49 |   303/115/121 |  139/114/136 |   199/108/78 |   134/116/165 |    242/87/-13 |
| scl_dlatch_p |   188/116/94 |     78/101/34 |   317/120/115 |  155/119/126 |   217/114/67 |   154/124/154 |    255/89/-20 |
| scl_dlatch_r |  170/110/105 |      50/96/52 |   302/114/122 |  138/113/137 |   197/108/79 |   133/115/166 |    237/86/-10 |
| scl_dff_p    |   188/116/94 |     78/101/34 |   317/120/115 |  155/119/126 |   217/114/67 |   154/124/154 |    255/89/-20 |
| scl_dff_r    |  170/110/105 |      50/96/52 |   302/114/122 |  138/113/137 |   197/108/79 |   133/115/166 |    237/86/-10 |
| cml_latch_p  |  746/873/630 |   637/795/567 |   916/918/667 |  746/873/632 |  746/873/631 |   650/920/681 |   906/794/550 |
| cml_latch_r  |  746/873/631 |   637/795/567 |   916/918/665 |  746/873/631 |  746/873/631 |   650/920/679 |   906/794/551 |


## Level shift of the lower-level inputs

Series-gated cells (MUX2 S, XOR2/AND2 B, latch/flip-flop CK) take their lower-pair inputs 300 mV below the upper ones (cells.yaml level_shift_v), produced by a common-mode resistor above the driving cell's loads (R_CM·Iss = V_LS). The source-follower buffer (book §2.4.5, eq. 7.43) shifts by its V_GS, measured at the sized point:

| cell         | corner        | V_SHIFT = v(X) - v(Z) (mV) |
| ------------ | ------------- | -------------------------: |
| scl_buf_sf_r | tt_1p20V_25C  |                      513.2 |
| scl_buf_sf_r | tt_1p20V_m40C |                      577.3 |
| scl_buf_sf_r | tt_1p20V_125C |                      389.3 |
| scl_buf_sf_p | tt_1p20V_25C  |                      492.1 |
| scl_buf_sf_p | tt_1p20V_m40C |                      551.0 |
| scl_buf_sf_p | tt_1p20V_125C |                      373.5 |

scl_mux2_r sized at its nominal point with its lower inputs shifted by the chosen V_LS and by the follower's shift measured at tt_1p20V_25C (headroom as in the table above):

| lower-input shift            | VDD (V) | V_LS (mV) | result | tail (mV) | lower (mV) | upper (mV) | V_SWING (mV) |   A_V |
| ---------------------------- | ------: | --------: | ------ | --------: | ---------: | ---------: | -----------: | ----: |
| chosen: common-mode resistor |    1.20 |       300 | sized  |     171.5 |      110.7 |      104.0 |        601.5 | 2.010 |
| source follower              |    1.20 |       513 | sized  |     -19.6 |      298.9 |      103.9 |        601.4 | 2.008 |
| source follower              |    1.50 |       513 | sized  |     274.4 |      305.5 |      120.3 |        601.6 | 2.014 |


## Noise margin: DC sweeps vs the book

| cell         | corner        | mode         | Iss (mA) | V_SWING (mV) |   A_V | A_V eq. 2.10 | V_IL (mV) | V_IH (mV) | NM_H (mV) | NM_L (mV) | NM meas (mV) | NM formula (mV) | formula  | error % | A_V with R | error % | NM with R (mV) | error % |
| ------------ | ------------- | ------------ | -------: | -----------: | ----: | -----------: | --------: | --------: | --------: | --------: | -----------: | --------------: | -------- | ------: | ---------: | ------: | -------------: | ------: |
| cml_latch_r  | tt_1p20V_25C  | single-ended |   0.9997 |        237.7 | 1.501 |        2.313 |     -62.9 |      62.6 |      21.0 |      20.1 |         20.1 |            67.9 | eq. 2.24 |   -70.3 |      1.479 |    -1.5 |           19.8 |    -1.9 |
| cml_latch_r  | tt_1p20V_25C  | differential |   0.9997 |        500.8 | 3.002 |        4.873 |     -97.5 |      97.5 |     120.9 |     120.9 |        120.9 |           176.9 | eq. 2.14 |   -31.6 |      2.946 |    -1.9 |          119.2 |    -1.4 |
| cml_latch_r  | tt_1p20V_m40C | single-ended |   0.9985 |        245.7 | 1.733 |        3.057 |     -63.6 |      63.5 |      31.0 |      30.4 |         30.4 |            76.1 | eq. 2.24 |   -60.0 |      1.697 |    -2.1 |           29.4 |    -3.3 |
| cml_latch_r  | tt_1p20V_m40C | differential |   0.9985 |        501.2 | 3.466 |        6.236 |     -88.9 |      88.9 |     137.2 |     137.2 |        137.2 |           187.6 | eq. 2.14 |   -26.9 |      3.385 |    -2.3 |          135.1 |    -1.6 |
| cml_latch_r  | tt_1p20V_125C | single-ended |   1.0000 |        219.4 | 1.225 |        1.599 |     -53.5 |      52.6 |       8.6 |       7.0 |          7.0 |            58.9 | eq. 2.24 |   -88.2 |      1.206 |    -1.6 |            7.2 |    +3.4 |
| cml_latch_r  | tt_1p20V_125C | differential |   1.0000 |        497.9 | 2.450 |        3.628 |    -108.3 |     108.3 |      96.7 |      96.7 |         96.7 |           162.2 | eq. 2.14 |   -40.4 |      2.399 |    -2.1 |           95.3 |    -1.5 |
| cml_latch_p  | tt_1p20V_25C  | single-ended |   1.0000 |        237.4 | 1.454 |        2.310 |     -51.6 |      74.5 |       4.3 |      35.7 |          4.3 |            67.9 | eq. 2.24 |   -93.6 |      1.429 |    -1.7 |            2.3 |   -46.0 |
| cml_latch_p  | tt_1p20V_25C  | differential |   1.0000 |        502.4 | 2.908 |        4.889 |     -99.5 |      99.5 |     119.7 |     119.7 |        119.7 |           177.6 | eq. 2.14 |   -32.6 |      2.859 |    -1.7 |          118.8 |    -0.8 |
| cml_latch_p  | tt_1p20V_m40C | single-ended |   0.9985 |        243.7 | 1.660 |        3.032 |     -54.2 |      72.8 |      17.3 |      41.5 |         17.3 |            75.3 | eq. 2.24 |   -77.1 |      1.621 |    -2.4 |           14.9 |   -13.6 |
| cml_latch_p  | tt_1p20V_m40C | differential |   0.9985 |        497.9 | 3.320 |        6.195 |     -90.3 |      90.3 |     134.1 |     134.1 |        134.1 |           186.1 | eq. 2.14 |   -28.0 |      3.241 |    -2.4 |          132.4 |    -1.3 |
| cml_latch_p  | tt_1p20V_125C | single-ended |   1.0000 |        218.7 | 1.193 |        1.593 |     -38.6 |      67.0 |     -13.6 |      28.2 |        -13.6 |            58.7 | eq. 2.24 |  -123.1 |      1.174 |    -1.6 |          -16.1 |   +18.5 |
| cml_latch_p  | tt_1p20V_125C | differential |   1.0000 |        500.0 | 2.386 |        3.643 |    -110.4 |     110.4 |      95.5 |      95.5 |         95.5 |           163.1 | eq. 2.14 |   -41.5 |      2.348 |    -1.6 |           95.3 |    -0.2 |
| scl_buf_r    | tt_1p20V_25C  | differential |   0.2000 |        601.1 | 2.008 |            - |    -146.1 |     146.1 |      99.1 |      99.1 |         99.1 |           130.2 | eq. 2.47 |   -23.9 |          - |       - |              - |       - |
| scl_buf_r    | tt_1p20V_m40C | differential |   0.2000 |        600.6 | 2.003 |            - |    -149.4 |     149.4 |      99.7 |      99.7 |         99.7 |           129.8 | eq. 2.47 |   -23.2 |          - |       - |              - |       - |
| scl_buf_r    | tt_1p20V_125C | differential |   0.2000 |        602.3 | 1.991 |            - |    -144.6 |     144.6 |      93.2 |      93.2 |         93.2 |           129.4 | eq. 2.47 |   -28.0 |          - |       - |              - |       - |
| scl_buf_p    | tt_1p20V_25C  | differential |   0.2000 |        602.0 | 2.016 |            - |    -144.3 |     144.3 |      99.8 |      99.8 |         99.8 |           130.8 | eq. 2.47 |   -23.7 |          - |       - |              - |       - |
| scl_buf_p    | tt_1p20V_m40C | differential |   0.2000 |        601.2 | 2.012 |            - |    -146.2 |     146.2 |     102.6 |     102.6 |        102.6 |           130.5 | eq. 2.47 |   -21.3 |          - |       - |              - |       - |
| scl_buf_p    | tt_1p20V_125C | differential |   0.2000 |        597.8 | 1.995 |            - |    -142.3 |     142.3 |      91.5 |      91.5 |         91.5 |           128.6 | eq. 2.47 |   -28.9 |          - |       - |              - |       - |
| scl_buf_sf_r | tt_1p20V_25C  | differential |   0.2000 |        602.8 | 2.012 |            - |    -146.3 |     146.3 |      99.9 |      99.9 |         99.9 |           130.8 | eq. 2.47 |   -23.6 |          - |       - |              - |       - |
| scl_buf_sf_r | tt_1p20V_m40C | differential |   0.2000 |        602.0 | 2.007 |            - |    -149.5 |     149.5 |     100.6 |     100.6 |        100.6 |           130.3 | eq. 2.47 |   -22.8 |          - |       - |              - |       - |
| scl_buf_sf_r | tt_1p20V_125C | differential |   0.2000 |        597.2 | 2.000 |            - |    -142.7 |     142.7 |      92.4 |      92.4 |         92.4 |           128.8 | eq. 2.47 |   -28.3 |          - |       - |              - |       - |
| scl_buf_sf_p | tt_1p20V_25C  | differential |   0.2000 |        597.7 | 2.016 |            - |    -142.6 |     142.6 |      98.7 |      98.7 |         98.7 |           129.9 | eq. 2.47 |   -24.0 |          - |       - |              - |       - |
| scl_buf_sf_p | tt_1p20V_m40C | differential |   0.2000 |        597.4 | 2.017 |            - |    -143.9 |     143.9 |     102.8 |     102.8 |        102.8 |           129.9 | eq. 2.47 |   -20.9 |          - |       - |              - |       - |
| scl_buf_sf_p | tt_1p20V_125C | differential |   0.2000 |        597.4 | 1.985 |            - |    -142.5 |     142.5 |      90.3 |      90.3 |         90.3 |           128.0 | eq. 2.47 |   -29.4 |          - |       - |              - |       - |

Each cell sized by `ebcml size` at its family's nominal point (cells.yaml) at that corner, then one DC sweep of its probe input (the latch's D with CK = 1, the buffer's A), other inputs held. Differential: v_i = v(P)-v(N), v_o = falling output minus the other; single-ended: v_i = v(D_P)-V_REF with D_N at V_REF, v_o = v(Q_N)-V_REF, V_REF = the mid-swing of the cell's own output levels. V_OH, V_OL at the input's logic levels (v_i = ±V_SWING/2 differential, ±V_SWING/4 single-ended); NM_H = V_OHmin-V_IHmin, NM_L = V_ILmax-V_OLmax at the slope -1 points; V_T = kT/q at the corner; eq. 2.47 at the measured differential swing and gain. A_V = measured |slope| at v_i = 0; A_V eq. 2.10 = V_SWING/(4 V_T), the ideal switch: the npn13G2's emitter resistance lowers the real gain, and with it the NM below eq. 2.14. error % = (NM meas - NM formula)/NM formula. "with R" (bipolar rows): the pair's transfer with the kit card's r_e + r_b/(beta+1), the high-injection knee ikf and self-heating (rth, dV_BE/dT) at the measured swing and Iss (src/nm/bipolar_dc.h); its errors are (model - measured)/measured. With the linear R_C of an rppd load the curve is odd (NM_H = NM_L); the triode PMOS load of cml_latch_p, whose resistance grows with its drop, is taken by its curve measured in ngspice (decks/pmos_load_iv.sp): the output of the balanced pair then sits above the mid-swing reference, which shifts the single-ended threshold and splits NM_H from NM_L.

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
