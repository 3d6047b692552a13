# Delay fit: scl_and2_r A->Z at tt_1p20V_25C

Written by `ebcml fit scl_and2_r --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %. Between swings: unseen points at the swings halfway between the fitted ones (two Iss in that swing's region M, one in H, loads 10 and 60 fF), where a per-swing form interpolates linearly in Vswing. The calculator (`ebcml predict`) answers from I_LOW to the top of the H grid; its stated bound is its worst over unseen M, H and between swings (2.915 %) plus the spread of that point's error read at the delay decks' steps tau/15 (the fit's), tau/200 (the playback's) and tau/400 (0.017 %; src/defaults.h): 2.93 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40, 120 fF; Iss per swing: 2 in L, 8 in M, 3 in H (195 points, 51 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 649                   |
| 0.6        | 3.2                  | 771                   |
| 0.7        | 4.81                 | 895                   |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                  | coefficients                                                                                                                                                                      | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | between swings (n, worst) | meets 5 % |
| --------------------- | --------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | ------------------------- | --------- |
| eq7.2                 | a = 57.12 ps*V, b = 0.03416 fF*mA/V, c = 1.815 fF                                                                                                                                 | 60, 29.78        | 45, 25.33, 5.41             | 45, 23.0     | 45, 41.4     | 12, 21.19                 | no        |
| eq7.2-per-swing       | 0.5 V: a = 76.69 ps*V, b = 0.03424 fF*mA/V, c = 2.154 fF; 0.6 V: a = 57.88 ps*V, b = 0.0231 fF*mA/V, c = 2.606 fF; 0.7 V: a = 45.49 ps*V, b = 0.02092 fF*mA/V, c = 2.322 fF       | 60, 5.52         | 45, 9.69, 2.41              | 45, 46.6     | 45, 12.9     | 12, 10.44                 | no        |
| eq7.2-wn (calculator) | k = 1.935 fF/um, b = 0.0476 fF*mA/V, c = 0.1442 fF                                                                                                                                | 60, 2.75         | 45, 2.91, 1.38              | 45, 3.6      | 45, 2.8      | 12, 2.63                  | yes       |
| eq7.2-wn-per-swing    | 0.5 V: k = 1.928 fF/um, b = 0.0471 fF*mA/V, c = 0.2606 fF; 0.6 V: k = 1.932 fF/um, b = 0.04697 fF*mA/V, c = 0.1645 fF; 0.7 V: k = 1.941 fF/um, b = 0.04778 fF*mA/V, c = 0.1118 fF | 60, 2.80         | 45, 3.01, 1.36              | 45, 3.5      | 45, 2.7      | 12, 2.67                  | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 33.76 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 9.284 uA; Iss_opt_delay (7.10) = 79.49 uA; target 3 tau_min = 101.3 ps -> Iss (7.7) = 40.27 uA, and 40.14 uA as the root of the calculator form (its width sized at each Iss; the plain form's a Iss/Vsw^2 term is what moderate inversion breaks). The target's stated error is the calculator root's.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 79.49    | 67.53               | 70.93        | -4.80     |
| Iss_opt_PDP (7.5)                           | 9.284    | 352.7               | 347          | +1.63     |
| Iss for target 3 tau_min (7.7)              | 40.27    | 101.3               | 103.1        | -1.79     |
| Iss for target 3 tau_min, calculator's root | 40.14    | 101.3               | 103.4        | -2.00     |

## Error histograms, regions L and H (%)

eq7.2-wn in region L (45 points):
```
[0, 1) %     7 #######
[1, 2) %    19 ###################
[2, 3) %    16 ################
[3, 4) %     3 ###
```
eq7.2-wn in region H (45 points):
```
[-3, -2) %     6 ######
[-2, -1) %     5 #####
[-1, 0) %      5 #####
[0, 1) %      12 ############
[1, 2) %      17 #################
```
eq7.2 in region L (45 points):
```
[-24, -22) %     1 #
[-22, -20) %     4 ####
[-20, -18) %     1 #
[-18, -16) %     4 ####
[-16, -14) %     1 #
[-14, -12) %     5 #####
[-12, -10) %     1 #
[-10, -8) %      4 ####
[-8, -6) %       3 ###
[-6, -4) %       4 ####
[-4, -2) %       5 #####
[-2, 0) %        6 ######
[0, 2) %         3 ###
[2, 4) %         2 ##
[4, 6) %         1 #
```
eq7.2 in region H (45 points):
```
[-22, -20) %     6 ######
[-20, -18) %     9 #########
[-18, -16) %     0 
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
[10, 12) %       3 ###
[12, 14) %       1 #
[14, 16) %       0 
[16, 18) %       0 
[18, 20) %       1 #
[20, 22) %       1 #
[22, 24) %       1 #
[24, 26) %       0 
[26, 28) %       1 #
[28, 30) %       1 #
[30, 32) %       1 #
[32, 34) %       2 ##
[34, 36) %       1 #
[36, 38) %       2 ##
[38, 40) %       1 #
[40, 42) %       2 ##
```
