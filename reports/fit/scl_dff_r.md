# Delay fit: scl_dff_r CK->Q at tt_1p20V_25C

Written by `ebcml fit scl_dff_r --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges (CK -> Q). Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %. Between swings: unseen points at the swings halfway between the fitted ones (two Iss in that swing's region M, one in H, loads 10 and 60 fF), where a per-swing form interpolates linearly in Vswing. The calculator (`ebcml predict`) answers from I_LOW to the top of the H grid; its stated bound is its worst over unseen M, H and between swings (1.134 %) plus the spread of that point's error read at the delay decks' steps tau/15 (the fit's), tau/200 (the playback's) and tau/400 (0.063 %; src/defaults.h): 1.20 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40, 120 fF; Iss per swing: 2 in L, 8 in M, 3 in H (195 points, 114 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 643                   |
| 0.6        | 3.2                  | 767                   |
| 0.7        | 7.42                 | 892                   |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                            | coefficients                                                                                                                                                                        | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | between swings (n, worst) | meets 5 % |
| ------------------------------- | ----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | ------------------------- | --------- |
| eq7.2                           | a = 234.4 ps*V, b = 0.03444 fF*mA/V, c = 3.516 fF                                                                                                                                   | 60, 27.60        | 45, 27.94, 8.16             | 45, 87.6     | 45, 39.6     | 12, 22.28                 | no        |
| eq7.2-per-swing                 | 0.5 V: a = 307.1 ps*V, b = 0.007236 fF*mA/V, c = 6.597 fF; 0.6 V: a = 234.3 ps*V, b = -0.03788 fF*mA/V, c = 8.866 fF; 0.7 V: a = 183.5 ps*V, b = -0.1113 fF*mA/V, c = 9.839 fF      | 60, 5.22         | 45, 10.03, 2.25             | 45, 267.7    | 45, 11.2     | 12, 9.81                  | no        |
| eq7.2-wn                        | k = 7.901 fF/um, b = 0.0503 fF*mA/V, c = -0.2906 fF                                                                                                                                 | 60, 1.05         | 45, 0.83, 0.26              | 45, 7.5      | 45, 1.5      | 12, 0.77                  | yes       |
| eq7.2-wn-per-swing (calculator) | 0.5 V: k = 7.912 fF/um, b = 0.05022 fF*mA/V, c = -0.3276 fF; 0.6 V: k = 7.898 fF/um, b = 0.05362 fF*mA/V, c = -0.571 fF; 0.7 V: k = 7.955 fF/um, b = 0.06293 fF*mA/V, c = -0.825 fF | 60, 0.64         | 45, 1.13, 0.24              | 45, 28.6     | 45, 0.9      | 12, 0.54                  | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 136.7 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = n/a uA; Iss_opt_delay (7.10) = 27.73 uA; target 3 tau_min = 410 ps -> Iss (7.7) = 13.17 uA, and 11.97 uA as the root of the calculator form (its width sized at each Iss; the plain form's a Iss/Vsw^2 term is what moderate inversion breaks). The target's stated error is the calculator root's.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 27.73    | 273.3               | 265.2        | +3.05     |
| Iss for target 3 tau_min (7.7)              | 13.17    | 410                 | 387.3        | +5.84     |
| Iss for target 3 tau_min, calculator's root | 11.97    | 410                 | 412.3        | -0.57     |

## Error histograms, regions L and H (%)

eq7.2-wn-per-swing in region L (45 points):
```
[0, 2) %       5 #####
[2, 4) %      11 ###########
[4, 6) %      10 ##########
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
eq7.2-wn-per-swing in region H (45 points):
```
[-1, 0) %    45 #############################################
```
eq7.2 in region L (45 points):
```
[-20, -10) %     9 #########
[-10, 0) %      15 ###############
[0, 10) %       13 #############
[10, 20) %       4 ####
[20, 30) %       2 ##
[30, 40) %       0 
[40, 50) %       1 #
[50, 60) %       0 
[60, 70) %       0 
[70, 80) %       0 
[80, 90) %       1 #
```
eq7.2 in region H (45 points):
```
[-22, -20) %     4 ####
[-20, -18) %     5 #####
[-18, -16) %     6 ######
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
[4, 6) %         5 #####
[6, 8) %         2 ##
[8, 10) %        3 ###
[10, 12) %       5 #####
[12, 14) %       0 
[14, 16) %       0 
[16, 18) %       0 
[18, 20) %       0 
[20, 22) %       0 
[22, 24) %       0 
[24, 26) %       0 
[26, 28) %       1 #
[28, 30) %       1 #
[30, 32) %       2 ##
[32, 34) %       2 ##
[34, 36) %       3 ###
[36, 38) %       2 ##
[38, 40) %       4 ####
```
