# Delay fit: scl_xor2_r at tt_1p20V_25C

Written by `ebcml fit scl_xor2_r --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40 fF; Iss per swing: 2 in L, 8 in M, 3 in H (156 points, 0 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 651                   |
| 0.6        | 3.2                  | 772                   |
| 0.7        | 4.81                 | 896                   |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                            | coefficients                                                                                                                                                                            | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | meets 5 % |
| ------------------------------- | --------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | --------- |
| eq7.2                           | a = 51.72 ps*V, b = 0.03588 fF*mA/V, c = 1.493 fF                                                                                                                                       | 48, 28.23        | 36, 26.93, 7.36             | 36, 19.9     | 36, 37.8     | no        |
| eq7.2-per-swing                 | 0.5 V: a = 69.99 ps*V, b = 0.03827 fF*mA/V, c = 1.507 fF; 0.6 V: a = 52.56 ps*V, b = 0.02649 fF*mA/V, c = 2.156 fF; 0.7 V: a = 41.29 ps*V, b = 0.02413 fF*mA/V, c = 1.958 fF            | 48, 5.65         | 36, 9.09, 2.04              | 36, 41.0     | 36, 10.3     | no        |
| eq7.2-wn                        | k = 1.742 fF/um, b = 0.04797 fF*mA/V, c = -0.01644 fF                                                                                                                                   | 48, 0.96         | 36, 0.82, 0.21              | 36, 3.4      | 36, 1.3      | yes       |
| eq7.2-wn-per-swing (calculator) | 0.5 V: k = 1.738 fF/um, b = 0.0488 fF*mA/V, c = -0.08454 fF; 0.6 V: k = 1.743 fF/um, b = 0.04777 fF*mA/V, c = -0.03122 fF; 0.7 V: k = 1.754 fF/um, b = 0.04821 fF*mA/V, c = -0.02292 fF | 48, 0.44         | 36, 0.62, 0.18              | 36, 5.0      | 36, 0.8      | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 30.66 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 10.43 uA; Iss_opt_delay (7.10) = 84.55 uA; target 3 tau_min = 91.97 ps -> Iss (7.7) = 42.9 uA.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 84.55    | 61.32               | 63.1         | -2.83     |
| Iss_opt_PDP (7.5)                           | 10.43    | 306                 | 298.8        | +2.40     |
| Iss for target 3 tau_min (7.7)              | 42.9     | 91.97               | 92.1         | -0.14     |

## Error histograms, regions L and H (%)

eq7.2-wn-per-swing in region L (36 points):
```
[0, 1) %     6 ######
[1, 2) %     9 #########
[2, 3) %    13 #############
[3, 4) %     5 #####
[4, 5) %     2 ##
[5, 6) %     1 #
```
eq7.2-wn-per-swing in region H (36 points):
```
[-1, 0) %    27 ###########################
[0, 1) %      9 #########
```
eq7.2 in region L (36 points):
```
[-20, -18) %     2 ##
[-18, -16) %     4 ####
[-16, -14) %     4 ####
[-14, -12) %     1 #
[-12, -10) %     6 ######
[-10, -8) %      2 ##
[-8, -6) %       4 ####
[-6, -4) %       2 ##
[-4, -2) %       5 #####
[-2, 0) %        2 ##
[0, 2) %         1 #
[2, 4) %         2 ##
[4, 6) %         1 #
```
eq7.2 in region H (36 points):
```
[-24, -22) %     2 ##
[-22, -20) %     7 #######
[-20, -18) %     3 ###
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
[4, 6) %         4 ####
[6, 8) %         4 ####
[8, 10) %        0 
[10, 12) %       0 
[12, 14) %       0 
[14, 16) %       0 
[16, 18) %       0 
[18, 20) %       0 
[20, 22) %       0 
[22, 24) %       1 #
[24, 26) %       0 
[26, 28) %       1 #
[28, 30) %       2 ##
[30, 32) %       2 ##
[32, 34) %       2 ##
[34, 36) %       2 ##
[36, 38) %       2 ##
```
