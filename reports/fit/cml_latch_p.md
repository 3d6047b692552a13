# Delay fit: cml_latch_p at tt_1p20V_25C

Written by `ebcml fit cml_latch_p --corner tt_1p20V_25C` (146 s wall incl. sizing; cached points are not re-run). Every delay is an ngspice measurement: the 50 % differential crossing for a 1 ps input step, the mean of both output edges; CK -> Q on a clock edge with D steady, D -> Q with CK held high (transparent).

Models (src/fit/cml_delay.h, octc_delay.h): the book's simple and accurate bipolar latch models (§4.9: CK -> Q by eq. 4.18 with 4.24 and eq. 4.22 with 4.25; D -> Q by eq. 4.20 with 4.24 and eq. 4.8 with 4.25), the accurate ones fitted by the functional (4.9) on the training points; the open-circuit time-constant peer of Kakani-Dai-Jaeger (eq. 1a-3c, K of eq. 4), unfitted; the MOS form eq. (7.2) the project used before, fitted by least squares on the same training points. The accurate model is the calculator (bound: unseen worst <= 5 %).

npn13G2 (Nx = 1) from `sg13g2_hbt_mod.lib`, section `hbt_typ` of cornerHBT.lib, at 25 C (VBIC temperature mapping): re = 28.6 ohm, rbx + rbi = 107.3 ohm, rcx + rci = 103.4 ohm; cje = 2.178 fF, pe = 0.9214 V, me = 0.12; cjc = 0.3822 fF, cjep = 0.8892 fF, pc = 0.5623 V, mc = 0.12; cjcp = 1.501 fF, ps = 0.4649 V, ms = 0.23; cbeo = 0.2071 fF, cbco = 0.59 fF; tf = 0.207 ps; is = 9.051e-18 A, nf = 1.018; rth = 1.135e+04 K/W. Peak f_T 346.2 GHz at I_C = 2.587 mA (V_CB = 0, `ebcml npn`).

Grid: Iss 0.259, 0.345, 0.46, 0.613, 0.818, 1.09, 1.45, 1.94, 2.59 mA (10 % ... 100 % of the peak-f_T current, log-spaced; training: the 1st, 3rd, ..., 9th, unseen: the others); Vswing 0.4, 0.5, 0.6 V; CL 0, 20, 50, 100 fF.

## CK->Q (108 points: 60 training, 48 unseen)

| model                           | fitted | training (worst, median %) | unseen (worst, median %) | all points worst % |
| ------------------------------- | ------ | -------------------------- | ------------------------ | ------------------ |
| book (4.22)+(4.25) (calculator) | yes    | 1.54, 0.31                 | 1.22, 0.23               | 1.54               |
| book simple (4.18)+(4.24)       | no     | -                          | 60.78, 20.12             | 66.44              |
| OCTC +-150 mV                   | no     | -                          | 65.35, 33.13             | 68.74              |
| OCTC at the cell's swing        | no     | -                          | 65.37, 33.14             | 68.76              |
| eq7.2                           | yes    | 31.73, 3.43                | 27.71, 3.48              | 31.73              |
| eq7.2-per-swing                 | yes    | 15.90, 4.12                | 11.26, 3.36              | 15.90              |

Coefficients of book (4.22)+(4.25) (eq. 4.9 on the training points): K1 = 2.671, K2 = 1.65, K3 = -1.472, K4 = -0.3292, K5 = -1.211, C6 = 48.12 fF, K_L = 1.022, c_W = 1.154 fF/um.

book (4.22)+(4.25), unseen points (%):
```
[-1, -0.5) %     1 #
[-0.5, 0) %     27 ###########################
[0, 0.5) %      13 #############
[0.5, 1) %       5 #####
[1, 1.5) %       2 ##
```
book simple (4.18)+(4.24), unseen points (%):
```
[-70, -60) %     1 #
[-60, -50) %     2 ##
[-50, -40) %     4 ####
[-40, -30) %     7 #######
[-30, -20) %    10 ##########
[-20, -10) %    15 ###############
[-10, 0) %       9 #########
```
OCTC +-150 mV, unseen points (%):
```
[-70, -60) %     2 ##
[-60, -50) %    11 ###########
[-50, -40) %     3 ###
[-40, -30) %    12 ############
[-30, -20) %    10 ##########
[-20, -10) %    10 ##########
```
OCTC at the cell's swing, unseen points (%):
```
[-70, -60) %     2 ##
[-60, -50) %    11 ###########
[-50, -40) %     3 ###
[-40, -30) %    12 ############
[-30, -20) %    10 ##########
[-20, -10) %    10 ##########
```
eq7.2, unseen points (%):
```
[-14, -12) %     1 #
[-12, -10) %     0 
[-10, -8) %      4 ####
[-8, -6) %       2 ##
[-6, -4) %       6 ######
[-4, -2) %       6 ######
[-2, 0) %        9 #########
[0, 2) %         6 ######
[2, 4) %         6 ######
[4, 6) %         1 #
[6, 8) %         1 #
[8, 10) %        2 ##
[10, 12) %       0 
[12, 14) %       1 #
[14, 16) %       1 #
[16, 18) %       0 
[18, 20) %       1 #
[20, 22) %       0 
[22, 24) %       0 
[24, 26) %       0 
[26, 28) %       1 #
```
eq7.2-per-swing, unseen points (%):
```
[-8, -6) %     4 ####
[-6, -4) %     7 #######
[-4, -2) %    12 ############
[-2, 0) %      9 #########
[0, 2) %       3 ###
[2, 4) %       4 ####
[4, 6) %       3 ###
[6, 8) %       4 ####
[8, 10) %      0 
[10, 12) %     2 ##
```

