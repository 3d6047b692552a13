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

| cell        | corner        | mode         | Iss (mA) | V_SWING (mV) |   A_V | A_V eq. 2.10 | V_IL (mV) | V_IH (mV) | NM_H (mV) | NM_L (mV) | NM meas (mV) | NM formula (mV) | formula  | error % | A_V with R | error % | NM with R (mV) | error % |
| ----------- | ------------- | ------------ | -------: | -----------: | ----: | -----------: | --------: | --------: | --------: | --------: | -----------: | --------------: | -------- | ------: | ---------: | ------: | -------------: | ------: |
| cml_latch_r | tt_1p20V_25C  | single-ended |   0.9997 |        237.7 | 1.501 |        2.313 |     -62.9 |      62.6 |      21.0 |      20.1 |         20.1 |            67.9 | eq. 2.24 |   -70.3 |      1.479 |    -1.5 |           19.8 |    -1.9 |
| cml_latch_r | tt_1p20V_25C  | differential |   0.9997 |        500.8 | 3.002 |        4.873 |     -97.5 |      97.5 |     120.9 |     120.9 |        120.9 |           176.9 | eq. 2.14 |   -31.6 |      2.946 |    -1.9 |          119.2 |    -1.4 |
| cml_latch_r | tt_1p20V_m40C | single-ended |   0.9985 |        245.7 | 1.733 |        3.057 |     -63.6 |      63.5 |      31.0 |      30.4 |         30.4 |            76.1 | eq. 2.24 |   -60.0 |      1.697 |    -2.1 |           29.4 |    -3.3 |
| cml_latch_r | tt_1p20V_m40C | differential |   0.9985 |        501.2 | 3.466 |        6.236 |     -88.9 |      88.9 |     137.2 |     137.2 |        137.2 |           187.6 | eq. 2.14 |   -26.9 |      3.385 |    -2.3 |          135.1 |    -1.6 |
| cml_latch_r | tt_1p20V_125C | single-ended |   1.0000 |        219.4 | 1.225 |        1.599 |     -53.5 |      52.6 |       8.6 |       7.0 |          7.0 |            58.9 | eq. 2.24 |   -88.2 |      1.206 |    -1.6 |            7.2 |    +3.4 |
| cml_latch_r | tt_1p20V_125C | differential |   1.0000 |        497.9 | 2.450 |        3.628 |    -108.3 |     108.3 |      96.7 |      96.7 |         96.7 |           162.2 | eq. 2.14 |   -40.4 |      2.399 |    -2.1 |           95.3 |    -1.5 |
| cml_latch_p | tt_1p20V_25C  | single-ended |   1.0000 |        237.4 | 1.454 |        2.310 |     -51.6 |      74.5 |       4.3 |      35.7 |          4.3 |            67.9 | eq. 2.24 |   -93.6 |      1.478 |    +1.6 |           19.7 |  +355.9 |
| cml_latch_p | tt_1p20V_25C  | differential |   1.0000 |        502.4 | 2.908 |        4.889 |     -99.5 |      99.5 |     119.7 |     119.7 |        119.7 |           177.6 | eq. 2.14 |   -32.6 |      2.955 |    +1.6 |          119.9 |    +0.2 |
| cml_latch_p | tt_1p20V_m40C | single-ended |   0.9985 |        243.7 | 1.660 |        3.032 |     -54.2 |      72.8 |      17.3 |      41.5 |         17.3 |            75.3 | eq. 2.24 |   -77.1 |      1.683 |    +1.4 |           28.6 |   +66.0 |
| cml_latch_p | tt_1p20V_m40C | differential |   0.9985 |        497.9 | 3.320 |        6.195 |     -90.3 |      90.3 |     134.1 |     134.1 |        134.1 |           186.1 | eq. 2.14 |   -28.0 |      3.363 |    +1.3 |          133.6 |    -0.4 |
| cml_latch_p | tt_1p20V_125C | single-ended |   1.0000 |        218.7 | 1.193 |        1.593 |     -38.6 |      67.0 |     -13.6 |      28.2 |        -13.6 |            58.7 | eq. 2.24 |  -123.1 |      1.202 |    +0.7 |            7.0 |  -151.5 |
| cml_latch_p | tt_1p20V_125C | differential |   1.0000 |        500.0 | 2.386 |        3.643 |    -110.4 |     110.4 |      95.5 |      95.5 |         95.5 |           163.1 | eq. 2.14 |   -41.5 |      2.409 |    +0.9 |           96.1 |    +0.6 |

Each cell sized by `ebcml size` at its family's nominal point (cells.yaml) at that corner, then one DC sweep of its probe input (the latch's D with CK = 1, the buffer's A), other inputs held. Differential: v_i = v(P)-v(N), v_o = falling output minus the other; single-ended: v_i = v(D_P)-V_REF with D_N at V_REF, v_o = v(Q_N)-V_REF, V_REF = the mid-swing of the cell's own output levels. V_OH, V_OL at the input's logic levels (v_i = ±V_SWING/2 differential, ±V_SWING/4 single-ended); NM_H = V_OHmin-V_IHmin, NM_L = V_ILmax-V_OLmax at the slope -1 points; V_T = kT/q at the corner; eq. 2.47 at the measured differential swing and gain. A_V = measured |slope| at v_i = 0; A_V eq. 2.10 = V_SWING/(4 V_T), the ideal switch: the npn13G2's emitter resistance lowers the real gain, and with it the NM below eq. 2.14. error % = (NM meas - NM formula)/NM formula. "with R" (bipolar rows): the pair's transfer with the kit card's r_e + r_b/(beta+1), the high-injection knee ikf and self-heating (rth, dV_BE/dT) at the measured swing and Iss (src/nm/bipolar_dc.h); its errors are (model - measured)/measured. The curve is odd, so it predicts NM_H = NM_L; a load whose resistance moves with its voltage (the triode PMOS of cml_latch_p) shifts the single-ended threshold off the output mid-swing reference and splits NM_H from NM_L, which it does not model.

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
[-30, -20) %       2 ##
```
