# Delay fit: cml_latch_r at tt_1p20V_25C

Written by `ebcml fit cml_latch_r --corner tt_1p20V_25C` (96 s wall incl. sizing; cached points are not re-run). Every delay is an ngspice measurement: the 50 % differential crossing for a 1 ps input step, the mean of both output edges; CK -> Q on a clock edge with D steady, D -> Q with CK held high (transparent).

Models (src/fit/cml_delay.h, octc_delay.h): the book's simple and accurate bipolar latch models (§4.9: CK -> Q by eq. 4.18 with 4.24 and eq. 4.22 with 4.25; D -> Q by eq. 4.20 with 4.24 and eq. 4.8 with 4.25), the accurate ones fitted by the functional (4.9) on the training points; the open-circuit time-constant peer of Kakani-Dai-Jaeger (eq. 1a-3c, K of eq. 4), unfitted; the MOS form eq. (7.2) the project used before, fitted by least squares on the same training points. The accurate model is the calculator (bound: unseen worst <= 5 %).

npn13G2 (Nx = 1) from `sg13g2_hbt_mod.lib`, section `hbt_typ` of cornerHBT.lib, at 25 C (VBIC temperature mapping): re = 28.6 ohm, rbx + rbi = 107.3 ohm, rcx + rci = 103.4 ohm; cje = 2.178 fF, pe = 0.9214 V, me = 0.12; cjc = 0.3822 fF, cjep = 0.8892 fF, pc = 0.5623 V, mc = 0.12; cjcp = 1.501 fF, ps = 0.4649 V, ms = 0.23; cbeo = 0.2071 fF, cbco = 0.59 fF; tf = 0.207 ps; is = 9.051e-18 A, nf = 1.018; rth = 1.135e+04 K/W. Peak f_T 346.2 GHz at I_C = 2.587 mA (V_CB = 0, `ebcml npn`).

Grid: Iss 0.259, 0.345, 0.46, 0.613, 0.818, 1.09, 1.45, 1.94, 2.59 mA (10 % ... 100 % of the peak-f_T current, log-spaced; training: the 1st, 3rd, ..., 9th, unseen: the others); Vswing 0.4, 0.5, 0.6 V; CL 0, 20, 50, 100 fF.

## CK->Q (108 points: 60 training, 48 unseen)

| model                           | fitted | training (worst, median %) | unseen (worst, median %) | all points worst % |
| ------------------------------- | ------ | -------------------------- | ------------------------ | ------------------ |
| book (4.22)+(4.25) (calculator) | yes    | 7.05, 0.42                 | 3.14, 0.47               | 7.05               |
| book simple (4.18)+(4.24)       | no     | -                          | 24.88, 6.86              | 27.07              |
| OCTC +-150 mV                   | no     | -                          | 50.45, 19.01             | 52.61              |
| OCTC at the cell's swing        | no     | -                          | 50.45, 19.02             | 52.61              |
| eq7.2                           | yes    | 12.56, 0.96                | 7.76, 0.83               | 12.56              |
| eq7.2-per-swing                 | yes    | 2.41, 0.73                 | 2.46, 0.82               | 2.46               |

Coefficients of book (4.22)+(4.25) (eq. 4.9 on the training points): K1 = 1.546, K2 = 3.525, K3 = -1.276, K4 = -0.1941, K5 = -0.991, C6 = 33.62 fF, K_L = 1.022.

book (4.22)+(4.25), unseen points (%):
```
[-3.5, -3) %     1 #
[-3, -2.5) %     1 #
[-2.5, -2) %     1 #
[-2, -1.5) %     1 #
[-1.5, -1) %     1 #
[-1, -0.5) %     5 #####
[-0.5, 0) %      8 ########
[0, 0.5) %      17 #################
[0.5, 1) %      10 ##########
[1, 1.5) %       1 #
[1.5, 2) %       0 
[2, 2.5) %       2 ##
```
book simple (4.18)+(4.24), unseen points (%):
```
[-26, -24) %     1 #
[-24, -22) %     1 #
[-22, -20) %     1 #
[-20, -18) %     3 ###
[-18, -16) %     0 
[-16, -14) %     1 #
[-14, -12) %     5 #####
[-12, -10) %     3 ###
[-10, -8) %      8 ########
[-8, -6) %       7 #######
[-6, -4) %       9 #########
[-4, -2) %       9 #########
```
OCTC +-150 mV, unseen points (%):
```
[-60, -50) %     1 #
[-50, -40) %     5 #####
[-40, -30) %     6 ######
[-30, -20) %    11 ###########
[-20, -10) %    22 ######################
[-10, 0) %       3 ###
```
OCTC at the cell's swing, unseen points (%):
```
[-60, -50) %     1 #
[-50, -40) %     5 #####
[-40, -30) %     6 ######
[-30, -20) %    11 ###########
[-20, -10) %    22 ######################
[-10, 0) %       3 ###
```
eq7.2, unseen points (%):
```
[-7, -6) %     1 #
[-6, -5) %     0 
[-5, -4) %     0 
[-4, -3) %     1 #
[-3, -2) %     2 ##
[-2, -1) %     2 ##
[-1, 0) %     22 ######################
[0, 1) %       6 ######
[1, 2) %       5 #####
[2, 3) %       3 ###
[3, 4) %       1 #
[4, 5) %       1 #
[5, 6) %       3 ###
[6, 7) %       0 
[7, 8) %       1 #
```
eq7.2-per-swing, unseen points (%):
```
[-1.5, -1) %    10 ##########
[-1, -0.5) %    12 ############
[-0.5, 0) %      6 ######
[0, 0.5) %       6 ######
[0.5, 1) %       6 ######
[1, 1.5) %       3 ###
[1.5, 2) %       1 #
[2, 2.5) %       4 ####
```

