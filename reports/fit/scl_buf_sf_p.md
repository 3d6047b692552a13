# Delay fit: scl_buf_sf_p at tt_1p20V_25C

Written by `ebcml fit scl_buf_sf_p --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %.

Buffered forms (book §7.5): eq7.42 replaces CL/Iss by d CL/Iss (the follower's CL/g_m,buf, eq. 6.8, added to the internal gate, eq. 6.7). eq7.42-2pole keeps the same two stages but combines them as the 50 % point of two real poles, tau1 = (eq. 7.2 at CL = 0)/ln 2 and tau2 = d (CL + e)/Iss (d = Iss/g_m,buf, e = C_gs,buf), instead of summing 0.69 tau1 + 0.69 tau2: the book assumes the follower's pole is at least ten times away (§6.3), which fails here (I_SF = Iss, W_sf = W_n: tau2 passes tau1 as CL grows). Fitted by Levenberg-Marquardt on the relative error from the eq7.42 fit.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40 fF; Iss per swing: 2 in L, 8 in M, 3 in H (156 points, 0 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.21                 | 28.4                  |
| 0.6        | 2.08                 | 31.7                  |
| 0.7        | 3.12                 | 34.4                  |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                                   | coefficients                                                                                                                                                                                                                                                                    | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | meets 5 % |
| -------------------------------------- | ------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | --------- |
| eq7.2                                  | a = 160.8 ps*V, b = 0.01074 fF*mA/V, c = -3.333 fF                                                                                                                                                                                                                              | 48, 228.51       | 36, 215.58, 64.78           | 36, 273.4    | 36, 70.4     | no        |
| eq7.2-per-swing                        | 0.5 V: a = 185.3 ps*V, b = 0.01055 fF*mA/V, c = -3.653 fF; 0.6 V: a = 153.4 ps*V, b = 0.01081 fF*mA/V, c = -3.222 fF; 0.7 V: a = 148.2 ps*V, b = 0.01287 fF*mA/V, c = -3.411 fF                                                                                                 | 48, 229.61       | 36, 215.54, 64.65           | 36, 280.9    | 36, 66.0     | no        |
| eq7.2-wn                               | k = 2.166 fF/um, b = 0.007363 fF*mA/V, c = -2.456 fF                                                                                                                                                                                                                            | 48, 228.03       | 36, 216.08, 65.27           | 36, 266.1    | 36, 61.7     | no        |
| eq7.2-wn-per-swing                     | 0.5 V: k = 2.317 fF/um, b = 0.007359 fF*mA/V, c = -2.742 fF; 0.6 V: k = 2.245 fF/um, b = 0.00903 fF*mA/V, c = -2.736 fF; 0.7 V: k = 2.208 fF/um, b = 0.01225 fF*mA/V, c = -3.035 fF                                                                                             | 48, 229.62       | 36, 216.03, 64.68           | 36, 280.5    | 36, 60.9     | no        |
| eq7.42                                 | a = 214.3 ps*V, b = 0.007657 fF*mA/V, c = -0.6565 fF, d = 0.05896 V                                                                                                                                                                                                             | 48, 16.81        | 36, 14.10, 5.25             | 36, 56.9     | 36, 73.5     | no        |
| eq7.42-per-swing                       | 0.5 V: a = 228.6 ps*V, b = 0.008419 fF*mA/V, c = -0.7896 fF, d = 0.05298 V; 0.6 V: a = 200.7 ps*V, b = 0.006214 fF*mA/V, c = -0.2903 fF, d = 0.05992 V; 0.7 V: a = 201.5 ps*V, b = 0.004515 fF*mA/V, c = -0.205 fF, d = 0.06529 V                                               | 48, 8.77         | 36, 8.99, 4.03              | 36, 59.8     | 36, 63.2     | no        |
| eq7.42-wn                              | k = 2.856 fF/um, b = 0.002856 fF*mA/V, c = 0.591 fF, d = 0.05874 V                                                                                                                                                                                                              | 48, 16.43        | 36, 16.70, 4.29             | 36, 31.6     | 36, 11.8     | no        |
| eq7.42-wn-per-swing                    | 0.5 V: k = 2.843 fF/um, b = 0.00433 fF*mA/V, c = 0.3781 fF, d = 0.05305 V; 0.6 V: k = 2.933 fF/um, b = 0.003828 fF*mA/V, c = 0.3572 fF, d = 0.05993 V; 0.7 V: k = 3.005 fF/um, b = 0.00374 fF*mA/V, c = 0.2944 fF, d = 0.06528 V                                                | 48, 8.41         | 36, 7.93, 3.73              | 36, 16.3     | 36, 6.9      | no        |
| eq7.42-2pole                           | a = 205.1 ps*V, b = 0.007144 fF*mA/V, c = -0.7705 fF, d = 0.06646 V, e = 0.7066 fF                                                                                                                                                                                              | 48, 9.34         | 36, 11.04, 2.62             | 36, 51.3     | 36, 66.0     | no        |
| eq7.42-2pole-per-swing                 | 0.5 V: a = 222.9 ps*V, b = 0.008465 fF*mA/V, c = -0.8735 fF, d = 0.05845 V, e = 0.1491 fF; 0.6 V: a = 194.8 ps*V, b = 0.00645 fF*mA/V, c = -0.4215 fF, d = 0.06686 V, e = 0.2709 fF; 0.7 V: a = 195.4 ps*V, b = 0.004958 fF*mA/V, c = -0.2995 fF, d = 0.0727 V, e = 0.1388 fF   | 48, 5.58         | 36, 6.66, 1.66              | 36, 60.3     | 36, 58.3     | no        |
| eq7.42-2pole-wn                        | k = 2.796 fF/um, b = 0.003197 fF*mA/V, c = 0.7429 fF, d = 0.06414 V, e = -0.8078 fF                                                                                                                                                                                             | 48, 8.70         | 36, 8.82, 2.51              | 36, 26.6     | 36, 11.6     | no        |
| eq7.42-2pole-wn-per-swing (calculator) | 0.5 V: k = 2.775 fF/um, b = 0.004592 fF*mA/V, c = 0.1354 fF, d = 0.05896 V, e = 0.4391 fF; 0.6 V: k = 2.847 fF/um, b = 0.004167 fF*mA/V, c = 0.1861 fF, d = 0.06696 V, e = 0.3148 fF; 0.7 V: k = 2.913 fF/um, b = 0.004178 fF*mA/V, c = 0.1954 fF, d = 0.07265 V, e = 0.1197 fF | 48, 2.98         | 36, 3.00, 0.70              | 36, 15.8     | 36, 7.7      | yes       |

## Derived from eq. (7.42; CL enters eq. 7.2's formulas as d CL/(0.35 Vsw)) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 117.1 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 2.586 uA; Iss_opt_delay (7.10) = 5.757 uA; target 3 tau_min = 351.3 ps -> Iss (7.7) = 3.309 uA.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 5.757    | 234.2               | 250.9        | -6.64     |
| Iss_opt_PDP (7.5)                           | 2.586    | 442.4               | 391.4        | +13.01    |
| Iss for target 3 tau_min (7.7)              | 3.309    | 351.3               | 369.9        | -5.03     |

## Error histograms, regions L and H (%)

eq7.42-2pole-wn-per-swing in region L (36 points):
```
[-10, -8) %     1 #
[-8, -6) %      0 
[-6, -4) %      1 #
[-4, -2) %      3 ###
[-2, 0) %       7 #######
[0, 2) %        4 ####
[2, 4) %        2 ##
[4, 6) %        1 #
[6, 8) %        7 #######
[8, 10) %       3 ###
[10, 12) %      3 ###
[12, 14) %      3 ###
[14, 16) %      1 #
```
eq7.42-2pole-wn-per-swing in region H (36 points):
```
[-8, -7) %     2 ##
[-7, -6) %     4 ####
[-6, -5) %     1 #
[-5, -4) %     1 #
[-4, -3) %     5 #####
[-3, -2) %     5 #####
[-2, -1) %    13 #############
[-1, 0) %      5 #####
```
eq7.2 in region L (36 points):
```
[-100, -90) %     1 #
[-90, -80) %      0 
[-80, -70) %      0 
[-70, -60) %      1 #
[-60, -50) %      0 
[-50, -40) %      0 
[-40, -30) %      1 #
[-30, -20) %      0 
[-20, -10) %      1 #
[-10, 0) %        0 
[0, 10) %         1 #
[10, 20) %        0 
[20, 30) %        0 
[30, 40) %        1 #
[40, 50) %        0 
[50, 60) %        3 ###
[60, 70) %        2 ##
[70, 80) %        1 #
[80, 90) %        3 ###
[90, 100) %       0 
[100, 110) %      1 #
[110, 120) %      2 ##
[120, 130) %      0 
[130, 140) %      3 ###
[140, 150) %      0 
[150, 160) %      3 ###
[160, 170) %      2 ##
[170, 180) %      1 #
[180, 190) %      1 #
[190, 200) %      0 
[200, 210) %      1 #
[210, 220) %      1 #
[220, 230) %      1 #
[230, 240) %      1 #
[240, 250) %      2 ##
[250, 260) %      0 
[260, 270) %      1 #
[270, 280) %      1 #
```
eq7.2 in region H (36 points):
```
[-40, -30) %     1 #
[-30, -20) %     3 ###
[-20, -10) %     3 ###
[-10, 0) %       9 #########
[0, 10) %        4 ####
[10, 20) %       8 ########
[20, 30) %       3 ###
[30, 40) %       3 ###
[40, 50) %       1 #
[50, 60) %       0 
[60, 70) %       0 
[70, 80) %       1 #
```
