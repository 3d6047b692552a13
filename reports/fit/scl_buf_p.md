# Delay fit: scl_buf_p A->Z at tt_1p20V_25C

Written by `ebcml fit scl_buf_p --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %. Between swings: unseen points at the swings halfway between the fitted ones (two Iss in that swing's region M, one in H, loads 10 and 60 fF), where a per-swing form interpolates linearly in Vswing. The calculator (`ebcml predict`) answers from I_LOW to the top of the H grid; its stated bound is its worst over unseen M, H and between swings (4.679 %) plus the spread of that point's error read at the delay decks' steps tau/15 (the fit's), tau/200 (the playback's) and tau/400 (0.023 %; src/defaults.h): 4.70 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40, 120 fF; Iss per swing: 2 in L, 8 in M, 3 in H (195 points, 25 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 26.5                  |
| 0.6        | 3.2                  | 29.8                  |
| 0.7        | 7.42                 | 32.5                  |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                            | coefficients                                                                                                                                                                           | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | between swings (n, worst) | meets 5 % |
| ------------------------------- | -------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | ------------------------- | --------- |
| eq7.2                           | a = 95.28 ps*V, b = 0.007396 fF*mA/V, c = -0.4924 fF                                                                                                                                   | 60, 10.49        | 45, 7.82, 1.12              | 45, 166.5    | 45, 61.9     | 12, 23.92                 | no        |
| eq7.2-per-swing                 | 0.5 V: a = 89.86 ps*V, b = 0.00376 fF*mA/V, c = 0.23 fF; 0.6 V: a = 86.65 ps*V, b = 0.003901 fF*mA/V, c = 0.01029 fF; 0.7 V: a = 84.12 ps*V, b = 0.000339 fF*mA/V, c = 0.1569 fF       | 60, 2.55         | 45, 3.91, 1.06              | 45, 140.9    | 45, 43.4     | 12, 14.43                 | yes       |
| eq7.2-wn                        | k = 1.595 fF/um, b = 0.004262 fF*mA/V, c = 0.01971 fF                                                                                                                                  | 60, 2.22         | 45, 1.97, 0.86              | 45, 17.3     | 45, 5.4      | 12, 3.77                  | yes       |
| eq7.2-wn-per-swing (calculator) | 0.5 V: k = 1.566 fF/um, b = 0.003841 fF*mA/V, c = 0.1216 fF; 0.6 V: k = 1.597 fF/um, b = 0.004227 fF*mA/V, c = 0.0149 fF; 0.7 V: k = 1.61 fF/um, b = 0.004161 fF*mA/V, c = 0.005707 fF | 60, 1.97         | 45, 1.97, 0.90              | 45, 15.6     | 45, 4.7      | 12, 3.42                  | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 50.55 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 3.118 uA; Iss_opt_delay (7.10) = 41.82 uA; target 3 tau_min = 151.6 ps -> Iss (7.7) = 21.02 uA, and 20.73 uA as the root of the calculator form (its width sized at each Iss; the plain form's a Iss/Vsw^2 term is what moderate inversion breaks). The target's stated error is the calculator root's.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 41.82    | 101.1               | 100.8        | +0.32     |
| Iss_opt_PDP (7.5)                           | 3.118    | 775.3               | 732.2        | +5.88     |
| Iss for target 3 tau_min (7.7)              | 21.02    | 151.6               | 151.9        | -0.16     |
| Iss for target 3 tau_min, calculator's root | 20.73    | 151.6               | 153.6        | -1.29     |

## Error histograms, regions L and H (%)

eq7.2-wn-per-swing in region L (45 points):
```
[-2, 0) %      1 #
[0, 2) %      22 ######################
[2, 4) %      15 ###############
[4, 6) %       2 ##
[6, 8) %       2 ##
[8, 10) %      0 
[10, 12) %     1 #
[12, 14) %     0 
[14, 16) %     2 ##
```
eq7.2-wn-per-swing in region H (45 points):
```
[-5, -4) %     5 #####
[-4, -3) %    14 ##############
[-3, -2) %    13 #############
[-2, -1) %     6 ######
[-1, 0) %      5 #####
[0, 1) %       2 ##
```
eq7.2 in region L (45 points):
```
[0, 10) %       25 #########################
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
eq7.2 in region H (45 points):
```
[-10, 0) %     2 ##
[0, 10) %     16 ################
[10, 20) %     9 #########
[20, 30) %     8 ########
[30, 40) %     3 ###
[40, 50) %     4 ####
[50, 60) %     2 ##
[60, 70) %     1 #
```
