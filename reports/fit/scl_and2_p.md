# Delay fit: scl_and2_p A->Z at tt_1p20V_25C

Written by `ebcml fit scl_and2_p --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %. Between swings: unseen points at the swings halfway between the fitted ones (two Iss in that swing's region M, one in H, loads 10 and 60 fF), where a per-swing form interpolates linearly in Vswing. The calculator (`ebcml predict`) answers from I_LOW to the top of the H grid; its stated bound is its worst over unseen M, H and between swings (5.188 %) plus the spread of that point's error read at the delay decks' steps tau/15 (the fit's), tau/200 (the playback's) and tau/400 (0.033 %; src/defaults.h): 5.22 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40, 120 fF; Iss per swing: 2 in L, 8 in M, 3 in H (195 points, 61 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 26.5                  |
| 0.6        | 3.2                  | 29.8                  |
| 0.7        | 4.81                 | 32.5                  |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                            | coefficients                                                                                                                                                                            | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | between swings (n, worst) | meets 5 % |
| ------------------------------- | --------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | ------------------------- | --------- |
| eq7.2                           | a = 111.9 ps*V, b = 0.008994 fF*mA/V, c = -0.8241 fF                                                                                                                                    | 60, 12.63        | 45, 11.38, 1.04             | 45, 106.5    | 45, 73.7     | 12, 33.05                 | no        |
| eq7.2-per-swing                 | 0.5 V: a = 109.6 ps*V, b = 0.004875 fF*mA/V, c = -0.02667 fF; 0.6 V: a = 95.87 ps*V, b = 0.0034 fF*mA/V, c = 0.0668 fF; 0.7 V: a = 93.82 ps*V, b = 0.002869 fF*mA/V, c = -0.03497 fF    | 60, 1.98         | 45, 3.88, 0.84              | 45, 52.1     | 45, 46.1     | 12, 17.32                 | yes       |
| eq7.2-wn                        | k = 1.976 fF/um, b = 0.004417 fF*mA/V, c = 0.01243 fF                                                                                                                                   | 60, 2.65         | 45, 2.25, 0.83              | 45, 23.1     | 45, 5.7      | 12, 3.51                  | yes       |
| eq7.2-wn-per-swing (calculator) | 0.5 V: k = 1.941 fF/um, b = 0.00402 fF*mA/V, c = 0.1152 fF; 0.6 V: k = 1.962 fF/um, b = 0.004039 fF*mA/V, c = 0.0654 fF; 0.7 V: k = 1.99 fF/um, b = 0.004334 fF*mA/V, c = -0.0001973 fF | 60, 1.98         | 45, 2.21, 0.84              | 45, 20.6     | 45, 5.2      | 12, 3.45                  | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 55.93 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 2.768 uA; Iss_opt_delay (7.10) = 38 uA; target 3 tau_min = 167.8 ps -> Iss (7.7) = 19.1 uA, and 19.45 uA as the root of the calculator form (its width sized at each Iss; the plain form's a Iss/Vsw^2 term is what moderate inversion breaks). The target's stated error is the calculator root's.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 38       | 111.9               | 110.3        | +1.39     |
| Iss_opt_PDP (7.5)                           | 2.768    | 875.7               | 840          | +4.26     |
| Iss for target 3 tau_min (7.7)              | 19.1     | 167.8               | 173.1        | -3.08     |
| Iss for target 3 tau_min, calculator's root | 19.45    | 167.8               | 170.7        | -1.72     |

## Error histograms, regions L and H (%)

eq7.2-wn-per-swing in region L (45 points):
```
[-2, 0) %      2 ##
[0, 2) %      25 #########################
[2, 4) %       9 #########
[4, 6) %       3 ###
[6, 8) %       3 ###
[8, 10) %      0 
[10, 12) %     1 #
[12, 14) %     1 #
[14, 16) %     0 
[16, 18) %     0 
[18, 20) %     0 
[20, 22) %     1 #
```
eq7.2-wn-per-swing in region H (45 points):
```
[-6, -5) %     1 #
[-5, -4) %     7 #######
[-4, -3) %     9 #########
[-3, -2) %    17 #################
[-2, -1) %     5 #####
[-1, 0) %      5 #####
[0, 1) %       1 #
```
eq7.2 in region L (45 points):
```
[0, 10) %       22 ######################
[10, 20) %       8 ########
[20, 30) %       3 ###
[30, 40) %       2 ##
[40, 50) %       0 
[50, 60) %       1 #
[60, 70) %       2 ##
[70, 80) %       2 ##
[80, 90) %       2 ##
[90, 100) %      0 
[100, 110) %     3 ###
```
eq7.2 in region H (45 points):
```
[-10, 0) %     3 ###
[0, 10) %     14 ##############
[10, 20) %     8 ########
[20, 30) %     5 #####
[30, 40) %     6 ######
[40, 50) %     3 ###
[50, 60) %     3 ###
[60, 70) %     1 #
[70, 80) %     2 ##
```
