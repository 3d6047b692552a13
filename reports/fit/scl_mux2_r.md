# Delay fit: scl_mux2_r at tt_1p20V_25C

Written by `ebcml fit scl_mux2_r --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40 fF; Iss per swing: 2 in L, 8 in M, 3 in H (156 points, 0 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 647                   |
| 0.6        | 3.2                  | 770                   |
| 0.7        | 4.81                 | 894                   |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                            | coefficients                                                                                                                                                                      | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | meets 5 % |
| ------------------------------- | --------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | --------- |
| eq7.2                           | a = 73.99 ps*V, b = 0.03242 fF*mA/V, c = 2.079 fF                                                                                                                                 | 48, 28.11        | 36, 26.34, 8.28             | 36, 26.3     | 36, 40.5     | no        |
| eq7.2-per-swing                 | 0.5 V: a = 99.53 ps*V, b = 0.03324 fF*mA/V, c = 2.464 fF; 0.6 V: a = 75.07 ps*V, b = 0.01694 fF*mA/V, c = 3.185 fF; 0.7 V: a = 58.87 ps*V, b = 0.0134 fF*mA/V, c = 2.886 fF       | 48, 4.98         | 36, 10.39, 2.43             | 36, 60.5     | 36, 12.2     | no        |
| eq7.2-wn                        | k = 2.505 fF/um, b = 0.04789 fF*mA/V, c = 0.06155 fF                                                                                                                              | 48, 1.09         | 36, 1.13, 0.54              | 36, 3.3      | 36, 0.7      | yes       |
| eq7.2-wn-per-swing (calculator) | 0.5 V: k = 2.5 fF/um, b = 0.04797 fF*mA/V, c = 0.1275 fF; 0.6 V: k = 2.502 fF/um, b = 0.04691 fF*mA/V, c = 0.09691 fF; 0.7 V: k = 2.508 fF/um, b = 0.04739 fF*mA/V, c = 0.0778 fF | 48, 1.09         | 36, 1.10, 0.49              | 36, 3.6      | 36, 0.7      | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 43.79 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 6.982 uA; Iss_opt_delay (7.10) = 63.99 uA; target 3 tau_min = 131.4 ps -> Iss (7.7) = 32.37 uA.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 63.99    | 87.58               | 90.27        | -2.98     |
| Iss_opt_PDP (7.5)                           | 6.982    | 484.1               | 486.2        | -0.41     |
| Iss for target 3 tau_min (7.7)              | 32.37    | 131.4               | 130.5        | +0.67     |

## Error histograms, regions L and H (%)

eq7.2-wn-per-swing in region L (36 points):
```
[0, 1) %     1 #
[1, 2) %    24 ########################
[2, 3) %     9 #########
[3, 4) %     2 ##
```
eq7.2-wn-per-swing in region H (36 points):
```
[-1, 0) %    20 ####################
[0, 1) %     16 ################
```
eq7.2 in region L (36 points):
```
[-28, -26) %     1 #
[-26, -24) %     1 #
[-24, -22) %     3 ###
[-22, -20) %     2 ##
[-20, -18) %     3 ###
[-18, -16) %     1 #
[-16, -14) %     5 #####
[-14, -12) %     1 #
[-12, -10) %     2 ##
[-10, -8) %      4 ####
[-8, -6) %       1 #
[-6, -4) %       2 ##
[-4, -2) %       2 ##
[-2, 0) %        2 ##
[0, 2) %         3 ###
[2, 4) %         1 #
[4, 6) %         1 #
[6, 8) %         1 #
```
eq7.2 in region H (36 points):
```
[-24, -22) %     2 ##
[-22, -20) %     6 ######
[-20, -18) %     4 ####
[-18, -16) %     0 
[-16, -14) %     0 
[-14, -12) %     0 
[-12, -10) %     0 
[-10, -8) %      0 
[-8, -6) %       0 
[-6, -4) %       0 
[-4, -2) %       0 
[-2, 0) %        0 
[0, 2) %         0 
[2, 4) %         4 ####
[4, 6) %         1 #
[6, 8) %         3 ###
[8, 10) %        4 ####
[10, 12) %       0 
[12, 14) %       0 
[14, 16) %       0 
[16, 18) %       0 
[18, 20) %       0 
[20, 22) %       0 
[22, 24) %       0 
[24, 26) %       1 #
[26, 28) %       0 
[28, 30) %       1 #
[30, 32) %       2 ##
[32, 34) %       2 ##
[34, 36) %       2 ##
[36, 38) %       1 #
[38, 40) %       2 ##
[40, 42) %       1 #
```
