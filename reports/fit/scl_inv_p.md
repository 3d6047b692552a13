# Delay fit: scl_inv_p at tt_1p20V_25C

Written by `ebcml fit scl_inv_p --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40 fF; Iss per swing: 2 in L, 8 in M, 3 in H (156 points, 0 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 26.5                  |
| 0.6        | 3.2                  | 29.8                  |
| 0.7        | 7.42                 | 32.5                  |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                            | coefficients                                                                                                                                                                           | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | meets 5 % |
| ------------------------------- | -------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | --------- |
| eq7.2                           | a = 95.31 ps*V, b = 0.007397 fF*mA/V, c = -0.4926 fF                                                                                                                                   | 48, 10.47        | 36, 7.79, 0.96              | 36, 166.6    | 36, 61.9     | no        |
| eq7.2-per-swing                 | 0.5 V: a = 89.9 ps*V, b = 0.003767 fF*mA/V, c = 0.2286 fF; 0.6 V: a = 86.68 ps*V, b = 0.003898 fF*mA/V, c = 0.01059 fF; 0.7 V: a = 84.15 ps*V, b = 0.0003389 fF*mA/V, c = 0.1568 fF    | 48, 2.54         | 36, 3.94, 1.01              | 36, 141.0    | 36, 43.5     | yes       |
| eq7.2-wn                        | k = 1.596 fF/um, b = 0.004261 fF*mA/V, c = 0.0198 fF                                                                                                                                   | 48, 2.25         | 36, 1.90, 0.64              | 36, 17.3     | 36, 5.4      | yes       |
| eq7.2-wn-per-swing (calculator) | 0.5 V: k = 1.567 fF/um, b = 0.003848 fF*mA/V, c = 0.1202 fF; 0.6 V: k = 1.597 fF/um, b = 0.004224 fF*mA/V, c = 0.01533 fF; 0.7 V: k = 1.61 fF/um, b = 0.00416 fF*mA/V, c = 0.005796 fF | 48, 1.86         | 36, 1.76, 0.77              | 36, 15.5     | 36, 4.7      | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 50.56 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 3.117 uA; Iss_opt_delay (7.10) = 41.81 uA; target 3 tau_min = 151.7 ps -> Iss (7.7) = 21.02 uA.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 41.81    | 101.1               | 100.8        | +0.33     |
| Iss_opt_PDP (7.5)                           | 3.117    | 775.6               | 732.6        | +5.87     |
| Iss for target 3 tau_min (7.7)              | 21.02    | 151.7               | 151.9        | -0.16     |

## Error histograms, regions L and H (%)

eq7.2-wn-per-swing in region L (36 points):
```
[-2, 0) %      1 #
[0, 2) %      14 ##############
[2, 4) %      14 ##############
[4, 6) %       2 ##
[6, 8) %       2 ##
[8, 10) %      0 
[10, 12) %     1 #
[12, 14) %     0 
[14, 16) %     2 ##
```
eq7.2-wn-per-swing in region H (36 points):
```
[-5, -4) %     4 ####
[-4, -3) %    12 ############
[-3, -2) %    12 ############
[-2, -1) %     4 ####
[-1, 0) %      4 ####
```
eq7.2 in region L (36 points):
```
[0, 10) %       16 ################
[10, 20) %       7 #######
[20, 30) %       2 ##
[30, 40) %       2 ##
[40, 50) %       0 
[50, 60) %       0 
[60, 70) %       5 #####
[70, 80) %       3 ###
[80, 90) %       0 
[90, 100) %      0 
[100, 110) %     0 
[110, 120) %     0 
[120, 130) %     0 
[130, 140) %     0 
[140, 150) %     0 
[150, 160) %     0 
[160, 170) %     1 #
```
eq7.2 in region H (36 points):
```
[-10, 0) %     2 ##
[0, 10) %     10 ##########
[10, 20) %     8 ########
[20, 30) %     6 ######
[30, 40) %     3 ###
[40, 50) %     4 ####
[50, 60) %     2 ##
[60, 70) %     1 #
```