## D->Q (108 points: 60 training, 48 unseen)

| model                          | fitted | training (worst, median %) | unseen (worst, median %) | all points worst %                                                           |
| ------------------------------ | ------ | -------------------------- | ------------------------ | ---------------------------------------------------------------------------- |
| book (4.8)+(4.25) (calculator) | yes    | 1.93, 0.34                 | 2.16, 0.35               | 2.16                                                                         |
| book simple (4.20)+(4.24)      | no     | -                          | 14.09, 2.39              | 15.61                                                                        |
| OCTC                           | -      | n/a                        | n/a                      | the paper gives CK -> Q only (data inputs held, step on the clock pair, §2)  |
| eq7.2                          | yes    | 6.70, 0.69                 | 7.41, 0.47               | 7.41                                                                         |
| eq7.2-per-swing                | yes    | 3.07, 0.56                 | 2.56, 0.59               | 3.07                                                                         |

Coefficients of book (4.8)+(4.25) (eq. 4.9 on the training points): K_be = -3.237, K_D = 3.606, K_bci = -1.748, K_bcx = 3.031, K_cs = 1.55, C6 = 10.85 fF, K_L = 1.016.

book (4.8)+(4.25), unseen points (%):
```
[-1.5, -1) %     1 #
[-1, -0.5) %    11 ###########
[-0.5, 0) %     14 ##############
[0, 0.5) %      13 #############
[0.5, 1) %       6 ######
[1, 1.5) %       1 #
[1.5, 2) %       1 #
[2, 2.5) %       1 #
```
book simple (4.20)+(4.24), unseen points (%):
```
[-14, -12) %     1 #
[-12, -10) %     0 
[-10, -8) %      1 #
[-8, -6) %       2 ##
[-6, -4) %       6 ######
[-4, -2) %       9 #########
[-2, 0) %       10 ##########
[0, 2) %        11 ###########
[2, 4) %         3 ###
[4, 6) %         2 ##
[6, 8) %         1 #
[8, 10) %        0 
[10, 12) %       0 
[12, 14) %       1 #
[14, 16) %       1 #
```
eq7.2, unseen points (%):
```
[-3, -2) %     2 ##
[-2, -1) %     6 ######
[-1, 0) %     19 ###################
[0, 1) %      15 ###############
[1, 2) %       0 
[2, 3) %       3 ###
[3, 4) %       1 #
[4, 5) %       1 #
[5, 6) %       0 
[6, 7) %       0 
[7, 8) %       1 #
```
eq7.2-per-swing, unseen points (%):
```
[-2, -1.5) %     5 #####
[-1.5, -1) %     5 #####
[-1, -0.5) %     7 #######
[-0.5, 0) %     15 ###############
[0, 0.5) %       7 #######
[0.5, 1) %       0 
[1, 1.5) %       2 ##
[1.5, 2) %       4 ####
[2, 2.5) %       1 #
[2.5, 3) %       2 ##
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


K hardly moves with the swing (+-150 mV or the cell's own): the B-C and C-S junctions sit far from their built-in potentials, and the B-E junction is past fc*pe where the kit's linear continuation makes C nearly flat. What the peer leaves out is the latch's own load: the cross-coupled pair's Miller input capacitance C_bcx5,6 (1 + g_m R_C) of the book's eq. (4.24), 8.58 fF at Iss = 0.259 mA, Vswing 0.5 V, i.e. 0.69 R_C C = 5.72 ps of the 15.54 ps measured CK -> Q at CL = 0 ((2d)/(2e) count Q5's B-C once, without the gain).
