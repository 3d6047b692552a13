# Delay fit: scl_mux2_r A->Z at tt_1p20V_25C

Written by `ebcml fit scl_mux2_r --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %. Between swings: unseen points at the swings halfway between the fitted ones (two Iss in that swing's region M, one in H, loads 10 and 60 fF), where a per-swing form interpolates linearly in Vswing. The calculator (`ebcml predict`) answers from I_LOW to the top of the H grid; its stated bound is its worst over unseen M, H and between swings (1.198 %) plus the spread of that point's error read at the delay decks' steps tau/15 (the fit's), tau/200 (the playback's) and tau/400 (0.012 %; src/defaults.h): 1.21 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40, 200 fF; Iss per swing: 2 in L, 8 in M, 3 in H (195 points, 0 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 647                   |
| 0.6        | 3.2                  | 770                   |
| 0.7        | 4.81                 | 894                   |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                  | coefficients                                                                                                                                                                        | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | between swings (n, worst) | meets 5 % |
| --------------------- | ----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | ------------------------- | --------- |
| eq7.2                 | a = 74.17 ps*V, b = 0.03265 fF*mA/V, c = 2.056 fF                                                                                                                                   | 60, 28.40        | 45, 26.23, 4.82             | 45, 25.8     | 45, 40.9     | 12, 21.24                 | no        |
| eq7.2-per-swing       | 0.5 V: a = 99.58 ps*V, b = 0.03322 fF*mA/V, c = 2.465 fF; 0.6 V: a = 75.08 ps*V, b = 0.01691 fF*mA/V, c = 3.187 fF; 0.7 V: a = 58.87 ps*V, b = 0.01339 fF*mA/V, c = 2.886 fF        | 60, 4.97         | 45, 10.39, 2.27             | 45, 60.5     | 45, 12.2     | 12, 10.21                 | no        |
| eq7.2-wn (calculator) | k = 2.508 fF/um, b = 0.04801 fF*mA/V, c = 0.04909 fF                                                                                                                                | 60, 1.12         | 45, 1.20, 0.50              | 45, 3.5      | 45, 1.1      | 12, 0.96                  | yes       |
| eq7.2-wn-per-swing    | 0.5 V: k = 2.504 fF/um, b = 0.04813 fF*mA/V, c = 0.1059 fF; 0.6 V: k = 2.504 fF/um, b = 0.04706 fF*mA/V, c = 0.0819 fF; 0.7 V: k = 2.509 fF/um, b = 0.04751 fF*mA/V, c = 0.06834 fF | 60, 1.20         | 45, 1.24, 0.51              | 45, 3.9      | 45, 1.2      | 12, 1.00                  | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 43.79 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 6.974 uA; Iss_opt_delay (7.10) = 63.99 uA; target 3 tau_min = 131.4 ps -> Iss (7.7) = 32.37 uA, and 31.65 uA as the root of the calculator form (its width sized at each Iss; the plain form's a Iss/Vsw^2 term is what moderate inversion breaks). The target's stated error is the calculator root's.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 63.99    | 87.59               | 90.27        | -2.98     |
| Iss_opt_PDP (7.5)                           | 6.974    | 484.7               | 486.8        | -0.43     |
| Iss for target 3 tau_min (7.7)              | 32.37    | 131.4               | 130.5        | +0.68     |
| Iss for target 3 tau_min, calculator's root | 31.65    | 131.4               | 132.4        | -0.73     |

## Error histograms, regions L and H (%)

eq7.2-wn in region L (45 points):
```
[0, 1) %     4 ####
[1, 2) %    18 ##################
[2, 3) %    13 #############
[3, 4) %    10 ##########
```
eq7.2-wn in region H (45 points):
```
[-2, -1) %     5 #####
[-1, 0) %     12 ############
[0, 1) %      28 ############################
```
eq7.2 in region L (45 points):
```
[-26, -24) %     2 ##
[-24, -22) %     3 ###
[-22, -20) %     1 #
[-20, -18) %     3 ###
[-18, -16) %     2 ##
[-16, -14) %     2 ##
[-14, -12) %     4 ####
[-12, -10) %     2 ##
[-10, -8) %      4 ####
[-8, -6) %       1 #
[-6, -4) %       3 ###
[-4, -2) %       4 ####
[-2, 0) %        5 #####
[0, 2) %         6 ######
[2, 4) %         1 #
[4, 6) %         1 #
[6, 8) %         1 #
```
eq7.2 in region H (45 points):
```
[-24, -22) %     2 ##
[-22, -20) %     5 #####
[-20, -18) %     5 #####
[-18, -16) %     2 ##
[-16, -14) %     1 #
[-14, -12) %     0 
[-12, -10) %     0 
[-10, -8) %      0 
[-8, -6) %       0 
[-6, -4) %       0 
[-4, -2) %       0 
[-2, 0) %        0 
[0, 2) %         1 #
[2, 4) %         3 ###
[4, 6) %         3 ###
[6, 8) %         4 ####
[8, 10) %        3 ###
[10, 12) %       1 #
[12, 14) %       1 #
[14, 16) %       0 
[16, 18) %       0 
[18, 20) %       1 #
[20, 22) %       0 
[22, 24) %       0 
[24, 26) %       2 ##
[26, 28) %       0 
[28, 30) %       1 #
[30, 32) %       2 ##
[32, 34) %       1 #
[34, 36) %       3 ###
[36, 38) %       1 #
[38, 40) %       1 #
[40, 42) %       2 ##
```
