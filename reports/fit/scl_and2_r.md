# Delay fit: scl_and2_r at tt_1p20V_25C

Written by `ebcml fit scl_and2_r --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40 fF; Iss per swing: 2 in L, 8 in M, 3 in H (156 points, 0 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 649                   |
| 0.6        | 3.2                  | 771                   |
| 0.7        | 4.81                 | 895                   |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                            | coefficients                                                                                                                                                                      | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | meets 5 % |
| ------------------------------- | --------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | --------- |
| eq7.2                           | a = 56.83 ps*V, b = 0.03384 fF*mA/V, c = 1.849 fF                                                                                                                                 | 48, 29.17        | 36, 25.66, 7.43             | 36, 23.6     | 36, 40.7     | no        |
| eq7.2-per-swing                 | 0.5 V: a = 76.45 ps*V, b = 0.03413 fF*mA/V, c = 2.171 fF; 0.6 V: a = 57.73 ps*V, b = 0.02298 fF*mA/V, c = 2.619 fF; 0.7 V: a = 45.4 ps*V, b = 0.0208 fF*mA/V, c = 2.332 fF        | 48, 5.64         | 36, 9.75, 2.74              | 36, 46.8     | 36, 12.7     | no        |
| eq7.2-wn                        | k = 1.928 fF/um, b = 0.04735 fF*mA/V, c = 0.1723 fF                                                                                                                               | 48, 2.89         | 36, 2.65, 1.47              | 36, 3.5      | 36, 2.0      | yes       |
| eq7.2-wn-per-swing (calculator) | 0.5 V: k = 1.919 fF/um, b = 0.04678 fF*mA/V, c = 0.3034 fF; 0.6 V: k = 1.925 fF/um, b = 0.04662 fF*mA/V, c = 0.2001 fF; 0.7 V: k = 1.936 fF/um, b = 0.04748 fF*mA/V, c = 0.136 fF | 48, 2.96         | 36, 2.55, 1.33              | 36, 3.3      | 36, 1.8      | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 33.68 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 9.273 uA; Iss_opt_delay (7.10) = 79.76 uA; target 3 tau_min = 101 ps -> Iss (7.7) = 40.41 uA.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 79.76    | 67.36               | 70.81        | -4.88     |
| Iss_opt_PDP (7.5)                           | 9.273    | 353.1               | 347.4        | +1.64     |
| Iss for target 3 tau_min (7.7)              | 40.41    | 101                 | 102.9        | -1.83     |

## Error histograms, regions L and H (%)

eq7.2-wn-per-swing in region L (36 points):
```
[0, 1) %    15 ###############
[1, 2) %    14 ##############
[2, 3) %     6 ######
[3, 4) %     1 #
```
eq7.2-wn-per-swing in region H (36 points):
```
[-2, -1) %     3 ###
[-1, 0) %      8 ########
[0, 1) %      19 ###################
[1, 2) %       6 ######
```
eq7.2 in region L (36 points):
```
[-24, -22) %     2 ##
[-22, -20) %     3 ###
[-20, -18) %     1 #
[-18, -16) %     4 ####
[-16, -14) %     1 #
[-14, -12) %     6 ######
[-12, -10) %     0 
[-10, -8) %      4 ####
[-8, -6) %       2 ##
[-6, -4) %       3 ###
[-4, -2) %       3 ###
[-2, 0) %        3 ###
[0, 2) %         1 #
[2, 4) %         2 ##
[4, 6) %         1 #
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
[0, 2) %         1 #
[2, 4) %         1 #
[4, 6) %         3 ###
[6, 8) %         3 ###
[8, 10) %        2 ##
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
[30, 32) %       1 #
[32, 34) %       3 ###
[34, 36) %       1 #
[36, 38) %       2 ##
[38, 40) %       1 #
[40, 42) %       1 #
```
