# Delay fit: scl_xor2_p A->Z at tt_1p20V_25C

Written by `ebcml fit scl_xor2_p --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %. Between swings: unseen points at the swings halfway between the fitted ones (two Iss in that swing's region M, one in H, loads 10 and 60 fF), where a per-swing form interpolates linearly in Vswing. The calculator (`ebcml predict`) answers from I_LOW to the top of the H grid; its stated bound is its worst over unseen M, H and between swings (7.083 %) plus the spread of that point's error read at the delay decks' steps tau/15 (the fit's), tau/200 (the playback's) and tau/400 (0.046 %; src/defaults.h): 7.13 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40, 120 fF; Iss per swing: 2 in L, 8 in M, 3 in H (195 points, 60 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 26.5                  |
| 0.6        | 3.2                  | 29.8                  |
| 0.7        | 4.81                 | 32.5                  |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                            | coefficients                                                                                                                                                                           | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | between swings (n, worst) | meets 5 % |
| ------------------------------- | -------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | ------------------------- | --------- |
| eq7.2                           | a = 98.92 ps*V, b = 0.008859 fF*mA/V, c = -0.7644 fF                                                                                                                                   | 60, 13.29        | 45, 12.56, 1.09             | 45, 104.4    | 45, 72.6     | 12, 33.00                 | no        |
| eq7.2-per-swing                 | 0.5 V: a = 96.95 ps*V, b = 0.00507 fF*mA/V, c = -0.04038 fF; 0.6 V: a = 84.19 ps*V, b = 0.004005 fF*mA/V, c = 0.04051 fF; 0.7 V: a = 81.37 ps*V, b = 0.002489 fF*mA/V, c = 0.03219 fF  | 60, 1.67         | 45, 4.33, 0.56              | 45, 51.7     | 45, 42.5     | 12, 16.54                 | yes       |
| eq7.2-wn                        | k = 1.725 fF/um, b = 0.004154 fF*mA/V, c = 0.03311 fF                                                                                                                                  | 60, 1.67         | 45, 1.71, 0.45              | 45, 18.5     | 45, 7.2      | 12, 3.28                  | yes       |
| eq7.2-wn-per-swing (calculator) | 0.5 V: k = 1.686 fF/um, b = 0.003672 fF*mA/V, c = 0.1581 fF; 0.6 V: k = 1.704 fF/um, b = 0.003577 fF*mA/V, c = 0.1148 fF; 0.7 V: k = 1.727 fF/um, b = 0.003888 fF*mA/V, c = 0.04281 fF | 60, 1.66         | 45, 1.71, 0.41              | 45, 12.2     | 45, 7.1      | 12, 3.55                  | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 49.11 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 3.206 uA; Iss_opt_delay (7.10) = 43.17 uA; target 3 tau_min = 147.3 ps -> Iss (7.7) = 21.7 uA, and 22.03 uA as the root of the calculator form (its width sized at each Iss; the plain form's a Iss/Vsw^2 term is what moderate inversion breaks). The target's stated error is the calculator root's.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 43.17    | 98.22               | 97.71        | +0.53     |
| Iss_opt_PDP (7.5)                           | 3.206    | 756                 | 720.9        | +4.87     |
| Iss for target 3 tau_min (7.7)              | 21.7     | 147.3               | 148.4        | -0.75     |
| Iss for target 3 tau_min, calculator's root | 22.03    | 147.3               | 147.1        | +0.19     |

## Error histograms, regions L and H (%)

eq7.2-wn-per-swing in region L (45 points):
```
[-2, 0) %      8 ########
[0, 2) %      31 ###############################
[2, 4) %       3 ###
[4, 6) %       1 #
[6, 8) %       1 #
[8, 10) %      0 
[10, 12) %     0 
[12, 14) %     1 #
```
eq7.2-wn-per-swing in region H (45 points):
```
[-8, -7) %     1 #
[-7, -6) %     2 ##
[-6, -5) %     7 #######
[-5, -4) %     5 #####
[-4, -3) %     6 ######
[-3, -2) %     7 #######
[-2, -1) %     7 #######
[-1, 0) %      7 #######
[0, 1) %       2 ##
[1, 2) %       1 #
```
eq7.2 in region L (45 points):
```
[0, 10) %       22 ######################
[10, 20) %       8 ########
[20, 30) %       3 ###
[30, 40) %       2 ##
[40, 50) %       1 #
[50, 60) %       0 
[60, 70) %       1 #
[70, 80) %       4 ####
[80, 90) %       1 #
[90, 100) %      0 
[100, 110) %     3 ###
```
eq7.2 in region H (45 points):
```
[0, 10) %     15 ###############
[10, 20) %     9 #########
[20, 30) %     6 ######
[30, 40) %     5 #####
[40, 50) %     4 ####
[50, 60) %     3 ###
[60, 70) %     2 ##
[70, 80) %     1 #
```
