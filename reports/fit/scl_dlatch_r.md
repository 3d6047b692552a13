# Delay fit: scl_dlatch_r at tt_1p20V_25C

Written by `ebcml fit scl_dlatch_r --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges (CK -> Q). Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40 fF; Iss per swing: 2 in L, 8 in M, 3 in H (156 points, 0 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 643                   |
| 0.6        | 3.2                  | 767                   |
| 0.7        | 7.42                 | 892                   |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                            | coefficients                                                                                                                                                                          | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | meets 5 % |
| ------------------------------- | ------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | --------- |
| eq7.2                           | a = 228.3 ps*V, b = 0.0347 fF*mA/V, c = 3.562 fF                                                                                                                                      | 48, 27.89        | 36, 27.80, 10.00            | 36, 87.0     | 36, 40.0     | no        |
| eq7.2-per-swing                 | 0.5 V: a = 299.1 ps*V, b = 0.00827 fF*mA/V, c = 6.573 fF; 0.6 V: a = 228.5 ps*V, b = -0.03582 fF*mA/V, c = 8.774 fF; 0.7 V: a = 178.8 ps*V, b = -0.1079 fF*mA/V, c = 9.735 fF         | 48, 5.05         | 36, 10.01, 2.87             | 36, 261.5    | 36, 11.6     | no        |
| eq7.2-wn                        | k = 7.692 fF/um, b = 0.04996 fF*mA/V, c = -0.1215 fF                                                                                                                                  | 48, 0.75         | 36, 0.90, 0.24              | 36, 7.1      | 36, 1.3      | yes       |
| eq7.2-wn-per-swing (calculator) | 0.5 V: k = 7.695 fF/um, b = 0.04929 fF*mA/V, c = -0.06612 fF; 0.6 V: k = 7.687 fF/um, b = 0.05217 fF*mA/V, c = -0.3148 fF; 0.7 V: k = 7.74 fF/um, b = 0.06012 fF*mA/V, c = -0.5652 fF | 48, 0.52         | 36, 0.71, 0.23              | 36, 24.1     | 36, 0.7      | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 133.3 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = n/a uA; Iss_opt_delay (7.10) = 28.39 uA; target 3 tau_min = 399.8 ps -> Iss (7.7) = 13.54 uA.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 28.39    | 266.5               | 259.7        | +2.63     |
| Iss for target 3 tau_min (7.7)              | 13.54    | 399.8               | 378.9        | +5.52     |

## Error histograms, regions L and H (%)

eq7.2-wn-per-swing in region L (36 points):
```
[0, 2) %       2 ##
[2, 4) %      10 ##########
[4, 6) %      11 ###########
[6, 8) %       1 #
[8, 10) %      6 ######
[10, 12) %     1 #
[12, 14) %     2 ##
[14, 16) %     0 
[16, 18) %     0 
[18, 20) %     2 ##
[20, 22) %     0 
[22, 24) %     0 
[24, 26) %     1 #
```
eq7.2-wn-per-swing in region H (36 points):
```
[-1, 0) %    36 ####################################
```
eq7.2 in region L (36 points):
```
[-20, -10) %     8 ########
[-10, 0) %      12 ############
[0, 10) %        8 ########
[10, 20) %       4 ####
[20, 30) %       2 ##
[30, 40) %       0 
[40, 50) %       1 #
[50, 60) %       0 
[60, 70) %       0 
[70, 80) %       0 
[80, 90) %       1 #
```
eq7.2 in region H (36 points):
```
[-22, -20) %     3 ###
[-20, -18) %     5 #####
[-18, -16) %     4 ####
[-16, -14) %     0 
[-14, -12) %     0 
[-12, -10) %     0 
[-10, -8) %      0 
[-8, -6) %       0 
[-6, -4) %       0 
[-4, -2) %       0 
[-2, 0) %        0 
[0, 2) %         0 
[2, 4) %         0 
[4, 6) %         4 ####
[6, 8) %         0 
[8, 10) %        4 ####
[10, 12) %       4 ####
[12, 14) %       0 
[14, 16) %       0 
[16, 18) %       0 
[18, 20) %       0 
[20, 22) %       0 
[22, 24) %       0 
[24, 26) %       0 
[26, 28) %       0 
[28, 30) %       0 
[30, 32) %       2 ##
[32, 34) %       2 ##
[34, 36) %       2 ##
[36, 38) %       2 ##
[38, 40) %       4 ####
```