## D->Q (108 points: 60 training, 48 unseen)

| model                          | fitted | training (worst, median %) | unseen (worst, median %) | all points worst %                                                           |
| ------------------------------ | ------ | -------------------------- | ------------------------ | ---------------------------------------------------------------------------- |
| book (4.8)+(4.25) (calculator) | yes    | 1.88, 0.24                 | 1.89, 0.30               | 1.89                                                                         |
| book simple (4.20)+(4.24)      | no     | -                          | 69.76, 17.40             | 76.17                                                                        |
| OCTC                           | -      | n/a                        | n/a                      | the paper gives CK -> Q only (data inputs held, step on the clock pair, §2)  |
| eq7.2                          | yes    | 37.53, 5.03                | 35.63, 3.88              | 37.53                                                                        |
| eq7.2-per-swing                | yes    | 20.59, 4.51                | 15.65, 3.57              | 20.59                                                                        |

Coefficients of book (4.8)+(4.25) (eq. 4.9 on the training points): K_be = 1.376, K_D = 5.628, K_bci = -2.534, K_bcx = -1.261, K_cs = -0.3339, C6 = 19.95 fF, K_L = 1.009, c_W = 1.076 fF/um.

book (4.8)+(4.25), unseen points (%):
```
[-1.5, -1) %     1 #
[-1, -0.5) %     6 ######
[-0.5, 0) %     25 #########################
[0, 0.5) %      13 #############
[0.5, 1) %       2 ##
[1, 1.5) %       0 
[1.5, 2) %       1 #
```
book simple (4.20)+(4.24), unseen points (%):
```
[-70, -60) %     2 ##
[-60, -50) %     1 #
[-50, -40) %     4 ####
[-40, -30) %     6 ######
[-30, -20) %     8 ########
[-20, -10) %    13 #############
[-10, 0) %      14 ##############
```
eq7.2, unseen points (%):
```
[-16, -14) %     2 ##
[-14, -12) %     1 #
[-12, -10) %     2 ##
[-10, -8) %      2 ##
[-8, -6) %       4 ####
[-6, -4) %       3 ###
[-4, -2) %       6 ######
[-2, 0) %       11 ###########
[0, 2) %         4 ####
[2, 4) %         4 ####
[4, 6) %         2 ##
[6, 8) %         1 #
[8, 10) %        2 ##
[10, 12) %       0 
[12, 14) %       1 #
[14, 16) %       0 
[16, 18) %       1 #
[18, 20) %       0 
[20, 22) %       1 #
[22, 24) %       0 
[24, 26) %       0 
[26, 28) %       0 
[28, 30) %       0 
[30, 32) %       0 
[32, 34) %       0 
[34, 36) %       1 #
```
eq7.2-per-swing, unseen points (%):
```
[-10, -8) %     4 ####
[-8, -6) %      2 ##
[-6, -4) %      6 ######
[-4, -2) %     10 ##########
[-2, 0) %      10 ##########
[0, 2) %        1 #
[2, 4) %        5 #####
[4, 6) %        4 ####
[6, 8) %        1 #
[8, 10) %       3 ###
[10, 12) %      0 
[12, 14) %      1 #
[14, 16) %      1 #
```

## The OCTC peer: readings and K

Eq. (3a) of the paper sums tau_pi, tau_bcil, tau_bc1 and tau_csl, but eq. (1a)-(1d) define no tau_bc1. The only lower-transistor time constant (3a) would otherwise leave out is tau_bcxl of eq. (1b), so tau_bc1 is read as tau_bcxl. C_bc3, C_bc5 of (2b)/(2d) are read as the intrinsic B-C parts (beside C_bcx3, C_bcx5 of (2c)/(2e)), r_mu of (1b)-(1d) as r_pi of the upper transistor (the book's eq. 4.19), and R_c beside r_bu as the resistance driving the data inputs (0: ideal sources). The paper gives no D -> Q form.

K of eq. (4) at Iss = 0.818 mA, Vswing = 0.5 V (each node moves Vswing/2 peak to peak, so the cell's own swing is +-Vswing/4 = +-125 mV about each junction's threshold voltage):

| junction (paper's name)                  | V0 (V) | K at +-150 mV | K at +-Vswing/4 = +-125 mV |
| ---------------------------------------- | ------ | ------------- | -------------------------- |
| B-E, switching (C_pi, C_pi3)             | 0.822  | 1.2808        | 1.2804                     |
| B-E, Q4 off (C_je4)                      | 0.572  | 1.1284        | 1.1268                     |
| B-C lower (C_bcil, C_bcxl)               | -0.125 | 0.9773        | 0.9769                     |
| B-C upper (C_bc3, C_bcx3, C_bc5, C_bcx5) | 0.000  | 1.0016        | 1.0011                     |


K hardly moves with the swing (+-150 mV or the cell's own): the B-C and C-S junctions sit far from their built-in potentials, and the B-E junction is past fc*pe where the kit's linear continuation makes C nearly flat. What the peer leaves out is the latch's own load: the cross-coupled pair's Miller input capacitance C_bcx5,6 (1 + g_m R_C) of the book's eq. (4.24), 8.58 fF at Iss = 0.259 mA, Vswing 0.5 V, i.e. 0.69 R_C C = 5.72 ps of the 16.99 ps measured CK -> Q at CL = 0 ((2d)/(2e) count Q5's B-C once, without the gain).
