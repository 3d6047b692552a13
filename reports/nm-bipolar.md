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

## Noise margin: DC sweeps in ngspice

| cell         | corner        | mode         | Iss (mA) | V_SWING (mV) |   A_V | A_V eq. 2.10 | V_IL (mV) | V_IH (mV) | NM_H (mV) | NM_L (mV) | NM meas (mV) | NM formula (mV) | formula  | error % | A_V with R | error % | NM with R (mV) | error % |
| ------------ | ------------- | ------------ | -------: | -----------: | ----: | -----------: | --------: | --------: | --------: | --------: | -----------: | --------------: | -------- | ------: | ---------: | ------: | -------------: | ------: |
| cml_latch_r  | tt_1p20V_25C  | single-ended |   0.9997 |        237.7 | 1.501 |        2.313 |     -62.9 |      62.6 |      21.0 |      20.1 |         20.1 |            67.9 | eq. 2.24 |   -70.3 |      1.499 |    -0.2 |           20.1 |    -0.1 |
| cml_latch_r  | tt_1p20V_25C  | differential |   0.9997 |        500.8 | 3.002 |        4.873 |     -97.5 |      97.5 |     120.9 |     120.9 |        120.9 |           176.9 | eq. 2.14 |   -31.6 |      2.997 |    -0.2 |          120.9 |    -0.0 |
| cml_latch_r  | tt_1p20V_m40C | single-ended |   0.9985 |        245.7 | 1.733 |        3.057 |     -63.6 |      63.5 |      31.0 |      30.4 |         30.4 |            76.1 | eq. 2.24 |   -60.0 |      1.723 |    -0.6 |           30.2 |    -0.9 |
| cml_latch_r  | tt_1p20V_m40C | differential |   0.9985 |        501.2 | 3.466 |        6.236 |     -88.9 |      88.9 |     137.2 |     137.2 |        137.2 |           187.6 | eq. 2.14 |   -26.9 |      3.445 |    -0.6 |          136.8 |    -0.3 |
| cml_latch_r  | tt_1p20V_125C | single-ended |   1.0000 |        219.4 | 1.225 |        1.599 |     -53.5 |      52.6 |       8.6 |       7.0 |          7.0 |            58.9 | eq. 2.24 |   -88.2 |      1.218 |    -0.6 |            6.9 |    -1.2 |
| cml_latch_r  | tt_1p20V_125C | differential |   1.0000 |        497.9 | 2.450 |        3.628 |    -108.3 |     108.3 |      96.7 |      96.7 |         96.7 |           162.2 | eq. 2.14 |   -40.4 |      2.436 |    -0.6 |           96.7 |    +0.0 |
| cml_latch_p  | tt_1p20V_25C  | single-ended |   1.0000 |        237.4 | 1.454 |        2.310 |     -51.6 |      74.5 |       4.3 |      35.7 |          4.3 |            67.9 | eq. 2.24 |   -93.6 |      1.452 |    -0.1 |            4.3 |    -0.7 |
| cml_latch_p  | tt_1p20V_25C  | differential |   1.0000 |        502.4 | 2.908 |        4.889 |     -99.5 |      99.5 |     119.7 |     119.7 |        119.7 |           177.6 | eq. 2.14 |   -32.6 |      2.904 |    -0.1 |          119.7 |    +0.1 |
| cml_latch_p  | tt_1p20V_m40C | single-ended |   0.9985 |        243.7 | 1.660 |        3.032 |     -54.2 |      72.8 |      17.3 |      41.5 |         17.3 |            75.3 | eq. 2.24 |   -77.1 |      1.650 |    -0.6 |           16.8 |    -2.7 |
| cml_latch_p  | tt_1p20V_m40C | differential |   0.9985 |        497.9 | 3.320 |        6.195 |     -90.3 |      90.3 |     134.1 |     134.1 |        134.1 |           186.1 | eq. 2.14 |   -28.0 |      3.301 |    -0.6 |          133.8 |    -0.2 |
| cml_latch_p  | tt_1p20V_125C | single-ended |   1.0000 |        218.7 | 1.193 |        1.593 |     -38.6 |      67.0 |     -13.6 |      28.2 |        -13.6 |            58.7 | eq. 2.24 |  -123.1 |      1.187 |    -0.5 |          -13.8 |    +1.3 |
| cml_latch_p  | tt_1p20V_125C | differential |   1.0000 |        500.0 | 2.386 |        3.643 |    -110.4 |     110.4 |      95.5 |      95.5 |         95.5 |           163.1 | eq. 2.14 |   -41.5 |      2.375 |    -0.5 |           95.6 |    +0.2 |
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

Each cell sized by `ebcml size` at its family's nominal point (cells.yaml) at that corner, then one DC sweep of its probe input (the latch's D with CK = 1, the buffer's A), other inputs held. Differential: v_i = v(P)-v(N), v_o = falling output minus the other; single-ended: v_i = v(D_P)-V_REF with D_N at V_REF, v_o = v(Q_N)-V_REF, V_REF = the mid-swing of the cell's own output levels. V_OH, V_OL at the input's logic levels (v_i = ±V_SWING/2 differential, ±V_SWING/4 single-ended); NM_H = V_OHmin-V_IHmin, NM_L = V_ILmax-V_OLmax at the slope -1 points; V_T = kT/q at the corner; eq. 2.47 at the measured differential swing and gain. A_V = measured |slope| at v_i = 0; A_V eq. 2.10 = V_SWING/(4 V_T), the ideal switch: the npn13G2's emitter resistance lowers the real gain, and with it the NM below eq. 2.14. error % = (NM meas - NM formula)/NM formula. "with R" (bipolar rows): the pair's transfer from the kit card, each transistor on its own (src/nm/bipolar_dc.h): VBIC's forward transport with the base charge q_b (the high-injection knee ikf and the Early terms of ver, vef), r_e and r_b, at its own temperature (rth times its own power), for the tail's Iss less the clock and data transistors' base currents and the measured swing; its errors are (model - measured)/measured. With the linear R_C of an rppd load the curve is odd (NM_H = NM_L); the triode PMOS load of cml_latch_p, whose resistance grows with its drop, is taken by its curve measured in ngspice (decks/pmos_load_iv.sp): the output of the balanced pair then sits above the mid-swing reference, which shifts the single-ended threshold and splits NM_H from NM_L.

Error histogram (NM meas vs formula, %):

```
[-130, -120) %     1 #
[-120, -110) %     0 
[-110, -100) %     0 
[-100, -90) %      1 #
[-90, -80) %       1 #
[-80, -70) %       2 ##
[-70, -60) %       1 #
[-60, -50) %       0 
[-50, -40) %       2 ##
[-40, -30) %       2 ##
[-30, -20) %      14 ##############
```
