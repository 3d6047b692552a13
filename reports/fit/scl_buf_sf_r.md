# Delay fit: scl_buf_sf_r at tt_1p20V_25C

Written by `ebcml fit scl_buf_sf_r --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %.

Buffered forms (book §7.5): eq7.42 replaces CL/Iss by d CL/Iss (the follower's CL/g_m,buf, eq. 6.8, added to the internal gate, eq. 6.7). eq7.42-2pole keeps the same two stages but combines them as the 50 % point of two real poles, tau1 = (eq. 7.2 at CL = 0)/ln 2 and tau2 = d (CL + e)/Iss (d = Iss/g_m,buf, e = C_gs,buf), instead of summing 0.69 tau1 + 0.69 tau2: the book assumes the follower's pole is at least ten times away (§6.3), which fails here (I_SF = Iss, W_sf = W_n: tau2 passes tau1 as CL grows). Fitted by Levenberg-Marquardt on the relative error from the eq7.42 fit.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40 fF; Iss per swing: 2 in L, 8 in M, 3 in H (156 points, 0 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 796                   |
| 0.6        | 3.2                  | 960                   |
| 0.7        | 4.81                 | 1.13e+03              |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                                   | coefficients                                                                                                                                                                                                                                                                | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | meets 5 % |
| -------------------------------------- | --------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | --------- |
| eq7.2                                  | a = 113.8 ps*V, b = 0.05783 fF*mA/V, c = -2.77 fF                                                                                                                                                                                                                           | 36, 112.19       | 36, 106.60, 19.18           | 36, 88.0     | 48, 37.9     | no        |
| eq7.2-per-swing                        | 0.5 V: a = 139.6 ps*V, b = 0.04937 fF*mA/V, c = -2.107 fF; 0.6 V: a = 112.4 ps*V, b = 0.05068 fF*mA/V, c = -2.212 fF; 0.7 V: a = 95.33 ps*V, b = 0.04864 fF*mA/V, c = -2.031 fF                                                                                             | 36, 110.91       | 36, 104.66, 12.40           | 36, 85.1     | 48, 16.8     | no        |
| eq7.2-wn                               | k = 2.75 fF/um, b = 0.05874 fF*mA/V, c = -3.543 fF                                                                                                                                                                                                                          | 36, 109.06       | 36, 103.18, 12.82           | 36, 82.3     | 48, 16.7     | no        |
| eq7.2-wn-per-swing                     | 0.5 V: k = 2.755 fF/um, b = 0.06957 fF*mA/V, c = -5.1 fF; 0.6 V: k = 2.871 fF/um, b = 0.07399 fF*mA/V, c = -4.841 fF; 0.7 V: k = 3.064 fF/um, b = 0.08293 fF*mA/V, c = -5.017 fF                                                                                            | 36, 110.91       | 36, 102.57, 13.10           | 36, 90.1     | 48, 7.8      | no        |
| eq7.42                                 | a = 120.1 ps*V, b = 0.04916 fF*mA/V, c = 2.075 fF, d = 0.07696 V                                                                                                                                                                                                            | 36, 18.34        | 36, 26.39, 8.13             | 36, 19.1     | 48, 43.6     | no        |
| eq7.42-per-swing                       | 0.5 V: a = 144.6 ps*V, b = 0.04228 fF*mA/V, c = 3.243 fF, d = 0.06491 V; 0.6 V: a = 117.9 ps*V, b = 0.03951 fF*mA/V, c = 2.868 fF, d = 0.07576 V; 0.7 V: a = 101.2 ps*V, b = 0.03281 fF*mA/V, c = 2.947 fF, d = 0.08547 V                                                   | 36, 3.75         | 36, 7.72, 4.13              | 36, 40.9     | 48, 21.2     | no        |
| eq7.42-wn                              | k = 2.89 fF/um, b = 0.0492 fF*mA/V, c = 1.46 fF, d = 0.07368 V                                                                                                                                                                                                              | 36, 12.03        | 36, 13.39, 4.41             | 36, 19.6     | 48, 12.4     | no        |
| eq7.42-wn-per-swing                    | 0.5 V: k = 2.853 fF/um, b = 0.0632 fF*mA/V, c = 0.1429 fF, d = 0.06491 V; 0.6 V: k = 3.012 fF/um, b = 0.06396 fF*mA/V, c = 0.1105 fF, d = 0.07576 V; 0.7 V: k = 3.252 fF/um, b = 0.06921 fF*mA/V, c = -0.2226 fF, d = 0.08547 V                                             | 36, 3.75         | 36, 3.48, 1.22              | 36, 16.1     | 48, 1.7      | yes       |
| eq7.42-2pole                           | a = 113.2 ps*V, b = 0.04355 fF*mA/V, c = -2.064 fF, d = 0.09385 V, e = 10.62 fF                                                                                                                                                                                             | 36, 19.22        | 36, 19.32, 4.68             | 36, 26.0     | 48, 35.4     | no        |
| eq7.42-2pole-per-swing                 | 0.5 V: a = 144.7 ps*V, b = 0.04312 fF*mA/V, c = 3.775 fF, d = 0.06272 V, e = -1.819 fF; 0.6 V: a = 117.6 ps*V, b = 0.04157 fF*mA/V, c = 1.979 fF, d = 0.07682 V, e = 1.682 fF; 0.7 V: a = 100.8 ps*V, b = 0.03575 fF*mA/V, c = 1.869 fF, d = 0.08884 V, e = 2.118 fF        | 36, 1.52         | 36, 6.98, 3.48              | 36, 37.2     | 48, 20.7     | no        |
| eq7.42-2pole-wn                        | k = 2.94 fF/um, b = 0.05497 fF*mA/V, c = 2.921 fF, d = 0.07342 V, e = -6.245 fF                                                                                                                                                                                             | 36, 10.37        | 36, 11.73, 4.28             | 36, 12.7     | 48, 11.0     | no        |
| eq7.42-2pole-wn-per-swing (calculator) | 0.5 V: k = 2.856 fF/um, b = 0.06406 fF*mA/V, c = 0.6723 fF, d = 0.06272 V, e = -1.819 fF; 0.6 V: k = 3.006 fF/um, b = 0.06598 fF*mA/V, c = -0.7732 fF, d = 0.07682 V, e = 1.682 fF; 0.7 V: k = 3.238 fF/um, b = 0.07199 fF*mA/V, c = -1.288 fF, d = 0.08884 V, e = 2.118 fF | 36, 1.52         | 36, 1.75, 0.59              | 36, 23.2     | 48, 2.0      | yes       |

## Derived from eq. (7.42; CL enters eq. 7.2's formulas as d CL/(0.35 Vsw)) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 68.75 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 8.509 uA; Iss_opt_delay (7.10) = 22.94 uA; target 3 tau_min = 206.2 ps -> Iss (7.7) = 12.73 uA.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 22.94    | 137.5               | 136.9        | +0.44     |
| Iss_opt_PDP (7.5)                           | 8.509    | 297.3               | 297.3        | -0.00     |
| Iss for target 3 tau_min (7.7)              | 12.73    | 206.2               | 203.1        | +1.57     |

## Error histograms, regions L and H (%)

eq7.42-2pole-wn-per-swing in region L (36 points):
```
[-4, -2) %     5 #####
[-2, 0) %      4 ####
[0, 2) %       7 #######
[2, 4) %       3 ###
[4, 6) %       3 ###
[6, 8) %       3 ###
[8, 10) %      2 ##
[10, 12) %     3 ###
[12, 14) %     1 #
[14, 16) %     3 ###
[16, 18) %     1 #
[18, 20) %     0 
[20, 22) %     0 
[22, 24) %     1 #
```
eq7.42-2pole-wn-per-swing in region H (48 points):
```
[-2, -1) %    10 ##########
[-1, 0) %     11 ###########
[0, 1) %      13 #############
[1, 2) %      14 ##############
```
eq7.2 in region L (36 points):
```
[-40, -30) %     2 ##
[-30, -20) %     3 ###
[-20, -10) %     4 ####
[-10, 0) %       9 #########
[0, 10) %        2 ##
[10, 20) %       3 ###
[20, 30) %       3 ###
[30, 40) %       2 ##
[40, 50) %       2 ##
[50, 60) %       2 ##
[60, 70) %       1 #
[70, 80) %       2 ##
[80, 90) %       1 #
```
eq7.2 in region H (48 points):
```
[-18, -16) %     1 #
[-16, -14) %     1 #
[-14, -12) %     5 #####
[-12, -10) %     7 #######
[-10, -8) %      2 ##
[-8, -6) %       0 
[-6, -4) %       0 
[-4, -2) %       0 
[-2, 0) %        0 
[0, 2) %         0 
[2, 4) %         0 
[4, 6) %         0 
[6, 8) %         1 #
[8, 10) %        2 ##
[10, 12) %       2 ##
[12, 14) %       3 ###
[14, 16) %       5 #####
[16, 18) %       3 ###
[18, 20) %       0 
[20, 22) %       0 
[22, 24) %       0 
[24, 26) %       1 #
[26, 28) %       1 #
[28, 30) %       1 #
[30, 32) %       2 ##
[32, 34) %       4 ####
[34, 36) %       4 ####
[36, 38) %       3 ###
```
