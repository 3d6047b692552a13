# Delay fit: scl_dff_r at tt_1p20V_25C

Written by `ebcml fit scl_dff_r --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges (CK -> Q). Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40 fF; Iss per swing: 2 in L, 8 in M, 3 in H (156 points, 0 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 643                   |
| 0.6        | 3.2                  | 767                   |
| 0.7        | 7.42                 | 892                   |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                            | coefficients                                                                                                                                                                         | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | meets 5 % |
| ------------------------------- | ------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------ | ---------------- | --------------------------- | ------------ | ------------ | --------- |
| eq7.2                           | a = 234.8 ps*V, b = 0.03531 fF*mA/V, c = 3.432 fF                                                                                                                                    | 48, 27.79        | 36, 27.93, 9.83             | 36, 87.6     | 36, 39.8     | no        |
| eq7.2-per-swing                 | 0.5 V: a = 307.6 ps*V, b = 0.008046 fF*mA/V, c = 6.499 fF; 0.6 V: a = 234.8 ps*V, b = -0.03663 fF*mA/V, c = 8.755 fF; 0.7 V: a = 183.9 ps*V, b = -0.1095 fF*mA/V, c = 9.748 fF       | 48, 5.10         | 36, 9.79, 2.77              | 36, 264.6    | 36, 11.4     | no        |
| eq7.2-wn                        | k = 7.901 fF/um, b = 0.05023 fF*mA/V, c = -0.2824 fF                                                                                                                                 | 48, 1.00         | 36, 0.85, 0.26              | 36, 7.4      | 36, 1.5      | yes       |
| eq7.2-wn-per-swing (calculator) | 0.5 V: k = 7.911 fF/um, b = 0.05011 fF*mA/V, c = -0.3145 fF; 0.6 V: k = 7.899 fF/um, b = 0.05359 fF*mA/V, c = -0.5672 fF; 0.7 V: k = 7.958 fF/um, b = 0.06295 fF*mA/V, c = -0.828 fF | 48, 0.49         | 36, 1.11, 0.21              | 36, 28.7     | 36, 0.9      | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 137 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = n/a uA; Iss_opt_delay (7.10) = 27.53 uA; target 3 tau_min = 411 ps -> Iss (7.7) = 13.09 uA.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 27.53    | 274                 | 266          | +3.01     |
| Iss for target 3 tau_min (7.7)              | 13.09    | 411                 | 388.9        | +5.68     |

## Error histograms, regions L and H (%)

eq7.2-wn-per-swing in region L (36 points):
```
[0, 2) %       2 ##
[2, 4) %       7 #######
[4, 6) %       8 ########
[6, 8) %       6 ######
[8, 10) %      5 #####
[10, 12) %     2 ##
[12, 14) %     1 #
[14, 16) %     1 #
[16, 18) %     1 #
[18, 20) %     0 
[20, 22) %     1 #
[22, 24) %     1 #
[24, 26) %     0 
[26, 28) %     0 
[28, 30) %     1 #
```
eq7.2-wn-per-swing in region H (36 points):
```
[-1, 0) %    36 ####################################
```
eq7.2 in region L (36 points):
```
[-20, -10) %     7 #######
[-10, 0) %      13 #############
[0, 10) %        7 #######
[10, 20) %       5 #####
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
