# Delay fit: scl_buf_sf_r A->Z at tt_1p20V_25C

Written by `ebcml fit scl_buf_sf_r --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %. Between swings: unseen points at the swings halfway between the fitted ones (two Iss in that swing's region M, one in H, loads 10 and 60 fF), where a per-swing form interpolates linearly in Vswing. The calculator (`ebcml predict`) answers from I_LOW to the top of the H grid; its stated bound is its worst over unseen M, H and between swings (2.684 %) plus the spread of that point's error read at the delay decks' steps tau/15 (the fit's), tau/200 (the playback's) and tau/400 (0.085 %; src/defaults.h): 2.77 %.

Buffered forms (book §7.5): eq7.42 replaces CL/Iss by d CL/Iss (the follower's CL/g_m,buf, eq. 6.8, added to the internal gate, eq. 6.7). eq7.42-2pole keeps the same two stages but combines them as the 50 % point of two real poles, tau1 = (eq. 7.2 at CL = 0)/ln 2 and tau2 = d (CL + e)/Iss (d = Iss/g_m,buf, e = C_gs,buf; with -wn e W_n, as the follower is sized W_sf = W_n), instead of summing 0.69 tau1 + 0.69 tau2: the book assumes the follower's pole is at least ten times away (§6.3), which fails here (I_SF = Iss, W_sf = W_n: tau2 passes tau1 as CL grows). Fitted by Levenberg-Marquardt on the relative error from the eq7.42 fit.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40, 120 fF; Iss per swing: 2 in L, 8 in M, 3 in H (195 points, 58 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 796                   |
| 0.6        | 3.2                  | 960                   |
| 0.7        | 4.81                 | 1.13e+03              |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                                   | coefficients                                                                                                                                                                                                                                                                            | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | between swings (n, worst) | meets 5 % |
| -------------------------------------- | --------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | ------------------------- | --------- |
| eq7.2                                  | a = 104.7 ps*V, b = 0.0597 fF*mA/V, c = -4.21 fF                                                                                                                                                                                                                                        | 45, 201.24       | 45, 198.45, 26.62           | 45, 155.7    | 60, 38.0     | 12, 125.00                | no        |
| eq7.2-per-swing                        | 0.5 V: a = 132.1 ps*V, b = 0.05513 fF*mA/V, c = -4.291 fF; 0.6 V: a = 104.9 ps*V, b = 0.05849 fF*mA/V, c = -4.112 fF; 0.7 V: a = 87.68 ps*V, b = 0.0588 fF*mA/V, c = -3.777 fF                                                                                                          | 45, 201.23       | 45, 197.46, 24.63           | 45, 155.9    | 60, 23.2     | 12, 124.31                | no        |
| eq7.2-wn                               | k = 2.531 fF/um, b = 0.06053 fF*mA/V, c = -4.924 fF                                                                                                                                                                                                                                     | 45, 199.77       | 45, 196.79, 24.35           | 45, 153.0    | 60, 24.2     | 12, 124.30                | no        |
| eq7.2-wn-per-swing                     | 0.5 V: k = 2.607 fF/um, b = 0.07425 fF*mA/V, c = -7.124 fF; 0.6 V: k = 2.679 fF/um, b = 0.08025 fF*mA/V, c = -6.565 fF; 0.7 V: k = 2.818 fF/um, b = 0.09034 fF*mA/V, c = -6.524 fF                                                                                                      | 45, 201.23       | 45, 196.45, 24.29           | 45, 158.3    | 60, 16.1     | 12, 122.99                | no        |
| eq7.42                                 | a = 122.3 ps*V, b = 0.04995 fF*mA/V, c = 2.228 fF, d = 0.06639 V                                                                                                                                                                                                                        | 45, 20.79        | 45, 28.89, 7.88             | 45, 17.6     | 60, 46.3     | 12, 33.58                 | no        |
| eq7.42-per-swing                       | 0.5 V: a = 147.1 ps*V, b = 0.04347 fF*mA/V, c = 3.311 fF, d = 0.05738 V; 0.6 V: a = 120.2 ps*V, b = 0.041 fF*mA/V, c = 2.935 fF, d = 0.06633 V; 0.7 V: a = 103.3 ps*V, b = 0.03447 fF*mA/V, c = 3.011 fF, d = 0.07476 V                                                                 | 45, 9.03         | 45, 11.00, 4.47             | 45, 38.1     | 60, 23.7     | 12, 22.31                 | no        |
| eq7.42-wn                              | k = 2.936 fF/um, b = 0.04941 fF*mA/V, c = 1.61 fF, d = 0.06486 V                                                                                                                                                                                                                        | 45, 17.80        | 45, 22.14, 5.02             | 45, 21.1     | 60, 15.1     | 12, 10.67                 | no        |
| eq7.42-wn-per-swing                    | 0.5 V: k = 2.903 fF/um, b = 0.06476 fF*mA/V, c = 0.1569 fF, d = 0.05738 V; 0.6 V: k = 3.071 fF/um, b = 0.06594 fF*mA/V, c = 0.123 fF, d = 0.06633 V; 0.7 V: k = 3.319 fF/um, b = 0.07163 fF*mA/V, c = -0.2242 fF, d = 0.07476 V                                                         | 45, 9.03         | 45, 9.82, 3.27              | 45, 15.4     | 60, 4.6      | 12, 4.67                  | no        |
| eq7.42-2pole                           | a = 114.8 ps*V, b = 0.04269 fF*mA/V, c = -1.214 fF, d = 0.08412 V, e = 9.657 fF                                                                                                                                                                                                         | 45, 18.52        | 45, 21.01, 4.40             | 45, 27.3     | 60, 37.3     | 12, 25.63                 | no        |
| eq7.42-2pole-per-swing                 | 0.5 V: a = 145.3 ps*V, b = 0.04435 fF*mA/V, c = 3.11 fF, d = 0.06299 V, e = -0.3798 fF; 0.6 V: a = 118 ps*V, b = 0.0425 fF*mA/V, c = 2.044 fF, d = 0.0756 V, e = 1.422 fF; 0.7 V: a = 101.1 ps*V, b = 0.03645 fF*mA/V, c = 2.226 fF, d = 0.08611 V, e = 1.224 fF                        | 45, 2.23         | 45, 7.30, 3.16              | 45, 36.0     | 60, 21.0     | 12, 19.93                 | no        |
| eq7.42-2pole-wn                        | k = 3.504 fF/um, b = 0.05234 fF*mA/V, c = 1.18 fF, d = 0.07155 V, e = -1.781 fF/um                                                                                                                                                                                                      | 45, 14.49        | 45, 15.27, 3.88             | 45, 21.7     | 60, 12.8     | 12, 8.77                  | no        |
| eq7.42-2pole-wn-per-swing (calculator) | 0.5 V: k = 2.677 fF/um, b = 0.06498 fF*mA/V, c = -0.1213 fF, d = 0.06386 V, e = 0.4782 fF/um; 0.6 V: k = 2.75 fF/um, b = 0.06602 fF*mA/V, c = -0.1185 fF, d = 0.07577 V, e = 0.6826 fF/um; 0.7 V: k = 2.887 fF/um, b = 0.07143 fF*mA/V, c = -0.4231 fF, d = 0.08693 V, e = 0.9378 fF/um | 45, 1.69         | 45, 1.91, 0.73              | 45, 21.8     | 60, 2.7      | 12, 1.20                  | yes       |

## Derived from eq. (7.42; CL enters eq. 7.2's formulas as d CL/(0.35 Vsw)) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 70.11 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 8.584 uA; Iss_opt_delay (7.10) = 21.65 uA; target 3 tau_min = 210.3 ps -> Iss (7.7) = 12.16 uA, and 12.2 uA as the root of the calculator form (its width sized at each Iss; the plain form's a Iss/Vsw^2 term is what moderate inversion breaks). The target's stated error is the calculator root's.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 21.65    | 140.2               | 141.2        | -0.70     |
| Iss_opt_PDP (7.5)                           | 8.584    | 289.3               | 294.5        | -1.78     |
| Iss for target 3 tau_min (7.7)              | 12.16    | 210.3               | 211.2        | -0.38     |
| Iss for target 3 tau_min, calculator's root | 12.2     | 210.3               | 210.4        | -0.05     |

## Error histograms, regions L and H (%)

eq7.42-2pole-wn-per-swing in region L (45 points):
```
[-8, -6) %     2 ##
[-6, -4) %     1 #
[-4, -2) %     5 #####
[-2, 0) %      4 ####
[0, 2) %       5 #####
[2, 4) %       5 #####
[4, 6) %       4 ####
[6, 8) %       3 ###
[8, 10) %      5 #####
[10, 12) %     2 ##
[12, 14) %     4 ####
[14, 16) %     3 ###
[16, 18) %     0 
[18, 20) %     1 #
[20, 22) %     1 #
```
eq7.42-2pole-wn-per-swing in region H (60 points):
```
[-3, -2) %     4 ####
[-2, -1) %    14 ##############
[-1, 0) %     11 ###########
[0, 1) %      16 ################
[1, 2) %      15 ###############
```
eq7.2 in region L (45 points):
```
[-50, -40) %     2 ##
[-40, -30) %     2 ##
[-30, -20) %     1 #
[-20, -10) %     8 ########
[-10, 0) %       5 #####
[0, 10) %        2 ##
[10, 20) %       4 ####
[20, 30) %       4 ####
[30, 40) %       0 
[40, 50) %       2 ##
[50, 60) %       3 ###
[60, 70) %       1 #
[70, 80) %       2 ##
[80, 90) %       1 #
[90, 100) %      2 ##
[100, 110) %     1 #
[110, 120) %     0 
[120, 130) %     2 ##
[130, 140) %     1 #
[140, 150) %     1 #
[150, 160) %     1 #
```
eq7.2 in region H (60 points):
```
[-24, -22) %     2 ##
[-22, -20) %     3 ###
[-20, -18) %     4 ####
[-18, -16) %     7 #######
[-16, -14) %     0 
[-14, -12) %     1 #
[-12, -10) %     1 #
[-10, -8) %      1 #
[-8, -6) %       1 #
[-6, -4) %       0 
[-4, -2) %       1 #
[-2, 0) %        1 #
[0, 2) %         2 ##
[2, 4) %         2 ##
[4, 6) %         4 ####
[6, 8) %         5 #####
[8, 10) %        1 #
[10, 12) %       0 
[12, 14) %       2 ##
[14, 16) %       3 ###
[16, 18) %       1 #
[18, 20) %       3 ###
[20, 22) %       2 ##
[22, 24) %       3 ###
[24, 26) %       5 #####
[26, 28) %       1 #
[28, 30) %       0 
[30, 32) %       0 
[32, 34) %       2 ##
[34, 36) %       1 #
[36, 38) %       1 #
```
