# Delay fit: scl_xor2_r A->Z at tt_1p20V_25C

Written by `ebcml fit scl_xor2_r --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %. Between swings: unseen points at the swings halfway between the fitted ones (two Iss in that swing's region M, one in H, loads 10 and 60 fF), where a per-swing form interpolates linearly in Vswing. The calculator (`ebcml predict`) answers from I_LOW to the top of the H grid; its stated bound is its worst over unseen M, H and between swings (0.767 %) plus the spread of that point's error read at the delay decks' steps tau/15 (the fit's), tau/200 (the playback's) and tau/400 (0.046 %; src/defaults.h): 0.81 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40, 120 fF; Iss per swing: 2 in L, 8 in M, 3 in H (195 points, 53 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 651                   |
| 0.6        | 3.2                  | 772                   |
| 0.7        | 4.81                 | 896                   |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                            | coefficients                                                                                                                                                                            | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | between swings (n, worst) | meets 5 % |
| ------------------------------- | --------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | ------------------------- | --------- |
| eq7.2                           | a = 51.81 ps*V, b = 0.03599 fF*mA/V, c = 1.481 fF                                                                                                                                       | 60, 28.14        | 45, 26.82, 4.86             | 45, 19.7     | 45, 38.0     | 12, 19.41                 | no        |
| eq7.2-per-swing                 | 0.5 V: a = 69.92 ps*V, b = 0.03813 fF*mA/V, c = 1.524 fF; 0.6 V: a = 52.49 ps*V, b = 0.02633 fF*mA/V, c = 2.169 fF; 0.7 V: a = 41.24 ps*V, b = 0.02402 fF*mA/V, c = 1.965 fF            | 60, 5.71         | 45, 9.14, 1.77              | 45, 41.2     | 45, 10.2     | 12, 8.82                  | no        |
| eq7.2-wn                        | k = 1.742 fF/um, b = 0.04797 fF*mA/V, c = -0.01684 fF                                                                                                                                   | 60, 0.96         | 45, 0.82, 0.20              | 45, 3.4      | 45, 1.3      | 12, 0.99                  | yes       |
| eq7.2-wn-per-swing (calculator) | 0.5 V: k = 1.738 fF/um, b = 0.0488 fF*mA/V, c = -0.08591 fF; 0.6 V: k = 1.743 fF/um, b = 0.04775 fF*mA/V, c = -0.03045 fF; 0.7 V: k = 1.753 fF/um, b = 0.04819 fF*mA/V, c = -0.02164 fF | 60, 0.62         | 45, 0.66, 0.19              | 45, 5.0      | 45, 0.8      | 12, 0.71                  | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 30.62 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 10.41 uA; Iss_opt_delay (7.10) = 84.74 uA; target 3 tau_min = 91.86 ps -> Iss (7.7) = 42.99 uA, and 43.07 uA as the root of the calculator form (its width sized at each Iss; the plain form's a Iss/Vsw^2 term is what moderate inversion breaks). The target's stated error is the calculator root's.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 84.74    | 61.24               | 63.04        | -2.85     |
| Iss_opt_PDP (7.5)                           | 10.41    | 306.7               | 299.5        | +2.40     |
| Iss for target 3 tau_min (7.7)              | 42.99    | 91.86               | 91.98        | -0.13     |
| Iss for target 3 tau_min, calculator's root | 43.07    | 91.86               | 91.87        | -0.01     |

## Error histograms, regions L and H (%)

eq7.2-wn-per-swing in region L (45 points):
```
[-1, 0) %     1 #
[0, 1) %      8 ########
[1, 2) %     14 ##############
[2, 3) %     14 ##############
[3, 4) %      5 #####
[4, 5) %      2 ##
[5, 6) %      1 #
```
eq7.2-wn-per-swing in region H (45 points):
```
[-1, 0) %    27 ###########################
[0, 1) %     18 ##################
```
eq7.2 in region L (45 points):
```
[-20, -18) %     2 ##
[-18, -16) %     4 ####
[-16, -14) %     3 ###
[-14, -12) %     2 ##
[-12, -10) %     6 ######
[-10, -8) %      2 ##
[-8, -6) %       4 ####
[-6, -4) %       3 ###
[-4, -2) %       8 ########
[-2, 0) %        5 #####
[0, 2) %         3 ###
[2, 4) %         2 ##
[4, 6) %         1 #
```
eq7.2 in region H (45 points):
```
[-24, -22) %     2 ##
[-22, -20) %     7 #######
[-20, -18) %     3 ###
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
[2, 4) %         4 ####
[4, 6) %         5 #####
[6, 8) %         3 ###
[8, 10) %        2 ##
[10, 12) %       0 
[12, 14) %       0 
[14, 16) %       1 #
[16, 18) %       0 
[18, 20) %       0 
[20, 22) %       1 #
[22, 24) %       1 #
[24, 26) %       1 #
[26, 28) %       1 #
[28, 30) %       2 ##
[30, 32) %       1 #
[32, 34) %       3 ###
[34, 36) %       2 ##
[36, 38) %       1 #
[38, 40) %       1 #
```
