# Delay fit: scl_buf_r at tt_1p20V_25C

Written by `ebcml fit scl_buf_r --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40 fF; Iss per swing: 2 in L, 8 in M, 3 in H (156 points, 0 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 643                   |
| 0.6        | 3.2                  | 767                   |
| 0.7        | 7.42                 | 892                   |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                            | coefficients                                                                                                                                                                     | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | meets 5 % |
| ------------------------------- | -------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | --------- |
| eq7.2                           | a = 49.15 ps*V, b = 0.03731 fF*mA/V, c = 1.459 fF                                                                                                                                | 48, 27.79        | 36, 24.30, 6.00             | 36, 26.3     | 36, 40.1     | no        |
| eq7.2-per-swing                 | 0.5 V: a = 65.03 ps*V, b = 0.03794 fF*mA/V, c = 1.626 fF; 0.6 V: a = 49.82 ps*V, b = 0.02724 fF*mA/V, c = 2.118 fF; 0.7 V: a = 39.09 ps*V, b = 0.008545 fF*mA/V, c = 2.496 fF    | 48, 5.20         | 36, 8.81, 2.29              | 36, 66.8     | 36, 12.4     | no        |
| eq7.2-wn                        | k = 1.542 fF/um, b = 0.04715 fF*mA/V, c = 0.1265 fF                                                                                                                              | 48, 2.56         | 36, 2.31, 1.19              | 36, 3.7      | 36, 1.5      | yes       |
| eq7.2-wn-per-swing (calculator) | 0.5 V: k = 1.54 fF/um, b = 0.04682 fF*mA/V, c = 0.2103 fF; 0.6 V: k = 1.541 fF/um, b = 0.0463 fF*mA/V, c = 0.1541 fF; 0.7 V: k = 1.541 fF/um, b = 0.04754 fF*mA/V, c = 0.1055 fF | 48, 2.49         | 36, 2.30, 1.16              | 36, 4.0      | 36, 1.5      | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 29.06 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 10.87 uA; Iss_opt_delay (7.10) = 88.9 uA; target 3 tau_min = 87.18 ps -> Iss (7.7) = 45.09 uA.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 88.9     | 58.12               | 61           | -4.72     |
| Iss_opt_PDP (7.5)                           | 10.87    | 292.3               | 288.4        | +1.34     |
| Iss for target 3 tau_min (7.7)              | 45.09    | 87.18               | 89.03        | -2.07     |

## Error histograms, regions L and H (%)

eq7.2-wn-per-swing in region L (36 points):
```
[0, 1) %     7 #######
[1, 2) %    20 ####################
[2, 3) %     6 ######
[3, 4) %     2 ##
[4, 5) %     1 #
```
eq7.2-wn-per-swing in region H (36 points):
```
[-2, -1) %     2 ##
[-1, 0) %      8 ########
[0, 1) %      18 ##################
[1, 2) %       8 ########
```
eq7.2 in region L (36 points):
```
[-18, -16) %     1 #
[-16, -14) %     2 ##
[-14, -12) %     3 ###
[-12, -10) %     4 ####
[-10, -8) %      4 ####
[-8, -6) %       2 ##
[-6, -4) %       4 ####
[-4, -2) %       3 ###
[-2, 0) %        3 ###
[0, 2) %         6 ######
[2, 4) %         0 
[4, 6) %         1 #
[6, 8) %         1 #
[8, 10) %        0 
[10, 12) %       0 
[12, 14) %       1 #
[14, 16) %       0 
[16, 18) %       0 
[18, 20) %       0 
[20, 22) %       0 
[22, 24) %       0 
[24, 26) %       0 
[26, 28) %       1 #
```
eq7.2 in region H (36 points):
```
[-22, -20) %     3 ###
[-20, -18) %     7 #######
[-18, -16) %     2 ##
[-16, -14) %     0 
[-14, -12) %     0 
[-12, -10) %     0 
[-10, -8) %      0 
[-8, -6) %       0 
[-6, -4) %       0 
[-4, -2) %       0 
[-2, 0) %        0 
[0, 2) %         1 #
[2, 4) %         1 #
[4, 6) %         3 ###
[6, 8) %         2 ##
[8, 10) %        3 ###
[10, 12) %       2 ##
[12, 14) %       0 
[14, 16) %       0 
[16, 18) %       0 
[18, 20) %       0 
[20, 22) %       1 #
[22, 24) %       0 
[24, 26) %       0 
[26, 28) %       2 ##
[28, 30) %       0 
[30, 32) %       2 ##
[32, 34) %       2 ##
[34, 36) %       1 #
[36, 38) %       2 ##
[38, 40) %       1 #
[40, 42) %       1 #
```
