# Delay fit: scl_mux2_p A->Z at tt_1p20V_25C

Written by `ebcml fit scl_mux2_p --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %. Between swings: unseen points at the swings halfway between the fitted ones (two Iss in that swing's region M, one in H, loads 10 and 60 fF), where a per-swing form interpolates linearly in Vswing. The calculator (`ebcml predict`) answers from I_LOW to the top of the H grid; its stated bound is its worst over unseen M, H and between swings (3.305 %) plus the spread of that point's error read at the delay decks' steps tau/15 (the fit's), tau/200 (the playback's) and tau/400 (0.031 %; src/defaults.h): 3.34 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40, 200 fF; Iss per swing: 2 in L, 8 in M, 3 in H (195 points, 1 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 26.5                  |
| 0.6        | 3.2                  | 29.8                  |
| 0.7        | 4.81                 | 32.5                  |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                            | coefficients                                                                                                                                                                             | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | between swings (n, worst) | meets 5 % |
| ------------------------------- | ---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | ------------------------- | --------- |
| eq7.2                           | a = 143.1 ps*V, b = 0.01 fF*mA/V, c = -1.011 fF                                                                                                                                          | 60, 13.70        | 45, 11.62, 1.17             | 45, 124.2    | 45, 75.3     | 12, 32.81                 | no        |
| eq7.2-per-swing                 | 0.5 V: a = 138.8 ps*V, b = 0.00436 fF*mA/V, c = 0.07187 fF; 0.6 V: a = 126.9 ps*V, b = 0.003952 fF*mA/V, c = -0.08938 fF; 0.7 V: a = 122.3 ps*V, b = 0.004439 fF*mA/V, c = -0.2235 fF    | 60, 1.62         | 45, 4.57, 0.55              | 45, 72.8     | 45, 50.2     | 12, 18.99                 | yes       |
| eq7.2-wn                        | k = 2.525 fF/um, b = 0.004234 fF*mA/V, c = 0.03171 fF                                                                                                                                    | 60, 1.65         | 45, 1.70, 0.41              | 45, 19.0     | 45, 4.5      | 12, 2.84                  | yes       |
| eq7.2-wn-per-swing (calculator) | 0.5 V: k = 2.497 fF/um, b = 0.003991 fF*mA/V, c = 0.1014 fF; 0.6 V: k = 2.516 fF/um, b = 0.003856 fF*mA/V, c = 0.07954 fF; 0.7 V: k = 2.571 fF/um, b = 0.004859 fF*mA/V, c = -0.06405 fF | 60, 1.65         | 45, 1.70, 0.41              | 45, 30.3     | 45, 3.3      | 12, 2.32                  | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 74.03 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 2.593 uA; Iss_opt_delay (7.10) = 28.35 uA; target 3 tau_min = 222.1 ps -> Iss (7.7) = 14.29 uA, and 14.24 uA as the root of the calculator form (its width sized at each Iss; the plain form's a Iss/Vsw^2 term is what moderate inversion breaks). The target's stated error is the calculator root's.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 28.35    | 148.1               | 148.9        | -0.54     |
| Iss_opt_PDP (7.5)                           | 2.593    | 950.6               | 907.2        | +4.78     |
| Iss for target 3 tau_min (7.7)              | 14.29    | 222.1               | 222.2        | -0.03     |
| Iss for target 3 tau_min, calculator's root | 14.24    | 222.1               | 222.7        | -0.29     |

## Error histograms, regions L and H (%)

eq7.2-wn-per-swing in region L (45 points):
```
[0, 2) %      28 ############################
[2, 4) %       8 ########
[4, 6) %       4 ####
[6, 8) %       2 ##
[8, 10) %      0 
[10, 12) %     1 #
[12, 14) %     0 
[14, 16) %     0 
[16, 18) %     0 
[18, 20) %     1 #
[20, 22) %     0 
[22, 24) %     0 
[24, 26) %     0 
[26, 28) %     0 
[28, 30) %     0 
[30, 32) %     1 #
```
eq7.2-wn-per-swing in region H (45 points):
```
[-4, -3) %     4 ####
[-3, -2) %    17 #################
[-2, -1) %    16 ################
[-1, 0) %      6 ######
[0, 1) %       2 ##
```
eq7.2 in region L (45 points):
```
[0, 10) %       21 #####################
[10, 20) %       8 ########
[20, 30) %       3 ###
[30, 40) %       2 ##
[40, 50) %       1 #
[50, 60) %       1 #
[60, 70) %       0 
[70, 80) %       2 ##
[80, 90) %       2 ##
[90, 100) %      2 ##
[100, 110) %     0 
[110, 120) %     2 ##
[120, 130) %     1 #
```
eq7.2 in region H (45 points):
```
[0, 10) %     15 ###############
[10, 20) %     9 #########
[20, 30) %     8 ########
[30, 40) %     3 ###
[40, 50) %     4 ####
[50, 60) %     3 ###
[60, 70) %     1 #
[70, 80) %     2 ##
```
