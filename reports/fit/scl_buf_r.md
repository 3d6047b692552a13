# Delay fit: scl_buf_r A->Z at tt_1p20V_25C

Written by `ebcml fit scl_buf_r --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %. Between swings: unseen points at the swings halfway between the fitted ones (two Iss in that swing's region M, one in H, loads 10 and 60 fF), where a per-swing form interpolates linearly in Vswing. The calculator (`ebcml predict`) answers from I_LOW to the top of the H grid; its stated bound is its worst over unseen M, H and between swings (2.433 %) plus the spread of that point's error read at the delay decks' steps tau/15 (the fit's), tau/200 (the playback's) and tau/400 (0.035 %; src/defaults.h): 2.47 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40, 120 fF; Iss per swing: 2 in L, 8 in M, 3 in H (195 points, 0 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 643                   |
| 0.6        | 3.2                  | 767                   |
| 0.7        | 7.42                 | 892                   |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                  | coefficients                                                                                                                                                                        | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | between swings (n, worst) | meets 5 % |
| --------------------- | ----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | ------------------------- | --------- |
| eq7.2                 | a = 49.35 ps*V, b = 0.03756 fF*mA/V, c = 1.433 fF                                                                                                                                   | 60, 28.27        | 45, 24.03, 4.86             | 45, 26.3     | 45, 40.7     | 12, 20.55                 | no        |
| eq7.2-per-swing       | 0.5 V: a = 65.2 ps*V, b = 0.03805 fF*mA/V, c = 1.608 fF; 0.6 V: a = 49.92 ps*V, b = 0.02734 fF*mA/V, c = 2.106 fF; 0.7 V: a = 39.16 ps*V, b = 0.008734 fF*mA/V, c = 2.484 fF        | 60, 5.13         | 45, 8.74, 2.01              | 45, 66.5     | 45, 12.6     | 12, 9.79                  | no        |
| eq7.2-wn (calculator) | k = 1.546 fF/um, b = 0.04733 fF*mA/V, c = 0.1052 fF                                                                                                                                 | 60, 2.50         | 45, 2.41, 1.08              | 45, 3.6      | 45, 2.4      | 12, 2.20                  | yes       |
| eq7.2-wn-per-swing    | 0.5 V: k = 1.546 fF/um, b = 0.04707 fF*mA/V, c = 0.1756 fF; 0.6 V: k = 1.545 fF/um, b = 0.04656 fF*mA/V, c = 0.1265 fF; 0.7 V: k = 1.544 fF/um, b = 0.04794 fF*mA/V, c = 0.08198 fF | 60, 2.48         | 45, 2.38, 1.06              | 45, 4.3      | 45, 2.5      | 12, 2.17                  | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 29.12 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 10.88 uA; Iss_opt_delay (7.10) = 88.64 uA; target 3 tau_min = 87.35 ps -> Iss (7.7) = 44.97 uA, and 45.15 uA as the root of the calculator form (its width sized at each Iss; the plain form's a Iss/Vsw^2 term is what moderate inversion breaks). The target's stated error is the calculator root's.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 88.64    | 58.24               | 61.08        | -4.65     |
| Iss_opt_PDP (7.5)                           | 10.88    | 292                 | 288.2        | +1.31     |
| Iss for target 3 tau_min (7.7)              | 44.97    | 87.35               | 89.18        | -2.05     |
| Iss for target 3 tau_min, calculator's root | 45.15    | 87.35               | 88.95        | -1.80     |

## Error histograms, regions L and H (%)

eq7.2-wn in region L (45 points):
```
[0, 1) %     2 ##
[1, 2) %    19 ###################
[2, 3) %    22 ######################
[3, 4) %     2 ##
```
eq7.2-wn in region H (45 points):
```
[-3, -2) %     3 ###
[-2, -1) %     7 #######
[-1, 0) %      6 ######
[0, 1) %      14 ##############
[1, 2) %      15 ###############
```
eq7.2 in region L (45 points):
```
[-18, -16) %     1 #
[-16, -14) %     2 ##
[-14, -12) %     3 ###
[-12, -10) %     4 ####
[-10, -8) %      3 ###
[-8, -6) %       3 ###
[-6, -4) %       4 ####
[-4, -2) %       5 #####
[-2, 0) %        6 ######
[0, 2) %         9 #########
[2, 4) %         1 #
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
eq7.2 in region H (45 points):
```
[-22, -20) %     2 ##
[-20, -18) %     6 ######
[-18, -16) %     7 #######
[-16, -14) %     0 
[-14, -12) %     0 
[-12, -10) %     0 
[-10, -8) %      0 
[-8, -6) %       0 
[-6, -4) %       0 
[-4, -2) %       0 
[-2, 0) %        1 #
[0, 2) %         1 #
[2, 4) %         2 ##
[4, 6) %         4 ####
[6, 8) %         2 ##
[8, 10) %        2 ##
[10, 12) %       4 ####
[12, 14) %       0 
[14, 16) %       0 
[16, 18) %       1 #
[18, 20) %       0 
[20, 22) %       1 #
[22, 24) %       1 #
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
