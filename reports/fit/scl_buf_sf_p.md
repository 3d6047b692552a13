# Delay fit: scl_buf_sf_p A->Z at tt_1p20V_25C

Written by `ebcml fit scl_buf_sf_p --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %. Between swings: unseen points at the swings halfway between the fitted ones (two Iss in that swing's region M, one in H, loads 10 and 60 fF), where a per-swing form interpolates linearly in Vswing. The calculator (`ebcml predict`) answers from I_LOW to the top of the H grid; its stated bound is its worst over unseen M, H and between swings (8.521 %) plus the spread of that point's error read at the delay decks' steps tau/15 (the fit's), tau/200 (the playback's) and tau/400 (0.036 %; src/defaults.h): 8.56 %.

Buffered forms (book §7.5): eq7.42 replaces CL/Iss by d CL/Iss (the follower's CL/g_m,buf, eq. 6.8, added to the internal gate, eq. 6.7). eq7.42-2pole keeps the same two stages but combines them as the 50 % point of two real poles, tau1 = (eq. 7.2 at CL = 0)/ln 2 and tau2 = d (CL + e)/Iss (d = Iss/g_m,buf, e = C_gs,buf; with -wn e W_n, as the follower is sized W_sf = W_n), instead of summing 0.69 tau1 + 0.69 tau2: the book assumes the follower's pole is at least ten times away (§6.3), which fails here (I_SF = Iss, W_sf = W_n: tau2 passes tau1 as CL grows). Fitted by Levenberg-Marquardt on the relative error from the eq7.42 fit.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40, 120 fF; Iss per swing: 2 in L, 8 in M, 3 in H (195 points, 122 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.21                 | 28.4                  |
| 0.6        | 2.08                 | 31.7                  |
| 0.7        | 3.12                 | 34.4                  |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                                   | coefficients                                                                                                                                                                                                                                                                        | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | between swings (n, worst) | meets 5 % |
| -------------------------------------- | ----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | ------------------------- | --------- |
| eq7.2                                  | a = 117.9 ps*V, b = 0.00995 fF*mA/V, c = -3.199 fF                                                                                                                                                                                                                                  | 60, 291.42       | 45, 293.19, 88.38           | 45, 397.6    | 45, 156.2    | 12, 239.85                | no        |
| eq7.2-per-swing                        | 0.5 V: a = 148.3 ps*V, b = 0.01004 fF*mA/V, c = -3.693 fF; 0.6 V: a = 112.7 ps*V, b = 0.01031 fF*mA/V, c = -3.145 fF; 0.7 V: a = 99.7 ps*V, b = 0.01255 fF*mA/V, c = -3.243 fF                                                                                                      | 60, 292.03       | 45, 293.22, 89.42           | 45, 406.6    | 45, 152.3    | 12, 239.99                | no        |
| eq7.2-wn                               | k = 1.603 fF/um, b = 0.007623 fF*mA/V, c = -2.593 fF                                                                                                                                                                                                                                | 60, 291.26       | 45, 293.31, 89.53           | 45, 392.0    | 45, 152.3    | 12, 240.14                | no        |
| eq7.2-wn-per-swing                     | 0.5 V: k = 1.858 fF/um, b = 0.007543 fF*mA/V, c = -2.98 fF; 0.6 V: k = 1.651 fF/um, b = 0.009028 fF*mA/V, c = -2.793 fF; 0.7 V: k = 1.483 fF/um, b = 0.0121 fF*mA/V, c = -2.984 fF                                                                                                  | 60, 292.04       | 45, 293.36, 90.20           | 45, 406.2    | 45, 150.2    | 12, 240.25                | no        |
| eq7.42                                 | a = 216.7 ps*V, b = 0.007688 fF*mA/V, c = -0.6014 fF, d = 0.05356 V                                                                                                                                                                                                                 | 60, 19.85        | 45, 19.71, 6.27             | 45, 62.0     | 45, 75.4     | 12, 43.94                 | no        |
| eq7.42-per-swing                       | 0.5 V: a = 232.3 ps*V, b = 0.008615 fF*mA/V, c = -0.7728 fF, d = 0.04797 V; 0.6 V: a = 202.9 ps*V, b = 0.006273 fF*mA/V, c = -0.2418 fF, d = 0.05462 V; 0.7 V: a = 202.8 ps*V, b = 0.004463 fF*mA/V, c = -0.1407 fF, d = 0.05986 V                                                  | 60, 10.85        | 45, 10.47, 6.24             | 45, 63.9     | 45, 64.3     | 12, 35.61                 | no        |
| eq7.42-wn                              | k = 2.884 fF/um, b = 0.002795 fF*mA/V, c = 0.6674 fF, d = 0.05345 V                                                                                                                                                                                                                 | 60, 19.60        | 45, 20.78, 5.85             | 45, 31.8     | 45, 17.1     | 12, 11.66                 | no        |
| eq7.42-wn-per-swing                    | 0.5 V: k = 2.886 fF/um, b = 0.004429 fF*mA/V, c = 0.4233 fF, d = 0.04801 V; 0.6 V: k = 2.965 fF/um, b = 0.003854 fF*mA/V, c = 0.4143 fF, d = 0.05462 V; 0.7 V: k = 3.026 fF/um, b = 0.003689 fF*mA/V, c = 0.361 fF, d = 0.05985 V                                                   | 60, 8.88         | 45, 9.69, 5.63              | 45, 32.2     | 45, 11.7     | 12, 8.11                  | no        |
| eq7.42-2pole                           | a = 203.4 ps*V, b = 0.006951 fF*mA/V, c = -0.594 fF, d = 0.06553 V, e = 0.373 fF                                                                                                                                                                                                    | 60, 14.98        | 45, 12.29, 2.70             | 45, 53.1     | 45, 64.6     | 12, 36.08                 | no        |
| eq7.42-2pole-per-swing                 | 0.5 V: a = 221.8 ps*V, b = 0.008407 fF*mA/V, c = -0.7845 fF, d = 0.05804 V, e = -0.01093 fF; 0.6 V: a = 192.6 ps*V, b = 0.006269 fF*mA/V, c = -0.3473 fF, d = 0.06675 V, e = 0.2371 fF; 0.7 V: a = 191.9 ps*V, b = 0.004704 fF*mA/V, c = -0.2719 fF, d = 0.07336 V, e = 0.3082 fF   | 60, 7.01         | 45, 6.31, 1.68              | 45, 59.5     | 45, 55.4     | 12, 29.36                 | no        |
| eq7.42-2pole-wn                        | k = 2.901 fF/um, b = 0.002794 fF*mA/V, c = 0.6173 fF, d = 0.06434 V, e = -0.4999 fF/um                                                                                                                                                                                              | 60, 16.00        | 45, 12.78, 2.75             | 45, 32.7     | 45, 14.2     | 12, 11.05                 | no        |
| eq7.42-2pole-wn-per-swing (calculator) | 0.5 V: k = 2.297 fF/um, b = 0.004307 fF*mA/V, c = 0.3719 fF, d = 0.06005 V, e = 1.238 fF/um; 0.6 V: k = 2.162 fF/um, b = 0.003717 fF*mA/V, c = 0.3887 fF, d = 0.0698 V, e = 1.818 fF/um; 0.7 V: k = 2.03 fF/um, b = 0.003602 fF*mA/V, c = 0.3354 fF, d = 0.07783 V, e = 2.464 fF/um | 60, 3.98         | 45, 4.36, 0.75              | 45, 28.5     | 45, 8.5      | 12, 6.17                  | yes       |

## Derived from eq. (7.42; CL enters eq. 7.2's formulas as d CL/(0.35 Vsw)) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 118.4 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 2.584 uA; Iss_opt_delay (7.10) = 5.417 uA; target 3 tau_min = 355.2 ps -> Iss (7.7) = 3.151 uA, and 3.483 uA as the root of the calculator form (its width sized at each Iss; the plain form's a Iss/Vsw^2 term is what moderate inversion breaks). The target's stated error is the calculator root's.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 5.417    | 236.8               | 261.3        | -9.37     |
| Iss_opt_PDP (7.5)                           | 2.584    | 428.5               | 391.7        | +9.38     |
| Iss for target 3 tau_min (7.7)              | 3.151    | 355.2               | 387.2        | -8.27     |
| Iss for target 3 tau_min, calculator's root | 3.483    | 355.2               | 357.1        | -0.55     |

## Error histograms, regions L and H (%)

eq7.42-2pole-wn-per-swing in region L (45 points):
```
[-12, -10) %     1 #
[-10, -8) %      1 #
[-8, -6) %       2 ##
[-6, -4) %       4 ####
[-4, -2) %       2 ##
[-2, 0) %        7 #######
[0, 2) %         4 ####
[2, 4) %         2 ##
[4, 6) %         4 ####
[6, 8) %         4 ####
[8, 10) %        4 ####
[10, 12) %       3 ###
[12, 14) %       1 #
[14, 16) %       3 ###
[16, 18) %       0 
[18, 20) %       1 #
[20, 22) %       0 
[22, 24) %       1 #
[24, 26) %       0 
[26, 28) %       0 
[28, 30) %       1 #
```
eq7.42-2pole-wn-per-swing in region H (45 points):
```
[-9, -8) %     1 #
[-8, -7) %     5 #####
[-7, -6) %     1 #
[-6, -5) %     3 ###
[-5, -4) %     2 ##
[-4, -3) %     7 #######
[-3, -2) %    11 ###########
[-2, -1) %    11 ###########
[-1, 0) %      4 ####
```
eq7.2 in region L (45 points):
```
[-120, -110) %     1 #
[-110, -100) %     0 
[-100, -90) %      0 
[-90, -80) %       1 #
[-80, -70) %       0 
[-70, -60) %       0 
[-60, -50) %       0 
[-50, -40) %       1 #
[-40, -30) %       1 #
[-30, -20) %       0 
[-20, -10) %       0 
[-10, 0) %         1 #
[0, 10) %          0 
[10, 20) %         1 #
[20, 30) %         0 
[30, 40) %         1 #
[40, 50) %         2 ##
[50, 60) %         3 ###
[60, 70) %         0 
[70, 80) %         3 ###
[80, 90) %         0 
[90, 100) %        2 ##
[100, 110) %       1 #
[110, 120) %       0 
[120, 130) %       3 ###
[130, 140) %       0 
[140, 150) %       3 ###
[150, 160) %       1 #
[160, 170) %       2 ##
[170, 180) %       1 #
[180, 190) %       0 
[190, 200) %       0 
[200, 210) %       2 ##
[210, 220) %       1 #
[220, 230) %       1 #
[230, 240) %       2 ##
[240, 250) %       0 
[250, 260) %       1 #
[260, 270) %       0 
[270, 280) %       4 ####
[280, 290) %       1 #
[290, 300) %       0 
[300, 310) %       1 #
[310, 320) %       0 
[320, 330) %       0 
[330, 340) %       1 #
[340, 350) %       1 #
[350, 360) %       0 
[360, 370) %       1 #
[370, 380) %       0 
[380, 390) %       0 
[390, 400) %       1 #
```
eq7.2 in region H (45 points):
```
[-60, -50) %     2 ##
[-50, -40) %     2 ##
[-40, -30) %     6 ######
[-30, -20) %     7 #######
[-20, -10) %     9 #########
[-10, 0) %       5 #####
[0, 10) %        3 ###
[10, 20) %       4 ####
[20, 30) %       0 
[30, 40) %       2 ##
[40, 50) %       0 
[50, 60) %       2 ##
[60, 70) %       0 
[70, 80) %       0 
[80, 90) %       1 #
[90, 100) %      0 
[100, 110) %     0 
[110, 120) %     1 #
[120, 130) %     0 
[130, 140) %     0 
[140, 150) %     0 
[150, 160) %     1 #
```
